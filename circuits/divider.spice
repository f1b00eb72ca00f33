* pinstack bias divider and supply decoupling

.subckt divider vg3 vg2 vcm vdd vss

* segment lengths, w=5.73 (about 57 ohm/um plus 73 ohm of heads), 12 kohm in all
* vdd-vg3 0.075, vg3-vg2 0.325, vg2-vcm 0.015, vcm-vss 0.585 of the string
.param l3=14.61 l2=67.58 lc=1.905 l0=122.66

* string
Xr3 vdd vg3 vss sky130_fd_pr__res_high_po w=5.73 l={l3}        $ vg3 at 0.925 x VDD
Xr2 vg3 vg2 vss sky130_fd_pr__res_high_po w=5.73 l={l2}        $ vg2 at 0.600 x VDD, M2 takes DC drop off M1 and M3
Xrc vg2 vcm vss sky130_fd_pr__res_high_po w=5.73 l={lc}        $ vcm at 0.585 x VDD
Xr0 vcm vss vss sky130_fd_pr__res_high_po w=5.73 l={l0}        $ bottom leg

* tap bypass
Xc3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122              $ 30 pF
Xc2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122              $ 30 pF
Xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122              $ 30 pF

* supply decoupling
* The 1 nH supply bond wire rings with this decap near 500 MHz. The series resistor
* keeps the Q of that resonance near 1.
Xcd vdd dd sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5           $ 100 pF decap
Xrd dd vss vss sky130_fd_pr__res_high_po w=5.73 l=1 m=52        $ 2.5 ohm damping
.ends divider
