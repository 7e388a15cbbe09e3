# cmfb: error amplifier of the mixer's common-mode loop with its compensation capacitor

drc off
snap internal
load cmfb_draw -silent

source layout/common.tcl

set pitch 2.3

# Terminal places of a single-finger generated device from the lower left of its bounding box:
# source, drain and gate x, the ends of the diffusion strips on Metal2, and the gate pad's y.
proc terminals {type x y w l} {
    if {$type eq "sg13_lv_nmos"} {
        return [list [expr {$x + 0.15}] [expr {$x + $l + 0.53}] [expr {$x + 0.34 + $l / 2.0}] \
            [expr {$y + 0.21}] [expr {$y + $w + 0.15}] [expr {$y + $w + 0.4}]]
    }
    return [list [expr {$x + 0.46}] [expr {$x + $l + 0.84}] [expr {$x + 0.65 + $l / 2.0}] \
        [expr {$y + 0.34}] [expr {$y + $w + 0.28}] [expr {$y + $w + 0.53}]]
}

# Widen the Metal3 bus of net at y so that it reaches x
proc touch {net y x} {
    global buses
    set key "$net $y"
    if {[dict exists $buses $key]} {
        lassign [dict get $buses $key] x1 x2
        bus $net $y [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}]
    } else {
        bus $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]
    }
}

# A Metal2 stub from a terminal to its bus
proc stub {net x from y} {
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $y)}] [expr {$x + 0.1}] [expr {max($from, $y)}]
    via 2 $x $y
    touch $net $y $x
}

# One row of single fingers, all gates contacted at the top. Each entry is a device name with its
# source, drain and gate nets, or "dummy". Sources on the supply land on the tap strip on Metal1,
# and a dummy's three terminals join it there, so only signal nets drop to their buses: below the
# row for the diffusions, above it for the gates.
proc row {type x0 y w l supply tap_y levels devices} {
    global pitch
    set x $x0
    foreach entry $devices {
        lassign $entry name source drain gate
        lassign [terminals $type $x $y $w $l] xs xd xg low high gate_y
        set offset [expr {$type eq "sg13_lv_nmos" ? 0.0 : 0.31}]
        if {$name eq "dummy"} {
            place_corner $type dummy_[incr ::dummies] $x $y w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
            set left [expr {$x + $offset}]
            set right [expr {$x + $offset + $l + 0.38}]
            set contact [expr {$type eq "sg13_lv_nmos" ? 0.4 : 0.375}]
            rect metal1 $left $tap_y [expr {$left + 0.3}] [expr {$gate_y + 0.1}]
            rect metal1 $left [expr {$gate_y - 0.1}] [expr {$left + $contact}] [expr {$gate_y + 0.1}]
            rect metal1 $right $tap_y [expr {$right + 0.3}] [expr {$low + 0.1}]
        } else {
            place_corner $type $name $x $y w $w l $l nf 1 topc 1 botc 0
            if {$source eq $supply} {
                rect metal1 [expr {$x + $offset}] $tap_y [expr {$x + $offset + 0.3}] [expr {$low + 0.1}]
            } else {
                stub $source $xs $low [dict get $levels $source]
            }
            stub $drain $xd $low [dict get $levels $drain]
            stub $gate $xg $gate_y [dict get $levels "$gate gate"]
        }
        set x [expr {$x + $pitch}]
    }
}

# mirror: M1 in the middle of M2's four fingers, dummies at both ends
set y_mirror 4.0
tap p -0.5 16.0 3.4
row sg13_lv_nmos 0.0 $y_mirror 2 1 vss 3.4 {ibias 2.4 tail 1.6 {ibias gate} 7.0} {
    dummy
    {m2_0 vss tail ibias}
    {m2_1 vss tail ibias}
    {m1 vss ibias ibias}
    {m2_2 vss tail ibias}
    {m2_3 vss tail ibias}
    dummy
}

# error pair M3 (cms) and M4 (vcm) in common centroid, M4 inside, on the mirror's axis
set y_pair 11.0
tap p 0.6 15.2 10.4
row sg13_lv_nmos 1.15 $y_pair 4 1 vss 10.4 {tail 9.4 da 8.6 pgate 7.8 {cms gate} 16.2 {vcm gate} 17.0} {
    dummy
    {m3_0 tail da cms}
    {m4_0 tail pgate vcm}
    {m4_1 tail pgate vcm}
    {m3_1 tail da cms}
    dummy
}

# PMOS loads M5 (diode) and M6 in common centroid, in one n-well with its tap
set y_load 20.4
rect nwell 0.6 19.4 15.2 27.4
tap n 0.9 14.9 19.9
row sg13_lv_pmos 1.09 $y_load 6 0.5 vdd 19.9 {da 18.6 pgate 17.8 {da gate} 27.8} {
    dummy
    {m5_0 vdd da da}
    {m6_0 vdd pgate da}
    {m6_1 vdd pgate da}
    {m5_1 vdd da da}
    dummy
}

# vss joins the two substrate taps on Metal1 at the left
rect metal1 -5.4 3.25 -5.0 10.55
rect metal1 -5.4 3.25 -0.5 3.55
rect metal1 -5.4 10.25 0.6 10.55

# compensation capacitor C1: top plate pgate, bottom plate cms
set cap_x 19.5
set cap_y 1.0
place_corner cap_cmim c1 $cap_x $cap_y w 26 l 26
rect metal5 17.7 2.7 [expr {$cap_x + 0.2}] 3.3
via 4 18.0 3.0
rect metal5 16.6 24.5 19.0 26.5
rect metal6 17.2 24.5 [expr {$cap_x + 1.0}] 26.5
stack 5 6 17.6 24.9 18.6 26.1
via 4 17.0 25.5

# straps on Metal4 join each net's buses
strap tail 4 -1.0
strap da 4 -2.0
strap ibias 4 -3.0
strap vcm 4 -4.0
strap pgate 4 17.0 {25.5}
strap cms 4 18.0 {3.0}
paint_buses

# one flat cell, ports labelled on metal
flatten cmfb
load cmfb
set index 0
foreach {name layer x y} {
        vdd metal1 1.2 19.9
        vss metal1 -5.2 7.0
        cms metal4 18.0 5.0
        vcm metal4 -4.0 17.0
        pgate metal4 17.0 20.0
        ibias metal4 -3.0 5.0} {
    incr index
    pin $name $index $layer $x $y $x $y
}

file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
