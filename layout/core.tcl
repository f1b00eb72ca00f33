# pinstack core: both stacks and their arm passives, drawn from the kit's device generators
# make layout runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

source layout/common.tcl
snap internal
drc off

set port_order {inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn en ent ensb vdd vss}

# The bias cell is drawn first, for its device procedures, which the standby switches
# of the arms use too.
source layout/core_bias.tcl

# stack unit: nf fingers of 5 um around the origin, with its gate fingers joined in
# a metal1 ring, drains (odd columns) on an upper metal2 stripe and sources (even
# columns) on a lower one, each lifted to a metal3 pad
proc make_unit {name nf tied} {
    set device [generate sky130_fd_pr__nfet_01v8 [list w 5 l 0.15 nf $nf]]
    load $name
    box values 0 0 0 0
    getcell $device child 0 0
    set half [expr {$nf * 0.24}]
    set ring [expr {($nf * 0.48 + 1.14) / 2.0}]
    set bar [expr {$ring - 0.09}]
    set side [expr {$half + 0.27}]

    # gate ring
    rect m1 -$bar 2.66 $bar 2.89
    rect m1 -$bar -2.89 $bar -2.66
    rect m1 -$bar -2.89 -$side 2.89
    rect m1 $side -2.89 $bar 2.89

    # drain and source columns up to metal2
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {-$half + 0.48 * $k}]
        if {$k % 2} {
            set ya 0.5
        } else {
            set ya -2.2
        }
        rect m1 [expr {$x - 0.13}] [expr {$ya - 0.05}] [expr {$x + 0.13}] [expr {$ya + 1.75}]
        rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] [expr {$ya + 1.7}]
    }
    set edge [expr {$half + 0.13}]
    rect m2 -$edge 0.45 $edge 2.25
    rect m2 -$edge -2.25 $edge -0.45
    set strap [expr {$half - 0.47}]
    rect m3 [expr {-$strap - 0.05}] 0.55 [expr {$strap + 0.05}] 2.15
    rect m3 [expr {-$strap - 0.05}] -2.15 [expr {$strap + 0.05}] -0.55
    rect via2 -$strap 0.6 $strap 2.1
    rect via2 -$strap -2.1 $strap -0.6

    # body on source: local interconnect from the guard ring to the outer source columns
    if {$tied} {
        rect li -$ring -0.25 [expr {-$half + 0.085}] 0.25
        rect li [expr {$half - 0.085}] -0.25 $ring 0.25
    }
}

proc strap_half {nf} {
    return [expr {$nf * 0.24 - 0.42}]
}

# stacks
# Rows from the bottom: M1, M2, M3, each unit 8 fingers. Arm p is A, arm n is B,
# in A B B A order out from the replica slices at the centre. Each row's gates
# leave on metal1 buses, A above the row and B below it; drains and sources leave
# on metal3 straps to metal2 buses in the channel between rows.

make_unit stack_unit 8 0
make_unit stack_unit_tied 8 1
make_unit replica_unit 6 0
make_unit replica_unit_tied 6 1

load core
set unit_pitch 4.98
set replica_ring 2.01
set order {A B B A A B B A A B B A}

set y_m1 0.0
set y_m2 14.7
set y_m3 [expr {$y_m2 + 28.8}]

# x centres of M1 and M2 units, per arm
set row_x {A {} B {}}
for {set k 0} {$k < 12} {incr k} {
    set arm [lindex $order $k]
    set offset [expr {$replica_ring + $unit_pitch / 2.0 + $k * $unit_pitch}]
    dict lappend row_x $arm $offset [expr {-$offset}]
}
set row_end [expr {$replica_ring + 12 * $unit_pitch}]

# M3 halves, each in its own deep n-well: A B B A
set well_x {A {-61.5 61.5} B {-20.5 20.5}}
set m3_x {A {} B {}}
foreach arm {A B} {
    foreach centre [dict get $well_x $arm] {
        for {set k 0} {$k < 6} {incr k} {
            dict lappend m3_x $arm [expr {$centre + ($k - 2.5) * $unit_pitch}]
        }
    }
}

set unit_strap [strap_half 8]
set replica_strap [strap_half 6]

# row M1, the replica slice xrm1 at the centre
set n 0
foreach arm {A B} {
    foreach x [dict get $row_x $arm] {
        place_cell stack_unit_tied m1_[incr n] $x $y_m1
    }
}
place_cell replica_unit_tied xrm1 0 $y_m1

# row M2, the replica slice xrm2 at the centre
set n 0
foreach arm {A B} {
    foreach x [dict get $row_x $arm] {
        place_cell stack_unit m2_[incr n] $x $y_m2
    }
}
place_cell replica_unit xrm2 0 $y_m2

# row M3
set n 0
foreach arm {A B} {
    foreach x [dict get $m3_x $arm] {
        place_cell stack_unit_tied m3_[incr n] $x $y_m3
    }
}

# g1n under row M1, then the vss plate (drawn with the supplies)
set g1n_bus [list -4.85 -3.85]

# channel n1
set g1p_bus [list 3.85 4.85]
set n1_bus {A {5.3 7.3} B {7.8 9.8}}
set g2n_bus [list [expr {$y_m2 - 4.85}] [expr {$y_m2 - 3.85}]]
foreach arm {A B} {
    lassign [dict get $n1_bus $arm] ya yb
    rect m2 -$row_end $ya $row_end $yb
}

