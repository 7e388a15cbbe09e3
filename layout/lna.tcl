# LNA core: kit devices from the generators, wiring drawn by hand (units um)

drc off
snap internal
load lna_draw -silent

source layout/common.tcl

# Vias of one level on a grid inside a rectangle that both metals already cover
proc vias {level x1 y1 x2 y2 {pitch 0.5}} {
    set columns [expr {max(1, int(($x2 - $x1 - 0.3) / $pitch) + 1)}]
    set rows [expr {max(1, int(($y2 - $y1 - 0.3) / $pitch) + 1)}]
    set x0 [expr {($x1 + $x2) / 2.0 - ($columns - 1) * $pitch / 2.0}]
    set y0 [expr {($y1 + $y2) / 2.0 - ($rows - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# One rectangle on every metal from lo to hi, with the vias between them
proc tower {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        vias $level $x1 $y1 $x2 $y2
    }
}

# Input stage row: ML1 and MC1 share one diffusion, centred at (Xc, Yc)
set Xc 32.0
set Yc 65.2
set pitch 0.51
proc stripe {k} {
    global Xc pitch
    return [expr {$Xc - 26.52 + $k * $pitch}]
}

# Contacts cover the middle fifth of each finger, with one via at their lower end on the
# drains (c1) and one at their upper end on the sources, so that c1 and src face each other
# only along the contacts. Full-length stripes took 67 fF between them.
set row {w 5 l 0.13 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 20}
place sg13_lv_nmos ml1 $Xc $Yc nf 104 topc 1 botc 1 {*}$row
place sg13_lv_nmos mc1 [expr {$Xc + 30.6}] [expr {$Yc + 0.095}] nf 16 topc 1 botc 0 {*}$row

# Short Metal2 feet: c1 down to its bar, src and d1 up to their plates. MC1 carries two
# fingers' current on each stripe, so its stripes get a second via on a longer foot.
for {set k 0} {$k <= 120} {incr k} {
    set x [stripe $k]
    set side [expr {$k % 2 ? 1 : -1}]
    set x1 [expr {$x - 0.1}]
    set x2 [expr {$x + 0.1}]
    if {$k > 104} {
        rect metal1 [expr {$x - 0.13}] [expr {$Yc + $side * 0.45}] [expr {$x + 0.13}] [expr {$Yc + $side * 0.95}]
        rect metal2 $x1 [expr {$Yc + $side * 0.11}] $x2 [expr {$Yc + $side * 1.9}]
        foreach y {0.26 0.75} {
            rect via1 $x1 [expr {$Yc + $side * $y - 0.1}] $x2 [expr {$Yc + $side * $y + 0.1}]
        }
        foreach y {1.25 1.75} {
            rect via2 $x1 [expr {$Yc + $side * $y - 0.1}] $x2 [expr {$Yc + $side * $y + 0.1}]
        }
    } elseif {$side < 0} {
        rect metal2 $x1 [expr {$Yc - 1.2}] $x2 [expr {$Yc - 0.11}]
        rect via1 $x1 [expr {$Yc - 0.36}] $x2 [expr {$Yc - 0.16}]
        rect via2 $x1 [expr {$Yc - 1.15}] $x2 [expr {$Yc - 0.95}]
    } else {
        rect metal2 $x1 [expr {$Yc + 0.11}] $x2 [expr {$Yc + 0.85}]
        rect via1 $x1 [expr {$Yc + 0.16}] $x2 [expr {$Yc + 0.36}]
        rect via2 $x1 [expr {$Yc + 0.6}] $x2 [expr {$Yc + 0.8}]
    }
}

# c1 bar, wider towards MC1 since it gathers the whole of ML1's current there
set c1_left [expr {[stripe 0] - 0.2}]
set c1_right [expr {[stripe 120] + 0.2}]
rect metal3 $c1_left [expr {$Yc - 1.5}] [expr {$Xc - 8.8}] [expr {$Yc - 0.9}]
rect metal3 [expr {$Xc - 8.8}] [expr {$Yc - 2.0}] [expr {$Xc + 9.0}] [expr {$Yc - 0.9}]
rect metal3 [expr {$Xc + 9.0}] [expr {$Yc - 2.6}] $c1_right [expr {$Yc - 0.9}]

# src plates on Metal3 to Metal5 over the upper half of the row
set src_left [expr {[stripe 1] - 0.3}]
set src_right [expr {[stripe 103] + 0.3}]
rect metal3 $src_left [expr {$Yc + 0.55}] $src_right [expr {$Yc + 2.5}]
rect metal4 $src_left [expr {$Yc + 0.55}] $src_right [expr {$Yc + 5.0}]
rect metal5 $src_left [expr {$Yc + 0.55}] $src_right [expr {$Yc + 5.0}]
vias 3 $src_left [expr {$Yc + 0.55}] $src_right [expr {$Yc + 2.5}]
vias 4 $src_left [expr {$Yc + 0.55}] $src_right [expr {$Yc + 5.0}]

# g1: gate straps on both sides of ML1, joined at its left end and fed from C2 below
set gate_left [expr {$Xc - 27.8}]
set gate_cut [expr {[stripe 104] - 0.1}]
rect metal1 $gate_left [expr {$Yc - 3.7}] [stripe 104] [expr {$Yc - 2.64}]
rect metal2 $gate_left [expr {$Yc - 3.7}] [expr {$Xc + 26.4}] [expr {$Yc - 2.9}]
vias 1 $gate_left [expr {$Yc - 3.7}] [expr {$Xc + 26.4}] [expr {$Yc - 2.9}]
rect metal1 $gate_left [expr {$Yc + 2.64}] $gate_cut [expr {$Yc + 3.5}]
rect metal2 $gate_left [expr {$Yc + 2.9}] [expr {$Xc + 26.0}] [expr {$Yc + 3.5}]
vias 1 $gate_left [expr {$Yc + 2.9}] [expr {$Xc + 26.0}] [expr {$Yc + 3.5}]
rect metal1 $gate_left [expr {$Yc - 3.7}] [expr {$Xc - 27.0}] [expr {$Yc + 3.5}]
rect metal2 $gate_left [expr {$Yc - 3.7}] [expr {$Xc - 27.0}] [expr {$Yc + 3.5}]
for {set i 0} {$i < 27} {incr i} {
    set x [expr {$gate_left + 0.4 + 2.0 * $i}]
    tower 2 5 [expr {$x - 0.4}] [expr {$Yc - 3.7}] [expr {$x + 0.4}] [expr {$Yc - 2.9}]
}
rect metal5 $gate_left 60.8 [expr {$Xc + 26.4}] [expr {$Yc - 2.9}]

# C2 under the row, bottom plate on g1, top plate (in) on TopMetal1. The generator stops at
# 30 um a side unless wmax and lmax are raised; the deck allows a MIM of up to 5625 um2.
place cap_cmim c2 32.0 31.6 w 58 l 58 wmax 60 lmax 60

# R1 along the left edge, vb1 at its foot and g1 into the gate strap's corner
place rppd r1 1.2 40.0 w 0.5 l 38.5 bar 0 guard 0
rect metal2 1.0 59.3 1.4 [expr {$Yc - 2.9}]
rect metal2 1.0 [expr {$Yc - 3.7}] $gate_left [expr {$Yc - 2.9}]
rect metal2 1.0 19.4 1.4 20.7

# MC1: gates on vdd, drains (d1) gathered on a Metal3 bar over it
rect metal1 [expr {$gate_cut + 0.2}] [expr {$Yc + 2.64}] [stripe 120] [expr {$Yc + 3.5}]
rect metal2 [expr {[stripe 105] - 0.1}] [expr {$Yc + 2.9}] [expr {[stripe 119] + 0.1}] [expr {$Yc + 6.3}]
vias 1 [expr {[stripe 105] - 0.1}] [expr {$Yc + 2.9}] [expr {[stripe 119] + 0.1}] [expr {$Yc + 3.5}]
set d1_x 69.2
rect metal3 [expr {[stripe 105] - 0.2}] [expr {$Yc + 0.55}] $d1_x [expr {$Yc + 2.5}]

# Substrate tap along the top of the row, on to the vss rail
set vss_x1 84.0
set vss_x2 86.5
tap p 2.5 $vss_x2 [expr {$Yc + 4.3}]

# vdd from the MC1 gates over the tap to the rail
set vdd_x1 80.5
set vdd_x2 82.0
set vdd_y [expr {$Yc + 5.5}]
rect metal3 [expr {[stripe 105] - 0.1}] $vdd_y $vdd_x2 [expr {$vdd_y + 1.5}]
vias 2 [expr {[stripe 105] - 0.1}] $vdd_y [expr {[stripe 119] + 0.1}] [expr {$Yc + 6.3}]

# Second stage, in the column right of C2. d1 comes down it on a narrow Metal3 line to R2 and
# the ML3 gate, since no current flows there.
rect metal3 68.6 51.2 $d1_x [expr {$Yc + 2.5}]

# R2 from d1 to vdd
place rppd r2 74.0 57.0 w 2 l 5.79 bar 0 guard 0
rect metal2 68.7 59.95 74.93 60.32
via 2 68.9 60.135 0.185 0.3
rect metal3 73.5 50.0 74.5 54.05
rect metal2 73.07 53.68 74.93 54.05
vias 2 73.5 53.68 74.5 54.05

# Second-stage devices: contacts on the middle half of each finger, two vias at one end of
# each contact and a short Metal2 foot to a Metal3 bar above or below the middle, as in the
# input row. The stripes that rise are the even ones when up is 1.
proc feet {x0 step count middle up} {
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $step}]
        set side [expr {($k % 2 == 0) == $up ? 1 : -1}]
        rect metal2 [expr {$x - 0.1}] [expr {$middle + $side * 0.2}] [expr {$x + 0.1}] [expr {$middle + $side * 1.95}]
        foreach y {0.35 0.76} {
            rect via1 [expr {$x - 0.1}] [expr {$middle + $side * $y - 0.1}] [expr {$x + 0.1}] [expr {$middle + $side * $y + 0.1}]
        }
        foreach y {1.35 1.8} {
            rect via2 [expr {$x - 0.1}] [expr {$middle + $side * $y - 0.1}] [expr {$x + 0.1}] [expr {$middle + $side * $y + 0.1}]
        }
    }
}
set stage {conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov 50 topc 1 botc 0}

