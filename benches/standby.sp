* pinstack standby: supply current and device voltages after EN falls, and the standby operating point
.include fixture.spice
.include load.spice
.include trim.spice
.include nodes.spice

.param en_toggle1=100n

.control
set wr_singlescale
set wr_vecnames
save vsupply#branch $device_nodes
tran 10n 10u 0 10n
let supply = -i(vsupply)
wrdata standby.txt supply $device_nodes

* the operating point with EN low from the start, for comparison with the transient's end
alterparam en_start=0
alterparam en_toggle1=1
reset
alter etrim3 gain = $&trim_bit3
alter etrim2 gain = $&trim_bit2
alter etrim1 gain = $&trim_bit1
alter etrim0 gain = $&trim_bit0
op
let standby_op_ma = -1000*i(vsupply)
echo "op_supply_ma = $&standby_op_ma"
echo "op_n1p_v = $&v(xdut.xcore.n1p)"
echo "op_n2p_v = $&v(xdut.xcore.n2p)"
echo "op_nstack_v = $&v(xdut.xcore.nstack)"
echo "op_nrep_v = $&v(xdut.xcore.nrep)"
.endc
.end
