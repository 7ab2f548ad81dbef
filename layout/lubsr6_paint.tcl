# lubsr6 layout drawing helpers

# paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# set the box quietly, corners in um
proc set_box {x1 y1 x2 y2} {
    units microns
    box values $x1 $y1 $x2 $y2
}

# paint a square contact or via of the given size centred on (x, y)
proc cut {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# label a port on a rectangle of the given layer
proc pin {name layer x1 y1 x2 y2 index {use signal}} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

