# pinstack divider: bias string, tap bypass and supply decap, drawn from the kit's device generators
# make build/layout/divider.gds runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

source layout/common.tcl
snap internal
drc off

set port_order {vg3 vg2 vcm vdd vss}

# floorplan, from the bottom: vss rail, damping resistor, decap, string, tap caps, vss rail
set mid_x 181.23
set damp_y 10.5
set decap_y 95.0
set string_y 193.0
set tap_y 273.2
set tap_lower [expr {$tap_y - 2 * $mim_pitch_y}]
set tap_bar [list [expr {$tap_lower - 3.0}] [expr {$tap_lower - 0.4}]]
set vdd_bar [expr {$decap_y + 2.5 * $mim_pitch_y + 1.7}]
set right_rail [list 382.0 394.0]
set block_top 342.0

# string
# One letter per unit from the left: a (vdd to vg3, 3 units), b (vg3 to vg2, 13), c (vg2
# to vcm, 1), d (vcm to vss, 23) and x for the dummies. The centroid of a, and that of a
# and b together, sit within half a unit of the string's centre, so a linear gradient
# leaves the vg3 and vg2 ratios alone.
set order {x d b d d b a d b d d b d d b d d b d c a b d d b d d b d d b d d b d a b d d b d x}
set unit_pitch 6.21
set unit_len 4
set head 2.9975

# Each segment's units are chained from left to right, alternately through top and
# bottom heads, so one track a side carries all of a segment's links.
set chains {a {vdd bottom vg3} b {vg3 top vg2} c {vg2 bottom vcm} d {vcm top vss}}
set tracks {top {a 0 b 1 d 2 vg3 3 vcm 4} bottom {a 0 b 1 d 2 vg2 3 vss 4 vdd 5}}

set string_cell [generate sky130_fd_pr__res_high_po_5p73 [list w 5.73 l $unit_len nx [llength $order]]]
load divider
place_cell $string_cell xstring $mid_x $string_y

proc track_y {side name} {
    global tracks string_y
    set index [dict get [dict get $tracks $side] $name]
    if {$side eq "top"} {
        return [expr {$string_y + 6.0 + 1.6 * $index}]
    }
    return [expr {$string_y - 6.0 - 1.6 * $index}]
}

proc other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# from the head of the unit at x to its track on metal2
proc stub {x side track} {
    global string_y head
    set s [expr {$side eq "top" ? 1 : -1}]
    set yh [expr {$string_y + $s * $head}]
    set yt [track_y $side $track]
    rect via1 [expr {$x - 0.35}] [expr {$yh - 0.85}] [expr {$x + 0.35}] [expr {$yh + 0.85}]
    rect m2 [expr {$x - 0.5}] [expr {$yh - $s * 0.95}] [expr {$x + 0.5}] [expr {$yt + $s * 0.4}]
    rect via2 [expr {$x - 0.3}] [expr {$yt - 0.22}] [expr {$x + 0.3}] [expr {$yt + 0.22}]
}

proc link {x1 x2 side track} {
    stub $x1 $side $track
    stub $x2 $side $track
    set y [track_y $side $track]
    rect m3 [expr {$x1 - 0.5}] [expr {$y - 0.4}] [expr {$x2 + 0.5}] [expr {$y + 0.4}]
}

set members {}
for {set k 0} {$k < [llength $order]} {incr k} {
    set x [expr {$mid_x + ($k - ([llength $order] - 1) / 2.0) * $unit_pitch}]
    dict lappend members [lindex $order $k] $x
}

# segment chains
set tap_x {}
dict for {segment chain} $chains {
    lassign $chain start side end
    set xs [dict get $members $segment]
    stub [lindex $xs 0] $side $start
    dict lappend tap_x $start [lindex $xs 0]
    for {set j 0} {$j < [llength $xs] - 1} {incr j} {
        set side [other $side]
        link [lindex $xs $j] [lindex $xs [expr {$j + 1}]] $side $segment
    }
    set side [other $side]
    stub [lindex $xs end] $side $end
    dict lappend tap_x $end [lindex $xs end]
}

