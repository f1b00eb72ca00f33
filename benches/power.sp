* pinstack power: supply power idle and at compression
.include fixture.spice
.include load.spice
.include trim.spice

* idle for 100 ns, then 0.25 V per generator, beyond compression
.param step_amp=1u step_db=107.96 step_time=100n

.control
save board vsupply#branch
tran 50p 200n 0 50p
let psupply = -v(board)*i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata power.txt psupply
.endc
.end
