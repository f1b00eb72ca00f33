# pinstack pre-driver: termination, input coupling, pair, tail, tail enable and loads, drawn from the kit's device generators
# make build/layout/predriver.gds runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/predriver.tcl

source layout/common.tcl
snap internal
drc off

set port_order {inp inn outp outn vcm vbn ent ensb vdd vss}

# The block is mirrored about x = 0 with the p side on the left. From the bottom
# up: termination and centre cap, the vss bus, the tail, the pair, the output
# lines, the loads and the vdd bus, with a coupling cap array on each side.
# The tail enable sits above the left end of the output lines. inp, inn and vss
# are on the bottom edge, outp, outn and vdd on the top edge, vcm and vbn on the
# left edge, and ent and ensb on the right edge.
set edge_x 158.0
set top_y 172.0

# sizes as in the schematic, which LVS holds to 1 %
set pair_width 10
set pair_length 0.5
set pair_fingers 100
set tail_width 5
set tail_length 1
set tail_rows 5
set tail_row_fingers 90
set load_length 15.66
set load_units 8
set term_length 2.25
set term_units 4
set tie_length 100
set bias_length 20

# unit pitch of the 5.73 um resistor arrays
set res_pitch 6.21

proc terminal {len} {
    return [expr {$len / 2.0 + 0.9975}]
}

# contacts over the overlap of two wires, inset from its edges
proc via_area {via x1 y1 x2 y2 {inset 0.15}} {
    rect $via [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# a wire, or contacts, across a band {y1 y2}
proc band {layer x1 x2 rows} {
    lassign $rows y1 y2
    rect $layer $x1 $y1 $x2 $y2
}

proc band_via {via x1 x2 rows {inset 0.15}} {
    lassign $rows y1 y2
    via_area $via $x1 $y1 $x2 $y2 $inset
}

proc via12 {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via23 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal3 up to metal5
proc stack35 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via45 $x $y
}

# metal2 up to metal5 at a point
proc stack25 {x y} {
    via23 $x $y
    stack35 $x $y
}

# generator cells
set row_fingers [expr {2 * $pair_fingers}]
set pair_def [generate sky130_fd_pr__nfet_g5v0d10v5 \
    [list w $pair_width l $pair_length nf $row_fingers viagb 100]]
set tail_def [generate sky130_fd_pr__nfet_g5v0d10v5 \
    [list w $tail_width l $tail_length nf $tail_row_fingers viagb 100]]
set dummy_def [generate sky130_fd_pr__nfet_g5v0d10v5 \
    [list w $pair_width l $pair_length nf 2 viagb 100]]
set load_def [generate sky130_fd_pr__res_high_po_5p73 \
    [list w 5.73 l $load_length nx [expr {2 * $load_units}]]]
set term_def [generate sky130_fd_pr__res_high_po_5p73 [list w 5.73 l $term_length nx $term_units]]
set tie_def [generate sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $tie_length]]
set bias_def [generate sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $bias_length]]
set coupling_def [generate sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2 ny 4}]
set centre_def [generate sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 5 ny 1}]

# tail enable, gates contacted on the side of the tracks and rings on metal1 at the other
set switch_def [generate sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 0.5 nf 1 botc 0 viagb 100}]
set source_switch_def [generate sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 0.5 nf 2 botc 0 viagb 100}]
set sink_def [generate sky130_fd_pr__nfet_g5v0d10v5 {w 1.5 l 1 nf 1 botc 0 viagb 100}]
set inverter_n_def [generate sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 1 botc 0 viagb 100}]
set inverter_p_def [generate sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.5 nf 1 topc 0 viagt 100}]
set ramp_length 2
set ramp_def [generate sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $ramp_length viagb 100]]
load predriver


# input pair
# One row in groups A B B A of half a device each, A on gp and B on gn. Even
# strips are the tail, so the row is symmetric about the tail strip at x = 0.
set pair_y 105.5
set pair_pitch [expr {$pair_length + 0.29}]
set group [expr {$pair_fingers / 2}]
place_cell $pair_def xpair 0 $pair_y

proc strip_x {j} {
    global pair_pitch row_fingers
    return [expr {($j - $row_fingers / 2.0) * $pair_pitch}]
}
proc finger_x {f} {
    return [expr {([strip_x $f] + [strip_x [expr {$f + 1}]]) / 2.0}]
}

