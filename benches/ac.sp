* pinstack ac: differential gain, pins to load, and band edges
.include fixture.spice
.include load.spice
.include trim.spice

.control
ac dec 40 1meg 20g
let gain = (v(loadp) - v(loadn))/(v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain
.endc
.end
