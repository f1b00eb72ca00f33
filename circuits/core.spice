* pinstack core: two stacked output arms and their bias

.subckt core_arm in out vb1 vg2 vg3 vdd vss
* finger layout of the 480 um devices: 96 fingers of 5 um
.param wm=480 nfm=96 wf={wm/nfm}
.param adm={int((nfm+1)/2)*wf*0.29} asm={int((nfm+2)/2)*wf*0.29}
.param pdm={2*int((nfm+1)/2)*(wf+0.29)} psm={2*int((nfm+2)/2)*(wf+0.29)}

* stack, 20 mA each at about 0.87 V of VGS
xm1 n1 g1 vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm2 n2 g2 n1 vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}
xm3 out g3 n2 n2 sky130_fd_pr__nfet_01v8 w={wm} l=0.15 nf={nfm} ad={adm} as={asm} pd={pdm} ps={psm}

* M3 sits in its own deep n-well, body on its source. The kit's p-well to
* deep n-well diode model stops ngspice's transient, so its junction is an
* estimated capacitor (800 um2, 150 um of edge).
cdeepwell n2 vdd 140f

* Gate caps for equal thirds of the swing. The start was equation 3.10, with C_gd,
* of A Fully Differential, Wide Band, 4-Stacked RF Driver for Photonic Modulators
* (section 3.2); the values were then set in the stress bench.
xc2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias, 110 kohm so the gates follow down to 2.5 MHz
xr2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=110
xr3 vg3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=110

* interstage coupling, 45 pF for a lower band edge near 20 MHz
xcc in g1 sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* M1 bias from vb1, 0.86 kohm keeps the gate settling under 60 ns
xrb vb1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=0.7

* shunt feedback, 355 ohm with 29 pF for Rf Cfb near 10 ns
xrf out feedback vss sky130_fd_pr__res_high_po w=5.73 l=5
xcf feedback g1 sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* wire loads
cwin in vss 40f
cwg1 g1 vss 30f
cwout out vss 60f
.ends core_arm

.subckt core_bias vb1 vg2 iref trim3 trim2 trim1 trim0 vbn vdd vss

* reference diode
* about 1 kohm, keeps the pin capacitance off the diode node
XRREF iref vbn vss sky130_fd_pr__res_high_po w=1.41 l=3.15
* unit device at 100 uA, the pre-driver tail is 150 of these
XNREF vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2
+ ad='int((2+1)/2)*10/2*0.29' as='int((2+2)/2)*10/2*0.29'
+ pd='2*int((2+1)/2)*(10/2+0.29)' ps='2*int((2+2)/2)*(10/2+0.29)'
* 2 pF bypass
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* NMOS mirror outputs
* 2.5 units plus 4 % (260 uA). The extra width makes up for the lower VDS here
* (0.5 to 0.8 V against 1.2 V on the reference) and for the IREF shunt loss.
XNPD npd vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=26 l=1 nf=5
+ ad='int((5+1)/2)*26/5*0.29' as='int((5+2)/2)*26/5*0.29'
+ pd='2*int((5+1)/2)*(26/5+0.29)' ps='2*int((5+2)/2)*(26/5+0.29)'
* Cascode gated by vg2. The mirror stays off below a vg2 of about 1 V and reaches full
* current near 1.6 V, so the loop cannot push vb1 and the replica drain up while the
* divider is still charging.
XNCASC vbp vg2 npd vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=5
+ ad='int((5+1)/2)*25/5*0.29' as='int((5+2)/2)*25/5*0.29'
+ pd='2*int((5+1)/2)*(25/5+0.29)' ps='2*int((5+2)/2)*(25/5+0.29)'
* follower sink, 400 uA
XNFOL vb1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8
+ ad='int((8+1)/2)*40/8*0.29' as='int((8+2)/2)*40/8*0.29'
+ pd='2*int((8+1)/2)*(40/8+0.29)' ps='2*int((8+2)/2)*(40/8+0.29)'

