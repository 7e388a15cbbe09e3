# Balun layout: kit devices from the generators, wiring drawn by hand (units um)

source layout/common.tcl

load balun

# Row origin: X0 is the left tap edge, Y0 the bottom of the diffusion
set X0 35.42
set Y0 81.0
set pitch 0.51
# cell centre above the diffusion bottom, gate contacts up or down
set up [expr {$Y0 + 2.595}]
set down [expr {$Y0 + 2.405}]
set nmos {w 5 l 0.13 viagate 0 viasrc 0 viadrn 0 diffcov 40}

# M3 (common gate) with a dummy on each side
place sg13_lv_nmos dummy_m3_left [expr {$X0 + 1.505}] $up {*}$nmos nf 1 topc 1 botc 0
place sg13_lv_nmos m3 [expr {$X0 + 5.54}] $up {*}$nmos nf 12 topc 1 botc 0
place sg13_lv_nmos dummy_m3_right [expr {$X0 + 9.575}] $up {*}$nmos nf 1 topc 1 botc 0

# M4 (A) and M5 (B) interdigitated in two-finger units sharing their sources
set pattern {B A B A B B A B A B}
set strip0 [expr {$X0 + 11.73}]
place sg13_lv_nmos dummy_m45_left [expr {$strip0 + 0.5 * $pitch}] $up {*}$nmos nf 1 topc 1 botc 0
set unit 0
foreach kind $pattern {
    set x [expr {$strip0 + (2 + 2 * $unit) * $pitch}]
    if {$kind eq "A"} {
        place sg13_lv_nmos m4_$unit $x $up {*}$nmos nf 2 topc 1 botc 0
    } else {
        place sg13_lv_nmos m5_$unit $x $down {*}$nmos nf 2 topc 0 botc 1
    }
    incr unit
}
place sg13_lv_nmos dummy_m45_right [expr {$strip0 + 21.5 * $pitch}] $up {*}$nmos nf 1 topc 1 botc 0

# Substrate taps at both ends and between the two groups
foreach x {0 10.48 23.6} {
    rect ptap [expr {$X0 + $x}] $Y0 [expr {$X0 + $x + 0.6}] [expr {$Y0 + 5.0}]
    rect ptapc [expr {$X0 + $x + 0.1}] [expr {$Y0 + 0.1}] [expr {$X0 + $x + 0.5}] [expr {$Y0 + 4.9}]
}
foreach {x1 x2} {0.5 1.25 9.83 10.58 10.98 11.73 22.95 23.7} {
    rect metal1 [expr {$X0 + $x1}] [expr {$Y0 + 2.0}] [expr {$X0 + $x2}] [expr {$Y0 + 3.0}]
}

# Dummy gates tied to their own source and drain
foreach x {1.25 9.32 11.73 22.44} {
    rect metal1 [expr {$X0 + $x - 0.15}] [expr {$Y0 + 3.2}] [expr {$X0 + $x + $pitch + 0.15}] [expr {$Y0 + 5.3}]
}

# Strip nets: each metal1 strip reaches its metal3 bar through a short via stack.
# The strips cover 40% of the finger and carry no metal2 of their own, because full
# strips coupled outp to src and outn to vss enough to skew the outputs by 5 deg.
set bars {src {1.53 2.03} vss {2.27 2.73} out {2.97 3.47}}
# The metal2 pad of a strip is 0.5 um tall whatever its bar, for M2.d's 0.144 um2.
proc tap_strip {x net} {
    global Y0 bars
    lassign [dict get $bars $net] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    rect metal2 [expr {$x - 0.15}] [expr {$Y0 + $mid - 0.25}] [expr {$x + 0.15}] [expr {$Y0 + $mid + 0.25}]
    stack 1 3 [expr {$x - 0.1}] [expr {$Y0 + $lo}] [expr {$x + 0.1}] [expr {$Y0 + $hi}]
}
foreach x {1.25 1.76 9.32 9.83} {
    tap_strip [expr {$X0 + $x}] vss
}
for {set j 0} {$j <= 12} {incr j} {
    tap_strip [expr {$X0 + 2.48 + $j * $pitch}] [expr {$j % 2 ? "out" : "src"}]
}
for {set k 0} {$k <= 22} {incr k} {
    set x [expr {$strip0 + $k * $pitch}]
    if {$k % 2 || $k == 0 || $k == 22} {
        tap_strip $x vss
    } elseif {[lindex $pattern [expr {($k - 2) / 2}]] eq "A"} {
        tap_strip $x out
    } else {
        tap_strip $x src
    }
}