# channel n2
set g2p_bus [list [expr {$y_m2 + 3.85}] [expr {$y_m2 + 4.85}]]
set n2_low [list [expr {$y_m2 + 5.3}] [expr {$y_m2 + 10.3}]]
set n2_b [list [expr {$y_m2 + 10.8}] [expr {$y_m2 + 15.8}]]
set n2_up [list [expr {$y_m2 + 16.3}] [expr {$y_m2 + 21.3}]]
set g3n_bus [list [expr {$y_m3 - 7.4}] [expr {$y_m3 - 6.4}]]
set n2_span 86.0
foreach bus [list $n2_low $n2_b $n2_up] {
    rect m2 -$n2_span [lindex $bus 0] $n2_span [lindex $bus 1]
}
# n2A low and high buses joined past both row ends
foreach s {-1 1} {
    rect m3 [expr {$s * 80.0}] [lindex $n2_low 0] [expr {$s * 85.0}] [lindex $n2_up 1]
    rect via2 [expr {$s * 80.1}] [expr {[lindex $n2_low 0] + 0.15}] [expr {$s * 84.9}] [expr {[lindex $n2_low 1] - 0.15}]
    rect via2 [expr {$s * 80.1}] [expr {[lindex $n2_up 0] + 0.15}] [expr {$s * 84.9}] [expr {[lindex $n2_up 1] - 0.15}]
}

# output channel
set g3p_bus [list [expr {$y_m3 + 6.4}] [expr {$y_m3 + 7.4}]]
set out_bus [dict create A [list [expr {$y_m3 + 7.9}] [expr {$y_m3 + 15.0}]] \
                        B [list [expr {$y_m3 + 15.6}] [expr {$y_m3 + 23.6}]]]

# straps and gate tabs of one unit
proc via2_on {x half ya yb} {
    rect via2 [expr {$x - $half + 0.05}] [expr {$ya + 0.15}] [expr {$x + $half - 0.05}] [expr {$yb - 0.15}]
}
proc via3_on {x half ya yb} {
    rect via3 [expr {$x - $half + 0.05}] [expr {$ya + 0.15}] [expr {$x + $half - 0.05}] [expr {$yb - 0.15}]
}
proc gate_tab {x yc dir bus} {
    if {$dir eq "up"} {
        rect m1 [expr {$x - 0.3}] [expr {$yc + 2.66}] [expr {$x + 0.3}] [lindex $bus 1]
    } else {
        rect m1 [expr {$x - 0.3}] [lindex $bus 0] [expr {$x + 0.3}] [expr {$yc - 2.66}]
    }
}

set h $unit_strap
foreach arm {A B} {
    lassign [dict get $n1_bus $arm] na nb
    foreach x [dict get $row_x $arm] {
        # M1 source to vss, M1 drain through n1 to M2 source
        rect m3 [expr {$x - $h}] -13.0 [expr {$x + $h}] [expr {$y_m1 - 0.55}]
        rect m3 [expr {$x - $h}] [expr {$y_m1 + 0.55}] [expr {$x + $h}] [expr {$y_m2 - 0.55}]
        via2_on $x $h $na $nb
        # M2 drain to n2
        if {$arm eq "A"} {
            set top [lindex $n2_low 1]
            rect m3 [expr {$x - $h}] [expr {$y_m2 + 0.55}] [expr {$x + $h}] $top
            via2_on $x $h {*}$n2_low
            gate_tab $x $y_m1 up $g1p_bus
            gate_tab $x $y_m2 up $g2p_bus
        } else {
            set top [expr {[lindex $n2_b 1] - 1.5}]
            rect m3 [expr {$x - $h}] [expr {$y_m2 + 0.55}] [expr {$x + $h}] $top
            via2_on $x $h [lindex $n2_b 0] $top
            gate_tab $x $y_m1 down $g1n_bus
            gate_tab $x $y_m2 down $g2n_bus
        }
    }
    foreach x [dict get $m3_x $arm] {
        lassign [dict get $out_bus $arm] oa ob
        rect m3 [expr {$x - $h}] [expr {$y_m3 + 0.55}] [expr {$x + $h}] $ob
        via3_on $x $h $oa $ob
        if {$arm eq "A"} {
            rect m3 [expr {$x - $h}] [lindex $n2_up 0] [expr {$x + $h}] [expr {$y_m3 - 0.55}]
            via2_on $x $h {*}$n2_up
            gate_tab $x $y_m3 up $g3p_bus
        } else {
            set bottom [expr {[lindex $n2_b 0] + 1.5}]
            rect m3 [expr {$x - $h}] $bottom [expr {$x + $h}] [expr {$y_m3 - 0.55}]
            via2_on $x $h $bottom [lindex $n2_b 1]
            gate_tab $x $y_m3 down $g3n_bus
        }
    }
}

# gate buses, A out to the left and B out to the right
set gate_exit 90.0
proc gate_bus {bus xs arm} {
    global gate_exit
    set xs [lsort -real $xs]
    if {$arm eq "A"} {
        rect m1 -$gate_exit [lindex $bus 0] [expr {[lindex $xs end] + 0.3}] [lindex $bus 1]
    } else {
        rect m1 [expr {[lindex $xs 0] - 0.3}] [lindex $bus 0] $gate_exit [lindex $bus 1]
    }
}
gate_bus $g1p_bus [dict get $row_x A] A
gate_bus $g2p_bus [dict get $row_x A] A
gate_bus $g3p_bus [dict get $m3_x A] A
gate_bus $g1n_bus [dict get $row_x B] B
gate_bus $g2n_bus [dict get $row_x B] B
gate_bus $g3n_bus [dict get $m3_x B] B

# output buses, outp to the left and outn to the right
lassign [dict get $out_bus A] oa ob
rect m4 -$gate_exit $oa 80.0 $ob
lassign [dict get $out_bus B] oa ob
rect m4 -41.0 $oa $gate_exit $ob

