# Generated device cells

namespace eval lay {
    # Cell cache by key
    variable cells [dict create]
}

# Returns the rects of each layer in um. Magic saves a cell in lambda (0.01 um)
# unless a magscale line halves the unit.
proc lay::read_mag {path} {
    set f [open $path]
    set layer ""
    set rects [dict create]
    set G 0.01
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set G [expr {0.01 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer in {checkpaint properties labels}} continue
            dict lappend rects $layer [list [expr {$a*$G}] [expr {$b*$G}] [expr {$c*$G}] [expr {$d*$G}]]
        }
        if {[string match "use *" $line]} { error "$path: unexpected subcell" }
    }
    close $f
    return $rects
}

proc lay::bbox {rl} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rl {
        lassign $r a b c d
        if {$a < $x0} {set x0 $a}
        if {$b < $y0} {set y0 $b}
        if {$c > $x1} {set x1 $c}
        if {$d > $y1} {set y1 $d}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc lay::layers {rects names} {
    set out {}
    foreach n $names {
        if {[dict exists $rects $n]} { lappend out {*}[dict get $rects $n] }
    }
    return $out
}

proc lay::all_rects {rects} {
    set all {}
    dict for {k v} $rects { lappend all {*}$v }
    return $all
}

# Group rects by overlapping x
proc lay::columns {rl} {
    set groups {}
    foreach r [lsort -real -index 0 $rl] {
        lassign $r a b c d
        set done 0
        for {set i 0} {$i < [llength $groups]} {incr i} {
            lassign [lindex $groups $i] gx0 gy0 gx1 gy1
            if {$a < $gx1 && $c > $gx0} {
                lset groups $i [list [expr {min($a,$gx0)}] [expr {min($b,$gy0)}] [expr {max($c,$gx1)}] [expr {max($d,$gy1)}]]
                set done 1
                break
            }
        }
        if {!$done} { lappend groups [list $a $b $c $d] }
    }
    set out {}
    foreach g [lsort -real -index 0 $groups] {
        lassign $g a b c d
        lappend out [list [expr {($a+$c)/2.0}] $b $d $a $c]
    }
    return $out
}

proc lay::generate {key device params} {
    set name [magic::gencell_makecell sg13g2::$device {*}$params]
    if {$name eq ""} { error "the kit's generator made no cell for $key" }
    load $name
    save $name
    return $name
}

# Make or reuse MOS cells, with the gate contacts on the bottom or top side
proc lay::unit_cell {model wf l nf guard {side bottom} {yguard ""}} {
    variable cells
    if {$side ni {bottom top}} { error "gate contact side $side is neither bottom nor top" }
    set key [list $model $wf $l $nf $guard $side]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set extra {}
    if {$yguard ne ""} { set extra [list set_y_to_guard $yguard] }
    set name [generate $key $model [list w $wf l $l nf $nf m 1 \
        guard $guard topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] gate_ring 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 100 doports 0 full_metal 1 {*}$extra]]
    set info [measure_unit $name [read_mag $name.mag] $model $wf $l $nf $guard]

    # Keep the guard ring diffusion 0.5 off the free end of the gate for pSD.i1.
    # The pSD that Magic writes stops 0.03 short of the n-tap and must enclose
    # the gate by 0.4. A cell that falls short is drawn again with set_y_to_guard
    # raised from the generator's default of 0.22 um.
    if {$guard} {
        lassign [lindex [dict get $info gates] 0] xc gbot gtop
        if {$side eq "bottom"} {
            set d0 [expr {[lindex [dict get $info ringtop] 1] - 0.07 - $gtop}]
        } else {
            set d0 [expr {$gbot - [lindex [dict get $info ringbot] 3] - 0.07}]
        }
        if {$d0 < 0.5 - 0.001} {
            if {$yguard ne ""} { error "$name: guard ring still [format %.3f $d0] um from the gate" }
            set yg [expr {ceil((0.22 + 0.5 - $d0) * 100.0) / 100.0}]
            cellname delete $name
            file delete -force $name.mag
            return [unit_cell $model $wf $l $nf $guard $side $yg]
        }
    }
    dict set cells $key $info
    return $info
}

