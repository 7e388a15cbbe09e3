# IF buffer: two PMOS followers mirrored about the axis, from the kit's generated devices

drc off
snap internal
load ifbuf_draw -silent

source layout/common.tcl

# Each half is drawn in u, the distance from the axis: the p side to the left (side -1),
# the n side to the right (side 1).
set axis 29.0

proc mx {side u} {
    global axis
    return [expr {$axis + $side * $u}]
}

proc mrect {layer side u1 y1 u2 y2} {
    set x1 [mx $side $u1]
    set x2 [mx $side $u2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc mvia {level side u y {lower 0.2} {upper 0.2}} {
    via $level [mx $side $u] $y $lower $upper
}

# Device whose bounding box spans u to u + width. Every device here is symmetric, so the
# stripe at offset x inside it sits at u + x on both sides.
proc mplace {type name side u width y args} {
    global axis
    if {$side > 0} {
        set x [expr {$axis + $u}]
    } else {
        set x [expr {$axis - $u - $width}]
    }
    place_corner $type $name $x $y {*}$args
}

# floorplan, from the bottom: vdd rail, sources, outp strip, followers, vss rail, capacitors,
# with the gate resistor beside the transistors
set rail_vdd {0.0 1.5}
set source_y 1.8
set source_u 1.5
set outp_strip {9.55 10.55}
set follower_y 10.7
set follower_u 11.5
set rail_vss {16.6 18.1}
set resistor_u 17.8
set resistor_y 1.77
set cap_y 18.6
set cap_u 1.5
set stack_u 17.0

# stripe pitches of the generated devices
set pitch_follower 0.51
set pitch_source 0.88
set pitch_resistor 0.98
set stripe0 0.46

proc half {side} {
    global rail_vdd source_y source_u outp_strip follower_y follower_u rail_vss
    global resistor_u resistor_y cap_y cap_u stack_u
    global pitch_follower pitch_source pitch_resistor stripe0
    set name [expr {$side < 0 ? "p" : "n"}]

    # Source MS: vdd on the even stripes, outp on the odd ones, gate contacts below
    mplace sg13_lv_pmos ms$name $side $source_u 15.0 $source_y w 5 l 0.5 nf 16 topc 0 botc 1 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 100
    for {set k 0} {$k <= 16} {incr k} {
        set u [expr {$source_u + $stripe0 + $pitch_source * $k}]
        if {$k % 2} {
            mrect metal1 $side [expr {$u - 0.13}] [expr {$source_y + 5.2}] [expr {$u + 0.13}] [expr {[lindex $outp_strip 0] + 0.05}]
        } else {
            mrect metal2 $side [expr {$u - 0.1}] 0.1 [expr {$u + 0.1}] [expr {$source_y + 0.6}]
            mvia 1 $side $u 0.3 0.2 0.1
            mvia 1 $side $u 0.72 0.2 0.1
        }
    }

    # outp strip over the follower's own n-well tap
    set tap_y [expr {[lindex $outp_strip 0] + 0.5}]
    mrect metal1 $side 2.5 [lindex $outp_strip 0] [expr {$follower_u + 4.8}] [lindex $outp_strip 1]
    set x1 [mx $side [expr {$follower_u + 0.4}]]
    set x2 [mx $side [expr {$follower_u + 4.6}]]
    tap n [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $tap_y
    mrect nwell $side $follower_u [expr {$tap_y - 0.55}] [expr {$follower_u + 5.0}] [expr {$follower_y + 5.62}]

    # Follower MF: outp on the even stripes, vss on the odd ones, gate contacts above
    mplace sg13_lv_pmos mf$name $side $follower_u 5.0 $follower_y w 5 l 0.13 nf 8 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 100 viadrn 0
    set via_low [expr {[lindex $rail_vss 0] + 0.25}]
    for {set k 0} {$k <= 8} {incr k} {
        set u [expr {$follower_u + $stripe0 + $pitch_follower * $k}]
        if {$k % 2} {
            mrect metal2 $side [expr {$u - 0.1}] [expr {$follower_y + 5.1}] [expr {$u + 0.1}] [expr {$via_low + 0.62}]
            mvia 1 $side $u $via_low 0.2 0.1
            mvia 1 $side $u [expr {$via_low + 0.42}] 0.2 0.1
        } else {
            mrect metal1 $side [expr {$u - 0.13}] [lindex $outp_strip 1] [expr {$u + 0.13}] [expr {$follower_y + 0.5}]
        }
    }

    # Gate resistor: eight generated bars of 13.75 um in series, gp at the top of the inner bar
    # and vss at the top of the outer one. LVS merges the series bars into the one device.
    mplace rppd rb$name $side $resistor_u 7.36 $resistor_y w 0.5 l 13.75 nx 8 bar 0 guard 0 vias 0
    set top [expr {$resistor_y + 14.38}]
    foreach {first end} {0 bottom 1 top 2 bottom 3 top 4 bottom 5 top 6 bottom} {
        set y [expr {$end eq "top" ? $top : $resistor_y + 0.07}]
        set u [expr {$resistor_u + $pitch_resistor * $first}]
        mrect metal1 $side [expr {$u + 0.02}] $y [expr {$u + $pitch_resistor + 0.48}] [expr {$y + 0.16}]
    }

    # gp: the follower's gate bar runs straight on to the inner bar, with the stack to the
    # top plate on its way
    set gate_y [expr {$follower_y + 5.53}]
    mrect metal1 $side [expr {$follower_u + 4.4}] [expr {$gate_y - 0.08}] [expr {$resistor_u + 0.3}] [expr {$gate_y + 0.08}]
    mvia 1 $side $stack_u $gate_y 0.2 0.5
    foreach layer {metal3 metal4} {
        mrect $layer $side [expr {$stack_u - 0.5}] [expr {$gate_y - 0.5}] [expr {$stack_u + 0.5}] [expr {$gate_y + 0.5}]
    }
    mrect metal5 $side [expr {$stack_u - 1.0}] [expr {$gate_y - 1.0}] [expr {$stack_u + 1.0}] [expr {$gate_y + 1.0}]
    mrect metal6 $side [expr {$stack_u - 1.0}] [expr {$gate_y - 1.0}] [expr {$stack_u + 1.0}] [expr {$cap_y + 1.1}]
    set x1 [mx $side [expr {$stack_u - 0.5}]]
    set x2 [mx $side [expr {$stack_u + 0.5}]]
    stack 2 6 [expr {min($x1, $x2)}] [expr {$gate_y - 0.5}] [expr {max($x1, $x2)}] [expr {$gate_y + 0.5}]

    # vss out along the top of the resistor to its outer bar
    set outer [expr {$resistor_u + $pitch_resistor * 7}]
    mrect metal1 $side 16.0 [expr {[lindex $rail_vss 0] + 0.3}] [expr {$outer + 0.48}] [lindex $rail_vss 1]
    mrect metal1 $side [expr {$outer + 0.02}] $top [expr {$outer + 0.48}] [expr {[lindex $rail_vss 0] + 0.4}]

    # Coupling capacitor above, bottom plate on inp, top plate down to the stack
    mplace cap_cmim cc$name $side $cap_u 27.2 $cap_y w 26 l 26
}

half -1
half 1

# vdd rail over the tap of the sources' shared n-well
lassign $rail_vdd low high
rect nwell [mx -1 16.5] [expr {$low + 0.45}] [mx 1 16.5] [expr {$source_y + 5.9}]
rect metal1 [mx -1 16.5] $low [mx 1 16.5] $high
tap n [mx -1 16.2] [mx 1 16.2] [expr {$high - 0.45}]

# vbbuf: the two source gate bars joined across the axis
set gate_bar [expr {$source_y + 0.15}]
rect metal1 [mx -1 2.2] [expr {$gate_bar - 0.08}] [mx 1 2.2] [expr {$gate_bar + 0.08}]
rect metal1 [mx -1 1.2] [expr {$gate_bar - 0.15}] [mx 1 1.2] [expr {$gate_bar + 0.25}]

# vss rail with the substrate tie
lassign $rail_vss low high
rect metal1 [mx -1 16.3] $low [mx 1 16.3] $high
tap p [mx -1 16.0] [mx 1 16.0] [expr {$high - 0.35}]

# one flat cell, ports labelled on metal
flatten ifbuf
load ifbuf
set index 0
foreach {name layer x y} [list \
        vdd metal1 [mx 1 8.0] 0.35 \
        vss metal1 [mx 1 8.0] [expr {[lindex $rail_vss 0] + 0.3}] \
        inp metal5 [mx -1 15.0] [expr {$cap_y + 0.3}] \
        inn metal5 [mx 1 15.0] [expr {$cap_y + 0.3}] \
        outp metal1 [mx -1 3.0] [expr {[lindex $outp_strip 0] + 0.5}] \
        outn metal1 [mx 1 3.0] [expr {[lindex $outp_strip 0] + 0.5}] \
        vbbuf metal1 $axis $gate_bar] {
    incr index
    pin $name $index $layer $x $y $x $y
}

file mkdir build/layout
gds write build/layout/ifbuf.gds
quit -noprompt