# Deep n-wells of M3: n-well ring on each edge, tapped to vdd at both sides and
# lifted to the metal5 vdd strap over the row
set well_half_x [expr {3 * $unit_pitch + 0.21 + 0.6}]
set well_half_y [expr {3.495 + 0.6}]
set vdd_strap [list [expr {$y_m3 - 3.0}] [expr {$y_m3 + 3.0}]]
foreach centre [concat [dict get $well_x A] [dict get $well_x B]] {
    set xa [expr {$centre - $well_half_x}]
    set xb [expr {$centre + $well_half_x}]
    set ya [expr {$y_m3 - $well_half_y}]
    set yb [expr {$y_m3 + $well_half_y}]
    rect dnwell [expr {$xa - 1.6}] [expr {$ya - 1.6}] [expr {$xb + 1.6}] [expr {$yb + 1.6}]
    rect nwell [expr {$xa - 2.0}] [expr {$ya - 2.0}] [expr {$xb + 2.0}] [expr {$yb + 2.0}]
    at $xa $ya $xb $yb
    erase nwell
    foreach x [list [expr {$xa - 0.8}] [expr {$xb + 0.8}]] {
        rect nsd [expr {$x - 0.35}] [expr {$y_m3 - 3.0}] [expr {$x + 0.35}] [expr {$y_m3 + 3.0}]
        rect nsc [expr {$x - 0.17}] [expr {$y_m3 - 2.8}] [expr {$x + 0.17}] [expr {$y_m3 + 2.8}]
        rect li [expr {$x - 0.17}] [expr {$y_m3 - 2.88}] [expr {$x + 0.17}] [expr {$y_m3 + 2.88}]
        rect mcon [expr {$x - 0.085}] [expr {$y_m3 - 2.7}] [expr {$x + 0.085}] [expr {$y_m3 + 2.7}]
        rect m1 [expr {$x - 0.2}] [expr {$y_m3 - 2.8}] [expr {$x + 0.2}] [expr {$y_m3 + 2.8}]
        stack15 $x $y_m3
    }
}
rect m5 -82.0 [lindex $vdd_strap 0] 93.3 [lindex $vdd_strap 1]

# replica slices: vb1 and vg2 gates lifted to metal4 on the left of each slice,
# nstack and nrep taken off their straps; all four drop to the bias on the right
set drop_x {nstack 86.0 vb1 87.5 nrep 89.0 vg2 90.5}
set drop_top {}
proc drop {net ytop} {
    global drop_top
    dict set drop_top $net $ytop
}
set h $replica_strap

rect m1 -1.8 [expr {$y_m1 + 2.66}] -1.4 [expr {$y_m1 + 3.65}]
stack14 -1.6 [expr {$y_m1 + 3.45}]
set vb1_track [list 8.2 9.0]
rect m4 -1.85 [expr {$y_m1 + 3.2}] -1.35 [lindex $vb1_track 1]
rect m4 -112.25 [lindex $vb1_track 0] 87.9 [lindex $vb1_track 1]
drop vb1 [lindex $vb1_track 1]

rect m3 -$h [expr {$y_m1 + 0.55}] $h [expr {$y_m2 - 0.55}]
set nstack_track [list 5.8 6.6]
via3_on 0 $h {*}$nstack_track
rect m4 -$h [lindex $nstack_track 0] 86.4 [lindex $nstack_track 1]
drop nstack [lindex $nstack_track 1]

rect m1 -1.8 [expr {$y_m2 + 2.66}] -1.4 [expr {$y_m2 + 3.65}]
stack14 -1.6 [expr {$y_m2 + 3.45}]
set vg2_track [list [expr {$y_m2 + 12.8}] [expr {$y_m2 + 13.8}]]
rect m4 -1.85 [expr {$y_m2 + 3.2}] -1.35 [lindex $vg2_track 1]
rect m4 -93.3 [lindex $vg2_track 0] 90.9 [lindex $vg2_track 1]
drop vg2 [lindex $vg2_track 1]

set nrep_track [list [expr {$y_m2 + 3.85}] [expr {$y_m2 + 4.65}]]
rect m3 -$h [expr {$y_m2 + 0.55}] $h [lindex $nrep_track 1]
via3_on 0 $h {*}$nrep_track
rect m4 -$h [lindex $nrep_track 0] 89.4 [lindex $nrep_track 1]
drop nrep [lindex $nrep_track 1]


# arm passives: p (arm A) mirrored to the left of the stack, n (arm B) to the right
set array_bottom 3.0
set g1_wire [list 0.0 2.6]
proc mid {bus} {
    return [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
}
set exits [dict create \
    p [dict create g1 [mid $g1p_bus] g2 [mid $g2p_bus] g3 [mid $g3p_bus] x -89.6] \
    n [dict create g1 [mid $g1n_bus] g2 [mid $g2n_bus] g3 [mid $g3n_bus] x 94.5]]
# resistor lengths as in the schematic, which LVS holds to 1 %
set r_gate_len 110
set r_bias_len 0.7
set r_feedback_len 5
proc terminal {len} {
    return [expr {round(($len / 2.0 + 0.9975) * 100) / 100.0}]
}
set r2_bottom [mid $g2p_bus]
set r3_bottom [mid $g3p_bus]
set r2_top [expr {$r2_bottom + 2 * [terminal $r_gate_len]}]
set r3_top [expr {$r3_bottom + 2 * [terminal $r_gate_len]}]
set rf_y 120.0

set r_long [generate sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $r_gate_len]]
set r_bias [generate sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $r_bias_len]]
set r_feedback [generate sky130_fd_pr__res_high_po_5p73 [list w 5.73 l $r_feedback_len]]
set c_gate2 [generate sky130_fd_pr__cap_mim_m3_1 {w 17 l 17}]
set c_gate3 [generate sky130_fd_pr__cap_mim_m3_1 {w 12 l 12}]
load core

# One upper gate's cap to vss and bias resistor from its tap. Distances are from
# the stack's centre line, mirrored for arm p. Returns the cap's vss plate edge.
proc gate_bias {arm gate cap index cap_x cap_dy tab_end r_x r_bottom r_top plate_half} {
    global exits r_long r_gate_len
    set s [expr {$arm eq "p" ? -1 : 1}]
    set flip [expr {$arm eq "p" ? "h" : ""}]
    set xe [dict get [dict get $exits $arm] x]
    set xc [expr {$s * $cap_x}]
    set yc [expr {$gate + $cap_dy}]
    place_cell $cap xc${index}_$arm $xc $yc $flip
    rect m4 $xe [expr {$gate - 0.5}] [expr {$s * $tab_end}] [expr {$gate + 0.5}]
    set xr [expr {$s * $r_x}]
    place_cell $r_long xr${index}_$arm $xr [expr {$r_bottom + [terminal $r_gate_len]}]
    rect m4 [expr {$xr - 0.25}] [expr {min($gate, $r_bottom)}] [expr {$xr + 0.25}] [expr {max($gate, $r_bottom) + 0.25}]
    stack14 $xr $r_bottom
    stack15 $xr $r_top
    return [list [expr {$xc - $plate_half * $s}] [expr {$yc - 3.0}] [expr {$yc + 3.0}]]
}

