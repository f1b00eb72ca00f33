# pinstack core enable sequencer, drawn from the kit's device generators
# Sourced by core.tcl after layout/common.tcl; ::core_enable::draw leaves the cell loaded.

# The devices stand in four columns. Every terminal leaves on metal2 to the right, to a
# metal3 track of its net in the channel beside its column, and metal4 joins the channels,
# the pins, the resistors and the capacitors.
namespace eval ::core_enable {
    variable cells {}
    variable column_x {9.0 24.3 39.6 55.0}
    variable width 70.92
    variable pitch 0.85
}

# generator cells, one definition for each parameter set
proc ::core_enable::generate {device params} {
    variable cells
    set key "$device $params"
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$device core_enable_scratch {*}$params
        dict set cells $key [instance list celldef core_enable_scratch]
        select cell core_enable_scratch
        delete
        select clear
    }
    return [dict get $cells $key]
}

proc ::core_enable::place {name device params x y {orient ""}} {
    getcell [generate $device $params] {*}$orient child 0 0 parent [i $x] [i $y]
    identify $name
    select clear
}

# metal2 from a terminal to its net's track in the column's channel
proc ::core_enable::tap {net x y} {
    variable column
    variable wires
    via1 $x $y
    land [dict get $column index] $net $y
    lappend wires [list [dict get $column index] $net $x $y]
}

proc ::core_enable::column {index y} {
    variable column
    variable column_x
    set column [dict create index $index x [lindex $column_x $index] y $y type "" ring ""]
}

