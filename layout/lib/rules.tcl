# Layout grid and rectangles

namespace eval lay {
    # Database grid (um)
    variable G 0.005

    # Metal3 tracks and metal2 stubs
    variable tp 0.6
    variable tw 0.3

    # Metal5 column pitch and width. At 1.2 um the columns of the X nodes
    # couple less to their neighbours than at 0.8 um, and the sizer's bandwidth
    # bound keeps the core length at 2.35 um, where 0.8 um lowered it a step.
    variable cp 1.2
    variable cw 0.3

    # Ring and strip tap width
    variable tapw 0.4

    # Note prefix from the floorplan
    variable program layout
}

proc lay::note {msg} {
    variable program
    puts stdout "$program: $msg"
}

proc lay::snap {v} {
    variable G
    return [expr {round($v / $G) * $G}]
}

# Length for Magic's box command
proc lay::um {v} { return [format %.3fum [snap $v]] }

# Take corners in any order
proc lay::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { set t $x0; set x0 $x1; set x1 $t }
    if {$y1 < $y0} { set t $y0; set y0 $y1; set y1 $t }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint a centred rectangle
proc lay::crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
