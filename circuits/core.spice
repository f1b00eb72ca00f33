* pinstack core: two stacked output arms and their bias

* passives of one arm
.subckt core_arm in out g1 g2 g3 n1 vb1 vg2 vg3 vbn hold ensb vss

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

* Rb bypass, about 70 ohm, closed while the pre-driver tail steps, so that the follower
* holds g1 against the 1.35 V common-mode step that Cc carries
* standby trickle, 5 uA, holds n1 below 1.6 V where leakage alone lifts it near vg2
xsn1 n1 ensb trickle vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xntrickle trickle vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

xsrb g1 hold vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad='2*10*0.29' as='3*10*0.29' pd='2*2*(10+0.29)' ps='2*3*(10+0.29)'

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
.subckt core_bias vb1 vg2 nrep nstack iref trim3 trim2 trim1 trim0 vbn ens ensb sink track trackb vdd vss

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
xnpd npd vbnpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=26 l=1 nf=5
+ ad='int((5+1)/2)*26/5*0.29' as='int((5+2)/2)*26/5*0.29'
+ pd='2*int((5+1)/2)*(26/5+0.29)' ps='2*int((5+2)/2)*(26/5+0.29)'
* Cascode gated by vg2. The mirror stays off below a vg2 of about 1 V and reaches full
* current near 1.6 V, so the loop cannot push vb1 and the replica drain up while the
* divider is still charging.
xncasc vbp vg2 npd vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=5
+ ad='int((5+1)/2)*25/5*0.29' as='int((5+2)/2)*25/5*0.29'
+ pd='2*int((5+1)/2)*(25/5+0.29)' ps='2*int((5+2)/2)*(25/5+0.29)'
* follower sink, 400 uA
xnfol vb1 vbnfol vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8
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
xnfollow followd nrep vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
+ ad='int((8+1)/2)*40/8*0.29' as='int((8+2)/2)*40/8*0.29'
+ pd='2*int((8+1)/2)*(40/8+0.29)' ps='2*int((8+2)/2)*(40/8+0.29)'
* 2 pF bypass, kept small so the vb1 pole stays far above the crossover
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=17 m=2

* standby switches
* The mirrors are switched at their output gates and the vbn diode stays on, so IREF
* keeps vbn at its level and the wake-up does not wait for it.
xsnpd vbn track vbnpd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xsnpdoff vbnpd ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xsnfol vbn track vbnfol vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xsnfoloff vbnfol ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
* hold capacitors, 0.6 pF, for a few mV of charge injection
xsnpdp vbn trackb vbnpd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xsnfolp vbn trackb vbnfol vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xcvbnpd vbnpd vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcvbnfol vbnfol vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* Opening the follower's drain, not pulling against it, keeps the replica loop from
* sinking milliamps into the vb1 pull-down while nrep rises.
xsfollow followd ensb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad='1*10*0.29' as='2*10*0.29' pd='2*1*(10+0.29)' ps='2*2*(10+0.29)'
* The PMOS mirror's gate is pulled up so that its output stops with the replica. Left to
* its diode, the mirror kept charging nrep after the replica was off, up to clamp 1.
xsvbp vbp ens vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
* vb1 pull-down, about 170 ohm, takes the M1 gates down in about 50 ns
xsvb1 vb1 ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2
+ ad='1*6*0.29' as='2*6*0.29' pd='2*1*(6+0.29)' ps='2*2*(6+0.29)'

* Standby holds for the replica. With no current the slices' middle node floats up to
* within a threshold of vg2, which is past 1.8 V across the M1 slice at 3.465 V. nrep is
* tied to vg2, near its operating level, and a 5 uA trickle holds nstack below 1.5 V.
xsnrep vg2 ens nrep vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xsnstack nstack ensb trickle vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xntrickle trickle vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
* While the tail ramps down, its common-mode step pushes about 0.7 mA into the M1 gates
* through Cc. This sink keeps the follower conducting so that it holds them.
xssink vb1 sink sinkr vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xrsink sinkr vss vss sky130_fd_pr__res_high_po w=5.73 l=6
.ends core_bias

