# mixer: Gilbert cell with its coupling capacitors and bias resistors, from the kit's generated devices

drc off
snap internal
load mixer_draw -silent

# drawing helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A via of 0.2 um, with pads that reach lower and upper from its centre.
proc via {level x y {lower 0.2} {upper 0.2}} {
    set above [expr {$level + 1}]
    rect metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    rect metal$above [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc place {name cell x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$cell $name {*}$args doports 0
}

proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# floorplan
set pitch_n 0.51
set pitch_p 0.88
set bus_pitch 0.7
set core_x 70.0
set core_mid [expr {$core_x + 14.54}]
set nets {vss vdd gp gn glp gln ifp ifn pgate xp xn}
set column 0
foreach net $nets {
    set trunk($net) [expr {55.5 + 1.2 * $column}]
    incr column
}
set reach [dict create]
set blocked {}
set buses {}

proc reached {net y} {
    global reach
    dict lappend reach $net $y
}

proc bus {net y right} {
    global buses blocked
    lappend buses [list $net $y $right]
    lappend blocked $y
    reached $net $y
}

# Tap strip under a row, run out on Metal1 to its supply trunk.
proc row_tap {kind x1 x2 y net} {
    global trunk blocked
    tap $kind $x1 $x2 $y
    rect metal1 $trunk($net) [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    stack [expr {$trunk($net) + 0.3}] $y 1 4
    lappend blocked $y
    reached $net $y
}

# NMOS dummy: both diffusions go down to the tap on Metal1, the gate strip to a drain on Metal2
proc dummy {name x y w tap_y} {
    place $name sg13_lv_nmos $x $y w $w l 0.13 nf 2 topc 1 botc 0 conn_gates 1
    for {set stripe 0} {$stripe < 3} {incr stripe} {
        set xc [expr {$x + 0.15 + 0.51 * $stripe}]
        rect metal1 [expr {$xc - 0.13}] $tap_y [expr {$xc + 0.13}] [expr {$y + 0.3}]
    }
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w}] [expr {$x + 0.25}] [expr {$y + $w + 0.545}]
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.255}] [expr {$x + 0.505}] [expr {$y + $w + 0.545}]
}

# NMOS row: one generated device with dummies at both ends. Each diffusion stripe drops on
# Metal2 to its bus below, each gate rises on Metal1, then Metal2, to its bus above. The generator's
# gate vias would crowd Metal1 between separate gates, so they are left out and drawn here.
proc nmos_row {name y w stripes gates below above} {
    global core_mid pitch_n bus_pitch
    set fingers [llength $gates]
    set width [expr {0.3 + $pitch_n * $fingers}]
    set x [grid [expr {$core_mid - $width / 2.0}]]
    set tap_y [expr {$y - 1.2}]
    dummy ${name}_dl [expr {$x - 1.72}] $y $w $tap_y
    dummy ${name}_dr [expr {$x + $width + 0.4}] $y $w $tap_y
    place $name sg13_lv_nmos $x $y w $w l 0.13 nf $fingers topc 1 botc 0 conn_gates 0 viagate 0
    set right [expr {$x + $width + 1.72}]
    row_tap p [expr {$x - 1.9}] $right $tap_y vss

    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set level [lsearch $below [lindex $stripes $stripe]]
        set bus_y [expr {$y - 0.5 - $bus_pitch * $level}]
        set xc [expr {$x + 0.15 + $pitch_n * $stripe}]
        rect metal2 [expr {$xc - 0.1}] [expr {$bus_y - 0.15}] [expr {$xc + 0.1}] [expr {$y + 0.4}]
        via 2 $xc $bus_y 0.1 0.2
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set level [lsearch $above [lindex $gates $finger]]
        set bus_y [expr {$y + $w + 1.05 + $bus_pitch * $level}]
        set xc [expr {$x + 0.405 + $pitch_n * $finger}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + $w + 0.3}] [expr {$xc + 0.13}] [expr {$y + $w + 0.95}]
        via 1 $xc [expr {$y + $w + 0.6}] 0.13 0.1
        rect metal2 [expr {$xc - 0.1}] [expr {$y + $w + 0.45}] [expr {$xc + 0.1}] [expr {$bus_y + 0.2}]
        via 2 $xc $bus_y 0.1 0.2
    }
    foreach net $below level {0 1 2} {
        bus $net [expr {$y - 0.5 - $bus_pitch * $level}] $right
    }
    foreach net $above level {0 1} {
        bus $net [expr {$y + $w + 1.05 + $bus_pitch * $level}] $right
    }
}