# strips to the tail stripe or the drain stripes
set tail_stripe [list [expr {$pair_y - 4.5}] [expr {$pair_y - 1.0}]]
set drain_stripe [list [expr {$pair_y + 1.5}] [expr {$pair_y + 3.5}]]
for {set j 0} {$j <= $row_fingers} {incr j} {
    set x [strip_x $j]
    lassign [expr {$j % 2 ? $drain_stripe : $tail_stripe}] ya yb
    rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
    rect via1 [expr {$x - 0.13}] [expr {$ya + 0.05}] [expr {$x + 0.13}] [expr {$yb - 0.05}]
}
band m2 [expr {[strip_x 0] - 0.2}] [expr {[strip_x $row_fingers] + 0.2}] $tail_stripe

# drain segments and gate bars, one per group (outp and gn for both B groups)
set bar [list [expr {$pair_y - 5.7}] [expr {$pair_y - 5.16}]]
set bar_y [expr {$pair_y - 5.43}]
foreach {first count} [list 0 1 $group 2 [expr {3 * $group}] 1] {
    set last [expr {$first + $count * $group - 1}]
    band m2 [expr {[strip_x [expr {$first + 1}]] - 0.2}] [expr {[strip_x $last] + 0.2}] $drain_stripe
    band m1 [expr {[finger_x $first] - 0.23}] [expr {[finger_x $last] + 0.23}] $bar
}

# Dummies: two fingers at each end of the row in their own guard ring, every
# terminal on the ring, so LVS drops them. A dummy inside the pair's diffusion
# would share the tail, and Magic then puts the tail's whole junction area on it.
set pair_ring [expr {$row_fingers * $pair_pitch / 2.0 + 0.525}]
set dummy_ring [expr {2 * $pair_pitch / 2.0 + 0.525}]
foreach s {-1 1} {
    set x [expr {$s * ($pair_ring + 1.0 + $dummy_ring)}]
    place_cell $dummy_def xdummy_$s $x $pair_y
    band m1 [expr {$x - $pair_pitch / 2.0 - 0.23}] [expr {$x + $pair_pitch / 2.0 + 0.23}] \
        [list [expr {$pair_y - 6.08}] [lindex $bar 1]]
    set strap [list [expr {$pair_y - 4.5}] [expr {$pair_y - 3.5}]]
    foreach j {-1 0 1} {
        set xs [expr {$x + $j * $pair_pitch}]
        band m1 [expr {$xs - 0.13}] [expr {$xs + 0.13}] $strap
        rect via1 [expr {$xs - 0.13}] [expr {[lindex $strap 0] + 0.05}] [expr {$xs + 0.13}] [expr {[lindex $strap 1] - 0.05}]
    }
    band m2 [expr {$x - $pair_pitch - 0.2}] [expr {$x + $pair_pitch + 0.2}] $strap
    rect m2 [expr {$x - 0.25}] [expr {$bar_y - 0.25}] [expr {$x + 0.25}] [lindex $strap 1]
    rect via1 [expr {$x - 0.13}] [expr {$bar_y - 0.13}] [expr {$x + 0.13}] [expr {$bar_y + 0.13}]
}

# gate segments under the groups, and the gp and gn lines from the coupling caps
set gate_segment [list 94.3 95.3]
set gp_line [list 95.6 96.4]
set gn_line [list 97.6 98.4]
foreach {net xa xb tabs drops} {
        gp -76.0 -42.0 {-75.0 -60.0 -45.0} {-70.0 -55.0}
        gn -36.0 36.0 {-30.0 -15.0 0.0 15.0 30.0} {-15.0 15.0}
        gp 42.0 76.0 {45.0 60.0 75.0} {55.0 70.0}} {
    lassign [set ${net}_line] la lb
    rect m2 $xa [lindex $gate_segment 0] $xb [lindex $gate_segment 1]
    foreach x $tabs {
        rect m2 [expr {$x - 0.25}] [lindex $gate_segment 0] [expr {$x + 0.25}] [expr {$bar_y + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$bar_y - 0.13}] [expr {$x + 0.13}] [expr {$bar_y + 0.13}]
    }
    foreach x $drops {
        rect m3 [expr {$x - 0.5}] [lindex $gate_segment 0] [expr {$x + 0.5}] $lb
        via_area via2 [expr {$x - 0.5}] [lindex $gate_segment 0] [expr {$x + 0.5}] [lindex $gate_segment 1]
        via_area via3 [expr {$x - 0.5}] $la [expr {$x + 0.5}] $lb
    }
}
set inner_x 108.5
set strip_inner [expr {$inner_x - 15.41}]
band m4 -$strip_inner 70.5 $gp_line
band m4 -15.5 $strip_inner $gn_line


