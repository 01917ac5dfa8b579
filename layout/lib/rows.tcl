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
    set sides [gate_sides $name $units]
    foreach u $units {
        dict set u side [dict get $sides [dict get $u g]]
        set c [unit_cell [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf] $guard [dict get $u side]]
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

# The first input of a row is contacted below its units and the second above,
# so neither input's gate stubs cross the other's track. Every other gate is
# contacted below.
proc lay::gate_sides {name units} {
    variable inputs
    set sides [dict create]
    set found {}
    foreach u $units {
        set g [dict get $u g]
        if {$g in $inputs && $g ni $found} { lappend found $g }
        dict set sides $g bottom
    }
    if {[llength $found] > 2} { error "row $name carries [llength $found] inputs, at most 2 fit" }
    if {[llength $found] == 2} { dict set sides [lindex $found 1] top }
    return $sides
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

# The middle tracks, for every net but the inputs, run over the diffusion from
# the lower gate bars up. Each input has a band of its own beyond its gate bars,
# its track between two shield tracks: below the row for the input contacted
# below and above it for the one contacted above.
proc lay::row_geometry {row} {
    variable tp
    variable inputs
    variable shield
    set bars [dict create bottom {1e9 -1e9} top {1e9 -1e9}]
    set bands [dict create]
    set x0 1e9; set x1 -1e9; set y0 1e9; set y1 -1e9
    set m0 1e9; set m1 -1e9
    foreach u [dict get $row units] {
        set c [dict get $u cell]
        set ox [dict get $u ox]; set oy [dict get $u oy]
        set side [dict get $u side]
        lassign [dict get $c gbar] a b cc d
        lassign [dict get $bars $side] lo hi
        dict set bars $side [list [expr {min($lo, $b + $oy)}] [expr {max($hi, $d + $oy)}]]
        if {[dict get $u g] in $inputs} { dict set bands $side [dict get $u g] }
        lassign [dict get $c metal] a b cc d
        set m0 [expr {min($m0, $b + $oy)}]; set m1 [expr {max($m1, $d + $oy)}]
        lassign [dict get $c bbox] a b cc d
        set x0 [expr {min($x0, $a + $ox)}]; set x1 [expr {max($x1, $cc + $ox)}]
        set y0 [expr {min($y0, $b + $oy)}]; set y1 [expr {max($y1, $d + $oy)}]
    }

    # Stack the middle tracks over the lower gate bars
    set order {}
    foreach n [dict get $row nets] {
        if {$n ni $inputs && !($n eq $shield && [dict size $bands])} { lappend order $n }
    }
    set ty [dict create]
    set base [expr {[lindex [dict get $bars bottom] 1] + 0.45}]
    set i 0
    foreach n $order {
        dict lappend ty $n [snap [expr {$base + $i * $tp}]]
        incr i
    }
    set top [expr {$base + ($i - 1) * $tp + 0.45}]
    if {[dict exists $bands top] && $top > [lindex [dict get $bars top] 0] + 0.001} {
        error [format "row %s: %d middle tracks reach %.2f um, above the upper gate bars at %.2f um" \
            [dict get $row name] $i $top [lindex [dict get $bars top] 0]]
    }
    set y1 [expr {max($y1, $top)}]

    # Add the input bands clear of the units' metal, so that their planes
    # cover no source or drain and add little to the nodes' capacitance
    set planes {}
    dict for {side n} $bands {
        set dir [expr {$side eq "bottom" ? -1 : 1}]
        set edge [expr {$side eq "bottom" ? $m0 : $m1}]
        set ys {}
        foreach k {1 2 3} { lappend ys [snap [expr {$edge + $dir * (0.45 + ($k - 1) * $tp)}]] }
        dict lappend ty $shield [lindex $ys 0] [lindex $ys 2]
        dict lappend ty $n [lindex $ys 1]
        set far [expr {[lindex $ys 2] + $dir * 0.45}]
        set y0 [expr {min($y0, $far)}]; set y1 [expr {max($y1, $far)}]
        lappend planes [list $n $side [expr {$edge + $dir * 0.25}] [expr {[lindex $ys 2] + $dir * 0.15}]]
    }
    dict set row order [concat [dict values $bands] $order]
    dict set row ty $ty
    dict set row planes $planes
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
    set planes {}
    foreach p [dict get $row planes] {
        lassign $p n side a b
        lappend planes [list $n $side [snap [expr {$a + $Y}]] [snap [expr {$b + $Y}]]]
    }
    dict set row gplanes $planes
    return $row
}

proc lay::describe_rows {rows} {
    dict for {r row} $rows {
        set us {}
        foreach u [dict get $row units] { lappend us "[dict get $u dev]/[dict get $u nf]" }
        note "row $r: units $us"
        foreach plane [dict get $row planes] {
            lassign $plane n side
            note "row $r: input $n on a band [expr {$side eq "bottom" ? "below" : "above"}] the row"
        }
        note "row $r: tracks from the gate bars up: [lrange [dict get $row order] [llength [dict get $row planes]] end]"
    }
}

proc lay::place_rows {rows at} {
    dict for {r row} $rows {
        dict set rows $r [place_row $row {*}[dict get $at $r]]
    }
    return $rows
}
