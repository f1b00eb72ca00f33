# pinstack IP: the three drawn blocks placed, wired and pinned
# make layout runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pinstack.tcl

source layout/common.tcl
snap internal
drc off

set port_order {inp inn outp outn iref trim3 trim2 trim1 trim0 en vdd vss}

# Work from the IP's own cell folder, so the paths that its instances keep hold
# for the extraction, which runs beside it.
set here [pwd]
file mkdir build/layout/pinstack/mag
cd build/layout/pinstack/mag
file delete -force pinstack.mag
foreach block {core predriver divider} {
    addpath ../../$block/mag
}
foreach block {core predriver divider} {
    load $block
}

# Floorplan, in the core's own coordinates: the core with its outputs on the top
# edge, the pre-driver under the stacks with its outputs facing the Cc inputs
# on the core's bottom edge, the divider on the left. Supply rails run down both
# sides, vss inside and vdd outside, joined by two straps along the bottom.
set top 200.0
set bottom -320.0
set predriver_y -217.0
set divider_x -857.52
set divider_y -156.0
set left_vdd {-900.0 -885.0}
set left_vss {-880.0 -865.0}
set right_vss {440.0 455.0}
set right_vdd {460.0 475.0}
set vss_strap {-300.0 -290.0}
set vdd_strap {-318.0 -306.0}

