* the assembled IP as an extraction writes it: flat, the core's nets named by their path
.subckt pinstack inp inn outp outn iref trim3 trim2 trim1 trim0 vdd vss
X0 xcore_xarmp_feedback outp vss sky130_fd_pr__res_high_po w=5.73 l=5
X1 xcore_xarmp_feedback xcore_g1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
X2 outn xcore_xarmn_feedback vss sky130_fd_pr__res_high_po w=5.73 l=5
X3 xcore_xarmn_feedback xcore_g1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
X4 vdd drivep vss sky130_fd_pr__res_high_po w=5.73 l=15.66 m=8
X5 xcore_n1p xcore_g1p vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96
C0 xcore_xarmp_feedback vss 1.2e-15
.ends pinstack
