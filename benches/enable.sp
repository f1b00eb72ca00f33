* pinstack enable: an EN cycle with the RF input idle, for turn-off, the stage current's return and peak device voltages
.include fixture.spice
.include load.spice
.include trim.spice
.include nodes.spice

.param en_toggle1=100n en_toggle2=1.6u

.control
set wr_singlescale
set wr_vecnames
save vsupply#branch vchokep#branch vchoken#branch $device_nodes
tran 1n 2.8u 0 1n
let supply = -i(vsupply)
let stage = i(vchokep) + i(vchoken)
wrdata enable.txt supply stage $device_nodes
.endc
.end
