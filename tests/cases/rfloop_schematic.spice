* core as hierarchy: one arm subcircuit placed twice, as circuits/core.spice has it
.subckt core_arm in out g1 g2 g3 vb1 vg2 vg3 vss
xc2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xr2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr3 vg3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=110
xcc g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25
xrb vb1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=0.7
* shunt feedback
xrf out feedback vss sky130_fd_pr__res_high_po
+ w=5.73 l=5
xcf feedback g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
.ends core_arm

.subckt core inp inn outp outn vg2 vg3 vb1 vdd vss
.param wm=480 nfm=96
xm1p n1p g1p vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={max(1, nfm)}
xm1n n1n g1n vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={max(1, nfm)}
xarmp inp outp g1p g2p g3p vb1 vg2 vg3 vss core_arm
xarmn inn outn g1n g2n g3n vb1 vg2 vg3 vss core_arm
.ends core