# tail
# Rows on shared guard rings, sources (even strips) on the lower stripe of each
# row and drains on the upper one
set tail_pitch [expr {$tail_length + 0.29}]
set tail_ring [expr {$tail_width / 2.0 + 0.965}]
set tail_bottom 58.5
set tail_half [expr {$tail_row_fingers * $tail_pitch / 2.0}]
set feed_x -60.45
set tail_y {}
for {set k 0} {$k < $tail_rows} {incr k} {
    set y [expr {$tail_bottom + $tail_ring * (2 * $k + 1)}]
    lappend tail_y $y
    place_cell $tail_def xtail_$k 0 $y
    for {set j 0} {$j <= $tail_row_fingers} {incr j} {
        set x [expr {-$tail_half + $j * $tail_pitch}]
        set ya [expr {$j % 2 ? $y + 0.5 : $y - 2.2}]
        rect m1 [expr {$x - 0.13}] [expr {$ya - 0.05}] [expr {$x + 0.13}] [expr {$ya + 1.75}]
        rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] [expr {$ya + 1.7}]
    }
    rect m2 [expr {-$tail_half - 0.2}] [expr {$y + 0.45}] [expr {$tail_half + 0.2}] [expr {$y + 2.25}]
    rect m2 [expr {-$tail_half - 0.2}] [expr {$y - 2.25}] [expr {$tail_half + 0.2}] [expr {$y - 0.45}]
    set pad_edge [expr {$tail_half - $tail_pitch / 2.0 + $tail_length / 2.0 - 0.02}]
    rect m1 [expr {$feed_x - 0.25}] [expr {$y + 2.66}] $pad_edge [expr {$y + 2.89}]
    via12 $feed_x [expr {$y + 2.775}]
}

# straps, the tail at 5, 25 and 45 um from the axis and vss at 15, 35 and 55 um
set vss_bus [list 49.6 56.0]
foreach offset {5 15 25 35 45 55} {
    if {$offset + 1.7 > $tail_half} {
        continue
    }
    foreach x [list -$offset $offset] {
        set xa [expr {$x - 1.5}]
        set xb [expr {$x + 1.5}]
        if {$offset % 20 == 5} {
            rect m3 $xa [expr {[lindex $tail_y 0] + 0.45}] $xb [lindex $tail_stripe 1]
            band_via via2 $xa $xb $tail_stripe
            foreach y $tail_y {
                via_area via2 $xa [expr {$y + 0.45}] $xb [expr {$y + 2.25}]
            }
        } else {
            rect m3 $xa [lindex $vss_bus 0] $xb [expr {[lindex $tail_y end] - 0.45}]
            foreach y $tail_y {
                via_area via2 $xa [expr {$y - 2.25}] $xb [expr {$y - 0.45}]
            }
        }
    }
}


# output lines
# The B drains run straight up to the outp load heads on metal3.
set outn_line [list 112.5 115.5]
set outp_line [list 118.0 121.0]
band m4 -78.5 78.5 $outn_line
rect m4 -47.6 [lindex $outp_line 0] 47.6 [lindex $outp_line 1]
foreach offset {43 51 59 67 75} {
    foreach x [list -$offset $offset] {
        rect m3 [expr {$x - 1.0}] [lindex $drain_stripe 0] [expr {$x + 1.0}] [lindex $outn_line 1]
        band_via via2 [expr {$x - 1.0}] [expr {$x + 1.0}] $drain_stripe
        band_via via3 [expr {$x - 1.0}] [expr {$x + 1.0}] $outn_line
    }
}