# One device on top of the column. Devices of one type and width share their guard
# rings. Magic refuses tap contacts that partly overlap between cells, so rings of
# different widths stay 0.7 um apart, and a change of type leaves 1.2 um for the
# n-well to p-tap spacing. The generator puts the contact strips at +-(l + 0.29) / 2
# and the gate contact 0.275 (nfet) or 0.32 (pfet) beyond the diffusion. Long devices
# are turned on their side, gate contact towards the channel.
proc ::core_enable::mos {name type w l drain gate source {turned 0}} {
    variable column
    set ring_h [expr {$w + ($type eq "p" ? 2.02 : 1.93)}]
    set ring_w [expr {$l + 1.63}]
    set strip [expr {($l + 0.29) / 2.0}]
    set gate_y [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    set body [expr {$type eq "p" ? "vdd" : "vss"}]
    if {$turned} {
        set height $ring_w
        set params [list w $w l $l nf 1 viagr 100]
        set ring [list [expr {$ring_w / 2.0}] 0]
        set orient 90
    } else {
        set height $ring_h
        set params [list w $w l $l nf 1 viagb 100]
        set ring [list 0 [expr {-$ring_h / 2.0}]]
        set orient ""
    }

    set y [dict get $column y]
    set ring_key [list $type $turned [expr {$turned ? $ring_h : $ring_w}]]
    if {[dict get $column type] ni [list "" $type]} {
        set y [expr {$y + 1.2}]
    } elseif {[dict get $column ring] ni [list "" $ring_key]} {
        set y [expr {$y + 0.7}]
    }
    set y [expr {$y + $height / 2.0}]
    set x [dict get $column x]
    place $name sky130_fd_pr__${type}fet_g5v0d10v5 $params $x $y $orient
    dict set column y [expr {$y + $height / 2.0}]
    dict set column type $type
    dict set column ring $ring_key

    # the generator's frame turns by (u, v) -> (v, -u)
    set points [list $body {*}$ring \
        $source [expr {-$strip}] [expr {-$w / 4.0}] \
        $drain $strip [expr {$w / 4.0}] \
        $gate 0 $gate_y]
    foreach {net u v} $points {
        if {$turned} {
            lassign [list $v [expr {-$u}]] u v
        }
        tap $net [expr {$x + $u}] [expr {$y + $v}]
    }
}

# gates, each type's devices together and the column's last type first
proc ::core_enable::emit {pmos nmos} {
    variable column
    if {[dict get $column type] eq "n"} {
        set order [concat $nmos $pmos]
    } else {
        set order [concat $pmos $nmos]
    }
    foreach device $order {
        mos {*}$device
    }
}

proc ::core_enable::inverter {name in out {wp 2} {wn 1} {lp 0.5} {ln 0.5} {turned 0}} {
    emit [list [list ${name}p p $wp $lp $out $in vdd $turned]] \
        [list [list ${name}n n $wn $ln $out $in vss $turned]]
}

# series order as in the schematic: a next to the output in nand2, b in nor2
proc ::core_enable::nand2 {name a b out} {
    set middle ${name}m
    emit [list [list ${name}p1 p 2 0.5 $out $a vdd] [list ${name}p2 p 2 0.5 $out $b vdd]] \
        [list [list ${name}n1 n 2 0.5 $out $a $middle] [list ${name}n2 n 2 0.5 $middle $b vss]]
}

proc ::core_enable::nor2 {name a b out {middle ""}} {
    if {$middle eq ""} {
        set middle ${name}m
    }
    emit [list [list ${name}p1 p 4 0.5 $middle $a vdd] [list ${name}p2 p 4 0.5 $out $b $middle]] \
        [list [list ${name}n1 n 1 0.5 $out $a vss] [list ${name}n2 n 1 0.5 $out $b vss]]
}

# channels and their tracks

proc ::core_enable::channel_span {index} {
    variable column_x
    variable width
    set left [expr {[lindex $column_x $index] + 1.3}]
    if {$index + 1 < [llength $column_x]} {
        set right [expr {[lindex $column_x [expr {$index + 1}]] - 1.35}]
    } else {
        set right [expr {$width - 0.6}]
    }
    return [list $left $right]
}

# track up to metal4 without a line, for the straps
proc ::core_enable::drop {index net y} {
    variable drops
    land $index $net $y
    lappend drops [list $index $net $y]
}

proc ::core_enable::land {index net y} {
    variable landings
    set ys {}
    if {[dict exists $landings $index $net]} {
        set ys [dict get $landings $index $net]
    }
    dict set landings $index $net [lappend ys $y]
}

# Metal4 rectangles are claimed as they are planned, so that lines can look for a free
# height and a clash stops the script.
proc ::core_enable::clashes {x1 y1 x2 y2} {
    variable claims
    foreach claim $claims {
        lassign $claim a1 b1 a2 b2
        if {$x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            return 1
        }
    }
    return 0
}

proc ::core_enable::claim {x1 y1 x2 y2} {
    variable claims
    if {[clashes $x1 $y1 $x2 $y2]} {
        error "core_enable: metal4 at $x1 $y1 $x2 $y2 clashes"
    }
    lappend claims [list $x1 $y1 $x2 $y2]
}

# Metal4 line of a net at y, through its tracks in the listed channels and out to the
# points x1 and x2 if given. With near, y is only a wish and the nearest free height
# within 3 um is taken.
proc ::core_enable::line {net y channels args} {
    variable lines
    set ends [dict merge {x1 "" x2 "" near 0 half 0.25} $args]
    set xs {}
    foreach index $channels {
        lappend xs {*}[channel_span $index]
    }
    foreach key {x1 x2} {
        if {[dict get $ends $key] ne ""} {
            lappend xs [dict get $ends $key]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set half [dict get $ends half]
    if {[dict get $ends near]} {
        set wish $y
        for {set step 0} {$step <= 60} {incr step} {
            set y [expr {$wish + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.1}]
            if {![clashes $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]} {
                break
            }
        }
    }
    claim $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach index $channels {
        land $index $net $y
    }
    lappend lines [list $net $y $channels [dict get $ends x1] [dict get $ends x2]]
    return $y
}

proc ::core_enable::pin {net side y index} {
    variable width
    variable pins
    if {$side eq "w"} {
        line $net $y [list $index] x1 0.0 half 0.5
        dict set pins $net [list m4 0.0 [expr {$y - 0.5}] 1.5 [expr {$y + 0.5}]]
    } else {
        line $net $y [list $index] x2 $width half 0.5
        dict set pins $net [list m4 [expr {$width - 1.5}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]]
    }
}

# tracks into slots, first fit from the bottom
proc ::core_enable::assign_tracks {} {
    variable landings
    variable pitch
    set slots {}
    dict for {index nets} $landings {
        lassign [channel_span $index] left right
        set spans {}
        dict for {net ys} $nets {
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net low high
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + 0.3 > $low} {
                incr slot
            }
            set x [expr {$left + $slot * $pitch}]
            if {$x > $right} {
                error "core_enable: channel $index needs more than [llength $ends] tracks"
            }
            if {$slot == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $slot $high
            }
            dict set slots $index $net $x
            rect m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        }
        puts "core_enable: channel $index uses [llength $ends] tracks"
    }
    return $slots
}

proc ::core_enable::finish {} {
    variable wires
    variable lines
    variable pins
    variable drops
    set slots [assign_tracks]
    foreach spot $drops {
        lassign $spot index net y
        via3 [dict get $slots $index $net] $y
    }
    foreach wire $wires {
        lassign $wire index net x y
        set target [dict get $slots $index $net]
        rect m2 $x [expr {$y - 0.16}] $target [expr {$y + 0.16}]
        via2 $target $y
    }
    foreach line $lines {
        lassign $line net y channels x1 x2
        set xs [concat $x1 $x2]
        foreach index $channels {
            set x [dict get $slots $index $net]
            via3 $x $y
            lappend xs $x
        }
        rect m4 [expr {[tcl::mathfunc::min {*}$xs]}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs]}] [expr {$y + 0.25}]
    }
    foreach net {en ens ensb ent hold sink track trackb vdd vss} {
        set shape [dict get $pins $net]
        rect {*}$shape
        label $net c [lindex $shape 0]
        port make
    }
    return $slots
}

