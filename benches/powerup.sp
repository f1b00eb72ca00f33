* pinstack powerup: peak device voltages while VDD ramps from zero over 2 us
.include fixture.spice
.include load.spice
.include trim.spice
.include nodes.spice

.param vstart=0 tramp=2u

.control
set wr_singlescale
set wr_vecnames
save $device_nodes
tran 1n 3u 0 1n
wrdata powerup.txt $device_nodes
.endc
.end
