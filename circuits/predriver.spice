* pinstack pre-driver

.subckt predriver inp inn outp outn vcm vbn ent ensb vdd vss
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
Xmt tail vbt vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wt} l={lt} nf={nft}    $ 22.5 mA, 225 x vbn diode
+ ad='int((nft+1)/2)*wt/nft*0.29' as='int((nft+2)/2)*wt/nft*0.29'
+ pd='2*int((nft+1)/2)*(wt/nft+0.29)' ps='2*int((nft+2)/2)*(wt/nft+0.29)'

* Tail enable. The tail's gate charges from vbn through 2 kohm, a time constant near
* 20 ns, while the Rb bypass holds the M1 gates. It discharges at 15 uA, so that the
* 1.35 V rise of the output common mode on EN falling takes about 0.3 us and pushes no
* more into the M1 gates than the bias follower and its sink can take. The gate charge
* comes from vbn, so the stack's mirrors hold their gates while it flows.
Xentp entb ent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
Xentn entb ent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
Xson vbn ent ramp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2
+ ad='1*4*0.29' as='2*4*0.29' pd='2*1*(4+0.29)' ps='2*2*(4+0.29)'
Xrt ramp vbt vss sky130_fd_pr__res_high_po w=0.35 l=2          $ 2 kohm
Xsoff vbt entb discharge vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
Xmdis discharge vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 nf=1    $ 15 uA, 0.15 of the vbn diode
+ ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)'
* clamp once the stack is off, so that the tail's subthreshold current ends with it
Xclamp vbt ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
.ends predriver
