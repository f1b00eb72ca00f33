* pinstack block_predriver: pre-driver gain, pins to the core's input, and its band edges
.include fixture.spice
.include load.spice
.include trim.spice
.include predriver_gain.spice
.end
