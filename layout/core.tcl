# pinstack core, drawn from the kit's device generators
# make layout runs: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set build_dir build/layout
file mkdir $build_dir
snap internal
drc off

# Magic leaves the poly resistor implant (RPM) out of a GDS written in the session
# that generated the resistors, so the cells are saved and a fresh Magic writes the GDS.
proc save_layout {} {
    global build_dir keep_open env
    set here [pwd]
    file mkdir $build_dir/mag
    cd $build_dir/mag
    foreach cell [glob -nocomplain *.mag] {
        file delete $cell
    }
    catch {cellname delete (UNNAMED)}
    load core
    writeall force
    set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    exec magic -dnull -noconsole -rcfile $rcfile << "load core\ngds write ../core.gds\nquit -noprompt\n"
    cd $here
    if {![info exists keep_open]} {
        quit -noprompt
    }
}

# geometry helpers, all coordinates in um

proc i {x} {
    return [expr {int(round($x * 200.0))}]
}

proc at {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [i $xa] [i $ya] [i $xb] [i $yb]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

set port_order {inp inn outp outn vg2 vg3 iref trim3 trim2 trim1 trim0 vbn vdd vss}
proc port_at {name layer x1 y1 x2 y2} {
    global port_order
    label_at $name $layer $x1 $y1 $x2 $y2
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# via stack from metal1 up to metal4, centred on (x, y)
proc stack14 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# generator cell, returned as a cell definition to place with place_cell
proc generate {device params} {
    load gen_scratch
    box values 0 0 0 0
    magic::gencell sky130::$device gen_instance {*}$params
    set def [instance list celldef gen_instance]
    select cell gen_instance
    delete
    return $def
}

proc place_cell {def name x y {orient ""}} {
    at $x $y $x $y
    if {$orient eq ""} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
    select cell [lindex [what -list] 2 0 0]
    identify $name
    select clear
}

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
proc stack15 {x y} {
    stack14 $x $y
    rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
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

# metal1 to metal4 over a rectangle, vias inset
proc wide_stack14 {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach {via inset} {via1 0.06 via2 0.07 via3 0.08} {
        rect $via [expr {min($x1, $x2) + $inset}] [expr {$y1 + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {$y2 - $inset}]
    }
}

# metal4 to metal5 over a square centred on (x, y)
proc via45 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# MIM array of nx by ny 30 um units centred on (x, y). Its top plates are joined on
# metal4 at one edge and its bottom plates at the other (top or bottom edge of the
# array, by top_edge); the generator brings both up to metal4 per column.
set mim_pitch_x 33.06
set mim_pitch_y 31.6
proc mim_array {name x y nx ny top_edge} {
    global mim_pitch_x mim_pitch_y
    set def [generate sky130_fd_pr__cap_mim_m3_1 [list w 30 l 30 nx $nx ny $ny]]
    load core
    place_cell $def $name $x $y
    set half_y [expr {$ny * $mim_pitch_y / 2.0}]
    set half_x [expr {($nx * $mim_pitch_x - 1.2) / 2.0}]
    set lower [expr {$y - $half_y}]
    set upper [expr {$y + $half_y}]
    for {set j 0} {$j < $nx} {incr j} {
        set cx [expr {$x + ($j - ($nx - 1) / 2.0) * $mim_pitch_x}]
        if {$top_edge eq "up"} {
            rect m4 [expr {$cx - 0.99}] $upper [expr {$cx - 0.47}] [expr {$upper + 3.0}]
            rect m4 [expr {$cx + 15.41}] [expr {$lower - 3.0}] [expr {$cx + 15.93}] $lower
        } else {
            rect m4 [expr {$cx - 0.99}] [expr {$lower - 3.0}] [expr {$cx - 0.47}] $lower
            rect m4 [expr {$cx + 15.41}] $upper [expr {$cx + 15.93}] [expr {$upper + 3.0}]
        }
    }
    rect m4 [expr {$x - $half_x}] [expr {$upper + 0.4}] [expr {$x + $half_x}] [expr {$upper + 3.0}]
    return [list [expr {$x - $half_x}] [expr {$x + $half_x}] $upper]
}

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

    # g1: Cc top plates, Cfb bottom plates, Rb and the M1 gates
    rect m4 [expr {$xe - 0.25}] [expr {min($g1, $g1_lo)}] [expr {$xe + 0.25}] [expr {max($g1 + 0.25, $g1_hi)}]
    set cfb [mim_array xcf_$arm [expr {$s * 199.52}] [expr {$array_bottom + 2 * 31.6}] 4 4 up]
    set cc [mim_array xcc_$arm [expr {$s * 350.09}] [expr {$array_bottom + 2.5 * 31.6}] 5 5 down]
    set far [expr {$s > 0 ? [lindex $cc 1] : [lindex $cc 0]}]
    rect m4 [expr {$xe - $s * 0.25}] $g1_lo $far $g1_hi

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

    set top [lindex $cc 2]
    set x [expr {([lindex $cc 0] + [lindex $cc 1]) / 2.0}]
    port_at in$arm m4 [expr {$x - 1.0}] [expr {$top + 0.4}] [expr {$x + 1.0}] [expr {$top + 3.0}]
}
draw_arm p
draw_arm n

# vg2 up the left side to a metal5 line joining both R2, vg3 on a line joining both R3
lassign $vg2_track ya yb
via45 -92.5 [expr {($ya + $yb) / 2.0}]
rect m5 -93.3 $ya -91.7 [expr {$r2_top + 0.8}]
rect m5 -96.8 [expr {$r2_top - 0.8}] 96.8 [expr {$r2_top + 0.8}]
rect m5 -99.8 [expr {$r3_top - 0.8}] 99.8 [expr {$r3_top + 0.8}]

# bias cell
# Draws core_bias in memory and leaves it loaded as the edit cell. The sky130A magicrc
# must have loaded the generators first. Coordinates are in um from the lower left
# corner, and the pins that face the stacks sit on the west edge.
proc draw_core_bias {} {
    namespace eval ::core_bias {
        variable lines {}
        variable cells {}
        variable devices {}
    }

    # painting
    proc ::core_bias::um {value} {
        return [format %.3fum $value]
    }

    proc ::core_bias::rect {layer x1 y1 x2 y2} {
        box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc ::core_bias::square {layer x y half} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc ::core_bias::hwire {layer x1 x2 y width} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc ::core_bias::vwire {layer x y1 y2 width} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # vias with their landing pads
    proc ::core_bias::via1 {x y} {
        square m1 $x $y 0.16
        square m2 $x $y 0.16
        square via1 $x $y 0.13
    }

    proc ::core_bias::via2 {x y} {
        square m2 $x $y 0.19
        square m3 $x $y 0.25
        square via2 $x $y 0.14
    }

    proc ::core_bias::via3 {x y} {
        square m3 $x $y 0.25
        square m4 $x $y 0.25
        square via3 $x $y 0.16
    }

    proc ::core_bias::pin {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    # Vertical metal3 lines are drawn last, from the lowest to the highest point
    # that lands on them.
    proc ::core_bias::line {key x {width 0.6}} {
        variable lines
        dict set lines $key [list $x {} $width]
    }

    proc ::core_bias::line_x {key} {
        variable lines
        return [lindex [dict get $lines $key] 0]
    }

    proc ::core_bias::land {key y} {
        variable lines
        lassign [dict get $lines $key] x ys width
        lappend ys $y
        dict set lines $key [list $x $ys $width]
        return $x
    }

    proc ::core_bias::draw_lines {} {
        variable lines
        dict for {key value} $lines {
            lassign $value x ys width
            if {[llength $ys] < 2} {
                error "core_bias: line $key has [llength $ys] landing points"
            }
            set ys [lsort -real $ys]
            vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] $width
        }
    }

    # metal2 run from (x, y) to the metal3 line key, landing with via2
    proc ::core_bias::to_line {x y key {width 0.32}} {
        set target [land $key $y]
        hwire m2 $x $target $y $width
        via2 $target $y
    }

    # generator cells, one definition for each parameter set
    proc ::core_bias::generate {device params} {
        variable cells
        set key "$device $params"
        if {[dict exists $cells $key]} {
            return [dict get $cells $key]
        }
        box values 0 0 0 0
        magic::gencell sky130::$device core_bias_scratch {*}$params
        set def [instance list celldef core_bias_scratch]
        select cell core_bias_scratch
        delete
        select clear
        dict set cells $key $def
        return $def
    }

    proc ::core_bias::place {name device params x y} {
        variable devices
        set def [generate $device $params]
        getcell $def child 0 0 parent [um $x] [um $y]
        identify $name
        box values 1um 0 1um 0
        set scale [lindex [box values] 0]
        select clear
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        set bbox [list [expr {$x1 / double($scale)}] [expr {$y1 / double($scale)}] \
            [expr {$x2 / double($scale)}] [expr {$y2 / double($scale)}]]
        set info [dict create device $device x $x y $y bbox $bbox]
        foreach {key value} $params {
            dict set info $key $value
        }
        dict set devices $name $info
        return $info
    }

    proc ::core_bias::get {name key} {
        variable devices
        return [dict get $devices $name $key]
    }

    # Finger geometry of the g5v0d10v5 generator: contact strips at a pitch of
    # l + 0.29, gate contacts 0.16 (nfet) or 0.205 (pfet) beyond the diffusion, and a
    # guard ring whose centre line lies 0.33 (nfet) or 0.475 (pfet) inside the cell.
    proc ::core_bias::mos {name device w l nf x y} {
        place $name $device [list w $w l $l nf $nf viagb 100] $x $y
    }

    proc ::core_bias::pitch {name} {
        return [expr {[get $name l] + 0.29}]
    }

    proc ::core_bias::strip_x {name j} {
        set nf [get $name nf]
        return [expr {[get $name x] + ($j - $nf / 2.0) * [pitch $name]}]
    }

    proc ::core_bias::gate_y {name} {
        if {[string match *pfet* [get $name device]]} {
            set offset 0.205
        } else {
            set offset 0.16
        }
        return [expr {[get $name y] + [get $name w] / 2.0 + $offset + 0.115}]
    }

    proc ::core_bias::ring_y {name} {
        if {[string match *pfet* [get $name device]]} {
            set inset 0.475
        } elseif {[string match *nfet* [get $name device]]} {
            set inset 0.33
        } else {
            set inset 0.21
        }
        return [expr {[lindex [get $name bbox] 1] + $inset}]
    }

    proc ::core_bias::edge {name side} {
        lassign [get $name bbox] x1 y1 x2 y2
        if {$side eq "w"} {
            return $x1
        }
        return $x2
    }

    proc ::core_bias::side_of {name key} {
        if {[line_x $key] < [get $name x]} {
            return w
        }
        return e
    }

    # Source (parity 0) or drain (parity 1) strips joined by a metal2 strap at a
    # quarter of the finger width below or above the centre, run to a line.
    proc ::core_bias::strap {name parity key} {
        set nf [get $name nf]
        set quarter [expr {[get $name w] / 4.0}]
        set y [expr {[get $name y] + ($parity == 0 ? -$quarter : $quarter)}]
        set xs {}
        for {set j $parity} {$j <= $nf} {incr j 2} {
            set x [strip_x $name $j]
            via1 $x $y
            lappend xs $x
        }
        set xs [lsort -real $xs]
        if {[side_of $name $key] eq "w"} {
            to_line [lindex $xs end] $y $key
        } else {
            to_line [lindex $xs 0] $y $key
        }
    }

    # gate contacts joined in metal1 over the top contacts, out past the guard ring
    proc ::core_bias::gate {name key} {
        set nf [get $name nf]
        set half [expr {[get $name l] / 2.0 - 0.02}]
        set y [gate_y $name]
        set side [side_of $name $key]
        set first [expr {[strip_x $name 0] + [pitch $name] / 2.0 - $half}]
        set last [expr {[strip_x $name $nf] - [pitch $name] / 2.0 + $half}]
        if {$side eq "w"} {
            set exit [expr {[edge $name w] - 0.4}]
        } else {
            set exit [expr {[edge $name e] + 0.4}]
        }
        rect m1 [expr {min($first, $exit)}] [expr {$y - 0.115}] [expr {max($last, $exit)}] [expr {$y + 0.115}]
        via1 $exit $y
        to_line $exit $y $key
        return $y
    }

    # guard ring, through its metal1 on the bottom side
    proc ::core_bias::ring {name key} {
        set x [get $name x]
        set y [ring_y $name]
        via1 $x $y
        to_line $x $y $key
    }

    # resistor heads
    proc ::core_bias::head {name end key} {
        set x [get $name x]
        set offset [expr {[get $name l] / 2.0 + 0.995}]
        set y [expr {[get $name y] + ($end eq "top" ? $offset : -$offset)}]
        via1 $x $y
        to_line $x $y $key
        return $y
    }

    # n-tap strip of the mirror array: tap, contacts, local interconnect and metal1.
    # Vertical strips are drawn between the horizontal ones, so the contact rows
    # never cross, and carry one metal1 line over their whole length.
    proc ::core_bias::ntap_h {x1 x2 y} {
        rect mvnsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect mvnsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 + 0.19}] [expr {$y - 0.15}] [expr {$x2 - 0.19}] [expr {$y + 0.15}]
        rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    }

    proc ::core_bias::ntap_v {x ys} {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set y1 [expr {$y1 + 0.25}]
            set y2 [expr {$y2 - 0.25}]
            rect mvnsd [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
            rect mvnsc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
            rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
            rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.19}] [expr {$x + 0.15}] [expr {$y2 - 0.19}]
            rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.25}] [expr {$x + 0.085}] [expr {$y2 - 0.25}]
        }
        rect m1 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    }

    # metal2 between two metal3 lines
    proc ::core_bias::link {key1 key2 y {width 0.32}} {
        set x1 [land $key1 $y]
        set x2 [land $key2 $y]
        hwire m2 $x1 $x2 $y $width
        via2 $x1 $y
        via2 $x2 $y
    }

    # metal4 from a metal3 line at y, out to x
    proc ::core_bias::up {key y x {width 0.5}} {
        set target [drop $key $y]
        hwire m4 $x $target $y $width
    }

    proc ::core_bias::drop {key y} {
        set target [land $key $y]
        via3 $target $y
        return $target
    }

    namespace eval ::core_bias {
        if {![cellname list exists core_bias]} {
            cellname create core_bias
        }
        load core_bias
        select top cell

        # floorplan
        set ax 28.5
        set ay 0.0
        set unit_w 4.95
        set unit_h 41.01
        set gap 2.0
        set row_pitch [expr {$unit_h + $gap}]
        set columns 21
        set rows 5
        set ar [expr {$ax + $columns * $unit_w + 4 * 1.2}]
        set atop [expr {$ay + $rows * $row_pitch + $gap}]
        set east_x [expr {$ar + 29.0}]

        # Metal3 lines beside the array, innermost first. Supplies and nrep carry up
        # to 2 mA and get wider lines.
        set index 0
        foreach net {vss vdd nrep vb1 nstack vg2 vbn} {
            set width [expr {$net in {vss vdd nrep} ? 1.0 : 0.6}]
            line w_$net [expr {$ax - 3.0 - 1.6 * $index}] $width
            incr index
        }
        set index 0
        foreach net {vss_mim vbp nrep nbit3 nbit2 nbit1 nbit0 vdd npd vss} {
            set width [expr {$net in {vss_mim nrep vss} ? 1.0 : 0.6}]
            line e_$net [expr {$ar + 3.0 + 1.3 * $index}] $width
            incr index
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            line trimb$bit [expr {$ar + 26.05}]
            line trim$bit [expr {$ar + 27.35}]
        }
        line vbn [expr {$ar + 26.05}]

        # PMOS mirror: one 40/4 finger per unit, 3 x 19 units inside a ring of
        # dummies. Letters: d xpd, b xpbase, 0 to 3 the trim bits, x dummy. Every
        # group is point symmetric about the centre unit, which is bit 0.
        set pattern {
            xxxxxxxxxxxxxxxxxxxxx
            xbb3bbdbbb2bbbdbb3bbx
            xxbd3b2d31013d2b3dbxx
            xbb3bbdbbb2bbbdbb3bbx
            xxxxxxxxxxxxxxxxxxxxx
        }
        set tracks {vdd nrep vbp nbit3 nbit2 nbit1 nbit0}
        set drains {d vbp b nrep 0 nbit0 1 nbit1 2 nbit2 3 nbit3}
        set unit [generate sky130_fd_pr__pfet_g5v0d10v5 {w 40 l 4 nf 1 guard 0}]

        # unit geometry: contact strips, top gate contact, metal1 tie of a dummy
        set strip 2.145
        set gate_contact 20.32
        set tie_half 2.26

        # Column x positions. A p-diffusion must lie within 15 um of an n-tap, so
        # tap columns sit after columns 2, 7, 12 and 17, mirrored about the centre.
        set tap_after {2 7 12 17}
        set tap_gap 1.2
        set column_x {}
        set tap_x [list [expr {$ax - 1.0}]]
        set x [expr {$ax + $unit_w / 2.0}]
        for {set c 0} {$c < $columns} {incr c} {
            lappend column_x $x
            set x [expr {$x + $unit_w}]
            if {$c in $tap_after} {
                lappend tap_x [expr {$x - $unit_w / 2.0 + $tap_gap / 2.0}]
                set x [expr {$x + $tap_gap}]
            }
        }
        lappend tap_x [expr {$ar + 1.0}]

        # n-well, with a tap ring, a tap between rows and the tap columns
        rect nwell [expr {$ax - 1.8}] $ay [expr {$ar + 1.8}] $atop
        set tap_ys {}
        for {set k 0} {$k <= $rows} {incr k} {
            set y [expr {$ay + $gap / 2.0 + $k * $row_pitch}]
            lappend tap_ys $y
            ntap_h [expr {$ax - 1.25}] [expr {$ar + 1.25}] $y
        }
        set tap_bottom [lindex $tap_ys 0]
        set tap_top [lindex $tap_ys end]
        foreach x $tap_x {
            ntap_v $x $tap_ys
        }

        for {set r 0} {$r < $rows} {incr r} {
            set row [lindex $pattern $r]
            set y [expr {$ay + $gap + $unit_h / 2.0 + $r * $row_pitch}]
            set tap_above [expr {$y + $unit_h / 2.0 + $gap / 2.0}]
            set gate_y [expr {$y + $gate_contact}]
            set first_active ""
            for {set c 0} {$c < $columns} {incr c} {
                set x [lindex $column_x $c]
                getcell $unit child 0 0 parent [um $x] [um $y]
                identify xpu_${r}_$c
                set letter [string index $row $c]
                if {$letter eq "x"} {
                    # dummy: gate, source and drain on the tap above
                    rect m1 [expr {$x - $tie_half}] [expr {$y + 19.6}] [expr {$x + $tie_half}] [expr {$tap_above + 0.15}]
                    continue
                }
                if {$first_active eq ""} {
                    set first_active $x
                }
                via1 $x $gate_y
                via1 [expr {$x - $strip}] [expr {$y - 3.0}]
                set k [lsearch $tracks [dict get $drains $letter]]
                via1 [expr {$x + $strip}] [expr {$y - 3.0 + $k}]
            }
            if {$first_active eq ""} {
                continue
            }

            # gate line and one track for each drain net, over every active row
            to_line [expr {$first_active - 0.2}] $gate_y e_vbp
            set k 0
            foreach net $tracks {
                set track_y [expr {$y - 3.0 + $k}]
                if {$net eq "vdd"} {
                    hwire m2 [expr {$ax - 1.0}] [expr {$ar + 1.0}] $track_y 0.6
                    via1 [expr {$ax - 1.0}] $track_y
                    via1 [expr {$ar + 1.0}] $track_y
                    to_line [expr {$ax - 1.0}] $track_y w_vdd 0.6
                } elseif {$net eq "nrep"} {
                    to_line [expr {$ar + 1.0}] $track_y w_nrep 0.6
                    to_line [expr {$ar + 1.0}] $track_y e_nrep 0.6
                } else {
                    to_line [expr {$ax + 0.3}] $track_y e_$net
                }
                incr k
            }
        }

        # tap ring to the vdd lines, at the bottom and top taps
        foreach y [list $tap_bottom $tap_top] {
            via1 [expr {$ax - 1.0}] $y
            to_line [expr {$ax - 1.0}] $y w_vdd
            via1 [expr {$ar + 1.0}] $y
            to_line [expr {$ar + 1.0}] $y e_vdd
        }

        # MIM capacitors over the upper half of the array
        set cc_y [expr {$atop - 3.0 - 30.6}]
        set low_y [expr {$cc_y - 30.6 - 2.0 - 18.6}]
        set centre_x [expr {($ax + $ar) / 2.0}]
        set cb1_x [expr {$centre_x - 30.36}]
        set cst_x $centre_x
        set cvbn_x [expr {$centre_x + 30.36}]
        set cst_y [expr {$low_y + 18.6 - 11.2}]
        place xcc sky130_fd_pr__cap_mim_m3_1 {w 29 l 29 nx 3 ny 2} $centre_x $cc_y
        place xcb1 sky130_fd_pr__cap_mim_m3_1 {w 30 l 17 nx 1 ny 2} $cb1_x $low_y
        place xcst sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $cst_x $cst_y
        place xcvbn sky130_fd_pr__cap_mim_m3_1 {w 30 l 17 nx 1 ny 2} $cvbn_x $low_y

        # All bottom plates are vss, so one metal3 plate joins them and shields the
        # array below.
        set plate_bottom [expr {$low_y - 18.6}]
        set plate_top [expr {$atop - 3.0}]
        rect m3 [expr {$ax + 3.5}] $plate_bottom [expr {$ar - 3.5}] $plate_top
        set plate_link [expr {$plate_top - 22.0}]
        rect m3 [expr {[line_x w_vss] - 0.3}] $plate_link [expr {$ax + 3.5}] [expr {$plate_link + 2.0}]
        land w_vss $plate_link
        land w_vss [expr {$plate_link + 2.0}]
        rect m3 [expr {$ar - 3.5}] $plate_link [expr {[line_x e_vss_mim] + 0.3}] [expr {$plate_link + 2.0}]
        land e_vss_mim $plate_link
        link e_vss_mim e_vss [expr {$atop - 4.0}] 1.0

        # top plates: xcc to nrep over the top, the others down to their lines
        set nrep_y [expr {$plate_top + 1.0}]
        set centre [get xcc x]
        foreach offset {-32.79 -0.73 31.33} {
            vwire m4 [expr {$centre + $offset}] [expr {$plate_top - 0.2}] $nrep_y 0.52
        }
        up e_nrep $nrep_y 0.0 1.0
        up w_nrep $nrep_y 0.0 1.0
        pin nrep m4 0.0 [expr {$nrep_y - 0.5}] 1.0 [expr {$nrep_y + 0.5}]

        set vb1_y [expr {$plate_bottom - 1.65}]
        vwire m4 [expr {$cb1_x - 0.73}] [expr {$vb1_y - 0.25}] [expr {$plate_bottom + 0.2}] 0.52
        up w_vb1 $vb1_y [expr {$cb1_x - 0.73}]
        hwire m4 0.0 [line_x w_vb1] $vb1_y 0.5
        pin vb1 m4 0.0 [expr {$vb1_y - 0.25}] 1.0 [expr {$vb1_y + 0.25}]

        set nstack_y [expr {$vb1_y - 1.4}]
        vwire m4 $cst_x [expr {$nstack_y - 0.25}] [expr {$cst_y - 10.5}] 0.52
        up w_nstack $nstack_y $cst_x
        hwire m4 0.0 [line_x w_nstack] $nstack_y 0.5
        pin nstack m4 0.0 [expr {$nstack_y - 0.25}] 1.0 [expr {$nstack_y + 0.25}]

        set vbn_y [expr {$ay + 27.0}]
        vwire m4 [expr {$cvbn_x - 0.73}] [expr {$vbn_y - 0.25}] [expr {$plate_bottom + 0.2}] 0.52
        up w_vbn $vbn_y $east_x
        drop vbn $vbn_y
        pin vbn m4 [expr {$east_x - 1.0}] [expr {$vbn_y - 0.25}] $east_x [expr {$vbn_y + 0.25}]

        # west column: follower, its sink and the two clamps
        set west_edge [expr {[line_x w_vbn] - 1.2}]
        mos xnfol sky130_fd_pr__nfet_g5v0d10v5 5 1 8 [expr {$west_edge - 6.16}] [expr {$ay + 22.0}]
        ring xnfol w_vss
        strap xnfol 0 w_vss
        strap xnfol 1 w_vb1
        gate xnfol w_vbn

        mos xnfollow sky130_fd_pr__nfet_g5v0d10v5 5 0.5 8 [expr {$west_edge - 4.16}] [expr {$ay + 37.0}]
        ring xnfollow w_vss
        strap xnfollow 0 w_vb1
        strap xnfollow 1 w_vdd
        gate xnfollow w_nrep

        mos xpclamps sky130_fd_pr__pfet_g5v0d10v5 10 0.5 12 [expr {$west_edge - 5.885}] [expr {$ay + 54.0}]
        ring xpclamps w_vdd
        strap xpclamps 0 w_nrep
        strap xpclamps 1 w_nstack
        gate xpclamps w_nstack

        # its own n-well, on nrep
        mos xpclampg sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2 [expr {$west_edge - 1.935}] [expr {$ay + 77.0}]
        ring xpclampg w_nrep
        strap xpclampg 0 w_nrep
        strap xpclampg 1 w_vss
        gate xpclampg w_vg2

        # east column: NMOS mirror and reference
        set east [expr {$ar + 20.625}]
        mos xncasc sky130_fd_pr__nfet_g5v0d10v5 5 1 5 $east [expr {$ay + 7.0}]
        ring xncasc e_vss
        strap xncasc 0 e_npd
        strap xncasc 1 e_vbp
        line vg2_drop [expr {$ar + 27.35}]
        set vg2_y [gate xncasc vg2_drop]
        up vg2_drop [expr {$vg2_y + 0.7}] 0.0
        drop w_vg2 [expr {$vg2_y + 0.7}]
        pin vg2 m4 0.0 [expr {$vg2_y + 0.45}] 1.0 [expr {$vg2_y + 0.95}]

        mos xnpd sky130_fd_pr__nfet_g5v0d10v5 5.2 1 5 $east [expr {$ay + 17.0}]
        ring xnpd e_vss
        strap xnpd 0 e_vss
        strap xnpd 1 e_npd
        gate xnpd vbn

        mos xnref sky130_fd_pr__nfet_g5v0d10v5 5 1 2 $east [expr {$ay + 27.0}]
        ring xnref e_vss
        strap xnref 0 e_vss
        strap xnref 1 vbn
        gate xnref vbn

        place xrref sky130_fd_pr__res_high_po_1p41 {l 3.15 viagb 100} $east [expr {$ay + 37.0}]
        ring xrref e_vss
        head xrref bottom vbn
        line iref_drop [expr {$ar + 27.35}]
        set iref_y [expr {[head xrref top iref_drop] + 0.7}]
        up iref_drop $iref_y $east_x
        pin iref m4 [expr {$east_x - 1.0}] [expr {$iref_y - 0.25}] $east_x [expr {$iref_y + 0.25}]

        # trim bits: dump switch, steering switch and the complement inverter
        set bit_rows {
            0 5 1 {49.0 58.0 66.0 72.0}
            1 10 1 {82.0 97.0 107.0 113.0}
            2 10 2 {123.0 138.0 148.0 154.0}
            3 10 4 {164.0 179.0 189.0 195.0}
        }
        foreach {bit w nf ys} $bit_rows {
            lassign [lmap y $ys {expr {$ay + $y}}] dump_y steer_y invp_y invn_y
            mos xsdump$bit sky130_fd_pr__pfet_g5v0d10v5 $w 0.5 $nf $east $dump_y
            ring xsdump$bit e_vdd
            strap xsdump$bit 0 e_nbit$bit
            strap xsdump$bit 1 e_vss
            gate xsdump$bit trim$bit

            mos xsin$bit sky130_fd_pr__pfet_g5v0d10v5 $w 0.5 $nf $east $steer_y
            ring xsin$bit e_vdd
            strap xsin$bit 0 e_nbit$bit
            strap xsin$bit 1 e_nrep
            gate xsin$bit trimb$bit

            mos xinvp$bit sky130_fd_pr__pfet_g5v0d10v5 2 0.5 1 $east $invp_y
            ring xinvp$bit e_vdd
            strap xinvp$bit 0 e_vdd
            strap xinvp$bit 1 trimb$bit
            gate xinvp$bit trim$bit

            mos xinvn$bit sky130_fd_pr__nfet_g5v0d10v5 1 0.5 1 $east $invn_y
            ring xinvn$bit e_vss
            strap xinvn$bit 0 e_vss
            strap xinvn$bit 1 trimb$bit
            gate xinvn$bit trim$bit

            # one n-well under the three PMOS of the bit
            lassign [get xsdump$bit bbox] x1 y1 x2
            rect nwell $x1 $y1 $x2 [lindex [get xinvp$bit bbox] 3]

            up trim$bit $invn_y $east_x
            pin trim$bit m4 [expr {$east_x - 1.0}] [expr {$invn_y - 0.25}] $east_x [expr {$invn_y + 0.25}]
        }

        # supply pins
        set vss_y [expr {$ay + 147.0}]
        up w_vss $vss_y 0.0 1.0
        pin vss m4 0.0 [expr {$vss_y - 0.5}] 1.0 [expr {$vss_y + 0.5}]
        set vdd_y [expr {$ay + 152.0}]
        up w_vdd $vdd_y 0.0 1.0
        pin vdd m4 0.0 [expr {$vdd_y - 0.5}] 1.0 [expr {$vdd_y + 0.5}]

        draw_lines
        select clear
    }
}


