# Layout drawing helpers

# Coordinates are in um. A script that draws about an axis sets origin_x,
# and wire_width is the default width of hline and vline.
set origin_x 0
set wire_width 0.14
set pins_painted 0

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    global origin_x
    box values [expr {min($x1, $x2) + $origin_x}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2) + $origin_x}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint a wire along x or y
proc hline {layer y x1 x2 {w ""}} {
    global wire_width
    if {$w eq ""} {set w $wire_width}
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vline {layer x y1 y2 {w ""}} {
    global wire_width
    if {$w eq ""} {set w $wire_width}
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a via with its landing pads
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

# Label a net, and make it a port unless port is 0
# With pins_painted set, the label's metal is painted too.
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    global origin_x pins_painted
    if {$pins_painted} {
        rect $layer $x1 $y1 $x2 $y2
    }
    box values [expr {min($x1, $x2) + $origin_x}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2) + $origin_x}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    if {$port} {port make}
}