proc draw_arm {arm} {
    global exits g1_wire array_bottom r2_bottom r3_bottom r2_top r3_top rf_y
    global r_long r_bias r_feedback c_gate2 c_gate3 vb1_track out_bus r_gate_len r_bias_len
    set s [expr {$arm eq "p" ? -1 : 1}]
    set flip [expr {$arm eq "p" ? "h" : ""}]
    set e [dict get $exits $arm]
    set xe [dict get $e x]
    set g1 [dict get $e g1]
    set g2 [dict get $e g2]
    set g3 [dict get $e g3]
    set g1_lo [lindex $g1_wire 0]
    set g1_hi [lindex $g1_wire 1]

    # gate buses to metal4
    if {$arm eq "n"} {
        foreach y [list $g1 $g2 $g3] {
            rect m1 89.0 [expr {$y - 0.5}] [expr {$xe + 0.4}] [expr {$y + 0.5}]
        }
    }
    foreach y [list $g1 $g2 $g3] {
        stack14 $xe $y
    }

    # g1: Cfb bottom plates along the bottom edge, Cc top plates along the top edge,
    # joined by a riser in the gap between the two arrays, Rb and the M1 gates
    rect m4 [expr {$xe - 0.25}] [expr {min($g1, $g1_lo)}] [expr {$xe + 0.25}] [expr {max($g1 + 0.25, $g1_hi)}]
    set cfb [mim_array core xcf_$arm [expr {$s * 199.52}] [expr {$array_bottom + 2 * 31.6}] 4 4 up]
    set cc [mim_array core xcc_$arm [expr {$s * 350.09}] [expr {$array_bottom + 2.5 * 31.6}] 5 5 up]
    set cfb_far [expr {$s > 0 ? [lindex $cfb 1] : [lindex $cfb 0]}]
    set cc_near [expr {$s > 0 ? [lindex $cc 0] : [lindex $cc 1]}]
    set cc_top [lindex $cc 2]
    # the riser keeps clear of the Cfb's top-plate strip, which runs to the array's edge
    set riser [expr {$cfb_far + $s * 0.4}]
    rect m4 [expr {$xe - $s * 0.25}] $g1_lo [expr {$riser + $s * 2.0}] $g1_hi
    rect m4 $riser $g1_lo [expr {$riser + $s * 2.0}] [expr {$cc_top + 3.0}]
    rect m4 $riser [expr {$cc_top + 0.4}] $cc_near [expr {$cc_top + 3.0}]

    # Cc bottom plates, the arm input, along the bottom edge toward the pre-driver
    lassign $cc cc_left cc_right
    rect m4 $cc_left $g1_lo $cc_right $g1_hi
    rect m5 $cc_left $g1_lo $cc_right $g1_hi
    rect via4 [expr {$cc_left + 0.3}] [expr {$g1_lo + 0.5}] [expr {$cc_right - 0.3}] [expr {$g1_hi - 0.5}]

    # Rb from vb1 to g1
    set rb_term [terminal $r_bias_len]
    set xb [expr {$s * 112.0}]
    place_cell $r_bias xrb_$arm $xb 5.85
    stack14 $xb [expr {5.85 - $rb_term}]
    rect m4 [expr {$xb - 0.25}] $g1_hi [expr {$xb + 0.25}] [expr {5.85 - $rb_term}]
    stack14 $xb [expr {5.85 + $rb_term}]
    rect m4 [expr {$xb - 0.25}] [expr {5.85 + $rb_term}] [expr {$xb + 0.25}] [lindex $vb1_track 1]
    if {$arm eq "n"} {
        lassign $vb1_track ya yb
        rect m3 87.1 $ya 92.0 $yb
        rect via3 87.15 [expr {$ya + 0.15}] 87.85 [expr {$yb - 0.15}]
        rect via3 91.25 [expr {$ya + 0.15}] 91.95 [expr {$yb - 0.15}]
        rect m4 91.2 $ya [expr {$xb + 0.25}] $yb
    }

    # C2 and R2 on g2, C3 and R3 on g3
    set c2_vss [gate_bias $arm $g2 $c_gate2 2 120.0 7.5 111.5 96.0 $r2_bottom $r2_top 9.43]
    set c3_vss [gate_bias $arm $g3 $c_gate3 3 118.0 5.0 111.8 99.0 $r3_bottom $r3_top 6.93]

    # gate cap bottom plates to vss on metal3
    rect m3 [expr {$s * 130.5}] -20.0 [expr {$s * 132.0}] [lindex $c3_vss 2]
    foreach wire [list $c2_vss $c3_vss] {
        lassign $wire x ya yb
        rect m3 [expr {$x - $s * 0.2}] $ya [expr {$s * 131.0}] $yb
    }

    # Rf from the output up to the Cfb top plates
    set xf [expr {$s * 105.0}]
    place_cell $r_feedback xrf_$arm $xf $rf_y
    set arm_bus [expr {$arm eq "p" ? "A" : "B"}]
    lassign [dict get $out_bus $arm_bus] oa ob
    rect m4 [expr {$s * 90.0}] $oa [expr {$s * 108.0}] $ob
    rect m4 [expr {$s * 102.0}] $oa [expr {$s * 108.0}] [expr {$rf_y - 2.7}]
    wide_stack14 [expr {$xf - 2.6}] [expr {$rf_y - 4.3}] [expr {$xf + 2.6}] [expr {$rf_y - 2.7}]
    wide_stack14 [expr {$xf - 2.6}] [expr {$rf_y + 2.7}] [expr {$xf + 2.6}] [expr {$rf_y + 4.3}]
    set fb_top [lindex $cfb 2]
    rect m4 [expr {$s * 102.0}] [expr {$rf_y + 2.7}] [expr {$s * 108.0}] [expr {$fb_top + 3.0}]
    set near [expr {$s > 0 ? [lindex $cfb 0] : [lindex $cfb 1]}]
    rect m4 $near [expr {$fb_top + 0.4}] [expr {$s * 102.0}] [expr {$fb_top + 3.0}]
    label_at xarm${arm}_feedback m4 [expr {$s * 104.0}] [expr {$fb_top + 0.4}] [expr {$s * 106.0}] [expr {$fb_top + 3.0}]

    set x [expr {($cc_left + $cc_right) / 2.0}]
    port_at in$arm m5 [expr {$x - 1.0}] $g1_lo [expr {$x + 1.0}] $g1_hi
}
draw_arm p
draw_arm n

