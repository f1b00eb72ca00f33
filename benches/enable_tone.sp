* pinstack enable_tone: turn-on from standby with a small 1 GHz tone, for the stage current and the gain
.include fixture.spice
.include load.spice
.include trim.spice

.param amp=0.02

.control
* the trimmed stage current, with EN high
op
let stage_trimmed = i(vchokep) + i(vchoken)
set trimmed = $&stage_trimmed

* from the standby operating point, EN rising at 100 ns; reset drops the trim code, so
* it is set again
alterparam en_start=0
alterparam en_toggle1=100n
alterparam en_toggle2=10
reset
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
save loadp loadn inp inn vchokep#branch vchoken#branch
tran 25p 1.6u 0 25p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
let stage = i(vchokep) + i(vchoken)
let trimmed = 0*time + $trimmed
set wr_singlescale
set wr_vecnames
wrdata enable_tone.txt vout vin stage trimmed
.endc
.end
