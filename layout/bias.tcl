# bias: PMOS mirror array, NMOS reference and replicas, rppd bars, from the kit's generated devices

drc off
snap internal
load bias_draw -silent

source layout/common.tcl

# Magic draws a via as its cut with the minimum enclosure, 0.2 um a side
proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Wiring is drawn last. A rise is Metal2 from a terminal to its net's Metal3 track in a channel,
# and a strap is Metal4 joining one net's tracks in several channels. Tracks in the rows are fixed,
# and in the NMOS channels each net takes the lowest track that its span leaves free.
set rises {}
set straps {}
set fixed [dict create]

proc rise {channel net x y} {
    global rises
    lappend rises [list $channel $net $x $y]
}

proc track_strap {net x channels} {
    global straps
    lappend straps [list $net $x $channels]
}

# floorplan
set XA 6.0
set yN 14.0
set yU [expr {$yN + 6.5}]
set yL [expr {$yN - 2.0}]
set yA 27.5
set yB [expr {$yA + 8.6}]
set XC [expr {$XA + 102.0}]
set pitch 2.38

# PMOS mirror array: two rows of 19 two-finger units (6 um fingers, l = 2 um) between dummies.
# Each unit transistor has two units in each row, at mirrored places, and the second row takes the
# units in the reverse order, so all nine share one centroid. MP8 takes the middle unit of both
# rows. Units gated by ptrack have their gate contacts on top, those gated by pref below, and the
# two gate buses run along the row over the other units' poly ends.
set units {MP3 MP4B MP2 MP6 MPTR MPREF MP1 MP4 MP9}
set drain_of {MP3 vbsf MP4B vbsink MP2 vb2 MP6 vbcg MPTR ptrack MPREF pref MP1 vb1 MP4 vbsink MP9 ibcmfb MP8 vblo MPWA ptat_ref}
set gate_of {MP3 ptrack MP4B pref MP2 ptrack MP6 pref MPTR ptrack MPREF pref MP1 ptrack MP4 pref MP9 pref MP8 pref MPWA pref}
# The LNA's three bias lines are kept apart by the two mirror gate nets, which carry about
# 10 pF of gate and sit still.
set row_tracks {vbsink vbcg vblo ibcmfb ptat_ref vb2 pref vbsf ptrack vb1}
set pmos_unit {w 6 l 2 viagate 0 viasrc 100 viadrn 100}

proc stripe {j} {
    global XA pitch
    return [expr {$XA + 0.46 + $pitch * $j}]
}

# a generated PMOS whose active starts at y + 0.31, gate contact on top (up) or below
proc pmos_at {name x y up args} {
    if {$up} {
        place_corner sg13_lv_pmos $name $x $y {*}$args topc 1 botc 0 conn_gates 1
    } else {
        place_corner sg13_lv_pmos $name $x [expr {$y - 0.06}] {*}$args topc 0 botc 1 conn_gates 1
    }
}

