# mixer: Gilbert cell with its coupling capacitors and bias resistors, from the kit's generated devices

drc off
snap internal
load mixer_draw -silent

source layout/common.tcl

# floorplan
set pitch_n 0.51
set pitch_p 0.88
set gate_pitch 1.4
# The quad's contacts cover half of each finger, which takes about 1 fF of source to drain
# coupling off xp and xn for a little more source and drain resistance.
set quad_cover 50
set core_mid 38.0
set core_x [expr {$core_mid - 14.54}]
set cap_left 0.0
set cap_right [expr {2 * $core_mid - 19.2}]
set cap_low 1.5
set cap_high 25.0

# strap columns, as offsets from the core centre
set offset(xp) -3.0
set offset(xn) 3.0
set offset(ifp) -7.0
set offset(ifn) 7.0
set offset(vss) 8.6
set offset(gate) 10.0
set offset(vdd) 15.2
set offset(pgate) 15.6

# Tap strip under a row, carried on Metal1 to the supply straps on both sides.
proc row_tap {kind x1 x2 y reach} {
    global core_mid
    tap $kind $x1 $x2 $y
    rect metal1 [expr {$core_mid - $reach - 0.2}] [expr {$y - 0.15}] [expr {$core_mid + $reach + 0.2}] [expr {$y + 0.15}]
}

# NMOS dummy: both diffusions go down to the tap on Metal1, the gate strip to a drain on Metal2
proc dummy {name x y w tap_y} {
    place_corner sg13_lv_nmos $name $x $y w $w l 0.13 nf 2 topc 1 botc 0 conn_gates 1
    for {set stripe 0} {$stripe < 3} {incr stripe} {
        set xc [expr {$x + 0.15 + 0.51 * $stripe}]
        rect metal1 [expr {$xc - 0.13}] $tap_y [expr {$xc + 0.13}] [expr {$y + 0.3}]
    }
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w}] [expr {$x + 0.25}] [expr {$y + $w + 0.545}]
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.255}] [expr {$x + 0.505}] [expr {$y + $w + 0.545}]
}

# Diffusion stripes drop on Metal2 to their bus below the row. A stripe on the supply level
# lands on the tap strip instead, so the supply needs no bus beside the signal buses.
# On wide rows the generator's full-length Metal2 is left out (`viasrc 0 viadrn 0`), because it
# doubles the coupling between neighbouring stripes. Two vias at the foot of each stripe replace it,
# placed by foot, their height above the row, at the lower end of the contact.
proc drop {net xc y level supply {foot 0} {pitch 0.7}} {
    set bus_y [expr {$y - 0.5 - $pitch * $level}]
    set top [expr {$foot ? $y + $foot + 0.7 : $y + 0.4}]
    # Gm sources reach their tap on Metal1, away from the Metal2 drops of the drains beside them
    if {$net eq $supply && !$foot} {
        rect metal1 [expr {$xc - 0.13}] [expr {$bus_y - 0.15}] [expr {$xc + 0.13}] [expr {$y + 0.3}]
        return
    }
    rect metal2 [expr {$xc - 0.1}] [expr {$bus_y - 0.15}] [expr {$xc + 0.1}] $top
    if {$foot} {
        via 1 $xc [expr {$y + $foot}] 0.13 0.1
        via 1 $xc [expr {$y + $foot + 0.5}] 0.13 0.1
    }
    if {$net eq $supply} {
        via 1 $xc $bus_y 0.15 0.1
    } else {
        via 2 $xc $bus_y 0.1 0.2
    }
}

