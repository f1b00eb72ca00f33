* pinstack tone: the whole driver on a 1 GHz tone, 10 dB below compression
.include fixture.spice
.include load.spice
.include trim.spice

.param amp=0.06

.control
save loadp loadn inp inn
tran 20p 40n 0 20p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata tone.txt vout vin
.endc
.end