proc unit_row {row y order} {
    global XA pitch units drain_of gate_of row_tracks pmos_unit fixed
    foreach net $row_tracks index {0 1 2 3 4 5 6 7 8 9} {
        dict set fixed "$row $net" [expr {$y + 0.8 + 0.55 * $index}]
    }
    set slots {}
    for {set k 0} {$k < 19} {incr k} {
        if {$k == 9} {
            lappend slots MP8
        } elseif {$k < 9} {
            lappend slots [lindex $order $k]
        } else {
            lappend slots [lindex $order [expr {18 - $k}]]
        }
    }
    # units
    set top_span {}
    set bottom_span {}
    for {set k 0} {$k < 19} {incr k} {
        set device [lindex $slots $k]
        set gate [dict get $gate_of $device]
        set up [expr {$gate eq "ptrack"}]
        set x [expr {$XA + $pitch + 2 * $pitch * $k}]
        pmos_at ${row}_$k $x $y $up {*}$pmos_unit nf 2
        set left [stripe [expr {2 * $k + 1}]]
        set drain [stripe [expr {2 * $k + 2}]]
        set right [stripe [expr {2 * $k + 3}]]
        rise $row [dict get $drain_of $device] $drain [dict get $fixed "$row [dict get $drain_of $device]"]
        if {$up} {
            lappend top_span $left $right
        } else {
            lappend bottom_span $left $right
        }
        # the diodes: drain stripe to their own gate contact
        if {$device eq "MPTR"} {
            rect metal1 [expr {$drain - 0.15}] [expr {$y + 6.1}] [expr {$drain + 0.15}] [expr {$y + 6.75}]
        } elseif {$device eq "MPREF"} {
            rect metal1 [expr {$drain - 0.15}] [expr {$y - 0.15}] [expr {$drain + 0.15}] [expr {$y + 0.5}]
        }
    }
    # source stripes down to the row's vdd rail
    for {set j 1} {$j <= 39} {incr j 2} {
        set x [stripe $j]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.7}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    }
    # gate buses
    set low [tcl::mathfunc::min {*}$top_span]
    set high [tcl::mathfunc::max {*}$top_span]
    rect metal1 $low [expr {$y + 6.45}] $high [expr {$y + 6.75}]
    set low [tcl::mathfunc::min {*}$bottom_span]
    set high [tcl::mathfunc::max {*}$bottom_span]
    rect metal1 $low [expr {$y - 0.15}] $high [expr {$y + 0.17}]
    return [dict get $gate_of [lindex $slots 0]]
}

# a one-finger dummy between stripes j and j + 1, gate contact away from its neighbour's,
# gate tied to its stripes by Metal1
proc dummy {row j y up tie} {
    global pmos_unit
    set x [expr {[stripe $j] - 0.46}]
    pmos_at ${row}_dummy_$j $x $y $up {*}$pmos_unit nf 1
    foreach stripe_x [list [stripe $j] [stripe [expr {$j + 1}]]] grounded $tie {
        if {!$grounded} {
            continue
        }
        if {$up} {
            rect metal1 [expr {$stripe_x - 0.15}] [expr {$y + 6.1}] [expr {$stripe_x + 0.15}] [expr {$y + 6.75}]
        } else {
            rect metal1 [expr {$stripe_x - 0.15}] [expr {$y - 0.15}] [expr {$stripe_x + 0.15}] [expr {$y + 0.5}]
        }
    }
}

proc rail {y x1 x2} {
    # vdd rail on Metal2 over the n-well tap, below the row
    tap n $x1 $x2 [expr {$y - 0.8}]
    rect metal2 $x1 [expr {$y - 1.1}] $x2 [expr {$y - 0.5}]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 2.38}]} {
        cut 1 $x [expr {$y - 0.8}]
    }
}

set reversed [lreverse $units]
set first_a [unit_row rowA $yA $units]
set first_b [unit_row rowB $yB $reversed]
foreach row {rowA rowB} y [list $yA $yB] first [list $first_a $first_b] {
    # left dummy, gate on the side that the first unit leaves free
    dummy $row 0 $y [expr {$first ne "ptrack"}] {1 0}
    rect metal2 [expr {[stripe 0] - 0.1}] [expr {$y - 0.7}] [expr {[stripe 0] + 0.1}] [expr {$y + 0.5}]
}
# right end of row A: two dummies on vdd
set last_a [dict get $gate_of [lindex $units 0]]
dummy rowA 39 $yA [expr {$last_a ne "ptrack"}] {0 1}
dummy rowA 40 $yA [expr {$last_a eq "ptrack"}] {0 1}
foreach j {40 41} {
    rect metal2 [expr {[stripe $j] - 0.1}] [expr {$yA - 0.7}] [expr {[stripe $j] + 0.1}] [expr {$yA + 0.5}]
}
# right end of row B: MPWA, one finger on pref, then a dummy on ptat_ref
pmos_at rowB_mpwa [expr {[stripe 39] - 0.46}] $yB 0 {*}$pmos_unit nf 1
rect metal1 [stripe 39] [expr {$yB - 0.15}] [stripe 40] [expr {$yB + 0.17}]
rise rowB ptat_ref [stripe 40] [dict get $fixed "rowB ptat_ref"]
dummy rowB 40 $yB 1 {1 1}