# PMOS row: gates joined on Metal1 by the generator and lifted to the pgate bus every fourth finger.
# The generator's gate vias sit 0.105 um from the drain Metal2 at l = 0.5 um, so they are left out.
proc pmos_row {name y w stripes} {
    global core_x pitch_p bus_pitch
    set fingers [expr {[llength $stripes] - 1}]
    set x $core_x
    set width [expr {0.92 + $pitch_p * $fingers}]
    set right [expr {$x + $width}]
    place $name sg13_lv_pmos $x $y w $w l 0.5 nf $fingers topc 1 botc 0 conn_gates 1 viagate 0
    row_tap n [expr {$x + 0.3}] [expr {$right - 0.3}] [expr {$y - 1.2}] vdd

    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set level [lsearch {vdd ifp ifn} [lindex $stripes $stripe]]
        set bus_y [expr {$y - 0.5 - $bus_pitch * $level}]
        set xc [expr {$x + 0.46 + $pitch_p * $stripe}]
        rect metal2 [expr {$xc - 0.1}] [expr {$bus_y - 0.15}] [expr {$xc + 0.1}] [expr {$y + 0.4}]
        via 2 $xc $bus_y 0.1 0.2
    }
    set gate_y [expr {$y + $w + 0.72}]
    for {set finger 0} {$finger < $fingers} {incr finger 4} {
        set xc [expr {$x + 0.9 + $pitch_p * $finger}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y + $w + 0.45}] [expr {$xc + 0.13}] [expr {$y + $w + 0.97}]
        via 1 $xc $gate_y 0.13 0.2
        via 2 $xc $gate_y
    }
    foreach net {vdd ifp ifn} level {0 1 2} {
        bus $net [expr {$y - 0.5 - $bus_pitch * $level}] $right
    }
    bus pgate $gate_y $right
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
set rows_y {4.0 9.5 15.0 23.5 32.0 40.5}
set stripes [pattern 22 xp xn vss]
nmos_row gm_a [lindex $rows_y 0] 1.0 $stripes [gate_nets $stripes 22 {xp gp xn gn}] {vss xp xn} {gp gn}
set stripes [pattern 22 xn xp vss]
nmos_row gm_b [lindex $rows_y 1] 1.0 $stripes [gate_nets $stripes 22 {xp gp xn gn}] {vss xp xn} {gp gn}

# switching quad: M3/M4 on xp, M6/M5 on xn, drains aligned by column and LO phases crossed
set stripes [pattern 16 ifp ifn xp]
nmos_row quad_p [lindex $rows_y 2] 4.0 $stripes [gate_nets $stripes 16 {ifp glp ifn gln}] {xp ifp ifn} {glp gln}
set stripes [pattern 16 ifp ifn xn]
nmos_row quad_n [lindex $rows_y 3] 4.0 $stripes [gate_nets $stripes 16 {ifp gln ifn glp}] {xn ifp ifn} {glp gln}

# PMOS loads M7/M8 in a shared n-well
pmos_row load_a [lindex $rows_y 4] 5.0 [pattern 32 ifp ifn vdd]
pmos_row load_b [lindex $rows_y 5] 5.0 [pattern 32 ifp ifn vdd]
rect nwell [expr {$core_x - 0.4}] [expr {[lindex $rows_y 4] - 1.8}] [expr {$core_x + 29.48}] [expr {[lindex $rows_y 5] + 5.62}]

# A Metal2 feed must keep clear of every bus and tap level it crosses.
proc clear {target} {
    global blocked
    for {set step 0} {$step < 64} {incr step} {
        set y [grid [expr {$target + ($step % 2 ? -0.25 : 0.25) * (($step + 1) / 2)}]]
        set free 1
        foreach other $blocked {
            if {abs($other - $y) < 0.7} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend blocked $y
            return $y
        }
    }
    error "no free feed level near $target"
}

