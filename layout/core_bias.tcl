# pinstack core bias cell: reference, mirrors, trim, the replica loop's follower and the
# standby switches
# Sourced by core.tcl, which places it. Draws core_bias in memory and leaves it loaded
# as the edit cell. Coordinates are in um, from an origin on the bottom edge just west of
# the device column, so the standby lines and the west pins lie at negative x.

namespace eval ::core_bias {
    variable lines {}
    variable cells {}
    variable devices {}
    variable west_edge 0.0
    variable column_top 0.0
    variable column_pfet 0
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

proc ::core_bias::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ::core_bias::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias with their landing pads
proc ::core_bias::via4 {x y} {
    square m4 $x $y 0.8
    square m5 $x $y 0.8
    square via4 $x $y 0.59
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

# A device of the west column, its ring against the column's east edge, centred at y or
# stacked on the last one: 2 um between two n-wells, 1.6 um from an n-well to a p-tap.
proc ::core_bias::west_mos {name device w l nf {y ""}} {
    variable west_edge
    variable column_top
    variable column_pfet
    set pfet [string match *pfet* $device]
    if {$pfet} {
        set ring 2.29
        set height [expr {$w + 2.97}]
    } else {
        set ring 1.99
        set height [expr {$w + 2.58}]
    }
    if {$y eq ""} {
        set gap [expr {$pfet && $column_pfet ? 2.0 : 1.6}]
        set y [expr {$column_top + $gap + $height / 2.0}]
    }
    set half [expr {($nf * ($l + 0.29) + $ring) / 2.0}]
    mos $name $device $w $l $nf [expr {$west_edge - $half - 0.005}] $y
    set column_top [lindex [get $name bbox] 3]
    set column_pfet $pfet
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
    line vbnpd_east [expr {$ar + 26.05}]

    # Standby lines west of the device column. Nets that share a line's place lie in
    # separate stretches of it: the hold nodes and the local nets on the first, the
    # switch gates on the others. The west pins sit beyond them.
    set west_edge [expr {[line_x w_vbn] - 1.2}]
    set standby_x [dict create local 1.0 ensb -0.6 track -2.2 trackb -3.8 ens -5.4]
    foreach net {vbnfol followd vbnpd sinkr trickle} {
        line $net [dict get $standby_x local]
    }
    foreach net {ensb track trackb ens} {
        line $net [dict get $standby_x $net]
    }
    line sink [dict get $standby_x ens]
    set west -7.0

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

    set gate_lines {}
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
        dict set gate_lines $r [list $gate_y [expr {$first_active - 0.2}]]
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
    up e_nrep $nrep_y $west 1.0
    up w_nrep $nrep_y $west 1.0
    pin nrep m4 $west [expr {$nrep_y - 0.5}] [expr {$west + 1.0}] [expr {$nrep_y + 0.5}]

    set vb1_y [expr {$plate_bottom - 1.65}]
    vwire m4 [expr {$cb1_x - 0.73}] [expr {$vb1_y - 0.25}] [expr {$plate_bottom + 0.2}] 0.52
    up w_vb1 $vb1_y [expr {$cb1_x - 0.73}]
    hwire m4 $west [line_x w_vb1] $vb1_y 0.5
    pin vb1 m4 $west [expr {$vb1_y - 0.25}] [expr {$west + 1.0}] [expr {$vb1_y + 0.25}]

    set nstack_y [expr {$vb1_y - 1.4}]
    vwire m4 $cst_x [expr {$nstack_y - 0.25}] [expr {$cst_y - 10.5}] 0.52
    up w_nstack $nstack_y $cst_x
    hwire m4 $west [line_x w_nstack] $nstack_y 0.5
    pin nstack m4 $west [expr {$nstack_y - 0.25}] [expr {$west + 1.0}] [expr {$nstack_y + 0.25}]

    set vbn_y [expr {$ay + 27.0}]
    vwire m4 [expr {$cvbn_x - 0.73}] [expr {$vbn_y - 0.25}] [expr {$plate_bottom + 0.2}] 0.52
    up w_vbn $vbn_y $east_x
    drop vbn $vbn_y
    pin vbn m4 [expr {$east_x - 1.0}] [expr {$vbn_y - 0.25}] $east_x [expr {$vbn_y + 0.25}]

    # West column, from the bottom: the follower sink's gate switches, the follower and
    # its drain switch, the clamps, the NMOS mirror's gate switches, then the standby
    # pull-downs and holds.
    set column_top [expr {$ay + 0.4}]
    west_mos xsnfoloff sky130_fd_pr__nfet_g5v0d10v5 1 0.5 1
    ring xsnfoloff w_vss
    strap xsnfoloff 0 w_vss
    strap xsnfoloff 1 vbnfol
    gate xsnfoloff ensb

    west_mos xsnfol sky130_fd_pr__nfet_g5v0d10v5 2 0.5 1
    ring xsnfol w_vss
    strap xsnfol 0 vbnfol
    strap xsnfol 1 w_vbn
    gate xsnfol track

    west_mos xsnfolp sky130_fd_pr__pfet_g5v0d10v5 2 0.5 1
    ring xsnfolp w_vdd
    strap xsnfolp 0 vbnfol
    strap xsnfolp 1 w_vbn
    gate xsnfolp trackb

    west_mos xnfol sky130_fd_pr__nfet_g5v0d10v5 5 1 8
    ring xnfol w_vss
    strap xnfol 0 w_vss
    strap xnfol 1 w_vb1
    gate xnfol vbnfol

    west_mos xnfollow sky130_fd_pr__nfet_g5v0d10v5 5 0.5 8
    ring xnfollow w_vss
    strap xnfollow 0 w_vb1
    strap xnfollow 1 followd
    gate xnfollow w_nrep

    west_mos xsfollow sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2
    ring xsfollow w_vdd
    strap xsfollow 0 w_vdd
    strap xsfollow 1 followd
    gate xsfollow ensb

    west_mos xpclamps sky130_fd_pr__pfet_g5v0d10v5 10 0.5 12
    ring xpclamps w_vdd
    strap xpclamps 0 w_nrep
    strap xpclamps 1 w_nstack
    gate xpclamps w_nstack

    # its own n-well, on nrep
    west_mos xpclampg sky130_fd_pr__pfet_g5v0d10v5 10 0.5 2
    ring xpclampg w_nrep
    strap xpclampg 0 w_nrep
    strap xpclampg 1 w_vss
    gate xpclampg w_vg2

    west_mos xsnpdoff sky130_fd_pr__nfet_g5v0d10v5 1 0.5 1
    ring xsnpdoff w_vss
    strap xsnpdoff 0 w_vss
    strap xsnpdoff 1 vbnpd
    gate xsnpdoff ensb

    west_mos xsnpd sky130_fd_pr__nfet_g5v0d10v5 2 0.5 1
    ring xsnpd w_vss
    strap xsnpd 0 vbnpd
    strap xsnpd 1 w_vbn
    gate xsnpd track

    west_mos xsnpdp sky130_fd_pr__pfet_g5v0d10v5 2 0.5 1
    ring xsnpdp w_vdd
    strap xsnpdp 0 vbnpd
    strap xsnpdp 1 w_vbn
    gate xsnpdp trackb

    west_mos xsvb1 sky130_fd_pr__nfet_g5v0d10v5 6 0.5 2
    ring xsvb1 w_vss
    strap xsvb1 0 w_vss
    strap xsvb1 1 w_vb1
    gate xsvb1 ensb

    west_mos xssink sky130_fd_pr__nfet_g5v0d10v5 4 0.5 1
    ring xssink w_vss
    strap xssink 0 sinkr
    strap xssink 1 w_vb1
    gate xssink sink

    # vbp pull-up, its drain strap on the gate line of the middle row
    lassign [dict get $gate_lines 2] row_y row_x
    west_mos xsvbp sky130_fd_pr__pfet_g5v0d10v5 4 0.5 1 [expr {$row_y - 1.0}]
    ring xsvbp w_vdd
    strap xsvbp 0 w_vdd
    gate xsvbp ens
    via1 [strip_x xsvbp 1] $row_y
    hwire m2 [strip_x xsvbp 1] $row_x $row_y 0.32

    set y [expr {$column_top + 1.6 + 5.91}]
    place xrsink sky130_fd_pr__res_high_po_5p73 {l 6 viagb 100} [expr {$west_edge - 3.7}] $y
    set column_top [lindex [get xrsink bbox] 3]
    set column_pfet 0
    ring xrsink w_vss
    head xrsink bottom sinkr
    head xrsink top w_vss

    west_mos xsnrep sky130_fd_pr__pfet_g5v0d10v5 2 0.5 1
    ring xsnrep w_vdd
    strap xsnrep 0 w_nrep
    strap xsnrep 1 w_vg2
    gate xsnrep ens

    west_mos xsnstack sky130_fd_pr__nfet_g5v0d10v5 1 0.5 1
    ring xsnstack w_vss
    strap xsnstack 0 trickle
    strap xsnstack 1 w_nstack
    gate xsnstack ensb

    west_mos xntrickle sky130_fd_pr__nfet_g5v0d10v5 1 2 1
    ring xntrickle w_vss
    strap xntrickle 0 w_vss
    strap xntrickle 1 trickle
    gate xntrickle w_vbn

    # Hold caps of the two mirror gates over the array's lower rows, where metal3 and
    # metal4 are free. Their bottom plates join the vss line.
    foreach {net cap y tap} {vbnfol xcvbnfol 36.7 29.5 vbnpd xcvbnpd 94.7 92.0} {
        place $cap sky130_fd_pr__cap_mim_m3_1 {w 17 l 17} [expr {$ax + 13.93}] [expr {$ay + $y}]
        lassign [get $cap bbox] x1 y1 x2 y2
        rect m3 [line_x w_vss] [expr {$y1 + 1.0}] $x1 [expr {$y2 - 1.0}]
        up $net [expr {$ay + $tap}] [expr {$x1 + 1.0}]
    }

    # vbnpd to xnpd's gate on metal5, over the metal4 of vbn and the pins
    set y [expr {$ay + 92.0}]
    set x [expr {$ax + 1.0}]
    set target [line_x vbnpd_east]
    via4 $x $y
    hwire m5 $x [expr {$target + 0.8}] $y 1.6
    vwire m5 $target [expr {$ay + 23.0}] [expr {$y + 0.8}] 1.6
    via4 $target [expr {$ay + 23.0}]
    drop vbnpd_east [expr {$ay + 23.0}]

    # Standby pins. ensb comes down from the corridor above to the top corner, and the
    # others are level with the sequencer's east pins as core.tcl places it.
    foreach {net y} {ensb 216.6 track 177.05 trackb 183.05 ens 163.05 sink 125.05} {
        up $net [expr {$ay + $y}] $west
        pin $net m4 $west [expr {$ay + $y - 0.25}] [expr {$west + 1.0}] [expr {$ay + $y + 0.25}]
    }

    # vbn for the arms' trickle sinks, a plain label that core.tcl finds
    set y [expr {$ay + 213.0}]
    up w_vbn $y $west
    rect m4 $west [expr {$y - 0.25}] [expr {$west + 1.0}] [expr {$y + 0.25}]
    label vbn_arms c m4

    # east column: NMOS mirror and reference
    set east [expr {$ar + 20.625}]
    mos xncasc sky130_fd_pr__nfet_g5v0d10v5 5 1 5 $east [expr {$ay + 7.0}]
    ring xncasc e_vss
    strap xncasc 0 e_npd
    strap xncasc 1 e_vbp
    line vg2_drop [expr {$ar + 27.35}]
    set vg2_y [gate xncasc vg2_drop]
    up vg2_drop [expr {$vg2_y + 0.7}] $west
    drop w_vg2 [expr {$vg2_y + 0.7}]
    pin vg2 m4 $west [expr {$vg2_y + 0.45}] [expr {$west + 1.0}] [expr {$vg2_y + 0.95}]

    mos xnpd sky130_fd_pr__nfet_g5v0d10v5 5.2 1 5 $east [expr {$ay + 17.0}]
    ring xnpd e_vss
    strap xnpd 0 e_vss
    strap xnpd 1 e_npd
    gate xnpd vbnpd_east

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
    up w_vss $vss_y $west 1.0
    pin vss m4 $west [expr {$vss_y - 0.5}] [expr {$west + 1.0}] [expr {$vss_y + 0.5}]
    set vdd_y [expr {$ay + 152.0}]
    up w_vdd $vdd_y $west 1.0
    pin vdd m4 $west [expr {$vdd_y - 0.5}] [expr {$west + 1.0}] [expr {$vdd_y + 0.5}]

    draw_lines
    select clear
}