rail $yA [expr {$XA - 1.5}] [expr {$XC + 49.5}]
rail $yB [expr {$XA - 1.5}] [stripe 41]
rect metal2 [expr {$XA - 1.5}] [expr {$yA - 1.1}] [expr {$XA - 0.9}] [expr {$yB - 0.5}]

# MP7 and MPT: MPT between the two halves of MP7 (3.44 um fingers), dummies at both ends
set yC $yA
set mp7 {w 3.44 l 2 viagate 0 viasrc 100 viadrn 100}
dict set fixed "rowC vbgm" [expr {$yC + 1.1}]
dict set fixed "rowC gm_ptat" [expr {$yC + 2.3}]
proc cstripe {x j} {
    global pitch
    return [expr {$x + 0.46 + $pitch * $j}]
}
set mp7a [expr {$XC + $pitch}]
set mpt [expr {$XC + 22.72}]
set mp7b [expr {$XC + 26.40}]
pmos_at rowC_dummy_left $XC $yC 0 {*}$mp7 nf 1
pmos_at rowC_mp7a $mp7a $yC 1 {*}$mp7 nf 8
place_corner sg13_lv_pmos rowC_mpt $mpt [expr {$yC + 0.44}] w 3 l 2 viagate 0 viasrc 100 viadrn 100 nf 1 topc 1 botc 0 conn_gates 1
pmos_at rowC_mp7b $mp7b $yC 1 {*}$mp7 nf 8
pmos_at rowC_dummy_right [expr {$mp7b + 8 * $pitch}] $yC 0 {*}$mp7 nf 1
set vdd_stripes [list [cstripe $XC 0]]
for {set j 0} {$j <= 8} {incr j} {
    foreach base [list $mp7a $mp7b] {
        set x [cstripe $base $j]
        if {$j % 2} {
            rise rowC vbgm $x [dict get $fixed "rowC vbgm"]
        } else {
            lappend vdd_stripes $x
        }
    }
}
lappend vdd_stripes [cstripe $mpt 0] [cstripe $mp7b 9]
foreach x $vdd_stripes {
    rect metal2 [expr {$x - 0.1}] [expr {$yC - 0.7}] [expr {$x + 0.1}] [expr {$yC + 0.9}]
}
# dummy gates to their outer stripe, MPT's drain to the gate bus
foreach x [list [cstripe $XC 0] [cstripe $mp7b 9]] {
    rect metal1 [expr {$x - 0.15}] [expr {$yC - 0.15}] [expr {$x + 0.15}] [expr {$yC + 0.5}]
}
set mpt_drain [cstripe $mpt 1]
rect metal1 [expr {$mpt_drain - 0.15}] [expr {$yC + 3.6}] [expr {$mpt_drain + 0.15}] [expr {$yC + 4.0}]
rise rowC gm_ptat $mpt_drain [dict get $fixed "rowC gm_ptat"]
rect metal1 [cstripe $mp7a 0] [expr {$yC + 3.89}] [cstripe $mp7b 8] [expr {$yC + 4.2}]

# one n-well under all the PMOS rows, cut back above row C
rect nwell [expr {$XA - 2.0}] [expr {$yA - 1.7}] [expr {[stripe 41] + 1.5}] [expr {$yB + 7.3}]
rect nwell [expr {$XA - 2.0}] [expr {$yA - 1.7}] [expr {$XC + 50.0}] [expr {$yC + 5.0}]

# NMOS row: the replicas and the reference mirror on one p-tap rail, gates on top. Each stripe
# is on vss (Metal1 down to the rail), rises to the channel above or drops to the channel below.
set down_nets {wsrc lo_mid ptat_src cg_mid cg_feed}
set cursor $XA
set row_left $XA
set taps {}