# loads, outp (even units) and outn (odd units) alternating
set load_y 133.24
set load_head [terminal $load_length]
place_cell $load_def xload 0 $load_y
set b_edge [expr {[strip_x [expr {3 * $group + 1}]] - 1.2}]
for {set k 0} {$k < 2 * $load_units} {incr k} {
    set x [expr {($k - $load_units + 0.5) * $res_pitch}]
    set head [expr {$load_y - $load_head}]
    rect m2 [expr {$x - 1.0}] [expr {$head - 0.9}] [expr {$x + 1.0}] [expr {$head + 0.9}]
    via_area via1 [expr {$x - 1.0}] [expr {$head - 0.9}] [expr {$x + 1.0}] [expr {$head + 0.9}] 0.1
    via_area via2 [expr {$x - 1.0}] [expr {$head - 0.9}] [expr {$x + 1.0}] [expr {$head + 0.9}] 0.1
    if {$k % 2} {
        set line $outn_line
        set bottom [lindex $line 0]
    } else {
        set line $outp_line
        set bottom [lindex $line 0]
        if {abs($x) < $b_edge} {
            set bottom [lindex $drain_stripe 0]
            band_via via2 [expr {$x - 1.0}] [expr {$x + 1.0}] $drain_stripe
        }
    }
    rect m3 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] [expr {$head + 0.9}]
    band_via via3 [expr {$x - 1.0}] [expr {$x + 1.0}] $line
}
set load_edge [expr {($load_units - 0.5) * $res_pitch + 2.845}]

# outp and outn up to the top edge
set exit_x {outp -6.0 outn 2.0}
foreach {net xa} $exit_x {
    set line [set ${net}_line]
    set xb [expr {$xa + 4.0}]
    rect m5 $xa [lindex $line 0] $xb $top_y
    band_via via4 $xa $xb $line 0.3
}


# vdd, from the top load heads to the bus clear of the outputs
set vdd_bus [list 163.0 $top_y]
set vdd_head [list [expr {$load_y + $load_head - 1.0225}] [expr {$load_y + $load_head + 1.0225}]]
wide_stack14 -$load_edge [lindex $vdd_head 0] $load_edge [lindex $vdd_head 1]
foreach {xa xb} [list -$load_edge -8.0 8.0 $load_edge] {
    rect m3 $xa [lindex $vdd_head 0] $xb [lindex $vdd_bus 0]
    rect m4 $xa [lindex $vdd_head 0] $xb [lindex $vdd_bus 0]
}
rect m3 -$edge_x [lindex $vdd_bus 0] $edge_x [lindex $vdd_bus 1]
rect m4 -$edge_x [lindex $vdd_bus 0] $edge_x [lindex $vdd_bus 1]
band_via via3 -$edge_x $edge_x $vdd_bus 0.3


# input coupling
# Two columns of four units a side. The bottom plates (gp, gn) run the inner
# edge of each column on metal4 and join above the array, and the gate lines tap
# the inner column. The top plates join on the input line below.
set outer_x [expr {$inner_x + $mim_pitch_x}]
set array_x [expr {$inner_x + $mim_pitch_x / 2.0}]
set array_bottom 3.0
set array_y [expr {$array_bottom + 2 * $mim_pitch_y}]
set array_top [expr {$array_y + 2 * $mim_pitch_y}]
place_cell $coupling_def xccp -$array_x $array_y
place_cell $coupling_def xccn $array_x $array_y h
set plate_bar [list [expr {$array_top + 0.4}] [expr {$array_top + 3.0}]]
foreach s {-1 1} {
    foreach centre [list $inner_x $outer_x] {
        set x [expr {$s * ($centre - 15.67)}]
        rect m4 [expr {$x - 0.26}] $array_top [expr {$x + 0.26}] [lindex $plate_bar 1]
    }
    band m4 [expr {$s * ($inner_x - 15.93)}] [expr {$s * ($outer_x - 15.41)}] $plate_bar
}
set input_line [list 0.0 1.2]


# input termination and centre tie
set term_x 70.0
set term_y 7.0
set term_head [terminal $term_length]
set term_edge [expr {($term_units / 2.0 - 0.5) * $res_pitch + 2.845}]
set ct_bar [list 13.0 14.4]
foreach s {-1 1} {
    set x [expr {$s * $term_x}]
    set xa [expr {$x - $term_edge}]
    set xb [expr {$x + $term_edge}]
    place_cell $term_def xrt_$s $x $term_y
    wide_stack14 $xa [expr {$term_y - $term_head - 1.0225}] $xb [expr {$term_y - $term_head + 1.0225}]
    wide_stack14 $xa [expr {$term_y + $term_head - 1.0225}] $xb [expr {$term_y + $term_head + 1.0225}]
    rect m4 $xa [expr {$term_y + $term_head - 1.0225}] $xb [lindex $ct_bar 1]
    rect m4 $xa [lindex $input_line 0] $xb [expr {$term_y - $term_head + 1.0225}]
    foreach centre [list $inner_x $outer_x] {
        set stub [expr {$s * ($centre + 0.73)}]
        rect m4 [expr {$stub - 0.26}] [lindex $input_line 0] [expr {$stub + 0.26}] $array_bottom
    }
    band m4 [expr {$s * ($outer_x + 0.99)}] [expr {$x - $s * 0.26}] $input_line
}
rect m4 [expr {-$term_x - $term_edge}] [lindex $ct_bar 0] [expr {$term_x + $term_edge}] [lindex $ct_bar 1]

