# Rows of units

# A unit is one generator cell with nf fingers of a device. A dummy takes the
# finger geometry of the device and puts every terminal on its supply net.
proc lay::unit {dev nf {dummy ""}} {
    set wf [snap [expr {[dict get $dev w] / double([dict get $dev ng])}]]
    set u [dict create dev [dict get $dev name] model [dict get $dev model] wf $wf \
        l [snap [dict get $dev l]] nf $nf]
    if {$dummy ne ""} {
        dict set u dev "dummy"
        dict set u d $dummy; dict set u g $dummy; dict set u s $dummy; dict set u b $dummy
    } else {
        foreach k {d g s b} { dict set u $k [dict get $dev $k] }
    }
    return $u
}

proc lay::split_dev {dev per} {
    set ng [dict get $dev ng]
    set out {}
    while {$ng > 0} {
        set n [expr {min($per, $ng)}]
        lappend out [unit $dev $n]
        incr ng -$n
    }
    return $out
}

# Halve for a common centroid
proc lay::halves {dev} {
    set ng [dict get $dev ng]
    if {$ng == 1} { return [list [unit $dev 1]] }
    set a [expr {($ng + 1) / 2}]
    return [list [unit $dev $a] [unit $dev [expr {$ng - $a}]]]
}

proc lay::round_robin {lists} {
    set seq {}
    for {set i 0} {1} {incr i} {
        set more 0
        foreach L $lists {
            if {$i < [llength $L]} { lappend seq [lindex $L $i]; set more 1 }
        }
        if {!$more} break
    }
    return $seq
}

proc lay::add_dummies {units dev net} {
    return [concat [list [unit $dev 1 $net]] $units [list [unit $dev 1 $net]]]
}

# Units run left to right from x = 0 with their diffusion bottoms on y = 0.
# With guard set, each unit sits in a well of its own.
proc lay::make_row {name units guard} {
    set placed {}
    set x 0.0
    foreach u $units {
        set c [unit_cell [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf] $guard]
        dict set u cell $c
        dict set u guard $guard
        lassign [dict get $c diff] dx0 dy0 dx1 dy1
        if {$guard} {
            # Keep NW.b1 (1.8) between wells
            lassign [dict get $c well] wx0 wy0 wx1 wy1
            set ox [expr {$x - $wx0}]
            set x [expr {$x + ($wx1 - $wx0) + 2.0}]
        } else {
            set ox [expr {$x - $dx0}]
            set x [expr {$x + ($dx1 - $dx0) + 0.6}]
        }
        dict set u ox [snap $ox]
        dict set u oy [snap [expr {-$dy0}]]
        lappend placed $u
    }
    return [dict create name $name units $placed nets [row_nets $placed] guard $guard]
}

proc lay::row_nets {units} {
    set nets {}
    foreach u $units {
        set nf [dict get $u nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set n [expr {$k % 2 == 0 ? [dict get $u d] : [dict get $u s]}]
            if {$n ni $nets} { lappend nets $n }
        }
        if {[dict get $u g] ni $nets} { lappend nets [dict get $u g] }
    }
    return $nets
}

# The inputs, each between shield tracks, come nearest the gate bars and the
# other nets above them.
proc lay::track_order {nets} {
    variable inputs
    variable shield
    set ins {}
    foreach n $nets { if {$n in $inputs} { lappend ins $n } }
    set order {}
    if {[llength $ins]} {
        lappend order $shield
        foreach n $ins { lappend order $n $shield }
    }
    foreach n $nets {
        if {$n ni $inputs && !($n eq $shield && [llength $ins])} { lappend order $n }
    }
    return $order
}

# Measure a row before placement
proc lay::row_geometry {row} {
    variable tp
    set gtop -1e9
    set x0 1e9; set x1 -1e9; set y0 1e9; set y1 -1e9
    foreach u [dict get $row units] {
        set c [dict get $u cell]
        set ox [dict get $u ox]; set oy [dict get $u oy]
        lassign [dict get $c gbar] a b cc d
        if {$d + $oy > $gtop} { set gtop [expr {$d + $oy}] }
        lassign [dict get $c bbox] a b cc d
        set x0 [expr {min($x0, $a + $ox)}]; set x1 [expr {max($x1, $cc + $ox)}]
        set y0 [expr {min($y0, $b + $oy)}]; set y1 [expr {max($y1, $d + $oy)}]
    }
    set order [track_order [dict get $row nets]]

    # Stack tracks over gate bars
    set ty [dict create]
    set i 0
    foreach n $order {
        dict lappend ty $n [snap [expr {$gtop + 0.45 + $i * $tp}]]
        incr i
    }
    set ttop [expr {$gtop + 0.45 + ($i - 1) * $tp + 0.45}]
    set y1 [expr {max($y1, $ttop)}]
    dict set row order $order
    dict set row ty $ty
    dict set row ext [list $x0 $y0 $x1 $y1]
    return $row
}

# Place units, add absolute geometry
proc lay::place_row {row X Y} {
    set out {}
    foreach u [dict get $row units] {
        set c [dict get $u cell]
        set ox [snap [expr {[dict get $u ox] + $X}]]
        set oy [snap [expr {[dict get $u oy] + $Y}]]
        lassign [dict get $c bbox] a b cc d
        box values [um [expr {$a + $ox}]] [um [expr {$b + $oy}]] [um [expr {$a + $ox}]] [um [expr {$b + $oy}]]
        set inst [getcell [dict get $c name]]
        select cell $inst
        lassign [box values] p q r s
        if {abs($p - ($a + $ox)) > 0.003 || abs($q - ($b + $oy)) > 0.003} {
            move to [um [expr {$a + $ox}]] [um [expr {$b + $oy}]]
            select cell $inst
            lassign [box values] p q r s
        }
        if {abs($p - ($a + $ox)) > 0.003 || abs($q - ($b + $oy)) > 0.003 ||
            abs($r - ($cc + $ox)) > 0.003 || abs($s - ($d + $oy)) > 0.003} {
            error "instance $inst landed at [box values], expected [expr {$a+$ox}] [expr {$b+$oy}] [expr {$cc+$ox}] [expr {$d+$oy}]"
        }
        select clear
        dict set u gx $ox
        dict set u gy $oy
        dict set u inst $inst
        lappend out $u
    }
    dict set row units $out
    dict set row X $X
    dict set row Y $Y
    lassign [dict get $row ext] a b cc d
    dict set row gext [list [expr {$a+$X}] [expr {$b+$Y}] [expr {$cc+$X}] [expr {$d+$Y}]]
    set ty [dict create]
    dict for {n ys} [dict get $row ty] {
        foreach y $ys { dict lappend ty $n [snap [expr {$y + $Y}]] }
    }
    dict set row gty $ty
    return $row
}

proc lay::describe_rows {rows} {
    dict for {r row} $rows {
        set us {}
        foreach u [dict get $row units] { lappend us "[dict get $u dev]/[dict get $u nf]" }
        note "row $r: units $us"
        note "row $r: tracks from the gate bars up: [dict get $row order]"
    }
}

proc lay::place_rows {rows at} {
    dict for {r row} $rows {
        dict set rows $r [place_row $row {*}[dict get $at $r]]
    }
    return $rows
}