# nets lists the stripe nets from the left. The gate is tied by bridge (a diode), pad (a via over
# the first finger) or side (a via beyond the right end).
proc nmos {name w l nf nets gate mode {gap 1.4}} {
    global cursor yN down_nets
    set x $cursor
    set pitch_n [expr {$l + 0.38}]
    set even 0
    set odd 0
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $nets $j] ne "vss"} {
            if {$j % 2} {set odd 100} else {set even 100}
        }
    }
    place_corner sg13_lv_nmos $name $x $yN w $w l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 \
        viadrn $even viasrc $odd
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $nets $j]
        set xc [expr {$x + 0.15 + $pitch_n * $j}]
        if {$net eq "vss"} {
            rect metal1 [expr {$xc - 0.13}] [expr {$yN - 0.7}] [expr {$xc + 0.13}] [expr {$yN + 0.3}]
        } elseif {$net in $down_nets} {
            rise lower $net $xc [expr {$yN + 0.3}]
        } else {
            rise upper $net $xc [expr {$yN + $w}]
        }
        if {$mode eq "bridge" && $net eq $gate} {
            rect metal1 [expr {$xc - 0.13}] [expr {$yN + $w}] [expr {$xc + 0.13}] [expr {$yN + $w + 0.5}]
        }
    }
    set last [expr {$x + 0.15 + $pitch_n * $nf}]
    set strip [expr {$yN + $w + 0.32}]
    if {$mode eq "pad" || $mode eq "side"} {
        if {$mode eq "pad"} {
            set px [expr {$x + 0.15 + $pitch_n / 2.0}]
        } else {
            set px [expr {$last + 0.75}]
            rect metal1 [expr {$x + 0.15}] $strip $px [expr {$strip + 0.2}]
        }
        rect metal1 [expr {$px - 0.2}] $strip [expr {$px + 0.2}] [expr {$strip + 0.4}]
        cut 1 $px [expr {$strip + 0.2}]
        rise upper $gate $px [expr {$strip + 0.2}]
    }
    set cursor [expr {$last + 0.15 + $gap + ($mode eq "side" ? 0.8 : 0)}]
    return $x
}

# LNA replicas
nmos mrc1 0.585 0.13 1 {vb1 r1_mid} vdd side
nmos mr1 3.8 0.13 1 {r1_mid vss} vb1 side
nmos mr2 0.49 0.13 1 {vb2 vss} vb2 bridge
nmos mr3 0.625 0.5 1 {vbsf vss} vbsf bridge
# reference mirror: MNTR, the diode MNREF and the legs on iref
set mntr [nmos mntr 5 4 5 {wsrc ptrack wsrc ptrack wsrc ptrack} iref pad]
nmos mnref 1 4 5 {vss iref vss iref vss iref} iref bridge
nmos mnp 1 4 2 {vss pref vss} iref pad
set mncm [nmos mncm 1 4 2 {vss vcm vss} iref pad]
nmos mngs 0.95 4 1 {vss vbgm} iref pad
set mnbuf [nmos mnbuf 1 4 2 {vss vbbuf vss} iref pad 1.0]

# MR5, the IF buffer's source copy, in its own n-well beside MNBUF
set island_left [expr {$cursor + 0.6}]
set x5 [expr {$island_left + 1.6}]
set y5 [expr {$yN + 0.6}]
place_corner sg13_lv_pmos mr5 $x5 $y5 w 4 l 0.5 nf 1 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100
set mr5_source [expr {$x5 + 0.46}]
set mr5_drain [expr {$x5 + 1.34}]
rect nwell $island_left $yN [expr {$x5 + 2.4}] [expr {$y5 + 5.2}]
rect nsubdiff [expr {$island_left + 0.4}] [expr {$y5 + 0.4}] [expr {$island_left + 0.9}] [expr {$y5 + 4.0}]
rect nsubdiffcont [expr {$island_left + 0.57}] [expr {$y5 + 0.5}] [expr {$island_left + 0.73}] [expr {$y5 + 3.9}]
rect metal1 [expr {$island_left + 0.5}] [expr {$y5 + 0.4}] [expr {$island_left + 0.8}] [expr {$y5 + 4.0}]
rect metal1 [expr {$island_left + 0.5}] [expr {$y5 + 0.4}] [expr {$mr5_source + 0.15}] [expr {$y5 + 0.7}]
rect metal1 [expr {$mr5_drain - 0.15}] [expr {$y5 + 4.1}] [expr {$mr5_drain + 0.15}] [expr {$y5 + 4.7}]
rise upper vdd $mr5_source [expr {$y5 + 4.2}]
rise upper vbbuf $mr5_drain [expr {$y5 + 4.2}]
lappend taps $row_left [expr {$island_left - 0.6}]
set cursor [expr {$x5 + 2.4 + 1.0}]
set row_left $cursor

