# Row wiring, tracks and columns

namespace eval lay {
    # Set by the floorplan
    variable inputs {}
    variable shield {}
    variable ports {}
}

# Returns, in row coordinates, the left edge of the first input gate bar and the
# height of the row, or nothing for a row without an input.
proc lay::input_zone {row} {
    variable inputs
    set first 1e9
    foreach u [dict get $row units] {
        if {[dict get $u g] ni $inputs} continue
        lassign [dict get $u cell gbar] a
        set first [expr {min($first, $a + [dict get $u ox])}]
    }
    if {$first == 1e9} { return {} }
    lassign [dict get $row ext] a lo c hi
    return [list $first $lo $hi]
}

# Wire units to metal3 tracks. Each input band runs left to the block edge at
# x edge, with its shield plane under it.
proc lay::wire_row {row edge} {
    variable inputs
    variable shield
    set pts [dict create]
    set ty [dict get $row gty]
    set stubs [dict create]
    foreach u [dict get $row units] {
        set g [dict get $u g]
        set gy [lindex [dict get $ty $g] 0]
        set gxc [wire_gate $u $gy]
        dict lappend pts $g $gxc
        if {[llength [dict get $row gplanes]] && $shield in [list $g [dict get $u d] [dict get $u s]]} {
            error "unit of [dict get $u dev]: a terminal on the shield net $shield in a row with input bands"
        }
        if {$g in $inputs} {
            lassign [dict get $u cell gbar] a b c d
            set reach [expr {[dict get $u side] eq "bottom" ? $b + [dict get $u gy] - 0.25 : $d + [dict get $u gy] + 0.25}]
            dict lappend stubs $g [list $gxc $reach]
            foreach k {d s} {
                if {[dict get $u $k] in $inputs} { error "unit of [dict get $u dev]: input [dict get $u $k] on a source or drain" }
            }
        }
        foreach {n x} [wire_strips $u $ty] { dict lappend pts $n $x }
    }

    # Shield each band and run it to the edge
    foreach plane [dict get $row gplanes] {
        lassign $plane n side a b
        set ys [band_shields $ty $n]
        set gy [lindex [dict get $ty $n] 0]
        foreach x [band_plane [dict get $stubs $n] $a $b $gy $edge $ys] { dict lappend pts $shield $x }
        dict lappend pts $n [expr {$edge + 0.3}]
        dict lappend pts $shield [expr {$edge + 0.3}]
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
    rect metal2 [expr {$gxc - $tw/2}] [expr {min($b + $oy, $gy - 0.25)}] [expr {$gxc + $tw/2}] [expr {max($d + $oy, $gy + 0.25)}]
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
            # Tie on the side away from the gate contacts, and start at the
            # source's own pad when that lies near the strip end, for M1.b.
            if {[dict get $u side] eq "bottom"} {
                lassign [dict get $c ringtop] ra rb rc rd
                rect metal1 [expr {$xc - 0.15}] [expr {min($sy1 - 0.2, $vy)}] [expr {$xc + 0.15}] [expr {($rb + $rd)/2.0 + $oy}]
            } else {
                lassign [dict get $c ringbot] ra rb rc rd
                rect metal1 [expr {$xc - 0.15}] [expr {($rb + $rd)/2.0 + $oy}] [expr {$xc + 0.15}] [expr {max($sy0 + 0.2, $vy)}]
            }
        }
    }
    return $pts
}

proc lay::wire_rows {rows edge} {
    dict for {r row} $rows {
        dict set rows $r [wire_row $row $edge]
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

# Columns carry the supplies and the nets on tracks in more than one row, shield
# first. An input leaves its one row on its own band, so it has no column.
proc lay::column_order {rowsof supplies} {
    variable inputs
    variable shield
    set order [list $shield]
    foreach n [dict keys $rowsof] {
        set rs [dict get $rowsof $n]
        if {$n in $inputs} {
            if {[llength $rs] > 1} { error "input $n is in rows [join $rs {, }], and one row is drawn for each input" }
            continue
        }
        if {$n ne $shield && ([llength $rs] > 1 || $n in $supplies)} { lappend order $n }
    }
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
proc lay::cover_inputs {spans rows edge} {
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
                set start [expr {max($lo - 0.6, $edge + 0.3)}]
                dict set spans $key [list $n [expr {min($start,$a)}] [expr {max($hi + 0.6,$b)}] $rr $yy]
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
                crect metal4 $x $y 0.3 0.5
                crect via4 $x $y 0.2 0.2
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
            rect metal5 [expr {$x - $cw/2}] [expr {$lo - 0.25}] [expr {$x + $cw/2}] [expr {$hi + 0.25}]
        }
    }
}

proc lay::check_joined {rowsof colspan} {
    dict for {n rs} $rowsof {
        if {[llength $rs] > 1 && ![dict exists $colspan $n]} { error "net $n is not joined" }
    }
}

# Each port but the inputs leaves by its column to the nearer of the bottom
# and top edges. Returns the height of that edge for each, and the direction
# into the block.
proc lay::port_ends {ports colspan bottom top} {
    variable inputs
    set ends [dict create]
    foreach p $ports {
        if {$p in $inputs} continue
        if {![dict exists $colspan $p]} { error "port $p has no column to an edge" }
        set ys [dict get $colspan $p]
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        dict set ends $p [expr {$lo - $bottom < $top - $hi ? [list $bottom 1] : [list $top -1]}]
    }
    return $ends
}

# Label every port at the block edge: an input on its band at the left edge,
# every other port at the end of its column.
proc lay::label_ports {ports spans colx ends} {
    variable inputs
    variable tw
    variable cw
    foreach p $ports {
        if {$p in $inputs} {
            set found {}
            foreach key [lsort [dict keys $spans]] {
                lassign [dict get $spans $key] n a b r y
                if {$n eq $p} { lappend found [list $a $y] }
            }
            if {[llength $found] != 1} { error "input $p has [llength $found] tracks, 1 expected" }
            lassign [lindex $found 0] a y
            box values [um [expr {$a - 0.3}]] [um [expr {$y - $tw/2}]] [um [expr {$a + 0.2}]] [um [expr {$y + $tw/2}]]
            label $p c metal3
        } else {
            set x [lindex [dict get $colx $p] 0]
            lassign [dict get $ends $p] y dir
            box values [um [expr {$x - $cw/2}]] [um [expr {min($y, $y + $dir * 0.5)}]] [um [expr {$x + $cw/2}]] [um [expr {max($y, $y + $dir * 0.5)}]]
            label $p c metal5
        }
        select area label
        port make
        lassign [port_kind $p] class use
        port class $class
        port use $use
        select clear
    }
}

# Direction and use of a port, from the floorplan's list; a port it leaves out
# is a signal in both directions
proc lay::port_kind {p} {
    variable ports
    if {[dict exists $ports $p]} { return [dict get $ports $p] }
    return {bidirectional signal}
}
