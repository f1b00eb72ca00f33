* pinstack loop: replica bias loop gain, Blackman's formula with the reference at the follower gate
.include fixture.spice
.include load.spice
.include trim.spice

* test current into vb1, and an AC short for the follower gate in the second run
iloop 0 xdut.xcore.vb1 dc 0 ac 1
cloop xdut.xcore.nrep 0 1e-18

.control
ac dec 40 1k 10g
let zclosed = v(xdut.xcore.vb1)
alter cloop c=1
ac dec 40 1k 10g
let t = v(xdut.xcore.vb1)/ac1.zclosed - 1
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
