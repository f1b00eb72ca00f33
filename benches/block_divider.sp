* pinstack block_divider: tap voltages against VDD, and their settling after a 2 us supply ramp
.include fixture.spice
.include load.spice

.param vstart=0 tramp=2u

.control
save vdd xdut.vg3 xdut.vg2 xdut.vcm
tran 2n 6u 0 2n

meas tran vdd_end avg v(vdd) from=5u to=6u
meas tran vg3_end avg v(xdut.vg3) from=5u to=6u
meas tran vg2_end avg v(xdut.vg2) from=5u to=6u
meas tran vcm_end avg v(xdut.vcm) from=5u to=6u
let vg3_ratio = vg3_end/vdd_end
let vg2_ratio = vg2_end/vdd_end
let vcm_ratio = vcm_end/vdd_end
echo "vg3_ratio = $&vg3_ratio"
echo "vg2_ratio = $&vg2_ratio"
echo "vcm_ratio = $&vcm_ratio"

* settling to 1 % of the final tap voltage, counted from the end of the ramp
let vg3_near = 0.99*vg3_end
let vg2_near = 0.99*vg2_end
let vcm_near = 0.99*vcm_end
meas tran vg3_at when v(xdut.vg3)=$&vg3_near cross=last
meas tran vg2_at when v(xdut.vg2)=$&vg2_near cross=last
meas tran vcm_at when v(xdut.vcm)=$&vcm_near cross=last
let vg3_settle_ns = (vg3_at - 2u)*1e9
let vg2_settle_ns = (vg2_at - 2u)*1e9
let vcm_settle_ns = (vcm_at - 2u)*1e9
echo "vg3_settle_ns = $&vg3_settle_ns"
echo "vg2_settle_ns = $&vg2_settle_ns"
echo "vcm_settle_ns = $&vcm_settle_ns"
.endc
.end
