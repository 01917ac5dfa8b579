# Tap bars, rings and strips

namespace eval lay {
    # Horizontal tap bars, each as net, y, x0 and x1.
    variable taps {}
}

# Coordinates give the centre line
proc lay::tapbar {kind x0 y0 x1 y1} {
    variable tapw
    if {$kind eq "n"} { set dl hvnsd; set cl hvnsc } else { set dl hvpsd; set cl hvpsc }
    set h [expr {$tapw / 2.0}]
    if {$y0 == $y1} {
        rect $dl [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $cl [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
        rect metal1 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    } else {
        rect $dl [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $cl [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x0 + 0.08}] [expr {$y1 + 0.08}]
        rect metal1 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
    }
}

# Record only top and bottom
proc lay::ring {kind net x0 y0 x1 y1} {
    variable taps
    tapbar $kind $x0 $y0 $x1 $y0
    tapbar $kind $x0 $y1 $x1 $y1
    tapbar $kind $x0 $y0 $x0 $y1
    tapbar $kind $x1 $y0 $x1 $y1
    lappend taps [list $net $y0 $x0 $x1] [list $net $y1 $x0 $x1]
}

proc lay::strip {kind net x0 x1 y} {
    variable taps
    tapbar $kind $x0 $y $x1 $y
    lappend taps [list $net $y $x0 $x1]
}

# Stack vias at column crossings
proc lay::tap_stacks {colx colspan} {
    variable taps
    foreach t $taps {
        lassign $t n y a b
        if {![dict exists $colx $n]} continue
        foreach x [dict get $colx $n] {
            if {$x < $a + 0.3 || $x > $b - 0.3} continue
            crect metal1 $x $y 0.4 0.4
            crect via1 $x $y 0.2 0.2
            crect metal2 $x $y 0.3 0.5
            crect via2 $x $y 0.2 0.2
            crect metal3 $x $y 0.3 0.5
            crect via3 $x $y 0.2 0.2
            crect metal4 $x $y 0.3 0.5
            crect via4 $x $y 0.2 0.2
            dict lappend colspan $n $y
        }
    }
    return $colspan
}
