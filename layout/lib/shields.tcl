# Input band shields

# Returns the two shield tracks beside the track of input n
proc lay::band_shields {ty n} {
    variable shield
    variable tp
    set y [lindex [dict get $ty $n] 0]
    set ys {}
    foreach s [dict get $ty $shield] {
        if {abs(abs($s - $y) - $tp) < 0.01} { lappend ys $s }
    }
    if {[llength $ys] != 2} { error "input $n at y $y has [llength $ys] shield tracks beside it, 2 expected" }
    return $ys
}

# Draw the metal2 plane under a band, from y0 at the units to y1 beyond the far
# shield track and from the block edge to past the last stub. Each input gate
# stub, given as x and the height short of its gate bar, runs in a slot that
# stops past the input track at y, with a shield line on each side up to the
# gate bar. Each piece is tied to the shield tracks; returns the x of the vias.
proc lay::band_plane {stubs y0 y1 y edge shields} {
    variable tw
    set slot [expr {$tw / 2 + 0.25}]
    set dir [expr {$y1 > $y0 ? 1 : -1}]
    set stubs [lsort -real -index 0 $stubs]
    set last [expr {[lindex $stubs end 0] + 0.9}]
    set cuts [list $edge]
    foreach stub $stubs {
        lassign $stub x reach
        lappend cuts [expr {$x - $slot}] [expr {$x + $slot}]
        foreach side {-1 1} {
            set lx [expr {$x + $side * ($slot + $tw / 2)}]
            rect metal2 [expr {$lx - $tw/2}] $reach [expr {$lx + $tw/2}] $y0
        }
    }
    lappend cuts $last

    # Close the slots past the input track
    set solid [expr {$y + $dir * ($tw / 2 + 0.1 + 0.25)}]
    rect metal2 $edge $solid $last $y1
    set vias {}
    foreach {a b} $cuts {
        if {$b - $a < 0.5} continue
        rect metal2 $a $y0 $b $solid
        set x [snap [expr {($a + $b) / 2.0}]]
        foreach s $shields { crect via2 $x $s 0.2 0.2 }
        lappend vias $x
    }
    return $vias
}

# Draw a metal4 plane at the shield under the metal5 columns wherever a band
# passes beneath them, tied to the band's shield tracks by the shield column.
proc lay::trunk_planes {rows colx} {
    variable cw
    set xs {}
    dict for {n cx} $colx { lappend xs {*}$cx }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $cw/2 - 0.35}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $cw/2 + 0.35}]
    dict for {r row} $rows {
        foreach plane [dict get $row gplanes] {
            lassign $plane n side a b
            rect metal4 $x0 $a $x1 $b
        }
    }
}

# Close the far end of each input track with a shield bar across the band
proc lay::band_ends {spans} {
    variable inputs
    variable tp
    variable tw
    foreach key [dict keys $spans] {
        lassign [dict get $spans $key] n a b r y
        if {$n ni $inputs} continue
        rect metal3 [expr {$b + 0.6}] [expr {$y - $tp - $tw/2}] [expr {$b + 0.9}] [expr {$y + $tp + $tw/2}]
    }
}
