* pinstack core_stress: peak device voltages of the core alone up to compression, 1 GHz and 50 MHz
.include core_fixture.spice
.include trim.spice

* The pre-driver's output resistance is 74 ohm per side at tt, as the model bench fits it to the
* pre-driver's own S-parameters (its 120 ohm loads beside the pair's output resistance).
.param rdrive=74

* 22 steps of 20 cycles from 0.1 V per generator
.param step_amp=0.1 step_db=1 step_time=20n fin=1g

* generators in antiphase through the pre-driver's output resistance
bdrivep drivep 0 v = step_amp*pow(10, floor(time/step_time)*step_db/20)*sin(2*pi*fin*time)
bdriven driven 0 v = -step_amp*pow(10, floor(time/step_time)*step_db/20)*sin(2*pi*fin*time)
rdrivep drivep inp {rdrive}
rdriven driven inn {rdrive}

.control
set device_nodes = ( outp outn
+ xcore.n1p xcore.n2p xcore.g1p xcore.g2p xcore.g3p
+ xcore.n1n xcore.n2n xcore.g1n xcore.g2n xcore.g3n
+ xcore.nstack xcore.nrep xcore.vb1 vg2 )
set wr_singlescale
set wr_vecnames
save loadp loadn inp inn $device_nodes
tran 20p 440n 0 20p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata core_stress_1g.txt vout vin $device_nodes

* 50 MHz; reset drops the trim code, so it is set again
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
wrdata core_stress_50m.txt vout vin $device_nodes
.endc
.end
