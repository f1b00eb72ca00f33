* pinstack supply: idle currents of the IP's supply and output pins, for the widths of their paths
.include fixture.spice
.include load.spice
.include trim.spice

.control
op
* the IP's own supply current, through the 0.2 ohm of its supply path
let vdd_pin_ma = 1000*(v(vsupply_l) - v(vdd))/0.2
let output_stage_ma = 1000*(i(vchokep) + i(vchoken))
* everything returns through vss, IREF's 0.1 mA included
let vss_pin_ma = vdd_pin_ma + output_stage_ma + 0.1
echo "vdd_pin_ma = $&vdd_pin_ma"
echo "output_stage_ma = $&output_stage_ma"
echo "vss_pin_ma = $&vss_pin_ma"
.endc
.end