# dummies and the guard ring to vss
set ring_y [expr {$string_y - 4.645}]
foreach x [dict get $members x] {
    foreach side {top bottom} {
        set yh [expr {$string_y + ($side eq "top" ? $head : -$head)}]
        rect via1 [expr {$x - 0.35}] [expr {$yh - 0.85}] [expr {$x + 0.35}] [expr {$yh + 0.85}]
    }
    set yt [track_y bottom vss]
    rect m2 [expr {$x - 0.5}] [expr {$yt - 0.4}] [expr {$x + 0.5}] [expr {$string_y + $head + 0.95}]
    rect via2 [expr {$x - 0.3}] [expr {$yt - 0.22}] [expr {$x + 0.3}] [expr {$yt + 0.22}]
    rect li [expr {$x - 0.4}] [expr {$ring_y - 0.185}] [expr {$x + 0.4}] [expr {$ring_y + 0.185}]
    rect mcon [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
    rect m1 [expr {$x - 0.4}] [expr {$ring_y - 0.155}] [expr {$x + 0.4}] [expr {$string_y - $head}]
    dict lappend tap_x vss $x
}

# Tap tracks run on to their drops: vg3, vg2 and vcm up to their caps' bars (vg2 over
# the string), vdd down to the decap's top plates and vss right to the vss rail.
set drops [dict create vg3 40.0 vcm 330.0 vg2 198.0]
set vss_end [expr {([lindex $right_rail 0] + [lindex $right_rail 1]) / 2.0}]
dict lappend tap_x vss $vss_end
dict for {net x} $drops {
    dict lappend tap_x $net $x
}
dict for {net xs} $tap_x {
    set side [expr {[dict exists [dict get $tracks top] $net] ? "top" : "bottom"}]
    set y [track_y $side $net]
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.4}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.4}]
}
proc drop {x y_track y_end} {
    rect via3 [expr {$x - 0.25}] [expr {$y_track - 0.2}] [expr {$x + 0.25}] [expr {$y_track + 0.2}]
    rect m4 [expr {$x - 0.5}] [expr {min($y_track - 0.4, $y_end)}] [expr {$x + 0.5}] [expr {max($y_track + 0.4, $y_end)}]
}
set bar_mid [expr {([lindex $tap_bar 0] + [lindex $tap_bar 1]) / 2.0}]
drop [dict get $drops vg3] [track_y top vg3] $bar_mid
drop [dict get $drops vcm] [track_y top vcm] $bar_mid
drop [dict get $drops vg2] [track_y bottom vg2] $bar_mid
drop [lindex [dict get $tap_x vdd] 0] [track_y bottom vdd] $vdd_bar

# vss track up to the rail
set y [track_y bottom vss]
set xa [expr {$vss_end - 2.0}]
set xb [expr {$vss_end + 2.0}]
rect m3 $xa [expr {$y - 1.4}] $xb [expr {$y + 1.4}]
rect via3 [expr {$xa + 0.3}] [expr {$y - 1.1}] [expr {$xb - 0.3}] [expr {$y + 1.1}]
rect m4 $xa [expr {$y - 1.4}] $xb [expr {$y + 1.4}]
rect via4 [expr {$xa + 0.3}] [expr {$y - 1.1}] [expr {$xb - 0.3}] [expr {$y + 1.1}]

# tap caps, 4 x 4 units each
set tap_pitch [expr {4 * $mim_pitch_x}]
set index 0
foreach {net name} {vg3 xc3 vg2 xc2 vcm xcc} {
    set x [expr {$index * $tap_pitch + (4 * $mim_pitch_x - 1.2) / 2.0}]
    lassign [mim_array divider $name $x $tap_y 4 4 down] left right upper
    rect m4 $left [lindex $tap_bar 0] $right [lindex $tap_bar 1]
    port_at $net m4 $left [lindex $tap_bar 0] $right [lindex $tap_bar 1]
    incr index
}

