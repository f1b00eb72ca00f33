* pinstack core: two stacked output arms and their bias

* passives of one arm
.subckt core_arm in out g1 g2 g3 vb1 vg2 vg3 vss

* Gate caps for equal thirds of the swing. The start was equation 3.10, with C_gd,
* of A Fully Differential, Wide Band, 4-Stacked RF Driver for Photonic Modulators
* (section 3.2); the values were then set in the stress bench.
xc2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias, 110 kohm so the gates follow down to 2.5 MHz
xr2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr3 vg3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=110

* Interstage coupling, 45 pF for a lower band edge near 20 MHz. The bottom plates
* face the pre-driver output, which has the lower impedance.
xcc g1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25

* M1 bias from vb1, 0.86 kohm keeps the gate settling under 60 ns
xrb vb1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=0.7

* shunt feedback, 355 ohm with 29 pF for Rf Cfb near 10 ns
xrf out feedback vss sky130_fd_pr__res_high_po w=5.73 l=5
xcf feedback g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
.ends core_arm

* one trim bit: a binary-weighted slice of the PMOS mirror and its steering pair
.subckt core_trim_bit nrep vbp trim vdd vss units=1
.param wbit={40*units} wswitch={5*units} nfswitch={max(1, units/2)}

* mirror units, one 40/4 finger per 31.25 uA
xpbit nbit vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wbit} l=4 nf={units}
+ ad='int((units+1)/2)*40*0.29' as='int((units+2)/2)*40*0.29'
+ pd='2*int((units+1)/2)*(40+0.29)' ps='2*int((units+2)/2)*(40+0.29)'

* steering pair, sized for about 0.1 V of drop
xsin nrep trimb nbit vdd sky130_fd_pr__pfet_g5v0d10v5 w={wswitch} l=0.5 nf={nfswitch}
+ ad='int((nfswitch+1)/2)*wswitch/nfswitch*0.29' as='int((nfswitch+2)/2)*wswitch/nfswitch*0.29'
+ pd='2*int((nfswitch+1)/2)*(wswitch/nfswitch+0.29)' ps='2*int((nfswitch+2)/2)*(wswitch/nfswitch+0.29)'
xsdump vss trim nbit vdd sky130_fd_pr__pfet_g5v0d10v5 w={wswitch} l=0.5 nf={nfswitch}
+ ad='int((nfswitch+1)/2)*wswitch/nfswitch*0.29' as='int((nfswitch+2)/2)*wswitch/nfswitch*0.29'
+ pd='2*int((nfswitch+1)/2)*(wswitch/nfswitch+0.29)' ps='2*int((nfswitch+2)/2)*(wswitch/nfswitch+0.29)'

* complement
xinvp trimb trim vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xinvn trimb trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
.ends core_trim_bit

* bias: reference, mirrors, trim and the replica loop's follower
.subckt core_bias vb1 vg2 nrep nstack iref trim3 trim2 trim1 trim0 vbn vdd vss

* reference diode
* about 1 kohm, keeps the pin capacitance off the diode node
xrref iref vbn vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* unit device at 100 uA, the pre-driver tail is 225 of these
xnref vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
+ ad='int((2+1)/2)*10/2*0.29' as='int((2+2)/2)*10/2*0.29'
+ pd='2*int((2+1)/2)*(10/2+0.29)' ps='2*int((2+2)/2)*(10/2+0.29)'
* 2 pF bypass
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 m=2

* NMOS mirror outputs
* 2.5 units plus 4 % (260 uA). The extra width makes up for the lower VDS here
* (0.5 to 0.8 V against 1.2 V on the reference) and for the IREF shunt loss.
xnpd npd vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=26 l=1 nf=5
+ ad='int((5+1)/2)*26/5*0.29' as='int((5+2)/2)*26/5*0.29'
+ pd='2*int((5+1)/2)*(26/5+0.29)' ps='2*int((5+2)/2)*(26/5+0.29)'
* Cascode gated by vg2. The mirror stays off below a vg2 of about 1 V and reaches full
* current near 1.6 V, so the loop cannot push vb1 and the replica drain up while the
* divider is still charging.
xncasc vbp vg2 npd vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=5
+ ad='int((5+1)/2)*25/5*0.29' as='int((5+2)/2)*25/5*0.29'
+ pd='2*int((5+1)/2)*(25/5+0.29)' ps='2*int((5+2)/2)*(25/5+0.29)'
* follower sink, 400 uA
xnfol vb1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8
+ ad='int((8+1)/2)*40/8*0.29' as='int((8+2)/2)*40/8*0.29'
+ pd='2*int((8+1)/2)*(40/8+0.29)' ps='2*int((8+2)/2)*(40/8+0.29)'

