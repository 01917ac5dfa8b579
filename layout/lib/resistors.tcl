# Resistor block

namespace eval lay {
    # Segment spacing of kit arrays
    variable rppd_space 0.48
}

# Every inner node must join exactly two segments and nothing else, because the
# block wires only the chain. Returns the segments in order, each with its entry
# net as a.
proc lay::chain {resistors from to uses} {
    set out {}
    set net $from
    while {$net ne $to} {
        set next {}
        dict for {name r} $resistors {
            if {[dict get $r a] eq $net || [dict get $r b] eq $net} { lappend next $name }
        }
        if {![llength $next]} { error "no rppd segment continues the chain from $from at $net" }
        if {[llength $next] > 1} { error "the rppd chain from $from branches at $net into [join $next {, }]" }
        set r [dict get $resistors [lindex $next 0]]
        dict unset resistors [lindex $next 0]
        if {[dict get $r a] ne $net} { dict set r b [dict get $r a]; dict set r a $net }
        lappend out $r
        set net [dict get $r b]
        if {$net ne $to && [dict get $uses $net] != 2} {
            set count [dict get $uses $net]
            set terminals [expr {$count == 1 ? "1 device terminal" : "$count device terminals"}]
            error "node $net of the rppd chain from $from to $to is on $terminals, not 2"
        }
    }
    if {![llength $out]} { error "no rppd segment between $from and $to" }
    return $out
}

# The two chains interleave in pairs (A B, B A, A B and so on), which puts both
# on one centroid for an even count.
proc lay::res_plan {chains} {
    variable rppd_space
    lassign $chains first second
    set slots {}
    for {set i 0} {$i < max([llength $first], [llength $second])} {incr i} {
        set pair [list [list 0 $i] [list 1 $i]]
        if {$i % 2} { set pair [lreverse $pair] }
        foreach item $pair {
            lassign $item k j
            set segments [lindex $chains $k]
            if {$j >= [llength $segments]} continue
            set r [lindex $segments $j]
            lappend slots [dict create chain $k seg $j dev $r \
                cell [res_cell [snap [dict get $r w]] [snap [dict get $r l]]]]
        }
    }

    # Close each end with poly
    set left [dict create chain -1 seg -1 dev {} cell [dict get [lindex $slots 0] cell]]
    set right [dict create chain -1 seg -1 dev {} cell [dict get [lindex $slots end] cell]]
    set slots [concat [list $left] $slots [list $right]]

    set wide 0.0
    set tall 0.0
    foreach slot $slots {
        lassign [dict get $slot cell poly] a b c d
        set wide [expr {max($wide, $c - $a)}]
        set tall [expr {max($tall, $d - $b)}]
    }
    set pitch [snap [expr {$wide + $rppd_space}]]
    set width [expr {([llength $slots] - 1) * $pitch + $wide}]
    return [dict create slots $slots pitch $pitch wide $wide width $width height $tall]
}

# Each end is net, slot and dy, with dy from the poly bottom. A chain enters at
# the bottom of its first segment, so it leaves at the bottom after an even count
# of segments and at the top after an odd one.
proc lay::res_ends {plan} {
    set slots [dict get $plan slots]
    set out {}
    foreach chain {0 1} {
        set mine {}
        set k 0
        foreach slot $slots {
            if {[dict get $slot chain] == $chain} { lappend mine [list [dict get $slot seg] $k $slot] }
            incr k
        }
        set mine [lsort -integer -index 0 $mine]
        lassign [lindex $mine 0] - k slot
        set pb [lindex [dict get $slot cell poly] 1]
        lappend out [list [dict get $slot dev a] $k [expr {[lindex [dict get $slot cell ends] 0 1] - $pb}]]
        lassign [lindex $mine end] - k slot
        set pb [lindex [dict get $slot cell poly] 1]
        set side [expr {[llength $mine] % 2}]
        lappend out [list [dict get $slot dev b] $k [expr {[lindex [dict get $slot cell ends] $side 1] - $pb}]]
    }
    return $out
}

