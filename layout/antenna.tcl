# Magic antenna check of one cell, flattened and extracted first
# make antenna runs: CELL=core MAG=build/layout/core/mag magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/antenna.tcl

source layout/common.tcl
units internal
snap internal
drc off

# The kit's deck with every antenna ratio divided by scale (ANTENNA_SCALE=1000, say), so
# that each gate net is reported with its ratio: a listing of what the check sees, which
# layout/antenna.py never passes.
proc scaled_tech {scale path} {
    global env
    set source [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set lines [split [read $source] \n]
    close $source
    set out {}
    foreach line $lines {
        if {[regexp {^(\s*antenna\s+\S+\s+\S+)\s+(.*)$} $line all head ratios]} {
            set values {}
            foreach value $ratios {
                if {[string is double -strict $value]} {
                    set value [expr {$value / double($scale)}]
                }
                lappend values $value
            }
            set line "$head $values"
        }
        lappend out $line
    }
    set target [open $path w]
    puts -nonewline $target [join $out \n]
    close $target
    tech load $path
    if {[lindex [tech lambda] 1] < 2} {
        scalegrid 1 2
    }
    units internal
    snap internal
    drc off
    puts "antenna ratios divided by $scale"
}

proc check_cell {cell mag_dir} {
    global env
    if {![file exists $mag_dir/$cell.mag]} {
        error "no $mag_dir/$cell.mag"
    }
    set run_dir build/antenna/$cell
    file mkdir $run_dir
    cd $run_dir
    foreach old [glob -nocomplain *.ext *.tech] {
        file delete $old
    }
    if {[info exists env(ANTENNA_SCALE)]} {
        scaled_tech $env(ANTENNA_SCALE) [pwd]/scaled.tech
    }

    # The search path keeps the run folder, where antennacheck looks for the .ext file.
    addpath $mag_dir
    load $cell

    # flat copy, so that every gate and plate is top-level paint with a top-level net name
    flatten_in_place $cell
    select top cell
    extract path [pwd]
    extract no all
    extract all
    if {![file exists $cell.ext]} {
        error "extraction wrote no $cell.ext"
    }

    # transistors and gate nets in the extraction
    set devices 0
    set nets [dict create]
    set ext [open $cell.ext]
    while {[gets $ext line] >= 0} {
        if {[regexp {^device (msubckt|mosfet|fet|asymmetric) \S*fet} $line]} {
            incr devices
            dict set nets [lindex [regexp -all -inline {"[^"]*"} $line] 1] 1
        }
    }
    close $ext
    puts "antenna gates $devices on [dict size $nets] nets"

    # Magic prints a violation only in debug mode, as a ratio and the rectangle of a
    # gate, and it prints through Tcl's puts, so puts is wrapped to keep a copy.
    global check_text
    set check_text ""
    rename ::puts ::magic_puts
    proc ::puts {args} {
        global check_text
        append check_text [lindex $args end]
        if {[lindex $args 0] ne "-nonewline"} {
            append check_text \n
        }
        ::magic_puts {*}$args
    }
    antennacheck debug
    set failed [catch {antennacheck} message]
    rename ::puts {}
    rename ::magic_puts ::puts
    if {$failed} {
        error "antennacheck: $message"
    }

    # net of each flagged gate
    set plane ""
    set ratio ""
    foreach line [split $check_text \n] {
        if {[regexp {^Antenna violation detected at plane (.+?)\s*$} $line all plane]} {
            set ratio ""
        } elseif {[regexp {^Effective antenna ratio (\S+) > limit (\S+)} $line all value limit]} {
            set ratio "$value $limit"
        } elseif {[regexp {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)} $line all x1 y1 x2 y2]} {
            box values $x1 $y1 $x2 $y2
            select clear
            select area allfets
            set net [join [getnode] ,]
            if {$net eq ""} {
                set net ?
            }
            puts "antenna violation $net $ratio $plane"
        }
    }
    select clear
}

if {[catch {check_cell $env(CELL) [file normalize $env(MAG)]} message]} {
    puts "antenna error: $message"
} else {
    puts "antenna done $env(CELL)"
}
quit -noprompt
