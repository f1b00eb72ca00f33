* pinstack block_core: stack gain, core input to load, driven from the pre-driver's output
.include fixture.spice
.include load.spice
.include trim.spice

.control
ac dec 40 1meg 20g
let gain = (v(loadp) - v(loadn))/(v(xdut.drivep) - v(xdut.driven))
set wr_singlescale
set wr_vecnames
wrdata core.txt gain
.endc
.end