# ML3: drains on vdd, sources on s3
set ml3_x 75.0
set ml3_y 49.0
set ml3_mid [expr {$ml3_y - 0.095}]
place sg13_lv_nmos ml3 $ml3_x $ml3_y w 4 l 0.13 nf 9 {*}$stage
feet [expr {$ml3_x - 2.295}] $pitch 9 $ml3_mid 1
rect metal1 [expr {$ml3_x - 2.3}] [expr {$ml3_y + 2.045}] [expr {$ml3_x + 2.3}] [expr {$ml3_y + 2.6}]
rect metal2 68.6 [expr {$ml3_y + 2.2}] [expr {$ml3_x - 1.0}] [expr {$ml3_y + 2.6}]
vias 1 [expr {$ml3_x - 2.3}] [expr {$ml3_y + 2.2}] [expr {$ml3_x - 1.0}] [expr {$ml3_y + 2.6}]
vias 2 68.6 [expr {$ml3_y + 2.2}] $d1_x [expr {$ml3_y + 2.6}]
rect metal3 [expr {$ml3_x - 2.5}] [expr {$ml3_mid + 0.9}] $vdd_x2 [expr {$ml3_mid + 2.2}]
rect metal3 72.5 [expr {$ml3_mid - 2.2}] [expr {$ml3_x + 2.5}] [expr {$ml3_mid - 0.9}]
rect metal3 $vdd_x1 [expr {$ml3_mid + 0.9}] $vdd_x2 [expr {$vdd_y + 1.5}]
tap p 72.3 $vss_x2 [expr {$ml3_y - 2.8}]

