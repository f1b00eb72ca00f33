* pinstack top level

.subckt pinstack inp inn outp outn iref trim3 trim2 trim1 trim0 en vdd vss
xpredriver inp inn drivep driven vcm vbn ent ensb vdd vss predriver
xdivider vg3 vg2 vcm vdd vss divider
xcore drivep driven outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn en ent ensb vdd vss core
.ends pinstack