# Standby switches of the arms. Each Rb bypass sits under its arm's g1 wire beside Rb:
# its drains rise straight into the wire, its sources run to Rb's vb1 end on metal2,
# and its gate drops on metal2 to the hold line below the vss bus.
set hold_drop {}
foreach arm {p n} {
    set s [expr {$arm eq "p" ? -1 : 1}]
    set name xsrb_$arm
    set x [expr {$s * 120.0}]
    ::core_bias::mos $name sky130_fd_pr__nfet_g5v0d10v5 10 0.5 4 $x -7.0
    set strips [lmap j {0 1 2 3 4} {::core_bias::strip_x $name $j}]

    # drains to g1
    foreach j {1 3} {
        via1 [lindex $strips $j] -4.5
    }
    rect m2 [expr {[lindex $strips 1] - 0.16}] -4.66 [expr {[lindex $strips 3] + 0.16}] -4.34
    via2 $x -4.5
    via3 $x -4.5
    rect m4 [expr {$x - 0.25}] -4.75 [expr {$x + 0.25}] 0.5

    # sources to vb1
    foreach j {0 2 4} {
        via1 [lindex $strips $j] -9.5
    }
    set outer [expr {$s > 0 ? [lindex $strips 4] : [lindex $strips 0]}]
    set xv [expr {$s * 113.5}]
    set xb [expr {$s * 112.0}]
    rect m2 [expr {$outer + $s * 0.16}] -9.7 $xv -9.3
    rect m2 [expr {$xv - 0.2}] -9.7 [expr {$xv + 0.2}] 7.4
    rect m2 $xb 7.0 $xv 7.4

    # gate, out on the side away from Rb
    set y [::core_bias::gate_y $name]
    set exit [expr {$s > 0 ? [::core_bias::edge $name e] + 0.4 : [::core_bias::edge $name w] - 0.4}]
    set first [expr {[lindex $strips 0] + 0.165}]
    set last [expr {[lindex $strips 4] - 0.165}]
    rect m1 [expr {min($first, $exit)}] [expr {$y - 0.115}] [expr {max($last, $exit)}] [expr {$y + 0.115}]
    via1 $exit $y
    dict set hold_drop $arm [list $exit $y]

    # guard ring down to the vss bus
    set y [::core_bias::ring_y $name]
    via1 $x $y
    rect m2 [expr {$x - 0.2}] -15.2 [expr {$x + 0.2}] $y
    via2 $x -15.0
}

# Standby trickle of each n1, right of the M1 row between the g1n and g2n buses: the
# switches on the n1 buses above, their sinks below. ensb and vbn come up from the
# corridor below the vss bus on metal2 and spread on metal3.
set trickle_x {p 67.5 n 76.5}
foreach arm {p n} {
    set x [dict get $trickle_x $arm]
    ::core_bias::mos xsn1_$arm sky130_fd_pr__nfet_g5v0d10v5 1 0.5 1 $x 3.99
    ::core_bias::mos xntrickle_$arm sky130_fd_pr__nfet_g5v0d10v5 1 2 1 [expr {$x + 0.5}] -1.2
}
set ensb_feed 82.5
set vbn_feed 81.5
foreach {arm bus} [list p [dict get $n1_bus A] n [dict get $n1_bus B]] {
    set switch xsn1_$arm
    set sink xntrickle_$arm
    set drain [::core_bias::strip_x $switch 1]
    set source [::core_bias::strip_x $switch 0]
    set sink_drain [::core_bias::strip_x $sink 0]
    set sink_source [::core_bias::strip_x $sink 1]

    # n1 bus out to the switch's drain
    lassign $bus ya yb
    rect m2 $row_end $ya [expr {$drain + 0.16}] $yb
    via1 $drain 4.24
    rect m2 [expr {$drain - 0.16}] 4.24 [expr {$drain + 0.16}] $ya

    # switch source down to the sink's drain
    via1 $source 3.74
    via1 $sink_drain -0.95
    rect m2 $sink_drain 3.58 $source 3.9
    rect m2 [expr {$sink_drain - 0.16}] -0.95 [expr {$sink_drain + 0.16}] 3.9

    # gates: ensb and vbn on metal3, out on the east side
    foreach device [list $switch $sink] {
        set y [::core_bias::gate_y $device]
        set exit [expr {[::core_bias::edge $device e] + 0.4}]
        set first [expr {[::core_bias::strip_x $device 0] + [::core_bias::pitch $device] / 2.0 \
            - [::core_bias::get $device l] / 2.0 + 0.02}]
        rect m1 $first [expr {$y - 0.115}] $exit [expr {$y + 0.115}]
        via1 $exit $y
        via2 $exit $y
    }

    # sink source and both guard rings to the vss line under the row
    via1 $sink_source -1.45
    rect m2 [expr {$sink_source - 0.16}] -2.66 [expr {$sink_source + 0.16}] -1.45
    foreach device [list $switch $sink] {
        set xr [::core_bias::get $device x]
        set yr [::core_bias::ring_y $device]
        via1 $xr $yr
        rect m2 [expr {$xr - 0.16}] -2.66 [expr {$xr + 0.16}] $yr
    }
}
rect m3 [expr {[::core_bias::edge xsn1_p e] + 0.15}] 4.515 [expr {$ensb_feed + 0.25}] 5.015
rect m3 [expr {[::core_bias::edge xntrickle_p e] + 0.15}] -0.675 [expr {$vbn_feed + 0.25}] -0.175
rect m3 [expr {$ensb_feed - 0.25}] -3.0 [expr {$ensb_feed + 0.25}] 5.015
rect m3 [expr {$vbn_feed - 0.25}] -3.0 [expr {$vbn_feed + 0.25}] -0.175
via2 $ensb_feed -2.75
via2 $vbn_feed -2.75
set trickle_vss 80.5
rect m2 [expr {[::core_bias::get xsn1_p x] - 0.16}] -2.82 [expr {$trickle_vss + 0.16}] -2.5
rect m2 [expr {$trickle_vss - 0.16}] -9.0 [expr {$trickle_vss + 0.16}] -2.5
via2 $trickle_vss -8.75
rect m3 [expr {$trickle_vss - 0.25}] -9.0 84.5 -8.5

