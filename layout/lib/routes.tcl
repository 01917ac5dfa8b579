# Row wiring, tracks and columns

namespace eval lay {
    # Set by the floorplan
    variable inputs {}
    variable shield {}
}

# Returns, in row coordinates, the left edge of the first input gate bar and the
# height range from the gate bars to the top shield track, or nothing for a row
# without an input.
proc lay::input_zone {row} {
    variable inputs
    variable shield
    set first 1e9; set lo 1e9
    foreach u [dict get $row units] {
        if {[dict get $u g] ni $inputs} continue
        lassign [dict get $u cell gbar] a b
        set first [expr {min($first, $a + [dict get $u ox])}]
        set lo [expr {min($lo, $b + [dict get $u oy])}]
    }
    if {$first == 1e9} { return {} }
    set hi [expr {[tcl::mathfunc::max {*}[dict get $row ty $shield]] + 0.25}]
    return [list $first $lo $hi]
}

# Wire units to metal3 tracks
proc lay::wire_row {row} {
    variable inputs
    variable shield
    set pts [dict create]
    set ty [dict get $row gty]
    set shields {}
    set flanks {}
    if {[dict exists $ty $shield]} { set shields [lsort -real [dict get $ty $shield]] }
    foreach u [dict get $row units] {
        set g [dict get $u g]
        set gy [lindex [dict get $ty $g] 0]
        set gxc [wire_gate $u $gy]
        dict lappend pts $g $gxc
        if {$g in $inputs} {
            foreach line [shield_stub $u $gxc $gy $shields $ty] {
                dict lappend pts $shield [lindex $line 0]
                lappend flanks $line
            }
            foreach k {d s} {
                if {[dict get $u $k] in $inputs} { error "unit of [dict get $u dev]: input [dict get $u $k] on a source or drain" }
            }
        }
        foreach {n x} [wire_strips $u $ty] { dict lappend pts $n $x }
    }
    if {[llength $shields]} {
        foreach x [separate_gates $row [lindex $shields 0] $flanks] { dict lappend pts $shield $x }
    }

    # List each track's landing points
    set row_tracks {}
    dict for {n ys} $ty {
        foreach y $ys {
            set xs {}
            if {[dict exists $pts $n]} { set xs [dict get $pts $n] }
            lappend row_tracks [list $n $y $xs]
        }
    }
    dict set row tracks $row_tracks
    return $row
}

# Stub gate bar to track
proc lay::wire_gate {u gy} {
    variable tw
    set c [dict get $u cell]
    set ox [dict get $u gx]; set oy [dict get $u gy]
    set l [dict get $u l]
    lassign [lindex [dict get $c gates] 0] gxc
    set gxc [expr {$gxc + $ox}]
    lassign [dict get $c gbar] a b cc d
    # The stub must clear the source/drain pads, so half the pitch must be 0.51 at least.
    if {($l + 0.38) / 2.0 < 0.51} { error "gate length $l too short for the gate stubs" }
    rect metal2 [expr {$gxc - $tw/2}] [expr {$b + $oy}] [expr {$gxc + $tw/2}] [expr {$gy + 0.25}]
    crect via2 $gxc $gy 0.2 0.2
    return $gxc
}

# Join source/drain strips to tracks
proc lay::wire_strips {u ty} {
    variable tw
    set c [dict get $u cell]
    set ox [dict get $u gx]; set oy [dict get $u gy]
    set sdl [dict get $c sd]
    set pts {}
    for {set k 0} {$k <= [dict get $u nf]} {incr k} {
        set n [expr {$k % 2 == 0 ? [dict get $u d] : [dict get $u s]}]
        lassign [lindex $sdl $k] xc sy0 sy1 sx0 sx1
        set xc [expr {$xc + $ox}]
        set sy0 [expr {$sy0 + $oy}]; set sy1 [expr {$sy1 + $oy}]
        set y [lindex [dict get $ty $n] 0]
        set vy [snap [expr {min(max($y, $sy0 + 0.16), $sy1 - 0.16)}]]
        crect metal1 $xc $vy 0.3 0.32
        crect via1 $xc $vy 0.2 0.2
        rect metal2 [expr {$xc - $tw/2}] [expr {min($vy,$y) - 0.25}] [expr {$xc + $tw/2}] [expr {max($vy,$y) + 0.25}]
        crect via2 $xc $y 0.2 0.2
        lappend pts $n $xc

        # Tie sources to the ring
        if {[dict get $u guard] && $k % 2 == 1} {
            if {[dict get $u b] ne [dict get $u s]} { error "unit of [dict get $u dev]: bulk is not the source" }
            lassign [dict get $c ringtop] ra rb rc rd
            # Start the tie at the source's own pad when that lies near the strip top, for M1.b.
            rect metal1 [expr {$xc - 0.15}] [expr {min($sy1 - 0.2, $vy)}] [expr {$xc + 0.15}] [expr {($rb + $rd)/2.0 + $oy}]
        }
    }
    return $pts
}

