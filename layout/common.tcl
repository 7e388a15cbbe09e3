# Drawing procedures shared by the layout scripts, in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A generated device with its own origin at (x, y)
proc place {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
}

# A generated device with the lower left corner of its bounding box at (x, y), ports left to the top cell
proc place_corner {type name x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

# Vias from metal lo up to metal hi over one rectangle
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# A via of 0.2 um, with pads that reach lower and upper from its centre.
proc via {level x y {lower 0.2} {upper 0.2}} {
    set above [expr {$level + 1}]
    rect metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    rect metal$above [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# padded vias from metal lo up to metal hi at one point
proc via_column {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        via $level $x $y
    }
}

# Resistors lie on their side. Rotation keeps the lower left corner of the instance.
proc place_flat {name cell x y args} {
    place_corner $cell $name $x $y {*}$args
    select cell $name
    rotate 90
    select clear
}

# Substrate or n-well tap strip on Metal1, centred on y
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

# Metal3 buses, keyed by net and level, each with the span it must cover
set buses [dict create]

proc bus {net y x1 x2} {
    global buses
    dict set buses "$net $y" [list $x1 $x2]
}

# Join every bus of a net with a vertical strap at x, widening each bus to reach it. The strap
# runs on to reach, where given.
proc strap {net layer x {reach {}}} {
    global buses
    set levels $reach
    dict for {key span} $buses {
        lassign $key name y
        if {$name ne $net} {
            continue
        }
        lassign $span x1 x2
        dict set buses $key [list [expr {min($x1, $x - 0.3)}] [expr {max($x2, $x + 0.3)}]]
        via_column $x $y 3 $layer
        lappend levels $y
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal$layer [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
}

# Paint every Metal3 bus once its span is final
proc paint_buses {} {
    global buses
    dict for {key span} $buses {
        lassign $key net y
        lassign $span x1 x2
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
