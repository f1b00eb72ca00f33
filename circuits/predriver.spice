* pinstack pre-driver

.subckt predriver inp inn outp outn vcm vbn vdd vss
.param wp=1000 nfp=100 lp=0.5
.param wt=2250 nft=450 lt=1

* input termination
* The centre node is tied to vss, not to vcm. The sources driving the pins sit at 0 V, so no
* DC flows here, whereas a tie to vcm would pull the divider tap down through the sources.
Xrtp inp ct vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4     $ 50 ohm, inp side
Xrtn inn ct vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4     $ 50 ohm, inn side
Xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5            $ centre AC ground, 9.1 pF
Xrct ct vss vss sky130_fd_pr__res_high_po w=0.35 l=100          $ centre DC tie, 100 kohm

* input coupling and gate bias
* 8 units, because the divider with the pair's Miller input capacitance sets the noise figure.
* The bottom plates face the gates. Their substrate parasitic, about 170 fF a side on the
* drawn block, adds to the gate load, which sets the 3 GHz input match.
Xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8            $ input coupling, 14.6 pF
Xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8            $ input coupling, 14.6 pF
Xrgp gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=20           $ gate bias, 20 kohm
Xrgn gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=20           $ gate bias, 20 kohm

* input pair
* 1000 um at 11.25 mA a side holds the noise figure under 8 dB at the hot, low-resistor
* crossings. Its gate capacitance limits the input match, which stays below -8.2 dB
* differential up to 1.2 GHz on the drawn block. A wider pair would lower the noise a little
* more and lose match.
Xmp outn gp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={wp} l={lp} nf={nfp}    $ pair, inp side
+ ad='int((nfp+1)/2)*wp/nfp*0.29' as='int((nfp+2)/2)*wp/nfp*0.29'
+ pd='2*int((nfp+1)/2)*(wp/nfp+0.29)' ps='2*int((nfp+2)/2)*(wp/nfp+0.29)'
Xmn outp gn tail vss sky130_fd_pr__nfet_g5v0d10v5 w={wp} l={lp} nf={nfp}    $ pair, inn side
+ ad='int((nfp+1)/2)*wp/nfp*0.29' as='int((nfp+2)/2)*wp/nfp*0.29'
+ pd='2*int((nfp+1)/2)*(wp/nfp+0.29)' ps='2*int((nfp+2)/2)*(wp/nfp+0.29)'

* loads
Xrdp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=15.66 m=8  $ 120 ohm load
Xrdn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=15.66 m=8  $ 120 ohm load

* tail
Xmt tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wt} l={lt} nf={nft}    $ 22.5 mA, 225 x vbn diode
+ ad='int((nft+1)/2)*wt/nft*0.29' as='int((nft+2)/2)*wt/nft*0.29'
+ pd='2*int((nft+1)/2)*(wt/nft+0.29)' ps='2*int((nft+2)/2)*(wt/nft+0.29)'
.ends predriver