# Shield between input gate bars
proc lay::separate_gates {row y flanks} {
    variable tw
    variable inputs
    set units [dict get $row units]
    set xs {}
    for {set i 1} {$i < [llength $units]} {incr i} {
        set left [lindex $units $i-1]
        set right [lindex $units $i]
        set gl [dict get $left g]; set gr [dict get $right g]
        if {$gl eq $gr || ($gl ni $inputs && $gr ni $inputs)} continue
        lassign [dict get $left cell gbar] a0 b0 a1 b1
        lassign [dict get $right cell gbar] c0 d0 c1 d1
        set x0 [expr {$a1 + [dict get $left gx]}]
        set x1 [expr {$c0 + [dict get $right gx]}]
        if {$x1 - $x0 < $tw + 0.5} {
            note "gate bars of [dict get $left dev] and [dict get $right dev] too close for a shield line"
            continue
        }
        set x [snap [expr {($x0 + $x1) / 2.0}]]
        set bottom [expr {min($b0 + [dict get $left gy], $d0 + [dict get $right gy])}]
        set top [expr {$y + 0.25}]
        rect metal2 [expr {$x - $tw/2}] $bottom [expr {$x + $tw/2}] $top
        crect via2 $x $y 0.2 0.2
        lappend xs $x

        # Join a stub's shield line that comes within the metal2 spacing, as it
        # does for short gates.
        foreach line $flanks {
            lassign $line fx fy0 fy1
            if {abs($fx - $x) - $tw >= 0.21 || $fy0 > $top + 0.21 || $fy1 < $bottom - 0.21} continue
            set b0 [expr {max($bottom, $fy0)}]
            set b1 [expr {min($top, $fy1)}]
            if {$b1 - $b0 < 0.2} { error "shield line at x $fx cannot be joined to the one at x $x" }
            rect metal2 [expr {min($x, $fx) - $tw/2}] $b0 [expr {max($x, $fx) + $tw/2}] $b1
        }
    }
    return $xs
}

proc lay::wire_rows {rows} {
    dict for {r row} $rows {
        dict set rows $r [wire_row $row]
    }
    return $rows
}

proc lay::net_rows {rows} {
    set rowsof [dict create]
    dict for {r row} $rows {
        foreach n [dict get $row order] {
            if {![dict exists $rowsof $n] || $r ni [dict get $rowsof $n]} { dict lappend rowsof $n $r }
        }
    }
    return $rowsof
}

# Columns carry the supplies and the nets on tracks in more than one row. The
# shield comes first, then each input followed by the shield, then the rest.
proc lay::column_order {rowsof supplies} {
    variable inputs
    variable shield
    set colnets {}
    foreach n [dict keys $rowsof] {
        if {[llength [dict get $rowsof $n]] > 1 || $n in $supplies} { lappend colnets $n }
    }
    set order [list $shield]
    foreach n $colnets { if {$n in $inputs} { lappend order $n $shield } }
    foreach n $colnets { if {$n ni $inputs && $n ne $shield} { lappend order $n } }
    return $order
}

# Space columns at the pitch
proc lay::column_x {order x0} {
    variable cp
    set colx [dict create]
    set cx $x0
    foreach n $order {
        dict lappend colx $n [snap $cx]
        set cx [expr {$cx + $cp}]
    }
    return $colx
}