# NMOS row: one generated device with dummies at both ends. Each gate rises on Metal1, then
# Metal2, to its bus above. The generator's gate vias would crowd Metal1 between separate gates,
# so they are left out and drawn here.
proc nmos_row {name y w stripes gates below above {pitch 0.7}} {
    global core_mid pitch_n gate_pitch offset quad_cover
    set fingers [llength $gates]
    set width [expr {0.3 + $pitch_n * $fingers}]
    set x [grid [expr {$core_mid - $width / 2.0}]]
    set tap_y [expr {$y - 1.2}]
    dummy ${name}_dl [expr {$x - 1.72}] $y $w $tap_y
    dummy ${name}_dr [expr {$x + $width + 0.4}] $y $w $tap_y
    set wide [expr {$w > 1.0}]
    set cover [expr {$wide ? $quad_cover : 100}]
    set foot [expr {$wide ? $w / 2.0 - $cover * ($w - 0.14) / 200.0 + 0.5 : 0}]
    place_corner sg13_lv_nmos $name $x $y w $w l 0.13 nf $fingers topc 1 botc 0 conn_gates 0 viagate 0 \
        viasrc 0 viadrn [expr {$wide ? 0 : 100}] diffcov $cover
    row_tap p [expr {$x - 1.9}] [expr {$x + $width + 1.72}] $tap_y $offset(vss)

    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set net [lindex $stripes $stripe]
        drop $net [expr {$x + 0.15 + $pitch_n * $stripe}] $y [lsearch $below $net] vss $foot $pitch
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set level [lsearch $above [lindex $gates $finger]]
        set bus_y [expr {$y + $w + 1.05 + $gate_pitch * $level}]
        set xc [expr {$x + 0.405 + $pitch_n * $finger}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + $w + 0.3}] [expr {$xc + 0.13}] [expr {$y + $w + 0.95}]
        via 1 $xc [expr {$y + $w + 0.6}] 0.13 0.1
        rect metal2 [expr {$xc - 0.1}] [expr {$y + $w + 0.45}] [expr {$xc + 0.1}] [expr {$bus_y + 0.2}]
        via 2 $xc $bus_y 0.1 0.2
    }
    foreach net $below level {0 1 2} {
        if {$net ne "vss"} {
            bus $net [expr {$y - 0.5 - $pitch * $level}] [expr {$x - 0.1}] [expr {$x + $width + 0.1}]
        }
    }
    foreach net $above level {0 1} {
        bus $net [expr {$y + $w + 1.05 + $gate_pitch * $level}] [expr {$x - 0.1}] [expr {$x + $width + 0.1}]
    }
}

# PMOS row: gates joined on Metal1 by the generator and lifted to the pgate bus every fourth finger.
# The generator's gate vias sit 0.105 um from the drain Metal2 at l = 0.5 um, so they are left out.
proc pmos_row {name y w stripes} {
    global core_x pitch_p offset
    set fingers [expr {[llength $stripes] - 1}]
    set x $core_x
    set width [expr {0.92 + $pitch_p * $fingers}]
    set right [expr {$x + $width}]
    place_corner sg13_lv_pmos $name $x $y w $w l 0.5 nf $fingers topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0
    row_tap n [expr {$x + 0.3}] [expr {$right - 0.3}] [expr {$y - 1.2}] $offset(vdd)

    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set net [lindex $stripes $stripe]
        drop $net [expr {$x + 0.46 + $pitch_p * $stripe}] $y [lsearch {ifp vdd ifn} $net] vdd 0.55
    }
    set gate_y [expr {$y + $w + 0.72}]
    for {set finger 0} {$finger < $fingers} {incr finger 4} {
        set xc [expr {$x + 0.9 + $pitch_p * $finger}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + $w + 0.45}] [expr {$xc + 0.13}] [expr {$y + $w + 0.97}]
        via 1 $xc $gate_y 0.13 0.2
        via 2 $xc $gate_y
    }
    bus ifp [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$right - 0.2}]
    bus ifn [expr {$y - 1.9}] [expr {$x + 0.2}] [expr {$right - 0.2}]
    bus pgate $gate_y [expr {$x + 0.2}] [expr {$right - 0.2}]
}

# Stripe and gate nets of a common-centroid row: drains on even stripes, the pattern
# A | BB AA ... | A by drain index, sources on odd stripes.
proc pattern {fingers first second source} {
    set stripes {}
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        if {$stripe % 2} {
            lappend stripes $source
        } elseif {($stripe / 2) % 2 == 0} {
            lappend stripes $first
        } else {
            lappend stripes $second
        }
    }
    return $stripes
}

proc gate_nets {stripes fingers map} {
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set drain [expr {$finger % 2 ? $finger + 1 : $finger}]
        lappend gates [dict get $map [lindex $stripes $drain]]
    }
    return $gates
}

