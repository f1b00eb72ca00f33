# geometry helpers of the block scripts, all coordinates in um

# Magic leaves the poly resistor implant (RPM) out of a GDS written in the session
# that generated the resistors, so the cells are saved and a fresh Magic writes the GDS.
proc save_layout {cell} {
    global keep_open env
    set here [pwd]
    set mag_dir build/layout/$cell/mag
    file mkdir $mag_dir
    cd $mag_dir
    foreach old [glob -nocomplain *.mag] {
        file delete $old
    }
    catch {cellname delete (UNNAMED)}
    load $cell
    writeall force
    set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    exec magic -dnull -noconsole -rcfile $rcfile << "load $cell\ngds write ../../$cell.gds\nquit -noprompt\n"
    cd $here
    if {![info exists keep_open]} {
        quit -noprompt
    }
}

# the loaded cell replaced by a flat copy of itself, for the extractions
proc flatten_in_place {cell} {
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
}

# rectangles and labels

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

# a port numbered by its place in the global port_order, the schematic's
proc port_at {name layer x1 y1 x2 y2} {
    global port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "port $name is not in port_order"
    }
    label_at $name $layer $x1 $y1 $x2 $y2
    port make [expr {$index + 1}]
}

# via stacks

# a square pad, and vias with their landing pads
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}


# metal1 up to metal4, centred on (x, y)
proc stack14 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 up to metal5, centred on (x, y)
proc stack15 {x y} {
    stack14 $x $y
    rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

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

# generator cells

# a generator cell, returned as a cell definition to place with place_cell; the
# caller loads its own cell again afterwards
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

# MIM array of nx by ny 30 um units centred on (x, y), placed in cell parent. Its top
# plates are joined on metal4 at one edge and its bottom plates at the other (top or
# bottom edge of the array, by top_edge); the generator brings both up to metal4 per
# column. Returns the array's left and right edge and the top of its unit rows.
set mim_pitch_x 33.06
set mim_pitch_y 31.6
proc mim_array {parent name x y nx ny top_edge} {
    global mim_pitch_x mim_pitch_y
    set def [generate sky130_fd_pr__cap_mim_m3_1 [list w 30 l 30 nx $nx ny $ny]]
    load $parent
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