# bias cell below the n arm, its west pins facing the four drops. Each drop ends
# at its pin's height and crosses to the pin on metal3, under the other drops.
draw_core_bias
load core_bias
select top cell
lassign [box values] bx1 by1 bx2 by2
set bias_h [expr {($by2 - $by1) / 200.0}]
set bias_x 100.0
set bias_y [expr {-24.0 - $bias_h}]
load core
place_cell core_bias xbias $bias_x $bias_y
proc bias_pin {name} {
    global bias_x bias_y
    load core_bias
    select top cell
    set whole [box values]
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    load core
    if {[list $x1 $y1 $x2 $y2] eq $whole} {
        error "core_bias has no pin $name"
    }
    return [list [expr {$bias_x + $x1 / 200.0}] [expr {$bias_y + $y1 / 200.0}] \
                [expr {$bias_x + $x2 / 200.0}] [expr {$bias_y + $y2 / 200.0}]]
}
dict for {net ytop} $drop_top {
    set x [dict get $drop_x $net]
    lassign [bias_pin $net] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] $ytop
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$px1 - 0.4}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via3 [expr {$px1 - 0.8}] [expr {$y - 0.16}] [expr {$px1 - 0.48}] [expr {$y + 0.16}]
    rect m4 [expr {$px1 - 0.85}] [expr {$y - 0.25}] [expr {$px1 + 0.5}] [expr {$y + 0.25}]
}

