* core as an extraction writes it: flat, devices renumbered, nets named by their path
.subckt core inp inn outp outn vg2 vg3 vb1 vdd vss
X0 xarmp_g2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X1 vg2 xarmp_g2 vss sky130_fd_pr__res_high_po_0p35 l=110
X2 xarmp_feedback outp vss sky130_fd_pr__res_high_po_5p73 l=5
X3 xarmp_feedback g1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
X4 vb1 g1p vss sky130_fd_pr__res_high_po_0p69 l=0.7
X5 outn xarmn_feedback vss sky130_fd_pr__res_high_po_5p73 l=5
X6 xarmn_feedback g1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
X7 vb1 g1n vss sky130_fd_pr__res_high_po_0p69 l=0.7
X8 n1p g1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 n1n g1n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 xarmp_feedback vss 1.2e-15
C1 xarmn_feedback vss 1.2e-15
.ends
