* pinstack noise: noise figure at 1 GHz from .noise
.include fixture.spice
.include load.spice
.include trim.spice

.control
noise v(loadp, loadn) vsourcep lin 3 0.9g 1.1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum onoise_rsourcep onoise_rsourcen
.endc
.end
