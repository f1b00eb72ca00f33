* pinstack bias divider and supply decoupling

.subckt divider vg3 vg2 vcm vdd vss

* String of 40 equal units, w=5.73 l=4, 299 ohm each (12.0 kohm, 0.275 mA at 3.3 V).
* Each unit is written as its own instance because each has its own heads in the
* layout, and LVS does not see units in series as one long resistor.

* vdd to vg3, 3 units
Xr3_1 vdd s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr3_2 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr3_3 s3_2 vg3 vss sky130_fd_pr__res_high_po w=5.73 l=4        $ vg3 at 37/40 = 0.925 x VDD

* vg3 to vg2, 13 units
Xr2_1 vg3 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_4 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_5 s2_4 s2_5 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_6 s2_5 s2_6 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_7 s2_6 s2_7 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_8 s2_7 s2_8 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_9 s2_8 s2_9 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_10 s2_9 s2_10 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_11 s2_10 s2_11 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_12 s2_11 s2_12 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr2_13 s2_12 vg2 vss sky130_fd_pr__res_high_po w=5.73 l=4      $ vg2 at 24/40 = 0.600 x VDD, M2 takes DC drop off M1 and M3

* vg2 to vcm, 1 unit
Xrc vg2 vcm vss sky130_fd_pr__res_high_po w=5.73 l=4            $ vcm at 23/40 = 0.575 x VDD

* vcm to vss, 23 units
Xr0_1 vcm s0_1 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_2 s0_1 s0_2 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_3 s0_2 s0_3 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_4 s0_3 s0_4 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_5 s0_4 s0_5 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_6 s0_5 s0_6 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_7 s0_6 s0_7 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_8 s0_7 s0_8 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_9 s0_8 s0_9 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_10 s0_9 s0_10 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_11 s0_10 s0_11 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_12 s0_11 s0_12 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_13 s0_12 s0_13 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_14 s0_13 s0_14 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_15 s0_14 s0_15 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_16 s0_15 s0_16 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_17 s0_16 s0_17 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_18 s0_17 s0_18 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_19 s0_18 s0_19 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_20 s0_19 s0_20 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_21 s0_20 s0_21 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_22 s0_21 s0_22 vss sky130_fd_pr__res_high_po w=5.73 l=4
Xr0_23 s0_22 vss vss sky130_fd_pr__res_high_po w=5.73 l=4       $ bottom leg

* Tap bypass. A 30 um unit is 1.82 pF with the model's edge growth, so 16 units come
* nearest 30 pF (17 would give 30.9 pF).
Xc3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16           $ 29.1 pF
Xc2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16           $ 29.1 pF
Xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16           $ 29.1 pF

* supply decoupling
* The 1 nH supply bond wire rings with this decap near 500 MHz. The series resistor
* keeps the Q of that resonance near 1.
Xcd vdd dd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55            $ 100 pF decap
Xrd dd vss vss sky130_fd_pr__res_high_po w=5.73 l=1 m=52        $ 2.5 ohm damping
.ends divider