* PMOS mirror, one 40/4 finger per 31.25 uA unit
* 8 units, 250 uA, long L for matching and output resistance
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=8
+ ad='int((8+1)/2)*320/8*0.29' as='int((8+2)/2)*320/8*0.29'
+ pd='2*int((8+1)/2)*(320/8+0.29)' ps='2*int((8+2)/2)*(320/8+0.29)'
* base, 32 units, 1 mA (80 % of code 8)
XPBASE nrep vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1280 l=4 nf=32
+ ad='int((32+1)/2)*1280/32*0.29' as='int((32+2)/2)*1280/32*0.29'
+ pd='2*int((32+1)/2)*(1280/32+0.29)' ps='2*int((32+2)/2)*(1280/32+0.29)'

* trim bits
* bit 0: 1 unit, 31.25 uA
XPBIT0 nbit0 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=1
+ ad='int((1+1)/2)*40/1*0.29' as='int((1+2)/2)*40/1*0.29'
+ pd='2*int((1+1)/2)*(40/1+0.29)' ps='2*int((1+2)/2)*(40/1+0.29)'
* steering pair and complement inverter, 5 um switches drop about 0.1 V
XSIN0 nrep trimb0 nbit0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad='int((1+1)/2)*5/1*0.29' as='int((1+2)/2)*5/1*0.29'
+ pd='2*int((1+1)/2)*(5/1+0.29)' ps='2*int((1+2)/2)*(5/1+0.29)'
XSDUMP0 vss trim0 nbit0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad='int((1+1)/2)*5/1*0.29' as='int((1+2)/2)*5/1*0.29'
+ pd='2*int((1+1)/2)*(5/1+0.29)' ps='2*int((1+2)/2)*(5/1+0.29)'
XINVP0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29'
+ pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XINVN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='int((1+1)/2)*1/1*0.29' as='int((1+2)/2)*1/1*0.29'
+ pd='2*int((1+1)/2)*(1/1+0.29)' ps='2*int((1+2)/2)*(1/1+0.29)'
* bit 1: 2 units, 62.5 uA
XPBIT1 nbit1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=2
+ ad='int((2+1)/2)*80/2*0.29' as='int((2+2)/2)*80/2*0.29'
+ pd='2*int((2+1)/2)*(80/2+0.29)' ps='2*int((2+2)/2)*(80/2+0.29)'
* steering pair and complement inverter, 10 um switches drop about 0.1 V
XSIN1 nrep trimb1 nbit1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad='int((1+1)/2)*10/1*0.29' as='int((1+2)/2)*10/1*0.29'
+ pd='2*int((1+1)/2)*(10/1+0.29)' ps='2*int((1+2)/2)*(10/1+0.29)'
XSDUMP1 vss trim1 nbit1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad='int((1+1)/2)*10/1*0.29' as='int((1+2)/2)*10/1*0.29'
+ pd='2*int((1+1)/2)*(10/1+0.29)' ps='2*int((1+2)/2)*(10/1+0.29)'
XINVP1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29'
+ pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XINVN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='int((1+1)/2)*1/1*0.29' as='int((1+2)/2)*1/1*0.29'
+ pd='2*int((1+1)/2)*(1/1+0.29)' ps='2*int((1+2)/2)*(1/1+0.29)'
* bit 2: 4 units, 125 uA
XPBIT2 nbit2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=4
+ ad='int((4+1)/2)*160/4*0.29' as='int((4+2)/2)*160/4*0.29'
+ pd='2*int((4+1)/2)*(160/4+0.29)' ps='2*int((4+2)/2)*(160/4+0.29)'
* steering pair and complement inverter, 20 um switches drop about 0.1 V
XSIN2 nrep trimb2 nbit2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad='int((2+1)/2)*20/2*0.29' as='int((2+2)/2)*20/2*0.29'
+ pd='2*int((2+1)/2)*(20/2+0.29)' ps='2*int((2+2)/2)*(20/2+0.29)'
XSDUMP2 vss trim2 nbit2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad='int((2+1)/2)*20/2*0.29' as='int((2+2)/2)*20/2*0.29'
+ pd='2*int((2+1)/2)*(20/2+0.29)' ps='2*int((2+2)/2)*(20/2+0.29)'
XINVP2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29'
+ pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XINVN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='int((1+1)/2)*1/1*0.29' as='int((1+2)/2)*1/1*0.29'
+ pd='2*int((1+1)/2)*(1/1+0.29)' ps='2*int((1+2)/2)*(1/1+0.29)'
* bit 3: 8 units, 250 uA
XPBIT3 nbit3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=8
+ ad='int((8+1)/2)*320/8*0.29' as='int((8+2)/2)*320/8*0.29'
+ pd='2*int((8+1)/2)*(320/8+0.29)' ps='2*int((8+2)/2)*(320/8+0.29)'
* steering pair and complement inverter, 40 um switches drop about 0.1 V
XSIN3 nrep trimb3 nbit3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad='int((4+1)/2)*40/4*0.29' as='int((4+2)/2)*40/4*0.29'
+ pd='2*int((4+1)/2)*(40/4+0.29)' ps='2*int((4+2)/2)*(40/4+0.29)'
XSDUMP3 vss trim3 nbit3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad='int((4+1)/2)*40/4*0.29' as='int((4+2)/2)*40/4*0.29'
+ pd='2*int((4+1)/2)*(40/4+0.29)' ps='2*int((4+2)/2)*(40/4+0.29)'
XINVP3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='int((1+1)/2)*2/1*0.29' as='int((1+2)/2)*2/1*0.29'
+ pd='2*int((1+1)/2)*(2/1+0.29)' ps='2*int((1+2)/2)*(2/1+0.29)'
XINVN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='int((1+1)/2)*1/1*0.29' as='int((1+2)/2)*1/1*0.29'
+ pd='2*int((1+1)/2)*(1/1+0.29)' ps='2*int((1+2)/2)*(1/1+0.29)'

