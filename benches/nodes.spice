* terminals of every 1.8 V device, as listed in stress_devices.txt
.control
set device_nodes = ( outp outn
+ xdut.xcore.n1p xdut.xcore.n2p xdut.xcore.g1p xdut.xcore.g2p xdut.xcore.g3p
+ xdut.xcore.n1n xdut.xcore.n2n xdut.xcore.g1n xdut.xcore.g2n xdut.xcore.g3n
+ xdut.xcore.nstack xdut.xcore.nrep xdut.xcore.vb1 xdut.vg2 )
.endc
