* pinstack block_predriver_alone: pre-driver gain, pins to the core's input, in the pre-driver's own configuration
* That configuration supplies only the pre-driver, so the core and divider schematics come
* in here. The whole-driver configurations keep block_predriver.sp, because there these
* copies of the core's inner subcircuits clash with the ones signoff supplies.
.include ../circuits/core.spice
.include ../circuits/divider.spice
.include fixture.spice
.include load.spice
.include trim.spice
.include predriver_gain.spice
.end