# poly resistor with its upper head at y, returning the lower head, upper head and ring heights
proc ::core_enable::resistor {name length x y} {
    set centre [expr {$y - $length / 2.0 - 0.995}]
    place $name sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length viagb 100] $x $centre
    return [list [expr {$centre - $length / 2.0 - 0.995}] $y [expr {$centre - $length / 2.0 - 2.645}]]
}

proc ::core_enable::draw {} {
    # Pins on metal4, in um from the lower left corner of the 70.92 x 161.2 cell. Signal
    # pins are 1.5 um long on their edge and 1 um tall, centred on the y given.
    #   vss     bottom edge, strap y 0 to 2 over the whole width
    #   vdd     strap y 2.6 to 4.6 over the whole width, out to the west and east edges
    #   ent     west edge, y 16
    #   ensb    west edge, y 45
    #   hold    west edge, y 76
    #   en      east edge, y 10
    #   trackb  east edge, y 30
    #   track   east edge, y 36
    #   ens     east edge, y 50
    #   sink    east edge, y 88
    variable width
    foreach name {wires lines claims pins landings drops} {
        variable $name {}
    }
    if {![cellname list exists core_enable]} {
        cellname create core_enable
    }
    load core_enable
    select top cell

    set cap_y 129.6
    set cap_left 21.93
    set cap_right [expr {$cap_left + 33.06}]
    set plate_bottom [expr {$cap_y - 31.0}]
    set tab_bottom [expr {$cap_y - 31.6}]

    # supply straps and the capacitors' metal4
    claim 0.0 0.0 $width 4.6
    claim 6.0 $tab_bottom $width [expr {$cap_y + 31.6}]
    rect m4 0.0 0.0 $width 2.0
    rect m4 0.0 2.6 $width 4.6
    dict set pins vss [list m4 0.0 0.0 $width 2.0]
    dict set pins vdd [list m4 0.0 2.6 $width 4.6]

    # supply detector, then the delay's driver and buffers
    column 0 0.8
    mos xlowload n 1 20 lowgood vdd vss 1
    mos xlowdiode n 1 1 lowref lowref vss
    inverter xlowbuf lowgood lowb
    mos xlowsense p 1 1 lowgood lowref vdd
    mos xlowsrc p 1 20 lowref vss vdd 1
    mos xdelp p 2 0.5 delayup enb vdd
    inverter xdelbuf2 delayedb delayedi
    mos xdeln n 1 0.5 delaydown enb vss
    inverter xdelbuf1 delayed delayedb 1 1 4 4 1

    # input buffer, stack and tail enables
    column 1 0.8
    inverter xinbuf1 en enb
    nor2 xinbuf2 enb lowb eni enm
    nor2 xnor eni delayedi ensb
    inverter xensbuf ensb ens
    nand2 xnand eni delayedi entb
    inverter xentbuf entb ent

    # late chain and the Rb bypass
    column 2 0.8
    mos xlatereset n 2 0.5 late entb vss
    inverter xlatebuf1 late lateb 1 1 4 4 1
    mos xearlyp p 1 8 earlyb late vdd 1
    inverter xlatebuf2 lateb latei
    mos xearlyn n 4 1 earlyb late vss
    nand2 xhold ent latei hold

    # mirror tracking and the vb1 sink
    column 3 0.8
    nand2 xramp ent earlyb rampingb
    nand2 xtrack ens rampingb trackb
    nor2 xsink eni ensb sink
    inverter xtrackbuf trackb track

    # RC delays: resistors in a strip on the west side, capacitors over the logic.
    # delayed reaches its capacitor on the left directly, late runs down the strip
    # and under both capacitors to the right one.
    set top 159.145
    lassign {1.1 3.2 5.3} down_x up_x late_x
    # xrdeldown hangs 20 um below the others' tops, so that its low end keeps clear of
    # the ensb pin's line; a metal2 riser brings its top end up to the shared node.
    set down_top [expr {$top - 20.0}]
    lassign [resistor xrdeldown 110 $down_x $down_top] down_low - down_ring
    lassign [resistor xrdelup 70 $up_x $top] up_low - up_ring
    lassign [resistor xrlate 150 $late_x $top] late_low - late_ring
    set cap [generate sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 2}]
    getcell $cap child 0 0 parent [i $cap_left] [i $cap_y]
    identify xcdelay
    getcell $cap child 0 0 parent [i $cap_right] [i $cap_y]
    identify xclate
    select clear

    via1 $down_x $down_top
    rect m2 [expr {$down_x - 0.16}] $down_top [expr {$down_x + 0.16}] $top
    rect m2 $down_x [expr {$top - 0.16}] $up_x [expr {$top + 0.16}]
    stack14 $up_x $top
    rect m4 $up_x [expr {$top - 0.25}] 7.0 [expr {$top + 0.25}]
    set delayed_y [expr {$tab_bottom - 0.8}]
    set late_y [expr {$tab_bottom - 1.8}]
    set tab [expr {$cap_left - 0.73}]
    rect m4 [expr {$tab - 0.26}] [expr {$delayed_y - 0.25}] [expr {$tab + 0.26}] $tab_bottom
    line delayed $delayed_y {0} x2 $tab

    # The late line runs 1 um west of its resistor to keep 1.34 um from the capacitor.
    set riser [expr {$late_x - 1.0}]
    via1 $late_x $top
    rect m2 $riser [expr {$top - 0.16}] $late_x [expr {$top + 0.16}]
    via2 $riser $top
    rect m3 [expr {$riser - 0.25}] $late_y [expr {$riser + 0.25}] $top
    via3 $riser $late_y
    set tab [expr {$cap_right - 0.73}]
    rect m4 [expr {$tab - 0.26}] [expr {$late_y - 0.25}] [expr {$tab + 0.26}] $tab_bottom
    line late $late_y {2} x1 $riser x2 $tab
    foreach {x y net index} [list $up_x $up_low delayup 0 $down_x $down_low delaydown 0 \
            $late_x $late_low ent 1 $up_x $up_ring vss 0 $down_x $down_ring vss 0] {
        stack14 $x $y
        line $net $y [list $index] x1 $x
    }

    # xrlate's ring straight down to the vss strap, and the capacitors' bottom plates
    # from the outer channels
    via1 $late_x $late_ring
    via2 $late_x $late_ring
    rect m3 [expr {$late_x - 0.25}] 0.75 [expr {$late_x + 0.25}] $late_ring
    via3 $late_x 1.0
    land 0 vss [expr {$plate_bottom + 0.5}]
    land 3 vss [expr {$plate_bottom + 0.5}]

    # pins
    pin ent w 16.0 1
    pin ensb w 45.0 1
    pin hold w 76.0 2
    pin en e 10.0 1
    pin ens e 50.0 1
    pin sink e 88.0 3
    pin track e 36.0 3
    pin trackb e 30.0 3
    foreach index {0 1 2 3} {
        drop $index vss 1.0
        drop $index vdd 3.6
    }

    # nets between channels
    line enb 50.0 {0 1} near 1
    line lowb 20.0 {0 1} near 1
    line eni 40.0 {1 3} near 1
    line delayedi 60.0 {0 1} near 1
    line ensb 45.0 {1 3} near 1
    line ens 52.0 {1 3} near 1
    line entb 70.0 {1 2} near 1
    line ent 72.0 {1 2 3} near 1
    line earlyb 20.0 {2 3} near 1

    finish
    select top cell
}