proc lay::measure_unit {name r model wf l nf guard} {
    # Pick the device layers
    if {$model eq "sg13_hv_pmos"} {
        set gl hvpmos; set dl hvpdiff; set cl hvpdiffc; set tl hvnsubdiffcont
    } else {
        set gl hvnmos; set dl hvndiff; set cl hvndiffc; set tl hvpsubdiffcont
    }

    # Find and check the fingers
    set gates [columns [layers $r $gl]]
    set sd [columns [layers $r $cl]]
    if {[llength $gates] != $nf} { error "$name: [llength $gates] gates drawn, $nf expected" }
    if {[llength $sd] != $nf + 1} { error "$name: [llength $sd] source/drain strips drawn, [expr {$nf+1}] expected" }
    foreach g $gates {
        lassign $g xc y0 y1 x0 x1
        if {abs(($x1 - $x0) - $l) > 0.006 || abs(($y1 - $y0) - $wf) > 0.006} {
            error "$name: gate [expr {$x1-$x0}] x [expr {$y1-$y0}] um, expected l $l w $wf"
        }
    }

    # Record the terminal geometry
    set gbar [layers $r {metal2 via1}]
    if {![llength $gbar]} { error "$name: no gate via" }
    set info [dict create name $name model $model wf $wf l $l nf $nf guard $guard \
        bbox [bbox [all_rects $r]] \
        diff [bbox [layers $r [list $gl $dl $cl]]] \
        gates $gates sd $sd gbar [bbox $gbar] metal [bbox [layers $r {metal1 metal2}]]]
    if {[dict exists $r nwell]} { dict set info well [bbox [dict get $r nwell]] }
    if {$guard} {
        set tc [layers $r $tl]
        if {![llength $tc]} { error "$name: no guard ring contacts" }
        set top -1e9; set bottom 1e9
        foreach t $tc {
            if {[lindex $t 3] > $top} { set top [lindex $t 3]; dict set info ringtop $t }
            if {[lindex $t 1] < $bottom} { set bottom [lindex $t 1]; dict set info ringbot $t }
        }
    }
    return $info
}

# Draw segments without bar contacts, which break CntB.h1, and without vias,
# which the block wiring adds.
proc lay::res_cell {w l} {
    variable cells
    set key [list rppd $w $l]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set name [generate $key rppd [list w $w l $l m 1 nx 1 \
        guard 0 bar 0 vias 0 doports 0 full_metal 1]]
    set r [read_mag $name.mag]
    set body [layers $r ppolyres]
    set heads [lsort -real -index 1 [layers $r polycont]]
    if {[llength $body] != 1} { error "$name: [llength $body] resistor bodies drawn, 1 expected" }
    if {[llength $heads] != 2} { error "$name: [llength $heads] end contacts drawn, 2 expected" }
    lassign [lindex $body 0] a b c d
    if {abs(($c - $a) - $w) > 0.006 || abs(($d - $b) - $l) > 0.006} {
        error "$name: body [expr {$c-$a}] x [expr {$d-$b}] um, expected w $w l $l"
    }
    set ends {}
    foreach h $heads {
        lassign $h a b c d
        lappend ends [list [expr {($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
    }
    set info [dict create name $name w $w l $l bbox [bbox [all_rects $r]] \
        poly [bbox [layers $r {poly polycont ppolyres}]] ends $ends]
    dict set cells $key $info
    return $info
}

# Place by lower left corner
proc lay::put {cell x y} {
    lassign [dict get $cell bbox] a b c d
    box values [um $x] [um $y] [um $x] [um $y]
    set inst [getcell [dict get $cell name]]
    select cell $inst
    lassign [box values] p q r s
    if {abs($p - $x) > 0.003 || abs($q - $y) > 0.003} {
        move to [um $x] [um $y]
        select cell $inst
        lassign [box values] p q r s
    }
    if {abs($p - $x) > 0.003 || abs($q - $y) > 0.003 ||
        abs(($r - $p) - ($c - $a)) > 0.003 || abs(($s - $q) - ($d - $b)) > 0.003} {
        error "instance $inst landed at [box values], expected $x $y"
    }
    select clear
    return $inst
}
