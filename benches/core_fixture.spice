* pinstack core bench fixture: supply, reference, divider, trim, vbn load, chokes, pads and bond wires
.include ../circuits/divider.spice

* defaults, overridden by a deck's later .param
.param lbond=0.5n cpad=150f

* board supply and the IP's supply path
vsupply board 0 dc {vdd}
lsupply board vsupply_l 1n
rsupply vsupply_l vdd 0.2

* reference current and its shunt
iref 0 iref 100u
rrefshunt iref 0 1meg

* trim pins at code 8 through 1 kohm, following the board supply
etrim3 trimdrive3 0 board 0 1
etrim2 trimdrive2 0 board 0 0
etrim1 trimdrive1 0 board 0 0
etrim0 trimdrive0 0 board 0 0
rtrim3 trimdrive3 trim3 1k
rtrim2 trimdrive2 trim2 1k
rtrim1 trimdrive1 trim1 1k
rtrim0 trimdrive0 trim0 1k

* Gate bias taps. vcm only feeds the pre-driver's gate resistors, which carry no DC, so it
* stays open here.
xdivider vg3 vg2 vcm vdd 0 divider

* vbn load: the pre-driver's tail device, its drain held at the tail node's 0.74 V (tt)
xtail tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2250 l=1 nf=450
+ ad='int((450+1)/2)*2250/450*0.29' as='int((450+2)/2)*2250/450*0.29'
+ pd='2*int((450+1)/2)*(2250/450+0.29)' ps='2*int((450+2)/2)*(2250/450+0.29)'
vtail tail 0 0.74

* EN through 1 kohm from the board supply
een endrive 0 board 0 1
ren endrive en 1k

* chokes, Q of 30 at 1 GHz
vchokep board chokep 0
lchokep chokep chokep_l 1u
rchokep chokep_l outp 1
rchokeqp chokep outp 188k
vchoken board choken 0
lchoken choken choken_l 1u
rchoken choken_l outn 1
rchokeqn choken outn 188k

* pads and bond wires
cpadp outp 0 {cpad}
cpadn outn 0 {cpad}
lbondp outp loadp {lbond}
lbondn outn loadn {lbond}

* modulator arms, 50 ohm each back to the rail
rloadp loadp board 50
rloadn loadn board 50

xcore inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn en ent ensb vdd 0 core