# Each chain end joins the nearest metal3 track of its net. Returns the joins as
# net, x, y, row and track, and the clashes of a track, stretched right to its
# column, with the metal3 pad of another end.
proc lay::res_joins {plan ends tracks X Y} {
    set joins {}
    foreach e $ends {
        lassign $e net k dy
        set x [snap [expr {$X + [dict get $plan wide] / 2.0 + $k * [dict get $plan pitch]}]]
        set y [snap [expr {$Y + $dy}]]
        set best {}
        dict for {r ty} $tracks {
            if {![dict exists $ty $net]} continue
            foreach t [dict get $ty $net] {
                if {![llength $best] || abs($t - $y) < abs([lindex $best 1] - $y)} { set best [list $r $t] }
            }
        }
        if {![llength $best]} { error "net $net of the rppd block has no metal3 track" }
        lappend joins [list $net $x $y {*}$best]
    }
    set clash {}
    foreach j $joins {
        lassign $j net x y r t
        foreach other $joins {
            lassign $other onet ox oy
            if {$other eq $j || $ox > $x + 0.6} continue
            if {abs($oy - $t) < 0.65} { lappend clash "$net track of row $r at y $t meets the pad of $onet" }
        }
    }
    return [dict create joins $joins clash $clash]
}

# The block moves up from y in steps of 0.6 um until no track that a chain end
# joins clashes with the pad of another end.
proc lay::res_spot {plan rows obstacles y clear} {
    set ends [res_ends $plan]
    set margin [res_margin $plan]
    set tracks [dict create]
    dict for {r row} $rows { dict set tracks $r [dict get $row gty] }
    for {set try 0} {1} {incr try} {
        set top_y [expr {$y + [dict get $plan height]}]
        set x -1e9
        foreach box $obstacles {
            lassign $box a b c d
            if {$b < $top_y + 0.18 + $clear && $d > $y - 0.18 - $clear} { set x [expr {max($x, $c)}] }
        }
        set x [snap [expr {$x + $clear + $margin}]]
        set joins [res_joins $plan $ends $tracks $x $y]
        if {![llength [dict get $joins clash]]} break
        if {$try == 40} { error "no place for the rppd block: [dict get $joins clash]" }
        set y [snap [expr {$y + 0.6}]]
    }
    return [list $x $y $joins]
}

# EXTBlock reach past outer poly
proc lay::res_margin {plan} {
    return [expr {([dict get $plan pitch] - [dict get $plan wide]) / 2.0}]
}

# X is the left poly edge of the first segment and Y the poly bottom of every
# segment. Returns the chain ends, each with a via stack up to via3, and the
# EXTBlock rectangles, which Magic leaves out of the GDS.
proc lay::res_draw {plan X Y} {
    set slots [res_slots $plan $X $Y]

    # Pad contacts for metal1 area
    foreach slot $slots {
        foreach e [dict get $slot ends] { crect metal1 {*}$e 0.46 0.3 }
    }

    lassign [res_links $slots] terminals busy
    lappend busy {*}[res_stacks $terminals]
    res_spacing $busy
    return [dict create terminals $terminals blocks [res_blocks $slots [dict get $plan pitch] $Y]]
}

# Place segments and end strips
proc lay::res_slots {plan X Y} {
    set pitch [dict get $plan pitch]
    set wide [dict get $plan wide]
    set slots {}
    set k 0
    foreach slot [dict get $plan slots] {
        set c [dict get $slot cell]
        lassign [dict get $c poly] pa pb pc pd
        set xc [expr {$X + $wide / 2.0 + $k * $pitch}]
        set ox [snap [expr {$xc - ($pa + $pc) / 2.0}]]
        set oy [snap [expr {$Y - $pb}]]
        dict set slot x [expr {($pa + $pc) / 2.0 + $ox}]
        if {[dict get $slot chain] < 0} {
            rect poly [expr {$pa + $ox}] [expr {$pb + $oy}] [expr {$pc + $ox}] [expr {$pd + $oy}]
            dict set slot ends {}
        } else {
            lassign [dict get $c bbox] a b
            dict set slot inst [put $c [expr {$a + $ox}] [expr {$b + $oy}]]
            dict set slot ends [lmap e [dict get $c ends] {list [expr {[lindex $e 0] + $ox}] [expr {[lindex $e 1] + $oy}]}]
        }
        dict set slot top [expr {$pd + $oy}]
        dict set slot k $k
        lappend slots $slot
        incr k
    }
    return $slots
}

