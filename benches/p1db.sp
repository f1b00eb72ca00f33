* pinstack p1db: output 1-dB compression from a 1 GHz tone in 1 dB steps
.include fixture.spice
.include load.spice
.include trim.spice

* 22 steps of 20 cycles from 0.04 V per generator
.param step_amp=0.04 step_db=1 step_time=20n

.control
save loadp loadn inp inn vchokep#branch vchoken#branch
tran 20p 440n 0 20p

* a start from an unconverged point shows as drift of the bias in the first step
let iq_sum = i(vchokep) + i(vchoken)
meas tran iq_start find iq_sum at=0
meas tran iq_first avg iq_sum from=0 to=20n
let bias_drift_pct = 100*abs(iq_first - iq_start)/40m
echo "bias_drift_pct = $&bias_drift_pct"

let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt vout vin
.endc
.end
