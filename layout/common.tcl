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