* enable sequencing: the stack on first and off last, the pre-driver tail inside it
.subckt core_enable en ens ensb ent hold sink track trackb vdd vss

* input buffer, gated by the supply detector
xinbuf1p enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xinbuf1n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xinbuf2p1 enm enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xinbuf2p2 eni lowb enm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xinbuf2n1 eni enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xinbuf2n2 eni lowb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* Supply detector. The driver stays in standby until VDD passes an NMOS and a PMOS
* threshold (about 2 V), because below that the mirrors' pass switches cannot carry vbn
* and the pre-driver's outputs, rising with VDD, would carry the M1 gates up through Cc.
xlowsrc lowref vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlowdiode lowref lowref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlowsense lowgood lowref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlowload lowgood vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlowbufp lowb lowgood vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xlowbufn lowb lowgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* Delay with its own resistor for each edge: 0.12 to 0.19 us over the corners from EN
* rising to the tail, once the stack's current is up, and 0.29 to 0.48 us from EN falling
* to the stack, once the tail's gate has ramped below threshold.
xdelp delayup enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xdeln delaydown enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xrdelup delayup delayed vss sky130_fd_pr__res_high_po w=0.35 l=70
xrdeldown delayed delaydown vss sky130_fd_pr__res_high_po w=0.35 l=110
xcdelay delayed vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xdelbuf1p delayedb delayed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xdelbuf1n delayedb delayed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xdelbuf2p delayedi delayedb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xdelbuf2n delayedi delayedb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* stack enable, either input high
xnorp1 xnorm eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xnorp2 ensb delayedi xnorm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xnorn1 ensb eni vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xnorn2 ensb delayedi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xensbufp ens ensb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xensbufn ens ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* tail enable, both inputs high
xnandp1 entb eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xnandp2 entb delayedi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xnandn1 entb eni xnandm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xnandn2 xnandm delayedi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xentbufp ent entb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xentbufn ent entb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* Tail settled. The mirrors reconnect when the RC node passes about 1 V and the Rb bypass
* opens at mid-supply, 0.31 to 0.56 us after EN rising, so the loop settles to the
* reconnected mirrors while the bypass still holds g1. The full RF drive reaches the stack
* only then, well over three times R3 (C3 + Cgd3) after the stack's current is up. The
* first inverters after the slow RC nodes are 4 um long or more, so their current while
* the input crosses stays near 5 uA and does not hold the supply above standby.
xrlate ent late vss sky130_fd_pr__res_high_po w=0.35 l=150
xclate late vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xlatereset late entb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xlatebuf1p lateb late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlatebuf1n lateb late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xlatebuf2p latei lateb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xlatebuf2n latei lateb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xearlyp earlyb late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xearlyn earlyb late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'

* Rb bypass, from EN falling through standby until the tail has settled
xholdp1 hold ent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xholdp2 hold latei vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xholdn1 hold ent xholdm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xholdn2 xholdm latei vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'

* Mirror tracking. The tail's gate charge comes from vbn while it ramps up, so the
* stack's mirror gates hold their level on their own capacitors until it has settled.
xrampp1 rampingb ent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xrampp2 rampingb earlyb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xrampn1 rampingb ent xrampm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xrampn2 xrampm earlyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackp1 trackb ens vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackp2 trackb rampingb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackn1 trackb ens xtrackm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackn2 xtrackm rampingb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackbufp track trackb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)'
xtrackbufn track trackb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'

* vb1 sink, from EN falling until the stack goes off
xsinkp1 xsinkm eni vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xsinkp2 sink ensb xsinkm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
+ ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)'
xsinkn1 sink eni vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
xsinkn2 sink ensb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)'
.ends core_enable

.subckt core inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn en ent ensb vdd vss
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

xarmp inp outp g1p g2p g3p n1p vb1 vg2 vg3 vbn hold ensb vss core_arm
xarmn inn outn g1n g2n g3n n1n vb1 vg2 vg3 vbn hold ensb vss core_arm
xbias vb1 vg2 nrep nstack iref trim3 trim2 trim1 trim0 vbn ens ensb sink track trackb vdd vss core_bias
xenable en ens ensb ent hold sink track trackb vdd vss core_enable
.ends core