# MS3: drains on s3, sources on vss, gate bias vbsf out to the right edge
set ms3_x 76.5
set ms3_y 40.0
set ms3_mid [expr {$ms3_y - 0.095}]
place sg13_lv_nmos ms3 $ms3_x $ms3_y w 5 l 0.5 nf 8 {*}$stage
feet [expr {$ms3_x - 3.52}] 0.88 8 $ms3_mid 0
rect metal1 [expr {$ms3_x - 3.5}] [expr {$ms3_y + 2.545}] [expr {$ms3_x + 3.5}] [expr {$ms3_y + 3.1}]
rect metal2 [expr {$ms3_x + 2.0}] [expr {$ms3_y + 2.7}] 87.5 [expr {$ms3_y + 3.1}]
vias 1 [expr {$ms3_x + 2.0}] [expr {$ms3_y + 2.7}] [expr {$ms3_x + 3.5}] [expr {$ms3_y + 3.1}]
rect metal3 72.5 [expr {$ms3_mid + 0.9}] [expr {$ms3_x + 3.7}] [expr {$ms3_mid + 2.2}]
rect metal3 [expr {$ms3_x - 3.7}] [expr {$ms3_mid - 2.2}] $vss_x2 [expr {$ms3_mid - 0.9}]
tap p 72.6 $vss_x2 [expr {$ms3_y - 3.3}]