# a pin on the IP's edge, with its direction and use for the LEF
proc pin {name class use layer x1 y1 x2 y2} {
    port_at $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

load pinstack
place_cell core xcore 0 0
place_cell predriver xpredriver 0 $predriver_y
place_cell divider xdivider $divider_x $divider_y

# pre-driver outputs to the Cc inputs: a mirrored pair on metal5 just above the
# pre-driver, each rising into the middle of its Cc input strip
set drive_run {-36.0 -32.0}
set cc_middle 350.09
foreach {net xa xb s} {drivep -6.0 -2.0 -1 driven 2.0 6.0 1} {
    rect m5 $xa [expr {$predriver_y + 172.0}] $xb [lindex $drive_run 1]
    set far [expr {$s * ($cc_middle + 2.0)}]
    rect m5 $xa [lindex $drive_run 0] $far [lindex $drive_run 1]
    rect m5 [expr {$s * ($cc_middle - 2.0)}] [lindex $drive_run 0] $far 2.6
    label_at $net m5 [expr {$s * 100.0}] [lindex $drive_run 0] [expr {$s * 102.0}] [lindex $drive_run 1]
}

# outputs up to the top edge
foreach {name xa xb} {outp -66.0 -60.0 outn 60.0 66.0} {
    rect m5 $xa 174.0 $xb $top
    pin $name output signal m5 $xa [expr {$top - 2.0}] $xb $top
}

# divider taps: vg3 and vg2 from the divider's top edge along the IP's top edge,
# dropping to metal4 beside the core's gate-bias lines to reach them; vcm down the
# gap beside the core and into the pre-driver
set tap_y [expr {$divider_y + 208.3}]
set vg3_x [expr {$divider_x + 60.0}]
set vg2_x [expr {$divider_x + 200.0}]
set vg3_line 195.0
set vg2_line 189.0
set divider_top [expr {$divider_y + 342.0}]
foreach {net x y} [list vg3 $vg3_x $vg3_line vg2 $vg2_x $vg2_line] {
    rect m5 [expr {$x - 0.8}] [expr {$divider_top - 1.0}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] -115.0 [expr {$y + 0.8}]
    via45 -115.0 $y
    label_at $net m5 -200.0 [expr {$y - 0.8}] -198.0 [expr {$y + 0.8}]
}
rect m4 -115.0 [expr {$vg3_line - 0.8}] -99.0 [expr {$vg3_line + 0.8}]
via45 -99.0 $vg3_line
rect m5 -99.8 163.0 -98.2 $vg3_line
rect m4 -115.0 [expr {$vg2_line - 0.8}] -93.7 [expr {$vg2_line + 0.8}]
rect m4 -94.3 131.05 -93.7 [expr {$vg2_line + 0.8}]
via45 -94.0 131.05

set vcm_x -440.0
set vcm_y [expr {$predriver_y + 165.0}]
set divider_right [expr {$divider_x + 395.52}]
rect m4 $divider_right [expr {$tap_y - 1.3}] [expr {$vcm_x + 1.0}] [expr {$tap_y + 1.3}]
rect m4 [expr {$vcm_x - 1.0}] [expr {$vcm_y - 0.8}] [expr {$vcm_x + 1.0}] [expr {$tap_y + 1.3}]
rect m4 $vcm_x [expr {$vcm_y - 0.8}] -160.5 [expr {$vcm_y + 0.8}]

# Both enter the pre-driver on metal5 across its top vdd bus, so their vias sit
# outside it.
via45 -160.5 $vcm_y
rect m5 -161.3 [expr {$vcm_y - 0.8}] -157.0 [expr {$vcm_y + 0.8}]
label_at vcm m4 -300.0 [expr {$vcm_y - 0.8}] -298.0 [expr {$vcm_y + 0.8}]

# vbn from the bias cell's east edge under the bias cell and the pre-driver, up the
# pre-driver's left side on metal3, under vcm, into its vbn entry
set vbn_y [expr {$predriver_y + 169.0}]
set vbn_track -284.0
set vbn_east [expr {-277.05 + 27.0}]
set vbn_x -175.0
rect m4 432.0 [expr {$vbn_east - 0.25}] 437.0 [expr {$vbn_east + 0.25}]
rect m4 435.8 [expr {$vbn_track - 0.4}] 437.0 [expr {$vbn_east + 0.25}]
rect via3 436.0 [expr {$vbn_track - 0.3}] 436.8 [expr {$vbn_track + 0.3}]
rect m3 $vbn_x [expr {$vbn_track - 0.4}] 437.0 [expr {$vbn_track + 0.4}]
rect m3 [expr {$vbn_x - 0.4}] [expr {$vbn_track - 0.4}] [expr {$vbn_x + 0.4}] [expr {$vbn_y + 0.4}]
rect m3 $vbn_x [expr {$vbn_y - 0.4}] -160.0 [expr {$vbn_y + 0.4}]
rect via3 -160.96 [expr {$vbn_y - 0.16}] -160.64 [expr {$vbn_y + 0.16}]
via45 -160.8 $vbn_y
rect m5 -161.6 [expr {$vbn_y - 0.8}] -157.0 [expr {$vbn_y + 0.8}]
label_at vbn m3 -300.0 [expr {$vbn_track - 0.4}] -298.0 [expr {$vbn_track + 0.4}]

# tail enable and stack-off from the core's sequencer into the pre-driver's right edge,
# across the gap between their ports
foreach {net ya yb} {ent -58.4 -56.8 ensb -61.6 -60.0} {
    rect m4 157.0 $ya 159.0 $yb
    label_at $net m4 157.0 $ya 159.0 $yb
}

# supply rails and straps
proc rail {x1 x2 y1 y2} {
    rect m5 $x1 $y1 $x2 $y2
}
rail {*}$left_vdd [lindex $vdd_strap 0] $top
rail {*}$left_vss [lindex $vss_strap 0] $top
rail {*}$right_vss [lindex $vss_strap 0] $top
rail {*}$right_vdd [lindex $vdd_strap 0] $top
rail [lindex $left_vss 0] [lindex $right_vss 1] {*}$vss_strap
rail [lindex $left_vdd 0] [lindex $right_vdd 1] {*}$vdd_strap

# metal3 to metal5 over a rectangle
proc stack35 {x1 y1 x2 y2} {
    foreach layer {m3 m4 m5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

# core: vss bus to both inner rails, the left one through the divider's vss column,
# and its vdd track under the right vss rail to the right vdd rail
rect m3 -460.0 -26.0 -431.0 -14.0
stack35 -460.0 -26.0 -445.0 -14.0
rect m5 -464.0 -26.0 -445.0 -14.0
rect m3 431.0 -20.0 [lindex $right_vss 1] -14.0
stack35 {*}[lindex $right_vss 0] -20.0 [lindex $right_vss 1] -14.0
rect m3 432.0 -29.0 [lindex $right_vdd 1] -27.0
foreach x {462.0 465.0 468.0 471.0} {
    rect via3 [expr {$x - 0.6}] -28.6 [expr {$x + 0.6}] -27.4
}
rect m4 [lindex $right_vdd 0] -29.0 [lindex $right_vdd 1] -27.0
rect via4 [expr {[lindex $right_vdd 0] + 0.4}] -28.6 [expr {[lindex $right_vdd 1] - 0.4}] -27.4

# divider: vss column down to the vss strap; vdd across the left vss rail on metal4
set divider_vss {-475.48 -463.48}
rect m5 [lindex $divider_vss 0] [lindex $vss_strap 0] [lindex $divider_vss 1] $divider_y
set divider_vdd [list [expr {$divider_y + 167.0}] [expr {$divider_y + 177.4}]]
set stub [expr {[lindex $left_vss 1] + 4.0}]
rect m5 $stub [expr {[lindex $divider_vdd 0] + 1.0}] [expr {$divider_x + 1.0}] [expr {[lindex $divider_vdd 1] - 1.0}]
foreach x [list [expr {$stub + 1.0}] [expr {([lindex $left_vdd 0] + [lindex $left_vdd 1]) / 2.0}]] {
    for {set y [expr {[lindex $divider_vdd 0] + 2.5}]} {$y < [lindex $divider_vdd 1] - 2.0} {set y [expr {$y + 2.0}]} {
        via45 $x $y
    }
}
rect m4 [lindex $left_vdd 0] [expr {[lindex $divider_vdd 0] + 1.5}] [expr {$stub + 1.8}] [expr {[lindex $divider_vdd 1] - 1.5}]

# pre-driver: vss down to the strap; vdd along its top bus on metal5, across the
# right vss rail on metal4
set predriver_top [expr {$predriver_y + 172.0}]
rect m5 -8.0 [lindex $vss_strap 1] 8.0 [expr {$predriver_y + 2.0}]
set feed [list [expr {$predriver_top - 8.5}] [expr {$predriver_top - 1.5}]]
rect m5 100.0 [lindex $feed 0] 438.0 [lindex $feed 1]
rect via4 100.4 [expr {[lindex $feed 0] + 0.4}] 157.6 [expr {[lindex $feed 1] - 0.4}]
rect m4 428.0 [lindex $feed 0] [lindex $right_vdd 1] [lindex $feed 1]
rect via4 428.4 [expr {[lindex $feed 0] + 0.4}] 437.6 [expr {[lindex $feed 1] - 0.4}]
rect via4 [expr {[lindex $right_vdd 0] + 0.4}] [expr {[lindex $feed 0] + 0.4}] \
    [expr {[lindex $right_vdd 1] - 0.4}] [expr {[lindex $feed 1] - 0.4}]

# inputs down to the bottom edge, under the vbn track and both straps
foreach {name xa xb} {inp -100.0 -96.0 inn 96.0 100.0} {
    rect m4 $xa $bottom $xb [expr {$predriver_y + 1.2}]
    pin $name input signal m4 $xa $bottom $xb [expr {$bottom + 2.0}]
}

# reference, trim and enable on the right edge, under both rails
foreach name {iref trim3 trim2 trim1 trim0 en} {
    load core
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    load pinstack
    set y [expr {($y1 + $y2) / 400.0}]
    rect m4 [expr {$x1 / 200.0}] [expr {$y - 0.5}] [lindex $right_vdd 1] [expr {$y + 0.5}]
    pin $name input signal m4 [expr {[lindex $right_vdd 1] - 2.0}] [expr {$y - 0.5}] [lindex $right_vdd 1] [expr {$y + 0.5}]
}

# supply pins on both sides
# The labels cover the whole rails, so the LEF gives the whole rails as pins.
foreach {name use bottom rails} [list vdd power [lindex $vdd_strap 0] [list $left_vdd $right_vdd] \
                                     vss ground [lindex $vss_strap 0] [list $left_vss $right_vss]] {
    foreach x $rails {
        pin $name inout $use m5 [lindex $x 0] $bottom [lindex $x 1] $top
    }
}

# Only the top cell is saved here: the blocks stay as their own scripts saved them,
# and a fresh Magic writes the GDS for the reason given at save_layout.
load pinstack
save pinstack
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
catch {exec magic -dnull -noconsole -rcfile $rcfile << "load pinstack\ngds write ../../pinstack.gds\nquit -noprompt\n"} written
puts $written
cd $here
quit -noprompt