set tie_head [terminal $tie_length]
place_cell $tie_def xrct 0 $term_y 90
stack14 -$tie_head $term_y
rect m4 [expr {-$tie_head - 0.25}] $term_y [expr {-$tie_head + 0.25}] [lindex $ct_bar 1]
via12 $tie_head $term_y
rect m2 [expr {$tie_head - 0.25}] $term_y [expr {$tie_head + 0.25}] [expr {[lindex $vss_bus 0] + 0.5}]

# Centre cap. In a single row the generator takes neither plate to the cell's
# edge, so each stub reaches into its unit.
set centre_y [expr {[lindex $ct_bar 1] + 2.6 + $mim_pitch_y / 2.0}]
place_cell $centre_def xcct 0 $centre_y
for {set j -2} {$j <= 2} {incr j} {
    set x [expr {$j * $mim_pitch_x}]
    rect m4 [expr {$x - 0.99}] [lindex $ct_bar 0] [expr {$x - 0.47}] [expr {$centre_y - 14.6}]
    rect m4 [expr {$x + 15.41}] [expr {$centre_y + 14.6}] [expr {$x + 15.93}] [expr {[lindex $vss_bus 0] + 0.5}]
}


# vss bus, down to the bottom edge between the inputs
set vss_wide [list 49.0 59.0]
wide_stack14 -88.0 [lindex $vss_bus 0] 88.0 [lindex $vss_bus 1]

# tail guard rings to vss
foreach offset {10 30 50} {
    if {$offset + 1.0 > $tail_half} {
        continue
    }
    foreach x [list -$offset $offset] {
        rect m1 [expr {$x - 1.0}] [lindex $vss_bus 1] [expr {$x + 1.0}] [expr {$tail_bottom + 0.1}]
    }
}
band m5 -88.0 88.0 $vss_wide
rect m5 -8.0 0.0 8.0 [lindex $vss_wide 1]
band_via via4 -88.0 88.0 $vss_bus 0.3


# gate bias resistors and the vcm line
set bias_y [expr {([lindex $gp_line 0] + [lindex $gp_line 1]) / 2.0 - [terminal $bias_length]}]
set vcm_y [expr {$bias_y - [terminal $bias_length]}]
set gate_y [expr {$bias_y + [terminal $bias_length]}]
foreach s {-1 1} {
    set x [expr {$s * 87.0}]
    place_cell $bias_def xrg_$s $x $bias_y
    stack14 $x $gate_y
    stack15 $x $vcm_y
}
rect m4 86.75 [expr {$gate_y - 0.25}] 87.25 [lindex $gn_line 1]
rect m5 -89.3 [expr {$vcm_y - 0.8}] 88.0 [expr {$vcm_y + 0.8}]

# vbt to the tail gates
set feed_y [expr {$vcm_y + 4.3}]
rect m2 [expr {$feed_x - 0.25}] [expr {[lindex $tail_y 0] + 2.525}] \
    [expr {$feed_x + 0.25}] [expr {max([lindex $tail_y end] + 3.025, $feed_y + 0.25)}]
stack25 $feed_x $feed_y
rect m5 -82.8 [expr {$feed_y - 0.8}] [expr {$feed_x + 0.8}] [expr {$feed_y + 0.8}]


# tail enable
# The devices stand in one row on a vss strap, above the left end of outn and
# clear of the pair. Their terminals rise to metal3 tracks, one per net, and the
# pfet of the inverter sits above the tracks under the vdd bus. vbt goes down to
# the tail on the metal5 column beside the left dummy, where vbn crossed gp
# before, and vss comes up under gp on metal1, which adds 0.06 fF to gp.
set strap_y 124.0
set tracks {vbt 134.0 discharge 135.2 ramp 136.4 vbn 137.6 entb 138.8 ent 140.0 ensb 141.2}
set column_x -82.0
array set reach {}

proc track {net} {
    global tracks
    return [dict get $tracks $net]
}