# Metal3 bars across the row, vss between src and the outputs as a shield. The vss bar
# is 0.46 um so that it stands 0.24 um from src and from the outputs, the space that
# the kit's rule Mn.e sets beside a line wider than 0.39 um over a run of more than 1 um.
rect metal3 [expr {$X0 + 2.33}] [expr {$Y0 + 0.9}] [expr {$X0 + 22.08}] [expr {$Y0 + 2.03}]
rect metal3 3.5 [expr {$Y0 + 2.27}] [expr {$X0 + 23.1}] [expr {$Y0 + 2.73}]
rect metal3 [expr {$X0 + 2.84}] [expr {$Y0 + 2.97}] [expr {$X0 + 8.24}] [expr {$Y0 + 3.47}]
rect metal3 [expr {$X0 + 13.62}] [expr {$Y0 + 2.97}] [expr {$X0 + 21.06}] [expr {$Y0 + 3.47}]

# Gate bars: vbcg and g4 on top, vbsink below
rect metal1 [expr {$X0 + 2.605}] [expr {$Y0 + 5.14}] [expr {$X0 + 8.475}] [expr {$Y0 + 5.7}]
rect metal1 [expr {$X0 + 13.385}] [expr {$Y0 + 5.14}] [expr {$X0 + 21.295}] [expr {$Y0 + 5.7}]
rect metal1 [expr {$X0 + 12.365}] [expr {$Y0 - 0.7}] [expr {$X0 + 22.315}] [expr {$Y0 - 0.14}]

# vbcg out to the left channel
rect via1 [expr {$X0 + 2.7}] [expr {$Y0 + 5.3}] [expr {$X0 + 3.7}] [expr {$Y0 + 5.7}]
rect metal2 1.0 [expr {$Y0 + 5.3}] [expr {$X0 + 3.7}] [expr {$Y0 + 5.7}]

# g4 up to metal4, then down past the end of the outn bar to the top plate of C8
rect via1 [expr {$X0 + 20.2}] [expr {$Y0 + 5.3}] [expr {$X0 + 21.2}] [expr {$Y0 + 5.7}]
rect metal2 [expr {$X0 + 20.2}] [expr {$Y0 + 5.3}] [expr {$X0 + 22.6}] [expr {$Y0 + 6.9}]
stack 2 4 [expr {$X0 + 21.6}] [expr {$Y0 + 5.9}] [expr {$X0 + 22.6}] [expr {$Y0 + 6.9}]
rect metal4 [expr {$X0 + 21.6}] 78.2 [expr {$X0 + 22.6}] [expr {$Y0 + 6.9}]
rect metal4 [expr {$X0 + 21.1}] 78.2 [expr {$X0 + 23.1}] 80.4
rect metal5 [expr {$X0 + 21.1}] 78.2 [expr {$X0 + 23.1}] 80.4
rect metal6 [expr {$X0 + 21.1}] 76.4 [expr {$X0 + 23.1}] 80.4
stack 4 6 [expr {$X0 + 21.5}] 78.6 [expr {$X0 + 22.7}] 79.8

# vbsink out to the right channel
rect via1 [expr {$X0 + 21.0}] [expr {$Y0 - 0.7}] [expr {$X0 + 22.0}] [expr {$Y0 - 0.3}]
rect metal2 [expr {$X0 + 21.0}] [expr {$Y0 - 0.7}] 82.0 [expr {$Y0 - 0.3}]

# src down to the bottom plates of C1 and C8
stack 3 4 [expr {$X0 + 10.0}] [expr {$Y0 + 0.9}] [expr {$X0 + 11.6}] [expr {$Y0 + 2.03}]
rect metal4 [expr {$X0 + 10.0}] 79.0 [expr {$X0 + 11.6}] [expr {$Y0 + 2.03}]
stack 4 5 [expr {$X0 + 10.0}] 79.0 [expr {$X0 + 11.6}] 80.6
rect metal5 45.2 50.2 47.2 80.6