# vg3 and vg2 leave on metal5 over their own caps to the top edge, where the IP
# takes them to the core
set exits {vg3 60.0 vg2 200.0}
foreach {net x} $exits {
    via45 $x $bar_mid
    rect m5 [expr {$x - 0.8}] $bar_mid [expr {$x + 0.8}] $block_top
}

# tap cap bottom plates to vss, the metal5 strip broken where the taps leave
set tap_right [expr {3 * $tap_pitch - 1.2}]
set vss_bar [list [expr {$upper + 0.4}] [expr {$upper + 3.0}]]
rect m4 0 [lindex $vss_bar 0] $tap_right [lindex $vss_bar 1]
set pieces [list 0 [expr {[lindex $exits 1] - 3.5}] [expr {[lindex $exits 1] + 3.5}] \
    [expr {[lindex $exits 3] - 3.5}] [expr {[lindex $exits 3] + 3.5}] $tap_right]
foreach {xa xb} $pieces {
    rect via4 [expr {$xa + 0.3}] [expr {[lindex $vss_bar 0] + 0.3}] [expr {$xb - 0.3}] [expr {[lindex $vss_bar 1] - 0.3}]
    rect m5 $xa [expr {$block_top - 9.0}] $xb $block_top
}

# decap, 11 x 5 units
lassign [mim_array divider xcd $mid_x $decap_y 11 5 up] decap_left decap_right decap_upper
set decap_lower [expr {$decap_y - 2.5 * $mim_pitch_y}]
rect via4 [expr {$decap_left + 0.3}] [expr {$decap_upper + 0.7}] [expr {$decap_right - 0.3}] [expr {$decap_upper + 2.7}]
set vdd_rail [list [expr {$decap_upper - 7.0}] [expr {$decap_upper + 3.4}]]
rect m5 $decap_left [lindex $vdd_rail 0] $decap_right [lindex $vdd_rail 1]

# damping resistor, 52 units in one row under the decap
set damp_cell [generate sky130_fd_pr__res_high_po_5p73 {w 5.73 l 1 nx 52}]
load divider
place_cell $damp_cell xrd $mid_x $damp_y
set row_half [expr {25.5 * $unit_pitch + 2.8}]
set xa [expr {$mid_x - $row_half}]
set xb [expr {$mid_x + $row_half}]
wide_stack14 $xa [expr {$damp_y + 0.6}] $xb [expr {$damp_y + 2.45}]
rect m4 $decap_left [expr {$damp_y + 0.6}] $decap_right [expr {$decap_lower - 0.4}]
wide_stack14 $xa [expr {$damp_y - 2.45}] $xb [expr {$damp_y - 0.6}]

# damping guard ring to vss
set ring_y [expr {$damp_y - 3.145}]
for {set k 0} {$k < 52} {incr k 13} {
    set x [expr {$mid_x + ($k - 25.5) * $unit_pitch}]
    rect li [expr {$x - 0.4}] [expr {$ring_y - 0.185}] [expr {$x + 0.4}] [expr {$ring_y + 0.185}]
    rect mcon [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
    rect m1 [expr {$x - 0.4}] [expr {$ring_y - 0.155}] [expr {$x + 0.4}] [expr {$damp_y - 0.6}]
}

# vss rails
rect m4 $xa 0.3 $xb [expr {$damp_y - 0.6}]
rect via4 [expr {$xa + 0.3}] 0.6 [expr {$xb - 0.3}] 5.4
rect m5 0 0 [lindex $right_rail 1] 6.0
rect m5 [lindex $right_rail 0] 0 [lindex $right_rail 1] $block_top

port_at vdd m5 $decap_left [lindex $vdd_rail 0] $decap_right [lindex $vdd_rail 1]
port_at vss m5 [lindex $right_rail 0] 0 [lindex $right_rail 1] $block_top

save_layout divider