# a contact strip from y1 to y2 taken to its track on metal2, offset to the side if asked
proc strip_to_track {x y1 y2 net {offset 0.0}} {
    global reach
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    set xr [expr {$x + $offset}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect m2 [expr {min($x, $xr) - 0.13}] [expr {$ym - 0.25}] [expr {max($x, $xr) + 0.13}] [expr {$ym + 0.25}]
    rect m2 [expr {$xr - 0.13}] $ym [expr {$xr + 0.13}] [track $net]
    via23 $xr [track $net]
    lappend reach($net) $xr
}

# a gate on metal1 from its contact at y to its track, the vias offset to the side if asked
proc gate_to_track {x y net {offset 0.0}} {
    global reach
    set ty [track $net]
    set xv [expr {$x + $offset}]
    rect m1 [expr {$x - 0.23}] $y [expr {$x + 0.23}] $ty
    rect m1 [expr {min($x, $xv) - 0.25}] [expr {$ty - 0.25}] [expr {max($x, $xv) + 0.25}] [expr {$ty + 0.25}]
    via12 $xv $ty
    via23 $xv $ty
    lappend reach($net) $xv
}

# nfets in a row, each with its strip nets left to right and its gate net
# With the gate contacted on top only, the generator puts the lower edge of the
# ring's metal1 w/2 + 0.925 below the centre and the strips 0.77 above that edge.
set enable_fets {
    xclamp switch_def        -77.0 2   0.5 1 {vss vbt}        ensb
    xsoff  switch_def        -73.5 2   0.5 1 {vbt discharge}  entb
    xmdis  sink_def          -70.0 1.5 1   1 {vss discharge}  vbn
    xson   source_switch_def -62.0 4   0.5 2 {ramp vbn ramp}  ent
    xentn  inverter_n_def    -58.0 1   0.5 1 {vss entb}       ent
}
foreach {name def x w l nf nets gate} $enable_fets {
    place_cell [set $def] $name $x [expr {$strap_y + $w / 2.0 + 0.925}]
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$strap_y + 0.77}]
    set top [expr {$bottom + $w}]
    set j 0
    foreach net $nets {
        set xs [expr {$x + ($j - $nf / 2.0) * $pitch}]
        if {$net eq "vss"} {
            rect m1 [expr {$xs - 0.13}] [expr {$strap_y + 0.1}] [expr {$xs + 0.13}] [expr {$bottom + 0.2}]
        } else {
            strip_to_track $xs $bottom $top $net
        }
        incr j
    }
    set half [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    rect m1 [expr {$x - $half}] [expr {$top + 0.16}] [expr {$x + $half}] [expr {$top + 0.39}]
    if {$name eq "xentn"} {
        gate_to_track $x [expr {$top + 0.16}] $gate -1.2
    } else {
        gate_to_track $x [expr {$top + 0.16}] $gate
    }
}

# Rt, vbt at its lower head and ramp at its upper one
set ramp_x -66.0
set ramp_y [expr {$strap_y + 2.76 + $ramp_length / 2.0}]
set ramp_head [terminal $ramp_length]
place_cell $ramp_def xrt $ramp_x $ramp_y
strip_to_track $ramp_x [expr {$ramp_y - $ramp_head - 1.0}] [expr {$ramp_y - $ramp_head + 1.0}] vbt -1.0
strip_to_track $ramp_x [expr {$ramp_y + $ramp_head - 1.0}] [expr {$ramp_y + $ramp_head + 1.0}] ramp

# inverter pfet over the xentn column, source and ring up to the vdd bus
set pfet_x -58.0
set pfet_y 145.0
place_cell $inverter_p_def xentp $pfet_x $pfet_y
strip_to_track [expr {$pfet_x + 0.395}] [expr {$pfet_y - 0.82}] [expr {$pfet_y + 1.18}] entb
rect m1 [expr {$pfet_x - 0.525}] [expr {$pfet_y + 1.0}] [expr {$pfet_x - 0.265}] [expr {$pfet_y + 1.85}]
rect m1 [expr {$pfet_x - 0.23}] [track ent] [expr {$pfet_x + 0.23}] [expr {$pfet_y - 1.1}]
rect m1 [expr {$pfet_x - 0.5}] [expr {$pfet_y + 1.8}] [expr {$pfet_x + 0.5}] [expr {[lindex $vdd_bus 0] + 1.25}]
via12 $pfet_x [expr {[lindex $vdd_bus 0] + 1.0}]
via23 $pfet_x [expr {[lindex $vdd_bus 0] + 1.0}]

