* pinstack divider taps: vg3, vg2 and vcm against VDD at the operating point, with the whole driver as load
.include ../circuits/core.spice
.include ../circuits/predriver.spice
.include fixture.spice
.include load.spice

.control
op
let vg3_ratio = v(xdut.vg3)/v(vdd)
let vg2_ratio = v(xdut.vg2)/v(vdd)
let vcm_ratio = v(xdut.vcm)/v(vdd)
print vg3_ratio vg2_ratio vcm_ratio
.endc
.end
