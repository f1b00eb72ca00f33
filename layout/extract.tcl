# flat extraction of the drawn core, capacitance only, one device per finger
# make extract runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

drc off
file mkdir build/layout/ext
cd build/layout/ext
path search ../mag
load core

# Flattened first: extracted by hierarchy, the deep n-well cells lend their p-well
# node to the substrate, and the wiring capacitance to substrate lands on n2n.
flatten core_flat
load core_flat
cellname delete core
cellname rename core_flat core
load core
select top cell
extract no resistance
extract do aliases
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
# Magic's own merge writes M= beside the summed junction areas, which ngspice then
# multiplies again, so merge_fingers.py joins the fingers instead.
ext2spice merge none
ext2spice cthresh 0
ext2spice -o core.spice core
quit -noprompt