proc feed {net x y} {
    global trunk
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.5}] [expr {$y + 0.15}]
    stack [expr {$trunk($net) + 0.3}] $y 2 4
    reached $net $y
}

# bias resistors R1-R4, staggered so that each top feed has its own level
set bias_x {42.0 43.5 45.0 46.5}
set bias_nets {gp gn glp gln}
set bias_bottom {}
foreach net $bias_nets x $bias_x target {32.7 34.2 35.7 37.2} index {1 2 3 4} {
    set top [clear $target]
    set base [expr {$top - 30.67}]
    place r$index rppd $x $base w 0.5 l 30 bar 0 guard 0
    set xc [expr {$x + 0.25}]
    via 1 $xc $top
    via 1 $xc [expr {$base + 0.19}]
    lappend blocked [grid [expr {$base + 0.19}]]
    feed $net $xc $top
    lappend bias_bottom [list $xc [expr {$base + 0.19}]]
}
lassign [lindex $bias_bottom 0] x1 y1
lassign [lindex $bias_bottom 1] x2 y2
rect metal2 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
rect metal2 [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] $y2

# load resistors R5/R6 and their common-mode tap
place r5 rppd 48.5 40.0 w 2 l 7.7 bar 0 guard 0
place r6 rppd 51.5 41.5 w 2 l 7.7 bar 0 guard 0
foreach x {49.5 52.5} base {40.0 41.5} net {ifp ifn} {
    via 1 $x [expr {$base + 0.19}]
    via 1 $x [expr {$base + 8.37}]
    feed $net $x [expr {$base + 8.37}]
}
rect metal2 49.35 40.04 52.65 40.34
rect metal2 52.35 40.04 52.65 41.69

# coupling capacitors C1-C4: top plate on the port, bottom plate to its gate trunk
foreach name {c1 c2 c3 c4} x {0 20.5 0 20.5} y {0 0 20.5 20.5} net {gp gn glp gln} {
    place $name cap_cmim $x $y w 18 l 18
    set level [clear [expr {$y + 9.6}]]
    set edge [expr {$x + 19.2}]
    rect metal5 $edge [expr {$level - 0.3}] [expr {$edge + 0.75}] [expr {$level + 0.3}]
    stack [expr {$edge + 0.4}] $level 2 5
    feed $net [expr {$edge + 0.4}] $level
}

# buses and trunks
foreach item $buses {
    lassign $item net y right
    rect metal3 $trunk($net) [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    via 3 [expr {$trunk($net) + 0.3}] $y
}
dict for {net levels} $reach {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal4 $trunk($net) [expr {$low - 0.3}] [expr {$trunk($net) + 0.6}] [expr {$high + 0.3}]
}

# one flat cell, ports labelled on metal
flatten mixer
load mixer
set index 0
foreach {name layer x y} [list \
        vdd metal4 [expr {$trunk(vdd) + 0.3}] [lindex [dict get $reach vdd] 0] \
        vss metal4 [expr {$trunk(vss) + 0.3}] [lindex [dict get $reach vss] 0] \
        rfp metal6 1.5 9.6 \
        rfn metal6 22.0 9.6 \
        lop metal6 1.5 30.1 \
        lon metal6 22.0 30.1 \
        ifp metal4 [expr {$trunk(ifp) + 0.3}] [lindex [dict get $reach ifp] 0] \
        ifn metal4 [expr {$trunk(ifn) + 0.3}] [lindex [dict get $reach ifn] 0] \
        vbgm metal2 {*}[lindex $bias_bottom 0] \
        vblop metal2 {*}[lindex $bias_bottom 2] \
        vblon metal2 {*}[lindex $bias_bottom 3] \
        pgate metal4 [expr {$trunk(pgate) + 0.3}] [lindex [dict get $reach pgate] 0] \
        cms metal2 51.0 40.19] {
    incr index
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

file mkdir build/layout
gds write build/layout/mixer.gds
quit -noprompt