* PMOS mirror, one 40/4 finger per 31.25 uA unit
* 8 units, 250 uA, long L for matching and output resistance
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=8
+ ad='int((8+1)/2)*320/8*0.29' as='int((8+2)/2)*320/8*0.29'
+ pd='2*int((8+1)/2)*(320/8+0.29)' ps='2*int((8+2)/2)*(320/8+0.29)'
* base, 32 units, 1 mA (80 % of code 8)
xpbase nrep vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1280 l=4 nf=32
+ ad='int((32+1)/2)*1280/32*0.29' as='int((32+2)/2)*1280/32*0.29'
+ pd='2*int((32+1)/2)*(1280/32+0.29)' ps='2*int((32+2)/2)*(1280/32+0.29)'

* trim, 2.5 % of code 8 per unit
xbit0 nrep vbp trim0 vdd vss core_trim_bit units=1
xbit1 nrep vbp trim1 vdd vss core_trim_bit units=2
xbit2 nrep vbp trim2 vdd vss core_trim_bit units=4
xbit3 nrep vbp trim3 vdd vss core_trim_bit units=8

* clamp 1, holds nrep within a PMOS threshold of vg2 while vg2 is low
xpclampg vss vg2 nrep nrep sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad='int((2+1)/2)*20/2*0.29' as='int((2+2)/2)*20/2*0.29'
+ pd='2*int((2+1)/2)*(20/2+0.29)' ps='2*int((2+2)/2)*(20/2+0.29)'
* Clamp 2 bypasses the M2 slice when its VDS heads past 1.5 V at power-up. The body is on
* vdd to raise the threshold above the 1.35 V the slice sees in normal operation. At ss and
* 85 C up to 100 uA leaks through it, which moves nstack by a few mV and not the current.
xpclamps nstack nstack nrep vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12
+ ad='int((12+1)/2)*120/12*0.29' as='int((12+2)/2)*120/12*0.29'
+ pd='2*int((12+1)/2)*(120/12+0.29)' ps='2*int((12+2)/2)*(120/12+0.29)'
* 1 pF, keeps clamp 2 gate-to-well coupling from lifting nstack while vdd ramps
xcst nstack vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 pF, dominant pole of the loop
xcc nrep vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6

* vb1 follower
* its VGS of 1.1 to 1.3 V keeps the M2 slice VDS at 0.65 V or more
xnfollow vdd nrep vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad='int((8+1)/2)*40/8*0.29' as='int((8+2)/2)*40/8*0.29'
+ pd='2*int((8+1)/2)*(40/8+0.29)' ps='2*int((8+2)/2)*(40/8+0.29)'
* 2 pF bypass, kept small so the vb1 pole stays far above the crossover
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 m=2
.ends core_bias

.subckt core inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn vdd vss
* finger layout of the 480 um devices: 96 fingers of 5 um
.param wm=480 nfm=96 wf={wm/nfm}
.param adm={int((nfm+1)/2)*wf*0.29} asm={int((nfm+2)/2)*wf*0.29}
.param pdm={2*int((nfm+1)/2)*(wf+0.29)} psm={2*int((nfm+2)/2)*(wf+0.29)}

* stacks, 20 mA each at about 0.87 V of VGS
* M3 sits in its own deep n-well with its body on its source.
xm1p n1p g1p vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm2p n2p g2p n1p vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm3p outp g3p n2p n2p sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm1n n1n g1n vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm2n n2n g2n n1n vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm3n outn g3n n2n n2n sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}

* replica, 1/16 of M1 under 1/16 of M2
xrm1 nstack vb1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad='int((6+1)/2)*30/6*0.29' as='int((6+2)/2)*30/6*0.29'
+ pd='2*int((6+1)/2)*(30/6+0.29)' ps='2*int((6+2)/2)*(30/6+0.29)'
xrm2 nrep vg2 nstack vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad='int((6+1)/2)*30/6*0.29' as='int((6+2)/2)*30/6*0.29'
+ pd='2*int((6+1)/2)*(30/6+0.29)' ps='2*int((6+2)/2)*(30/6+0.29)'

xarmp inp outp g1p g2p g3p vb1 vg2 vg3 vss core_arm
xarmn inn outn g1n g2n g3n vb1 vg2 vg3 vss core_arm
xbias vb1 vg2 nrep nstack iref trim3 trim2 trim1 trim0 vbn vdd vss core_bias
.ends core
