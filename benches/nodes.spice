* terminals of every 1.8 V device, as listed in stress_devices.txt
.control
set device_nodes = ( outp outn
+ xdut.xcore.xarmp.n1 xdut.xcore.xarmp.n2 xdut.xcore.xarmp.g1 xdut.xcore.xarmp.g2 xdut.xcore.xarmp.g3
+ xdut.xcore.xarmn.n1 xdut.xcore.xarmn.n2 xdut.xcore.xarmn.g1 xdut.xcore.xarmn.g2 xdut.xcore.xarmn.g3
+ xdut.xcore.xbias.nstack xdut.xcore.xbias.nrep xdut.xcore.vb1 xdut.vg2 )
.endc
