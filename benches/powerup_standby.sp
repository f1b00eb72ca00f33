* pinstack powerup_standby: peak device voltages while VDD ramps from zero over 2 us with EN held low
.include fixture.spice
.include load.spice
.include nodes.spice

.param vstart=0 tramp=2u en_start=0

.control
set wr_singlescale
set wr_vecnames
save $device_nodes
tran 1n 3u 0 1n
wrdata powerup_standby.txt $device_nodes
.endc
.end
