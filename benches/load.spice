* generators and the modulator's arms

* defaults, overridden by a deck's later .param
.param amp=0 fin=1g step_amp=0 step_db=1 step_time=20n

* 50 ohm generators in antiphase
vsourcep sourcep_tone 0 dc 0 ac 0.5 sin(0 {amp} {fin})
vsourcen sourcen_tone 0 dc 0 ac 0.5 180 sin(0 {-amp} {fin})
bstepp sourcep sourcep_tone v = step_amp*pow(10, floor(time/step_time)*step_db/20)*sin(2*pi*fin*time)
bstepn sourcen sourcen_tone v = -step_amp*pow(10, floor(time/step_time)*step_db/20)*sin(2*pi*fin*time)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* modulator arms, 50 ohm each back to the rail
rloadp loadp board 50
rloadn loadn board 50
