* pinstack absmax: peak device voltages past compression, 1 GHz and 50 MHz
.include fixture.spice
.include load.spice
.include trim.spice
.include nodes.spice

* 30 steps of 20 cycles from 0.04 V per generator, at least 8 dB past compression at every corner
.param step_amp=0.04 step_db=1 step_time=20n fin=1g

.control
set wr_singlescale
set wr_vecnames
save loadp loadn inp inn $device_nodes
tran 20p 600n 0 20p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata absmax_1g.txt vout vin $device_nodes

* 50 MHz; reset drops the trim code, so it is set again
alterparam fin=50meg
alterparam step_time=400n
reset
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
save loadp loadn inp inn $device_nodes
tran 400p 12u 0 400p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata absmax_50m.txt vout vin $device_nodes
.endc
.end
