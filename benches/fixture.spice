* pinstack bench fixture: supply, reference, trim, chokes, pads and bond wires
.include ../circuits/pinstack.spice

* defaults, overridden by a deck's later .param
.param vstart={vdd} tramp=1n
.param lbond=0.5n cpad=150f

* board supply and the IP's supply path
vsupply board 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd})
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

* EN through 1 kohm, following the board supply. It starts at en_start (1 is high) and
* flips at en_toggle1 and back at en_toggle2; the defaults keep it still.
.param en_start=1 en_toggle1=1 en_toggle2=2 en_edge=5n
ven enlevel 0 pwl(0 {en_start} {en_toggle1} {en_start} {en_toggle1+en_edge} {1-en_start}
+ {en_toggle2} {1-en_start} {en_toggle2+en_edge} {en_start})
ben endrive 0 v = v(board)*v(enlevel)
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

xdut inp inn outp outn iref trim3 trim2 trim1 trim0 en vdd 0 pinstack