# Link chains at alternate ends
proc lay::res_links {slots} {
    set terminals {}
    set busy {}
    foreach chain {0 1} {
        set mine {}
        foreach slot $slots {
            if {[dict get $slot chain] == $chain} { lappend mine [list [dict get $slot seg] $slot] }
        }
        set mine [lmap item [lsort -integer -index 0 $mine] {lindex $item 1}]
        set side 0
        set first [lindex $mine 0]
        lappend terminals [list [dict get $first dev a] {*}[lindex [dict get $first ends] 0]]
        for {set j 0} {$j < [llength $mine] - 1} {incr j} {
            set here [lindex $mine $j]
            set there [lindex $mine [expr {$j + 1}]]
            set side [expr {1 - $side}]
            lassign [lindex [dict get $here ends] $side] x0 y0
            lassign [lindex [dict get $there ends] $side] x1 y1
            if {abs($y0 - $y1) > 0.001} {
                error "rppd segments [dict get $here dev name] and [dict get $there dev name] differ in length"
            }
            if {abs([dict get $here k] - [dict get $there k]) == 1} {
                rect metal1 $x0 [expr {$y0 - 0.15}] $x1 [expr {$y0 + 0.15}]
            } else {
                foreach x [list $x0 $x1] { crect via1 $x $y0 0.2 0.2 }
                rect metal2 [expr {min($x0,$x1) - 0.15}] [expr {$y0 - 0.15}] [expr {max($x0,$x1) + 0.15}] [expr {$y0 + 0.15}]
                lappend busy [list $y0 [expr {min($x0,$x1) - 0.15}] [expr {max($x0,$x1) + 0.15}] [dict get $here dev name]]
            }
        }
        set last [lindex $mine end]
        lappend terminals [list [dict get $last dev b] {*}[lindex [dict get $last ends] [expr {1 - $side}]]]
    }
    return [list $terminals $busy]
}

# Stack vias up to via3
proc lay::res_stacks {terminals} {
    set busy {}
    foreach t $terminals {
        lassign $t net x y
        crect via1 $x $y 0.2 0.2
        crect metal2 $x $y 0.3 0.5
        crect via2 $x $y 0.2 0.2
        crect metal3 $x $y 0.3 0.5
        crect via3 $x $y 0.2 0.2
        lappend busy [list $y [expr {$x - 0.15}] [expr {$x + 0.15}] $net]
    }
    return $busy
}

# Check metal2 spacing at ends
proc lay::res_spacing {busy} {
    foreach p $busy {
        foreach q $busy {
            if {$p eq $q} continue
            lassign $p py pa pb pn
            lassign $q qy qa qb qn
            if {abs($py - $qy) < 0.51 && $pa < $qb + 0.21 && $qa < $pb + 0.21} {
                error "metal2 of $pn and $qn meet in the rppd block"
            }
        }
    }
}

# Cover segments with EXTBlock
proc lay::res_blocks {slots pitch Y} {
    set blocks {}
    foreach slot $slots {
        if {[dict get $slot chain] < 0} continue
        set x [dict get $slot x]
        lappend blocks [list [expr {$x - $pitch / 2.0}] [expr {$Y - 0.18}] \
            [expr {$x + $pitch / 2.0}] [expr {[dict get $slot top] + 0.18}]]
    }
    return $blocks
}

# Stretch joined tracks to columns
proc lay::res_stretch {spans joins} {
    foreach j [dict get $joins joins] {
        lassign $j n x y r t
        lassign [dict get $spans "$r $t"] sn a b
        if {$sn ne $n} { error "track of row $r at y $t is $sn, not $n" }
        dict set spans "$r $t" [list $n [expr {min($a, $x)}] [expr {max($b, $x)}] $r $t]
    }
    return $spans
}

# Keep columns off input rows
proc lay::res_columns {joins rows} {
    variable cw
    foreach j [dict get $joins joins] {
        lassign $j n x y r t
        crect via3 $x $t 0.2 0.2
        rect metal4 [expr {$x - $cw/2}] [expr {min($y, $t) - 0.25}] [expr {$x + $cw/2}] [expr {max($y, $t) + 0.25}]
        dict for {name row} $rows {
            if {![llength [input_zone $row]]} continue
            lassign [dict get $row gext] a b c d
            if {$x > $a - 0.5 && $x < $c + 0.5 && min($y, $t) < $d && max($y, $t) > $b} {
                error "the rppd column of $n passes over row $name, which carries an input"
            }
        }
    }
}

# Store EXTBlock as mask hint
proc lay::extblock_hint {block} {
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [lmap r [dict get $block blocks] {lmap v $r {format %.3f [snap $v]}}]]
    units {*}$saved
}
