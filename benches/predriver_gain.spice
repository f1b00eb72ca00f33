* pre-driver gain, pins to the core's input, written to predriver.txt
.control
ac dec 40 10k 20g
let gain = (v(xdut.drivep) - v(xdut.driven))/(v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata predriver.txt gain
.endc