# s3 on Metal4 from ML3 past MS3 down to the top plate of C4
rect metal4 72.9 34.8 73.9 [expr {$ml3_mid - 0.9}]
vias 3 72.9 [expr {$ml3_mid - 2.2}] 73.9 [expr {$ml3_mid - 0.9}]
vias 3 72.9 [expr {$ms3_mid + 0.9}] 73.9 [expr {$ms3_mid + 2.2}]

# C4: top plate on s3, bottom plate on g2
set c4_x 76.5
set c4_y 28.0
place cap_cmim c4 $c4_x $c4_y w 10 l 10
rect metal5 72.9 34.8 73.9 36.2
vias 4 72.9 34.8 73.9 36.2
rect metal6 72.3 [expr {$c4_y + 4.0}] 74.5 36.6
rect via5 73.0 35.1 73.8 35.9

# ML2: gate g2 from C4 above, drains on d2, sources on vss
set ml2_x 76.5
set ml2_y 14.0
set ml2_mid [expr {$ml2_y - 0.095}]
place sg13_lv_nmos ml2 $ml2_x $ml2_y w 4 l 0.13 nf 9 {*}$stage
feet [expr {$ml2_x - 2.295}] $pitch 9 $ml2_mid 1
rect metal1 [expr {$ml2_x - 2.3}] [expr {$ml2_y + 2.045}] [expr {$ml2_x + 2.3}] [expr {$ml2_y + 3.4}]
tower 1 5 75.5 [expr {$ml2_y + 2.6}] 77.5 [expr {$ml2_y + 3.4}]
rect metal5 75.5 [expr {$ml2_y + 2.6}] 77.5 [expr {$c4_y - 5.0}]
set d2_x 70.0
rect metal3 $d2_x [expr {$ml2_mid - 2.2}] [expr {$ml2_x + 2.5}] [expr {$ml2_mid - 0.9}]
rect metal3 [expr {$ml2_x - 2.5}] [expr {$ml2_mid + 0.9}] $vss_x2 [expr {$ml2_mid + 2.2}]
tap p 73.8 $vss_x2 [expr {$ml2_y - 2.8}]

# R3 from vb2 to g2, beside C4
place rppd r3 68.75 28.0 w 0.5 l 19.2 bar 0 guard 0
rect metal2 68.57 18.0 76.0 18.4
rect metal2 75.5 [expr {$ml2_y + 3.0}] 76.0 18.4
rect metal2 68.57 37.6 68.93 39.0

# vss rail, with each tap strip taken up to it
rect metal3 $vss_x1 [expr {$ml2_y - 3.0}] $vss_x2 [expr {$Yc + 4.45}]
foreach y [list [expr {$Yc + 4.3}] [expr {$ml3_y - 2.8}] [expr {$ms3_y - 3.3}] [expr {$ml2_y - 2.8}]] {
    tower 1 3 $vss_x1 [expr {$y - 0.15}] $vss_x2 [expr {$y + 0.15}]
}

# One flat cell. The generator runs the top gate bars of ML1 and MC1 to the centre of their
# shared stripe, which would short g1 to vdd, so 0.2 um of Metal1 is cut out there.
flatten lna
load lna
box values [grid [expr {$gate_cut}]]um [grid [expr {$Yc + 2.55}]]um [grid [expr {$gate_cut + 0.2}]]um [grid [expr {$Yc + 2.9}]]um
erase metal1
select clear

# ports on metal in the order of the schematic

pin vdd 1 metal3 $vdd_x1 55.0 $vdd_x2 57.0
pin vss 2 metal3 $vss_x1 30.0 $vss_x2 32.0
pin in 3 metal6 4.0 30.0 6.0 32.0
pin src 4 metal5 30.0 [expr {$Yc + 3.0}] 32.0 [expr {$Yc + 5.0}]
pin d1 5 metal3 67.0 [expr {$Yc + 0.6}] 69.0 [expr {$Yc + 2.5}]
pin d2 6 metal3 $d2_x [expr {$ml2_mid - 2.2}] [expr {$d2_x + 1.0}] [expr {$ml2_mid - 0.9}]
pin vb1 7 metal2 1.0 19.4 1.4 20.2
pin vb2 8 metal2 68.57 38.4 68.93 39.0
pin vbsf 9 metal2 86.5 [expr {$ms3_y + 2.7}] 87.5 [expr {$ms3_y + 3.1}]

file mkdir build/layout
gds write build/layout/lna.gds
quit -noprompt
