* pinstack twotone: two equal tones at 990 and 1010 MHz, five levels 5 dB apart
.include fixture.spice
.include load.spice
.include trim.spice

* per-tone generator amplitude of the first level, each level 200 ns (two common periods)
.param tone_amp=0.0083 tone_db=5 tone_time=200n f1=990meg f2=1010meg

* The fixture's generators carry one frequency, so they stay at zero and both
* tones enter as the Norton form of the same 50 ohm generators (rsourcep, rsourcen).
* Every level starts where both tones cross zero, so the drive has no jump.
vsecond second 0 dc 1
btonesp 0 inp i = tone_amp*pow(10, floor(time/tone_time)*tone_db/20)*(sin(2*pi*f1*time) + v(second)*sin(2*pi*f2*time))/50
btonesn 0 inn i = -tone_amp*pow(10, floor(time/tone_time)*tone_db/20)*(sin(2*pi*f1*time) + v(second)*sin(2*pi*f2*time))/50

.control
* The first level's IM3 lies over 70 dB under the tones, so reltol is tightened
* tenfold for the transients (the trim search above keeps the configuration's).
option reltol=1e-5
save loadp loadn inp inn vchokep#branch vchoken#branch
set wr_singlescale
set wr_vecnames

* both tones
tran 5p 1u 0 5p
let iq_sum = i(vchokep) + i(vchoken)
meas tran iq_start find iq_sum at=0
meas tran iq_first avg iq_sum from=0 to=20n
let bias_drift_pct = 100*abs(iq_first - iq_start)/40m
echo "bias_drift_pct = $&bias_drift_pct"
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata twotone.txt vout vin

* f1 alone, for the numerical floor at the IM3 frequencies
alter vsecond dc = 0
tran 5p 1u 0 5p
let vout = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
wrdata onetone.txt vout vin
.endc
.end
