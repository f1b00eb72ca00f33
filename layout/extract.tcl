# flat extraction of one drawn block, capacitance only, one device per finger
# make extract runs: CELL=core magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

source layout/common.tcl
drc off
set cell $env(CELL)
file mkdir build/layout/$cell/ext
cd build/layout/$cell/ext
path search ../mag
load $cell

# Flattened first: extracted by hierarchy, the deep n-well cells lend their p-well
# node to the substrate, and the wiring capacitance to substrate lands on n2n.
flatten_in_place $cell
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
ext2spice -o $cell.spice $cell
quit -noprompt