# vss on metal1 from the end of the vss bus, past the left bias resistor
set vss_x -85.6
rect m1 [expr {$vss_x - 0.3}] [expr {[lindex $vss_bus 1] - 0.5}] [expr {$vss_x + 0.3}] [expr {$strap_y + 0.23}]
rect m1 [expr {$vss_x - 0.3}] [expr {$strap_y - 0.4}] [expr {$pfet_x + 1.04}] [expr {$strap_y + 0.23}]

# ent and ensb from the right edge, on metal2 along the middle of the vdd bus, which
# shields them from outp and outn where those cross it. Nearer its lower edge the
# lower run picks up more fringe from the outputs (0.03 fF each at 1.75 um).
set ent_port [list 158.6 160.2]
set ensb_port [list 155.4 157.0]
foreach {net x_in x_down run_y} [list ent 152.0 -54.5 167.9 ensb 150.0 -53.5 167.1] {
    lassign [set ${net}_port] ya yb
    set y_in [expr {($ya + $yb) / 2.0}]
    rect m4 [expr {$x_in - 0.25}] $ya $edge_x $yb
    rect via3 [expr {$x_in - 0.16}] [expr {$y_in - 0.16}] [expr {$x_in + 0.16}] [expr {$y_in + 0.16}]
    via23 $x_in $y_in
    rect m2 [expr {$x_in - 0.25}] $y_in [expr {$x_in + 0.25}] [expr {$run_y + 0.25}]
    rect m2 [expr {$x_down - 0.25}] [expr {$run_y - 0.25}] [expr {$x_in + 0.25}] [expr {$run_y + 0.25}]
    rect m2 [expr {$x_down - 0.25}] [track $net] [expr {$x_down + 0.25}] [expr {$run_y + 0.25}]
    via23 $x_down [track $net]
    lappend reach($net) $x_down
}

# tracks, with vbt and vbn taken up to the column
foreach net {vbt vbn} {
    stack35 $column_x [track $net]
    lappend reach($net) $column_x
}
foreach {net y} $tracks {
    set xs [lsort -real $reach($net)]
    rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    if {$net in {vbt discharge ramp entb}} {
        label_at $net m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs 0] + 0.25}] [expr {$y + 0.25}]
    }
}

# vcm and vbn enter above the left coupling cap, because over it they would
# load inp through the top plates.
set vcm_entry 165.0
set vbn_entry 169.0
rect m5 -$edge_x [expr {$vcm_entry - 0.8}] -87.7 [expr {$vcm_entry + 0.8}]
rect m5 -89.3 [expr {$vcm_y - 0.8}] -87.7 [expr {$vcm_entry + 0.8}]
rect m5 -$edge_x [expr {$vbn_entry - 0.8}] -81.2 [expr {$vbn_entry + 0.8}]
rect m5 [expr {$column_x - 0.8}] [expr {[track vbn] - 0.8}] [expr {$column_x + 0.8}] [expr {$vbn_entry + 0.8}]
rect m5 [expr {$column_x - 0.8}] [expr {$feed_y - 0.8}] [expr {$column_x + 0.8}] [expr {[track vbt] + 0.8}]


# ports
port_at inp m4 -100.0 [lindex $input_line 0] -96.0 [lindex $input_line 1]
port_at inn m4 96.0 [lindex $input_line 0] 100.0 [lindex $input_line 1]
foreach {net xa} $exit_x {
    port_at $net m5 $xa [expr {$top_y - 2.0}] [expr {$xa + 4.0}] $top_y
}
port_at vcm m5 -$edge_x [expr {$vcm_entry - 0.8}] [expr {-$edge_x + 2.0}] [expr {$vcm_entry + 0.8}]
port_at vbn m5 -$edge_x [expr {$vbn_entry - 0.8}] [expr {-$edge_x + 2.0}] [expr {$vbn_entry + 0.8}]
foreach net {ent ensb} {
    lassign [set ${net}_port] ya yb
    port_at $net m4 [expr {$edge_x - 2.0}] $ya $edge_x $yb
}
port_at vdd m4 [expr {$edge_x - 5.0}] [lindex $vdd_bus 0] $edge_x [lindex $vdd_bus 1]
port_at vss m5 -8.0 0.0 8.0 2.0

save_layout predriver