# Collect heights columns must reach
proc lay::track_reach {rows at reach} {
    dict for {r row} $rows {
        lassign [dict get $at $r] X Y
        dict for {n ys} [dict get $row ty] {
            foreach yy $ys { dict lappend reach $n [expr {$yy + $Y}] }
        }
    }
    return $reach
}

# Shift inputs clear of columns
proc lay::input_shift {rows group at colx order reach} {
    variable cw
    set shift 0.0
    foreach r $group {
        set zone [input_zone [dict get $rows $r]]
        if {![llength $zone]} continue
        lassign [dict get $at $r] X Y
        lassign $zone first lo hi
        set clear -1e9
        foreach n $order {
            set ys [dict get $reach $n]
            if {[tcl::mathfunc::min {*}$ys] < $hi + $Y && [tcl::mathfunc::max {*}$ys] > $lo + $Y} {
                foreach x [dict get $colx $n] { set clear [expr {max($clear, $x + $cw/2 + 0.5)}] }
            }
        }
        set shift [expr {max($shift, $clear - ($first + $X))}]
    }
    return $shift
}

# Each span is net, x0, x1, row and y, keyed by row and y.
proc lay::track_spans {rows colx} {
    set spans [dict create]
    dict for {r row} $rows {
        foreach t [dict get $row tracks] {
            lassign $t n y xs
            set xl $xs
            if {[dict exists $colx $n]} { lappend xl {*}[dict get $colx $n] }
            if {![llength $xl]} { continue }
            dict set spans "$r $y" [list $n [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl] $r $y]
        }
    }
    return $spans
}

# Stretch shields over input tracks
proc lay::cover_inputs {spans rows} {
    variable inputs
    variable shield
    foreach r [dict keys $rows] {
        set lo 1e9; set hi -1e9
        foreach key [dict keys $spans "$r *"] {
            lassign [dict get $spans $key] n a b
            if {$n in $inputs} { set lo [expr {min($lo,$a)}]; set hi [expr {max($hi,$b)}] }
        }
        if {$hi < $lo} continue
        foreach key [dict keys $spans "$r *"] {
            lassign [dict get $spans $key] n a b rr yy
            if {$n eq $shield} {
                dict set spans $key [list $n [expr {min($lo - 0.6,$a)}] [expr {max($hi + 0.6,$b)}] $rr $yy]
            }
        }
    }
    return $spans
}

# Draw tracks and column via3s
proc lay::draw_tracks {spans colx} {
    variable tw
    set colspan [dict create]
    foreach key [dict keys $spans] {
        lassign [dict get $spans $key] n a b r y
        rect metal3 [expr {$a - 0.3}] [expr {$y - $tw/2}] [expr {$b + 0.3}] [expr {$y + $tw/2}]
        if {[dict exists $colx $n]} {
            foreach x [dict get $colx $n] {
                crect via3 $x $y 0.2 0.2
                dict lappend colspan $n $y
            }
        }
    }
    return $colspan
}

proc lay::draw_columns {colx colspan} {
    variable cw
    dict for {n ys} $colspan {
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        foreach x [dict get $colx $n] {
            rect metal4 [expr {$x - $cw/2}] [expr {$lo - 0.25}] [expr {$x + $cw/2}] [expr {$hi + 0.25}]
        }
    }
}

proc lay::check_joined {rowsof colspan} {
    dict for {n rs} $rowsof {
        if {[llength $rs] > 1 && ![dict exists $colspan $n]} { error "net $n is not joined" }
    }
}

# Label ports on their tracks
proc lay::label_ports {ports spans} {
    variable tw
    foreach p $ports {
        set done 0
        foreach key [lsort [dict keys $spans]] {
            lassign [dict get $spans $key] n a b r y
            if {$n eq $p} {
                box values [um [expr {$a - 0.3}]] [um [expr {$y - $tw/2}]] [um [expr {$a + 0.2}]] [um [expr {$y + $tw/2}]]
                label $p c metal3
                select area label
                port make
                select clear
                set done 1
                break
            }
        }
        if {!$done} { error "port $p has no track to label" }
    }
}