# balun and LO replicas
nmos mr4 2.4 0.13 1 {vbsink vss} vbsink bridge
set mrcg [nmos mrcg 1.2 0.13 1 {vbcg cg_mid} vbcg bridge]
set mnvt [nmos mnvt 0.5 0.13 1 {vdd cg_feed} vdd bridge]
set mrlo [nmos mrlo 4 0.13 1 {vblo lo_mid} vblo bridge 6.0]
nmos mrsw 4 0.13 1 {vbgm gm_mid} vblo side
nmos mrgm 1 0.13 1 {gm_mid vss} vbgm side 3.0

# Widlar pair: MNWA between the two halves of MNWB (10 um fingers as drawn in the schematic,
# since the weak-inversion current follows the finger width)
set widlar_left $cursor
nmos mnwb_left 10 0.5 4 {ptat_src gm_ptat ptat_src gm_ptat ptat_src} ptat_ref side 1.0
nmos mnwa 5 0.5 2 {vss ptat_ref vss} ptat_ref bridge 1.0
set mnwb_right [nmos mnwb_right 10 0.5 4 {ptat_src gm_ptat ptat_src gm_ptat ptat_src} ptat_ref side]
set widlar_right [expr {$mnwb_right + 0.15 + 0.88 * 4}]
lappend taps $row_left [expr {$cursor}]

foreach {x1 x2} $taps {
    tap p $x1 $x2 [expr {$yN - 0.7}]
}
rect metal1 [expr {$XA - 1.0}] [expr {$yN - 0.95}] $cursor [expr {$yN - 0.45}]
set vss_tie [expr {$XA + 0.4}]
cut 1 $vss_tie [expr {$yN - 0.7}]
rise lower vss $vss_tie [expr {$yN - 0.7}]

# rppd bars on their side below the channel, each end rising to its net
proc bar {name x y l left right} {
    place_corner rppd $name $x $y w 0.5 l $l bar 0 guard 0
    select cell $name
    rotate 90
    select clear
    rise lower $left [expr {$x + 0.19}] [expr {$y + 0.25}]
    rise lower $right [expr {$x + $l + 0.67}] [expr {$y + 0.25}]
}
set yR1 [expr {$yN - 6.5}]
set yR2 [expr {$yN - 8.0}]
set yR3 [expr {$yN - 9.5}]
bar rtr [expr {$mntr - 2.0}] $yR1 32 vss wsrc
bar rcm [expr {$mncm - 22.0}] $yR1 41 vcm vdd
bar rcg [expr {$mrcg - 8.0}] $yR1 9.5 vss cg_mid
bar rvt [expr {$mnvt + 6.5}] $yR1 6 cg_mid cg_feed
# the long bars start in gaps of the line above, so their rises pass no other bar
bar rlo [expr {$mntr + 33.0}] $yR2 75 vss lo_mid
bar rw [expr {$mnwb_right + 0.15 - 124.67}] $yR3 124 vss ptat_src

# straps from the rows to the NMOS channel
set strap_x [dict create]
proc joined {net x channels} {
    global strap_x
    dict set strap_x $net $x
    track_strap $net $x $channels
}
joined vb1 [expr {$XA + 1.5}] {rowA rowB upper}
joined vb2 [expr {$XA + 3.4}] {rowA rowB upper}
joined vbsf [expr {$XA + 4.6}] {rowA rowB upper}
joined ptrack [expr {$mntr + 6.0}] {rowA rowB upper}
joined pref [expr {$mntr + 50.0}] {rowA rowB upper}
joined vcm [expr {$mncm + 5.0}] {upper lower}
joined vbsink [expr {$mnbuf + 14.0}] {rowA rowB upper}
joined vbcg [expr {$mrcg + 0.6}] {rowA rowB upper}
joined vblo [expr {$mrlo + 0.6}] {rowA rowB upper}
joined ibcmfb [expr {$XA + 97.0}] {rowA rowB}
joined ptat_ref [expr {[stripe 41] - 0.2}] {rowB upper}
joined vbgm [expr {$XC + 4.0}] {rowC upper}
joined gm_ptat [expr {$XC + 23.9}] {rowC upper}
# vdd from the row A rail down to both channels
set vdd_x [expr {$mnvt - 1.0}]
dict set fixed "railA vdd" [expr {$yA - 0.8}]
rise railA vdd $vdd_x [expr {$yA - 0.8}]
joined vdd $vdd_x {railA upper lower}

