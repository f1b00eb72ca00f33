* pinstack stress: peak device voltages up to compression, 1 GHz and 50 MHz
.include fixture.spice
.include load.spice
.include trim.spice
.include nodes.spice

* 22 steps of 20 cycles from 0.04 V per generator
.param step_amp=0.04 step_db=1 step_time=20n fin=1g

.control
set wr_singlescale
set wr_vecnames
save loadp loadn inp inn $device_nodes
tran 20p 440n 0 20p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata stress_1g.txt vout vin $device_nodes

* 50 MHz, where the upper gates follow least; reset drops the trim code, so it is set again
alterparam fin=50meg
alterparam step_time=400n
reset
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
save loadp loadn inp inn $device_nodes
tran 400p 8.8u 0 400p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata stress_50m.txt vout vin $device_nodes
.endc
.end