# supplies: vss on metal3 under everything, vdd on metal5, both down to the bias on metal5
set vss_bus [list -20.0 -14.0]
rect m3 -431.2 [lindex $vss_bus 0] 431.2 [lindex $vss_bus 1]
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
foreach {net x} {vdd 92.5 vss 95.8} {
    lassign [bias_pin $net] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    via45 $x $y
    rect m4 $x $py1 [expr {$px1 + 0.5}] $py2
}
rect m5 91.7 [expr {[lindex [bias_pin vdd] 1] - 0.3}] 93.3 [lindex $vdd_strap 1]
set y [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
rect m3 95.0 [expr {$y - 0.8}] 96.6 [expr {$y + 0.8}]
rect via3 95.4 [expr {$y - 0.4}] 96.2 [expr {$y + 0.4}]
via45 95.8 $y
rect m5 95.0 [expr {[lindex [bias_pin vss] 1] - 0.3}] 96.6 [expr {$y + 0.8}]

# ports and probed nets
port_at vdd m5 -20.0 [lindex $vdd_strap 0] -10.0 [lindex $vdd_strap 1]
port_at vss m5 -20.0 -19.6 -10.0 -5.9
port_at vg2 m5 -5.0 [expr {$r2_top - 0.8}] 5.0 [expr {$r2_top + 0.8}]
port_at vg3 m5 -5.0 [expr {$r3_top - 0.8}] 5.0 [expr {$r3_top + 0.8}]
lassign [dict get $out_bus A] ya yb
port_at outp m4 -100.0 $ya -98.0 $yb
lassign [dict get $out_bus B] ya yb
port_at outn m4 98.0 $ya 100.0 $yb
foreach name {iref trim3 trim2 trim1 trim0 vbn} {
    lassign [bias_pin $name] x1 y1 x2 y2
    rect m4 $x1 $y1 $x2 $y2
    port_at $name m4 $x1 $y1 $x2 $y2
}
foreach {name layer bus} [list \
        g1p m1 $g1p_bus g2p m1 $g2p_bus g3p m1 $g3p_bus \
        g1n m1 $g1n_bus g2n m1 $g2n_bus g3n m1 $g3n_bus \
        n1p m2 [dict get $n1_bus A] n1n m2 [dict get $n1_bus B] \
        n2p m2 $n2_low n2n m2 $n2_b \
        vb1 m4 $vb1_track nstack m4 $nstack_track nrep m4 $nrep_track] {
    label_at $name $layer 40.0 [lindex $bus 0] 41.0 [lindex $bus 1]
}

save_layout