# tracks: spans, packing, then Metal2 rises, Metal3 tracks, Metal4 straps
set span [dict create]
proc widen {channel net x} {
    global span
    set key "$channel $net"
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] low high
        dict set span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
foreach item $rises {
    lassign $item channel net x y
    widen $channel $net $x
}
foreach item $straps {
    lassign $item net x channels
    foreach channel $channels {
        widen $channel $net $x
    }
}

set track_y $fixed
foreach channel {upper lower} base [list $yU $yL] step {0.6 -0.6} {
    set nets {}
    dict for {key range} $span {
        lassign $key name net
        if {$name eq $channel} {
            lappend nets [list $net {*}$range]
        }
    }
    set used {}
    foreach item [lsort -real -index 1 $nets] {
        lassign $item net low high
        set track 0
        while {1} {
            set clear 1
            foreach taken $used {
                lassign $taken other_track other_low other_high
                if {$other_track == $track && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
            incr track
        }
        lappend used [list $track $low $high]
        dict set track_y "$channel $net" [grid [expr {$base + $step * $track}]]
    }
    puts "channel $channel: [expr {[tcl::mathfunc::max 0 {*}[lmap item $used {lindex $item 0}]] + 1}] tracks"
}

foreach item $rises {
    lassign $item channel net x y
    set ty [dict get $track_y "$channel $net"]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    cut 2 $x $ty
}
dict for {key range} $span {
    lassign $range low high
    set ty [dict get $track_y $key]
    if {$high - $low < 0.4} {
        set low [expr {$low - 0.2}]
        set high [expr {$high + 0.2}]
    }
    rect metal3 [expr {$low - 0.3}] [expr {$ty - 0.12}] [expr {$high + 0.3}] [expr {$ty + 0.12}]
}
set strap_low [dict create]
foreach item $straps {
    lassign $item net x channels
    set levels [lmap channel $channels {dict get $track_y "$channel $net"}]
    dict set strap_low $net [tcl::mathfunc::min {*}$levels]
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$levels] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
    foreach level $levels {
        cut 3 $x $level
    }
}

# one flat cell, ports labelled on metal in the order of the subcircuit
flatten bias
load bias
# strap labels sit 0.3 um above the strap's lowest via, clear of any cut
proc on_strap {net} {
    global strap_x strap_low
    return [list metal4 [dict get $strap_x $net] [expr {[dict get $strap_low $net] + 0.3}]]
}
set ports [list \
    vdd metal2 [expr {$XA - 1.3}] [expr {$yA - 0.8}] \
    vss metal1 [expr {$XA - 0.8}] [expr {$yN - 0.7}] \
    iref metal3 [expr {$mntr + 10.0}] [dict get $track_y "upper iref"] \
    vb1 {*}[on_strap vb1] \
    vb2 {*}[on_strap vb2] \
    vbsf {*}[on_strap vbsf] \
    vbcg {*}[on_strap vbcg] \
    vbsink {*}[on_strap vbsink] \
    vbgm {*}[on_strap vbgm] \
    vblo {*}[on_strap vblo] \
    vcm {*}[on_strap vcm] \
    ibcmfb {*}[on_strap ibcmfb] \
    vbbuf metal3 [expr {$mnbuf + 6.0}] [dict get $track_y "upper vbbuf"]]
set index 0
foreach {name layer x y} $ports {
    incr index
    pin $name $index $layer $x $y $x $y
}

file mkdir build/layout
gds write build/layout/bias.gds

# Magic's own rule check, for the log. Its DRC style changes the GDS output style, so it runs last.
select top cell
drc style drc(full)
drc check
drc catchup
puts "magic drc: [drc list count total]"
puts [drc listall why]
quit -noprompt
