# planted antenna cases: minimum nfet gates tied to large plates, and two controls
# run from the repository root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/antenna_plate.tcl

source layout/common.tcl
snap internal
drc off

set mag_dir build/antenna/plate/mag
set plate 100.0

# metal1 up to the given layer, centred on (x, y)
proc lift {x y top} {
    set steps {m1 0.2 via1 0.13 m2 0.2 via2 0.14 m3 0.25 via3 0.16 m4 0.25}
    foreach {layer half} $steps {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$layer eq $top} {
            return
        }
    }
}

set fet [generate sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0}]
set mim [generate sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}]
set diode [generate sky130_fd_pr__diode_pw2nd_05v5 {}]

# plates above the upper gate contact
proc plate_case {name layer size} {
    global fet
    load antenna_$name
    place_cell $fet xgate 0 0
    switch $layer {
        poly {rect poly -0.075 0.6 0.075 3.0}
        li {rect li -0.085 0.5 0.085 3.0}
        m1 {rect m1 -0.145 0.4 0.145 3.0}
        default {
            rect m1 -0.145 0.4 0.145 2.8
            lift 0 2.8 $layer
        }
    }
    rect $layer [expr {-$size / 2}] 2.8 [expr {$size / 2}] [expr {2.8 + $size}]
    label_at gate_$name $layer -0.5 [expr {2.8 + $size / 2}] 0.5 [expr {3.3 + $size / 2}]
}

# Magic never checks poly (its check starts one plane above the gate, and poly shares
# the gate's plane), so the poly plate is expected to go unflagged.
foreach layer {poly li m1 m2 m3 m4} {
    plate_case $layer $layer $plate
}

# controls, expected clean: a plate under the metal1 ratio, and the metal4 plate with a diode
plate_case m1small m1 5.0
plate_case m4diode m4 $plate
place_cell $diode xdiode 3.0 0
rect m1 0 1.5 3.15 1.8
rect m1 2.85 -0.2 3.15 1.8

# MIM plates, reached on metal4 as in the core's Cc and Cfb arrays
foreach side {top bottom} {
    load antenna_mim$side
    place_cell $fet xgate 0 0
    rect m1 -0.145 0.4 0.145 2.8
    lift 0 2.8 m4
    place_cell $mim xcap 0 20.0
    if {$side eq "top"} {
        rect m4 -0.25 2.55 0.25 6.0
    } else {
        rect m4 -0.25 2.55 16.2 3.05
        rect m4 15.7 2.55 16.2 6.0
    }
    label_at gate_mim$side m4 -0.25 2.55 0.25 3.05
}

# all cases side by side
load antenna_plate
set x 0.0
foreach name {poly li m1 m2 m3 m4 m1small m4diode mimtop mimbottom} {
    place_cell antenna_$name x$name $x 0
    set x [expr {$x + 1.2 * $plate}]
}

file mkdir $mag_dir
cd $mag_dir
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
catch {cellname delete (UNNAMED)}
catch {cellname delete gen_scratch}
writeall force
quit -noprompt