# Gm pair M1/M2: two rows of 22 fingers, the second with A and B exchanged
set rows_y {5.5 12.1 19.7 30.3 40.1 48.6}
set stripes [pattern 22 xp xn vss]
nmos_row gm_a [lindex $rows_y 0] 1.0 $stripes [gate_nets $stripes 22 {xp gp xn gn}] {xp vss xn} {gp gn}
set stripes [pattern 22 xn xp vss]
nmos_row gm_b [lindex $rows_y 1] 1.0 $stripes [gate_nets $stripes 22 {xp gp xn gn}] {xp vss xn} {gp gn}

# switching quad right above: M3/M4 on xp, M6/M5 on xn, drains aligned by column and LO phases crossed
set stripes [pattern 8 ifp ifn xp]
nmos_row quad_p [lindex $rows_y 2] 4.0 $stripes [gate_nets $stripes 8 {ifp glp ifn gln}] {ifp xp ifn} {glp gln} 1.1
set stripes [pattern 8 ifp ifn xn]
nmos_row quad_n [lindex $rows_y 3] 4.0 $stripes [gate_nets $stripes 8 {ifp gln ifn glp}] {ifp xn ifn} {glp gln} 1.1

# PMOS loads M7/M8 in a shared n-well
pmos_row load_a [lindex $rows_y 4] 5.0 [pattern 32 ifp ifn vdd]
pmos_row load_b [lindex $rows_y 5] 5.0 [pattern 32 ifp ifn vdd]
rect nwell [expr {$core_x - 0.4}] [expr {[lindex $rows_y 4] - 1.8}] [expr {$core_x + 29.48}] [expr {[lindex $rows_y 5] + 5.62}]

# Vertical straps. The quad sources sit right above the Gm drains, so xp and xn are short
# Metal4 straps inside the rows. Every signal strap has its own column, several um from the next.
proc column {name} {
    global core_mid offset
    return [expr {$core_mid + $offset($name)}]
}

set tap_gm_a [expr {[lindex $rows_y 0] - 1.2}]
set tap_quad_n [expr {[lindex $rows_y 3] - 1.2}]
set tap_load_a [expr {[lindex $rows_y 4] - 1.2}]
set tap_load_b [expr {[lindex $rows_y 5] - 1.2}]
set gate_gm [expr {[lindex $rows_y 0] + 2.05}]
set gate_quad [expr {[lindex $rows_y 2] + 5.05}]
set gate_load [expr {[lindex $rows_y 4] + 5.72}]
set top_gate [expr {[lindex $rows_y 5] + 5.72}]
set load_y [expr {$top_gate + 1.8}]

strap xp 4 [column xp]
strap xn 4 [column xn]
strap ifp 5 [column ifp] $load_y
strap ifn 5 [column ifn] $load_y
strap gp 4 [expr {$core_mid - $offset(gate)}]
strap gn 4 [expr {$core_mid + $offset(gate)}]
strap glp 4 [expr {$core_mid - $offset(gate)}]
strap gln 4 [expr {$core_mid + $offset(gate)}]
strap pgate 4 [column pgate]

# supplies on Metal1 at both ends of the rows, clear of the signal straps
foreach side {-1 1} {
    set x [expr {$core_mid + $side * $offset(vss)}]
    rect metal1 [expr {$x - 0.2}] [expr {$tap_gm_a - 0.15}] [expr {$x + 0.2}] [expr {$tap_quad_n + 0.15}]
    set x [expr {$core_mid + $side * $offset(vdd)}]
    rect metal1 [expr {$x - 0.2}] [expr {$tap_load_a - 0.15}] [expr {$x + 0.2}] [expr {$tap_load_b + 0.15}]
}

# coupling capacitors C1-C4 beside the rows they feed, bottom plate straight to the gate strap
set feed_gm [expr {$gate_gm + 2.75}]
set feed_quad [expr {$gate_quad + 4.3}]
foreach name {c1 c2 c3 c4} side {-1 1 -1 1} y [list $cap_low $cap_low $cap_high $cap_high] feed [list $feed_gm $feed_gm $feed_quad $feed_quad] {
    set strap_x [expr {$core_mid + $side * $offset(gate)}]
    if {$side < 0} {
        place_corner cap_cmim $name $cap_left $y w 18 l 18
        rect metal5 19.0 [expr {$feed - 0.3}] [expr {$strap_x + 0.3}] [expr {$feed + 0.3}]
    } else {
        place_corner cap_cmim $name $cap_right $y w 18 l 18
        rect metal5 [expr {$strap_x - 0.3}] [expr {$feed - 0.3}] [expr {$cap_right + 0.2}] [expr {$feed + 0.3}]
    }
    via 4 $strap_x $feed
}