* replica stack, 1/16 of M1 under 1/16 of M2
XRM1 nstack vb1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad='int((6+1)/2)*30/6*0.29' as='int((6+2)/2)*30/6*0.29'
+ pd='2*int((6+1)/2)*(30/6+0.29)' ps='2*int((6+2)/2)*(30/6+0.29)'
XRM2 nrep vg2 nstack vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
+ ad='int((6+1)/2)*30/6*0.29' as='int((6+2)/2)*30/6*0.29'
+ pd='2*int((6+1)/2)*(30/6+0.29)' ps='2*int((6+2)/2)*(30/6+0.29)'
* clamp 1, holds nrep within a PMOS threshold of vg2 while vg2 is low
XPCLAMPG vss vg2 nrep nrep sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad='int((2+1)/2)*20/2*0.29' as='int((2+2)/2)*20/2*0.29'
+ pd='2*int((2+1)/2)*(20/2+0.29)' ps='2*int((2+2)/2)*(20/2+0.29)'
* Clamp 2 bypasses the M2 slice when its VDS heads past 1.5 V at power-up. The body is on
* vdd to raise the threshold above the 1.35 V the slice sees in normal operation. At ss and
* 85 C up to 100 uA leaks through it, which moves nstack by a few mV and not the current.
XPCLAMPS nstack nstack nrep vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12
+ ad='int((12+1)/2)*120/12*0.29' as='int((12+2)/2)*120/12*0.29'
+ pd='2*int((12+1)/2)*(120/12+0.29)' ps='2*int((12+2)/2)*(120/12+0.29)'
* 1 pF, keeps clamp 2 gate-to-well coupling from lifting nstack while vdd ramps
XCST nstack vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 pF, dominant pole of the loop
XCC nrep vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* vb1 follower
* its VGS of 1.1 to 1.3 V keeps the M2 slice VDS at 0.65 V or more
XNFOLLOW vdd nrep vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad='int((8+1)/2)*40/8*0.29' as='int((8+2)/2)*40/8*0.29'
+ pd='2*int((8+1)/2)*(40/8+0.29)' ps='2*int((8+2)/2)*(40/8+0.29)'
* 2 pF bypass, kept small so the vb1 pole stays far above the crossover
XCB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends core_bias

.subckt core inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn vdd vss
xarmp inp outp vb1 vg2 vg3 vdd vss core_arm
xarmn inn outn vb1 vg2 vg3 vdd vss core_arm
xbias vb1 vg2 iref trim3 trim2 trim1 trim0 vbn vdd vss core_bias

* wire loads, vb1 runs to both arms
cwvb1 vb1 vss 60f
cwvg2 vg2 vss 60f
cwvg3 vg3 vss 60f
.ends core
