# Input shield stubs

# Each line runs from just above the gate bar to the first shield track above
# the input track. Lines and pads are given as x, y0 and y1.
proc lay::shield_stub {u gxc gy shields ty} {
    variable tw
    set c [dict get $u cell]
    set oy [dict get $u gy]
    set top ""
    foreach y $shields { if {$y > $gy} { set top $y; break } }
    if {$top eq ""} { error "no shield track above the input track of [dict get $u dev]" }
    set y0 [expr {[lindex [dict get $c gbar] 3] + $oy + 0.25}]
    set y1 [expr {$top + 0.12}]
    set pads [stub_pads $u $ty]
    set lines {}
    foreach side {-1 1} {
        set x [expr {$gxc + $side * ($tw + 0.25)}]
        set clash 0
        foreach pad $pads {
            lassign $pad px py0 py1
            if {abs($px - $x) - $tw < 0.21 && $py0 - $y1 < 0.21 && $y0 - $py1 < 0.21} { set clash 1 }
        }
        if {$clash} {
            note "gate stub of [dict get $u dev]: no room for a shield line on one side"
            continue
        }
        rect metal2 [expr {$x - $tw/2}] $y0 [expr {$x + $tw/2}] $y1
        foreach y $shields {
            if {$y - 0.15 >= $y0 && $y <= $top} { crect via2 $x $y 0.2 0.2 }
        }
        lappend lines [list $x $y0 $y1]
    }
    return $lines
}

# List the pads wire_strips draws
proc lay::stub_pads {u ty} {
    set c [dict get $u cell]
    set ox [dict get $u gx]; set oy [dict get $u gy]
    set pads {}
    set k 0
    foreach strip [dict get $c sd] {
        lassign $strip xc sy0 sy1
        set n [expr {$k % 2 == 0 ? [dict get $u d] : [dict get $u s]}]
        set y [lindex [dict get $ty $n] 0]
        set vy [expr {min(max($y, $sy0 + $oy + 0.16), $sy1 + $oy - 0.16)}]
        lappend pads [list [expr {$xc + $ox}] [expr {min($vy, $y) - 0.25}] [expr {max($vy, $y) + 0.25}]]
        incr k
    }
    return $pads
}