# bias resistors: R1/R2 under the Gm caps with vbgm between them, R3/R4 over the LO caps
set resistor_length 30.86
set bias_left [expr {$core_mid - 1.0 - $resistor_length}]
set bias_right [expr {$core_mid + 1.0}]
set bias_outer [list [expr {$bias_left + 0.19}] [expr {$bias_right + $resistor_length - 0.19}]]
set bias_inner [list [expr {$bias_left + $resistor_length - 0.19}] [expr {$bias_right + 0.19}]]
set bias_top [expr {$top_gate + 4.5}]
foreach name {r1 r2 r3 r4} x [list $bias_left $bias_right $bias_left $bias_right] \
        y [list 0.0 0.0 $bias_top $bias_top] outer [concat $bias_outer $bias_outer] \
        inner [concat $bias_inner $bias_inner] {
    place_flat $name rppd $x $y w 0.5 l 30 bar 0 guard 0
    set yc [expr {$y + 0.25}]
    via_column $outer $yc 1 5
    via 1 $inner $yc
    if {$y == 0.0} {
        rect metal5 [expr {$outer - 0.3}] [expr {$yc - 0.2}] [expr {$outer + 0.3}] [expr {$cap_low + 0.6}]
    } else {
        rect metal5 [expr {$outer - 0.3}] [expr {$cap_high + 19.0}] [expr {$outer + 0.3}] [expr {$yc + 0.2}]
    }
}
rect metal2 [lindex $bias_inner 0] 0.1 [lindex $bias_inner 1] 0.4

# load resistors R5/R6 above the loads, cms between them
set load_length 9.86
foreach name {r5 r6} x [list [expr {$core_mid - 0.5 - $load_length}] [expr {$core_mid + 0.5}]] side {-1 1} {
    place_flat $name rppd $x [expr {$load_y - 1.0}] w 2 l 9 bar 0 guard 0
    if {$side < 0} {
        set outer [expr {$x + 0.19}]
        set inner [expr {$x + $load_length - 0.19}]
        set net ifp
    } else {
        set outer [expr {$x + $load_length - 0.19}]
        set inner [expr {$x + 0.19}]
        set net ifn
    }
    via_column $outer $load_y 1 5
    set strap_x [column $net]
    rect metal5 [expr {min($outer, $strap_x) - 0.3}] [expr {$load_y - 0.3}] [expr {max($outer, $strap_x) + 0.3}] [expr {$load_y + 0.3}]
    via 1 $inner $load_y
}
rect metal2 [expr {$core_mid - 0.69}] [expr {$load_y - 0.15}] [expr {$core_mid + 0.69}] [expr {$load_y + 0.15}]

# buses
paint_buses

# one flat cell, ports labelled on metal
flatten mixer
load mixer
set index 0
foreach {name layer x y} [list \
        vdd metal1 [expr {$core_mid - $offset(vdd)}] $tap_load_a \
        vss metal1 [expr {$core_mid - $offset(vss)}] $tap_gm_a \
        rfp metal6 1.5 [expr {$cap_low + 9.6}] \
        rfn metal6 [expr {$cap_right + 1.5}] [expr {$cap_low + 9.6}] \
        lop metal6 1.5 [expr {$cap_high + 9.6}] \
        lon metal6 [expr {$cap_right + 1.5}] [expr {$cap_high + 9.6}] \
        ifp metal5 [column ifp] $load_y \
        ifn metal5 [column ifn] $load_y \
        vbgm metal2 $core_mid 0.25 \
        vblop metal2 [lindex $bias_inner 0] [expr {$bias_top + 0.25}] \
        vblon metal2 [lindex $bias_inner 1] [expr {$bias_top + 0.25}] \
        pgate metal4 [column pgate] $gate_load \
        cms metal2 $core_mid $load_y] {
    incr index
    pin $name $index $layer $x $y $x $y
}

file mkdir build/layout
gds write build/layout/mixer.gds
quit -noprompt