# Outputs up the middle to the top edge, from their buses' own metal5, under the
# gate-bias lines on metal4. A riser over Rf and its feedback node put 5 fF across
# Rf, which took 2 % off the upper band edge.
# Each change of layer has 18 via4 cuts, 45 mA at the kit's 2.49 mA a cut.
set core_top 175.0
set riser_x {A {-66.0 -60.0} B {60.0 66.0}}
foreach arm {A B} {
    lassign [dict get $out_bus $arm] ya yb
    lassign [dict get $riser_x $arm] xa xb
    rect m5 $xa $ya $xb 128.0
    rect m4 $xa 118.0 $xb $core_top
    rect m5 $xa 164.8 $xb $core_top
    foreach {va vb} [list 118.0 128.0 164.8 $core_top] {
        rect via4 [expr {$xa + 0.3}] [expr {$va + 0.3}] [expr {$xb - 0.3}] [expr {$vb - 0.3}]
    }
}

# vg2 up the left side to a metal5 line joining both R2, vg3 on a line joining both R3
lassign $vg2_track ya yb
via45 -92.5 [expr {($ya + $yb) / 2.0}]
rect m5 -93.3 $ya -91.7 [expr {$r2_top + 0.8}]
rect m5 -96.8 [expr {$r2_top - 0.8}] 96.8 [expr {$r2_top + 0.8}]
rect m5 -99.8 [expr {$r3_top - 0.8}] 99.8 [expr {$r3_top + 0.8}]

# bias cell in the lower right corner, below the n arm's Cc, so the pre-driver can sit
# under the stacks with its outputs facing the Cc inputs. Its west pins face the drop
# channel and the enable sequencer beside the pre-driver, and its east pins (iref,
# trim, vbn) lie on the core's right edge.
load core_bias
select top cell
lassign [box values] bx1 by1 bx2 by2
set bias_x [expr {432.14 - $bx2 / 200.0}]
set bias_top -60.0
set bias_y [expr {$bias_top - $by2 / 200.0}]
load core
place_cell core_bias xbias $bias_x $bias_y
# a pin of a placed child cell, in um of the child's own coordinates
proc child_pin {child name} {
    load $child
    select top cell
    set whole [box values]
    findlabel $name
    set found [box values]
    select clear
    load core
    if {$found eq $whole} {
        error "$child has no pin $name"
    }
    return [lmap value $found {expr {$value / 200.0}}]
}

