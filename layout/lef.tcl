# LEF abstract of a drawn cell, its pins as labelled and every other shape hidden under obstructions
# make layout runs: CELL=pinstack magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl

drc off
set cell $env(CELL)
cd build/layout/$cell/mag
load $cell
property LEFclass BLOCK
lef write ../../$cell.lef -hide
quit -noprompt
