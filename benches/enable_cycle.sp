* pinstack enable_cycle: a 1 GHz tone 10 dB below compression through an EN cycle, for the datasheet's plot
.include fixture.spice
.include load.spice
.include trim.spice

.param amp=0.06 en_toggle1=200n en_toggle2=1.6u

.control
save loadp loadn inp inn vchokep#branch vchoken#branch vsupply#branch
tran 25p 2.8u 0 25p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
let stage = i(vchokep) + i(vchoken)
let supply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata enable_cycle.txt vout vin stage supply
.endc
.end