# Capacitors: C1 and C8 share src on their bottom plates, C3 and C4 share vss.
# The generator stops at 30 um a side unless wmax and lmax are raised, while the
# kit's deck allows a MIM of up to 5625 um2.
set cap {wmax 40 lmax 40}
place cap_cmim c1 26.6 58.8 w 36 l 36 {*}$cap
place cap_cmim c8 60.8 63.8 w 26 l 26 {*}$cap
place cap_cmim c3 26.6 18.6 w 36 l 36 {*}$cap
place cap_cmim c4 57.8 26.6 w 20 l 20 {*}$cap
rect metal5 45.2 16.0 47.2 37.2

# Load resistors above their transistors, R4 between M3 and R1, R3 in the right channel
set res {bar 0 guard 0}
place rppd r1 [expr {$X0 + 5.54}] [expr {$Y0 + 12.0}] w 6.645 l 1.6 {*}$res
place rppd r2 [expr {$X0 + 17.34}] [expr {$Y0 + 12.0}] w 5.18 l 1.6 {*}$res
place rppd r4 [expr {$X0 + 5.54}] [expr {$Y0 + 8.6}] w 7 l 1 {*}$res
place rppd r3 79.5 67.24 w 0.5 l 30 {*}$res

# Straps up to the loads: cg_drain to R4, R4 to R1 (outp), outn to R2
set strap {
    {5.54 2.97 89.045 88.675}
    {5.54 90.155 92.145 91.775}
    {17.34 2.97 92.145 91.775}
}
foreach item $strap {
    lassign $item dx lo hi via
    set x [expr {$X0 + $dx}]
    if {$lo < 10} {
        set lo [expr {$Y0 + $lo}]
    } else {
        rect via2 [expr {$x - 0.5}] $lo [expr {$x + 0.5}] [expr {$lo + 0.37}]
    }
    rect metal3 [expr {$x - 0.5}] $lo [expr {$x + 0.5}] $hi
    rect via2 [expr {$x - 0.5}] $via [expr {$x + 0.5}] $hi
}
foreach x [list [expr {$X0 + 5.54}] [expr {$X0 + 17.34}]] {
    rect via2 [expr {$x - 0.5}] 93.855 [expr {$x + 0.5}] 94.225
    rect metal3 [expr {$x - 0.5}] 93.855 [expr {$x + 0.5}] 94.5
}

# vdd rail
rect metal3 30.0 94.5 60.0 96.0

# Left channel: vbcg down to C3, vss down to the bottom plates of C3 and C4
rect metal2 1.0 17.4 2.0 [expr {$Y0 + 5.7}]
rect metal5 0.4 17.0 2.8 19.0
rect metal6 0.4 17.0 9.5 19.0
stack 2 6 0.8 17.4 2.4 18.6
rect metal3 3.5 30.2 5.5 [expr {$Y0 + 2.73}]
rect metal5 3.3 30.0 8.2 32.0
stack 3 5 3.7 30.2 5.3 31.8

# in on a tab of the top plate of C1
rect metal6 0.4 58.0 9.5 60.0

# Right channel: g4 from C8 to R3, vbsink from R3 down to C4
rect metal6 73.0 51.0 78.0 53.0
rect metal5 75.0 51.0 78.0 53.0
stack 2 6 75.8 51.4 77.4 52.6
rect metal2 75.8 51.815 79.68 52.185
rect metal2 79.32 82.295 82.0 82.665
rect metal2 81.0 26.0 82.0 82.665
rect metal6 67.0 25.6 83.0 27.6
rect metal5 80.6 25.6 83.0 27.6
stack 2 6 81.0 26.0 82.6 27.2

# Ports
pin vdd 1 metal3 35.0 94.5 37.0 96.0
pin vss 2 metal3 3.5 60.0 5.5 62.0
pin in 3 metal6 0.4 58.0 2.4 60.0
pin outp 4 metal3 [expr {$X0 + 5.04}] 90.6 [expr {$X0 + 6.04}] 91.6
pin outn 5 metal3 [expr {$X0 + 16.84}] 87.0 [expr {$X0 + 17.84}] 88.0
pin vbcg 6 metal2 1.0 50.0 2.0 52.0
pin vbsink 7 metal2 81.0 40.0 82.0 42.0

file mkdir build/layout
gds write build/layout/balun.gds
quit -noprompt