proc bias_pin {name} {
    global bias_x bias_y
    lassign [child_pin core_bias $name] x1 y1 x2 y2
    return [list [expr {$bias_x + $x1}] [expr {$bias_y + $y1}] [expr {$bias_x + $x2}] [expr {$bias_y + $y2}]]
}
# Each drop runs down on metal4 to its own metal3 track under the vss bus, along
# the track to its turn, down on metal4 to its pin's height, and into the pin on
# metal3, so metal4 only ever crosses metal3.
set tracks {nrep -21.5 vb1 -23.0 nstack -24.5 vg2 -26.0 vdd -28.0}
set turns {nrep 240.0 vb1 242.0 nstack 244.0 vg2 246.0 vss 252.0 vdd 256.0}
proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
dict for {net ytop} $drop_top {
    set x [dict get $drop_x $net]
    set yt [dict get $tracks $net]
    set xt [dict get $turns $net]
    lassign [bias_pin $net] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    rect m4 [expr {$x - 0.4}] [expr {$yt - 0.4}] [expr {$x + 0.4}] $ytop
    rect m3 [expr {$x - 0.4}] [expr {$yt - 0.4}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
    via3_at $x $yt
    via3_at $xt $yt
    rect m4 [expr {$xt - 0.4}] [expr {$y - 0.25}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
    rect m3 [expr {$xt - 0.4}] [expr {$y - 0.25}] [expr {$px1 - 0.4}] [expr {$y + 0.25}]
    via3_at $xt $y
    rect via3 [expr {$px1 - 0.8}] [expr {$y - 0.16}] [expr {$px1 - 0.48}] [expr {$y + 0.16}]
    rect m4 [expr {$px1 - 0.85}] [expr {$y - 0.25}] [expr {$px1 + 0.5}] [expr {$y + 0.25}]
}

# Enable sequencer between the pre-driver and the bias cell, upside down so that its
# supply straps face the vss bus and the vdd track above it. Its west pins face the
# pre-driver and its east pins the bias cell's west pins, which are drawn at the same
# heights.
source layout/core_enable.tcl
::core_enable::draw
set enable_x 165.0
set enable_top -64.0
load core
place_cell core_enable xenable $enable_x $enable_top v
proc enable_pin {name} {
    global enable_x enable_top
    lassign [child_pin core_enable $name] x1 y1 x2 y2
    return [list [expr {$enable_x + $x1}] [expr {$enable_top - $y2}] [expr {$enable_x + $x2}] [expr {$enable_top - $y1}]]
}
proc centre_y {pin} {
    return [expr {([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
}

# into a bias pin on metal4 from a metal3 run ending at its west edge
proc bias_entry {pin y} {
    set px1 [lindex $pin 0]
    rect via3 [expr {$px1 - 0.8}] [expr {$y - 0.16}] [expr {$px1 - 0.48}] [expr {$y + 0.16}]
    rect m4 [expr {$px1 - 0.85}] [expr {$y - 0.25}] [expr {$px1 + 0.5}] [expr {$y + 0.25}]
}

# east pins straight across the drop channel on metal3
set enable_east [expr {$enable_x + 70.92}]
foreach net {trackb track ens sink} {
    lassign [enable_pin $net] ex1 ey1 ex2 ey2
    set bias [bias_pin $net]
    set y [centre_y $bias]
    if {abs([centre_y [list $ex1 $ey1 $ex2 $ey2]] - $y) > 0.01} {
        error "core_bias pin $net is not level with core_enable's"
    }
    rect m4 $ex1 $ey1 [expr {$enable_east + 1.45}] $ey2
    via3_at [expr {$enable_east + 1.0}] $y
    rect m3 [expr {$enable_east + 0.75}] [expr {$y - 0.25}] [expr {[lindex $bias 0] - 0.4}] [expr {$y + 0.25}]
    bias_entry $bias $y
}

# west pins: ent up to its port beside the pre-driver's, ensb up past its port to the
# corridor above, hold to the corridor on metal3
set hold_x 159.8
set ent_x 161.3
set ensb_x 162.9
set west_via 164.4
set corridor {vbn -40.0 ensb -41.5 hold -43.0}
set predriver_ent {-58.4 -56.8}
set predriver_ensb {-61.6 -60.0}
set port_x 158.5
foreach {net x} [list hold $hold_x ent $ent_x] {
    lassign [enable_pin $net] ex1 ey1 ex2 ey2
    set y [expr {($ey1 + $ey2) / 2.0}]
    rect m4 [expr {$west_via - 0.4}] $ey1 $ex2 $ey2
    via3_at $west_via $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$west_via + 0.25}] [expr {$y + 0.25}]
}
lassign $predriver_ent ya yb
set y [expr {($ya + $yb) / 2.0}]
lassign [enable_pin ent] ex1 ey1 ex2 ey2
rect m3 [expr {$ent_x - 0.25}] [expr {($ey1 + $ey2) / 2.0 - 0.25}] [expr {$ent_x + 0.25}] [expr {$y + 0.25}]
via3_at $ent_x $y
rect m4 $port_x $ya [expr {$ent_x + 0.25}] $yb
set ent_port [list $port_x $ya [expr {$ent_x + 0.25}] $yb]

lassign [enable_pin ensb] ex1 ey1 ex2 ey2
rect m4 [expr {$ensb_x - 0.25}] $ey1 $ex2 $ey2
rect m4 [expr {$ensb_x - 0.25}] $ey1 [expr {$ensb_x + 0.25}] [expr {[dict get $corridor ensb] + 0.25}]
lassign $predriver_ensb ya yb
rect m4 $port_x $ya [expr {$ensb_x + 0.25}] $yb
set ensb_port [list $port_x $ya [expr {$ensb_x + 0.25}] $yb]
via3_at $ensb_x [dict get $corridor ensb]

lassign [enable_pin hold] ex1 ey1 ex2 ey2
rect m3 [expr {$hold_x - 0.25}] [expr {($ey1 + $ey2) / 2.0}] [expr {$hold_x + 0.25}] [dict get $corridor hold]

# Corridor between the pre-driver and the vss bus, a few um below the IP's drive run so
# that the drive lines see little of it: hold out to both Rb bypasses, ensb and vbn out
# to the n1 trickles and over to the bias cell's top west pins, which they reach on
# metal2 under the drop channel's metal3.
set reach {vbn {81.5 257.4} ensb {82.5 258.2} hold {-122.975 159.8}}
dict for {net ends} $reach {
    set y [dict get $corridor $net]
    lassign $ends xa xb
    rect m3 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
}
foreach arm {p n} {
    lassign [dict get $hold_drop $arm] x y
    rect m2 [expr {$x - 0.2}] [dict get $corridor hold] [expr {$x + 0.2}] $y
    via2 $x [dict get $corridor hold]
}
foreach {net x} [list ensb $ensb_feed vbn $vbn_feed] {
    set y [dict get $corridor $net]
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] -2.75
    via2 $x $y
}
foreach {net label} {ensb ensb vbn vbn_arms} {
    set x [lindex [dict get $reach $net] 1]
    set bias [bias_pin $label]
    set y [centre_y $bias]
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [dict get $corridor $net]
    via2 $x [dict get $corridor $net]
    via2 $x $y
    rect m3 $x [expr {$y - 0.25}] [expr {[lindex $bias 0] - 0.4}] [expr {$y + 0.25}]
    bias_entry $bias $y
}

# en from the core's right edge over the bias cell's top on metal5, down beside the
# sequencer's east edge
set en_y -58.5
set en_drop [expr {$enable_east + 1.6}]
lassign [enable_pin en] ex1 ey1 ex2 ey2
set y [expr {($ey1 + $ey2) / 2.0}]
via45 429.3 $en_y
rect m5 [expr {$en_drop - 0.8}] [expr {$en_y - 0.8}] 430.1 [expr {$en_y + 0.8}]
rect m5 [expr {$en_drop - 0.8}] [expr {$y - 0.8}] [expr {$en_drop + 0.8}] [expr {$en_y + 0.8}]
via45 $en_drop $y
rect m4 $ex1 $ey1 $en_drop $ey2
rect m4 428.5 [expr {$en_y - 0.5}] 432.14 [expr {$en_y + 0.5}]
set en_port [list 430.64 [expr {$en_y - 0.5}] 432.14 [expr {$en_y + 0.5}]]

# supplies from above: vss straight down from the bus onto the top strap, vdd from its
# track over the vss strap on metal5 onto the strap below it
set vss_feed 190.0
set vdd_feed 220.0
lassign [enable_pin vss] ex1 ey1 ex2 ey2
rect m4 [expr {$vss_feed - 1.0}] [expr {($ey1 + $ey2) / 2.0}] [expr {$vss_feed + 1.0}] -16.0
lassign [enable_pin vdd] ex1 ey1 ex2 ey2
set y [expr {($ey1 + $ey2) / 2.0}]
set yt [dict get $tracks vdd]
rect via3 [expr {$vdd_feed - 0.8}] [expr {$yt - 0.8}] [expr {$vdd_feed + 0.8}] [expr {$yt + 0.8}]
rect m4 [expr {$vdd_feed - 1.0}] -58.0 [expr {$vdd_feed + 1.0}] [expr {$yt + 1.0}]
via45 $vdd_feed -58.0
rect m5 [expr {$vdd_feed - 0.8}] $y [expr {$vdd_feed + 0.8}] -58.0
via45 $vdd_feed $y

# supplies: vss on metal3 under everything, vdd on metal5, both down to the bias on metal5
set vss_bus [list -20.0 -14.0]
rect m3 -431.2 [lindex $vss_bus 0] 431.2 [lindex $vss_bus 1]

# metal4 doubles the bus out to both edges, where the IP's vss rails take the
# stacks' 40 mA, except where the bias drops cross it
foreach {xa xb} {-431.2 -63.0 63.0 85.0 95.0 431.2} {
    rect m4 $xa [lindex $vss_bus 0] $xb [lindex $vss_bus 1]
    rect via3 [expr {$xa + 0.2}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$xb - 0.2}] [expr {[lindex $vss_bus 1] - 0.2}]
}
rect m3 84.0 [lindex $vss_bus 0] 96.0 -8.0
rect m3 [expr {-$row_end - 2}] [lindex $vss_bus 0] [expr {$row_end + 2}] -5.5
set plate [expr {$row_end + 2}]
rect m4 -$plate -19.6 $plate -5.9
rect via3 [expr {-$plate + 0.2}] -19.4 [expr {$plate - 0.2}] -6.1
rect m5 -$plate -19.6 $plate -5.9
rect via4 [expr {-$plate + 0.3}] -19.3 [expr {$plate - 0.3}] -6.2
foreach {arm xa xb} {A -88.0 78.0 B -39.0 88.0} {
    lassign [dict get $out_bus $arm] ya yb
    if {$arm eq "A"} {
        set yb [expr {$yb - 1.0}]
    }
    rect m5 $xa $ya $xb $yb
    rect via4 [expr {$xa + 0.3}] [expr {$ya + 0.3}] [expr {$xb - 0.3}] [expr {$yb - 0.3}]
}

# vdd from the strap down to its track, which runs on to the core's right edge
# where the IP's supply joins it; vss straight down from the bus
set yt [dict get $tracks vdd]
rect m5 91.7 [expr {$yt - 1.0}] 93.3 [lindex $vdd_strap 1]
via45 92.5 $yt
rect m3 91.7 [expr {$yt - 1.0}] 432.14 [expr {$yt + 1.0}]
rect via3 91.9 [expr {$yt - 0.6}] 93.1 [expr {$yt + 0.6}]
set ys [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
foreach {net ya yb} [list vdd [expr {$yt - 1.0}] [expr {$yt + 1.0}] vss [expr {$ys - 2.0}] [expr {$ys + 2.0}]] {
    set xt [dict get $turns $net]
    lassign [bias_pin $net] px1 py1 px2 py2
    rect m4 [expr {$xt - 0.8}] $py1 [expr {$xt + 0.8}] $yb
    rect via3 [expr {$xt - 0.6}] [expr {$ya + 0.2}] [expr {$xt + 0.6}] [expr {$yb - 0.2}]
    rect m4 $xt $py1 [expr {$px1 + 0.5}] $py2
}

# ports and probed nets
port_at vdd m5 -20.0 [lindex $vdd_strap 0] -10.0 [lindex $vdd_strap 1]
port_at vss m5 -20.0 -19.6 -10.0 -5.9
port_at vg2 m5 -5.0 [expr {$r2_top - 0.8}] 5.0 [expr {$r2_top + 0.8}]
port_at vg3 m5 -5.0 [expr {$r3_top - 0.8}] 5.0 [expr {$r3_top + 0.8}]
foreach {name arm} {outp A outn B} {
    lassign [dict get $riser_x $arm] xa xb
    port_at $name m5 $xa [expr {$core_top - 2.0}] $xb $core_top
}
foreach name {iref trim3 trim2 trim1 trim0 vbn} {
    lassign [bias_pin $name] x1 y1 x2 y2
    rect m4 $x1 $y1 $x2 $y2
    port_at $name m4 $x1 $y1 $x2 $y2
}
port_at en m4 {*}$en_port
port_at ent m4 {*}$ent_port
port_at ensb m4 {*}$ensb_port
foreach {name layer bus} [list \
        g1p m1 $g1p_bus g2p m1 $g2p_bus g3p m1 $g3p_bus \
        g1n m1 $g1n_bus g2n m1 $g2n_bus g3n m1 $g3n_bus \
        n1p m2 [dict get $n1_bus A] n1n m2 [dict get $n1_bus B] \
        n2p m2 $n2_low n2n m2 $n2_b \
        vb1 m4 $vb1_track nstack m4 $nstack_track nrep m4 $nrep_track] {
    label_at $name $layer 40.0 [lindex $bus 0] 41.0 [lindex $bus 1]
}
set y [dict get $corridor hold]
label_at hold m3 100.0 [expr {$y - 0.25}] 101.0 [expr {$y + 0.25}]
foreach net {trackb track ens sink} {
    set y [centre_y [bias_pin $net]]
    label_at $net m3 245.0 [expr {$y - 0.25}] 246.0 [expr {$y + 0.25}]
}

save_layout core
