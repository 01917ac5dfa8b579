# Multiplier layout generator

# Load the device bounds of the specification reader
if {[catch {source [file join [file dirname [file normalize [info script]]] .. tool spec.tcl]} err]} {
    puts stderr "multiplier.tcl: ERROR: cannot load the device bounds: $err"
    exit 1
}

namespace eval lay {
    variable G 0.005            ;# database grid (um)
    variable tp 0.6             ;# metal3 track pitch
    variable tw 0.3             ;# metal3 track / metal2 stub width
    variable cp 0.8             ;# metal4 column pitch
    variable cw 0.3             ;# metal4 column width
    variable tapw 0.4           ;# tap (ring, strip) diffusion and metal1 width
    variable inputs {v1 v1b v2 v2b}
    variable shield vss
    variable cells [dict create] ;# unit cell cache: key -> info
    variable insts {}            ;# placed units (dicts)
    variable taps {}             ;# horizontal tap bars: {net y x0 x1}
    variable rppd_lmin 0.5       ;# kit's least rppd length
    variable rppd_space 0.48     ;# rppd head to head, as the kit's generator spaces an array
}

proc lay::note {msg} { puts stdout "multiplier.tcl: $msg" }

proc lay::snap {v} {
    variable G
    return [expr {round($v / $G) * $G}]
}
proc lay::um {v} { return [format %.3fum [snap $v]] }

proc lay::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { set t $x0; set x0 $x1; set x1 $t }
    if {$y1 < $y0} { set t $y0; set y0 $y1; set y1 $t }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Rectangle centred at (x, y) of width w and height h
proc lay::crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Netlist

proc lay::spice_um {v} {
    # SPICE value (metres, with an optional scale suffix) to microns
    set v [string tolower $v]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $v -> num suf]} {
        error "cannot read the value '$v'"
    }
    # Scale straight to um, because a detour through metres moves 0.4u off 0.4
    set scale [dict create "" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3 k 1e9 meg 1e12 g 1e15]
    # Refuse mil, which SPICE reads as 25.4 um and a plain prefix match as milli
    if {[string match mil* $suf]} { error "the unit mil in '$v' is not supported" }
    set s ""
    foreach k {meg f p n u m k g} {
        if {[string match "${k}*" $suf]} { set s $k; break }
    }
    if {$suf ne "" && $s eq ""} { error "unknown scale in '$v'" }
    return [expr {$num * [dict get $scale $s]}]
}

proc lay::read_netlist {path} {
    if {![file readable $path]} { error "netlist '$path' not found" }
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach raw [split $text "\n"] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s+[;$].*$} $l "" l
        if {[string index $l 0] eq "+"} {
            if {![llength $lines]} { error "continuation line with nothing to continue: $raw" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
            continue
        }
        lappend lines $l
    }
    set subckts [dict create]
    set cur ""
    foreach l $lines {
        regsub -all {\s*=\s*} [string tolower $l] "=" l
        set toks [regexp -all -inline {\S+} $l]
        set t0 [lindex $toks 0]
        if {$t0 eq ".subckt"} {
            if {$cur ne ""} { error "nested .subckt: $l" }
            set cur [lindex $toks 1]
            set pins {}
            foreach t [lrange $toks 2 end] {
                if {[string first = $t] >= 0} { error "subckt parameters are not supported: $l" }
                lappend pins $t
            }
            dict set subckts $cur [dict create pins $pins elems {}]
        } elseif {$t0 eq ".ends"} {
            if {$cur eq ""} { error ".ends without .subckt" }
            set cur ""
        } elseif {$t0 in {.end .global}} {
        } elseif {[string index $t0 0] eq "."} {
            error "unsupported netlist line: $l"
        } elseif {$cur eq ""} {
            error "element outside any subckt: $l"
        } elseif {[string index $t0 0] eq "x"} {
            set pos {}
            set par [dict create]
            foreach t [lrange $toks 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
                    dict set par $k $v
                } else {
                    if {[dict size $par]} { error "cannot parse the line: $l" }
                    lappend pos $t
                }
            }
            if {[llength $pos] < 2} { error "cannot parse the line: $l" }
            set e [dict create name $t0 nets [lrange $pos 0 end-1] model [lindex $pos end] params $par]
            dict with subckts $cur { lappend elems $e }
        } else {
            error "unknown device line (only subcircuit instances, sg13_hv_pmos/nmos and rppd are drawn): $l"
        }
    }
    if {$cur ne ""} { error "missing .ends for $cur" }
    return $subckts
}

# Flatten a subckt into devices: dict name model d g s b w l ng inst path
proc lay::flatten {subckts cell netmap prefix} {
    set devs {}
    foreach e [dict get $subckts $cell elems] {
        set model [dict get $e model]
        set nets {}
        foreach n [dict get $e nets] {
            if {[dict exists $netmap $n]} {
                lappend nets [dict get $netmap $n]
            } else {
                lappend nets "${prefix}${n}"
            }
        }
        set name [dict get $e name]
        if {[dict exists $subckts $model]} {
            set pins [dict get $subckts $model pins]
            if {[llength $pins] != [llength $nets]} {
                error "instance $prefix$name of $model has [llength $nets] nets, the subckt [llength $pins] pins"
            }
            set m [dict create]
            foreach p $pins n $nets { dict set m $p $n }
            foreach d [flatten $subckts $model $m "${prefix}${name}."] {
                if {[dict get $d inst] eq ""} { dict set d inst $name; dict set d sub $model }
                lappend devs $d
            }
        } elseif {$model in {sg13_hv_pmos sg13_hv_nmos}} {
            if {[llength $nets] != 4} { error "device $prefix$name has [llength $nets] nets, not 4" }
            set p [dict get $e params]
            foreach k [dict keys $p] {
                if {$k ni {w l ng m}} { error "device $prefix$name: parameter '$k' is not supported" }
            }
            foreach k {w l} {
                if {![dict exists $p $k]} { error "device $prefix$name has no $k" }
            }
            set ng 1
            if {[dict exists $p ng]} { set ng [dict get $p ng] }
            if {![string is integer -strict $ng] || $ng < 1} { error "device $prefix$name: bad ng '$ng'" }
            if {[dict exists $p m] && [dict get $p m] ne "1"} { error "device $prefix$name: m other than 1 is not supported" }
            foreach k {w l} {
                if {[catch {spice_um [dict get $p $k]} size]} {
                    error "device $prefix$name: $k: $size"
                }
                if {$size <= 0} { error "device $prefix$name: $k=[dict get $p $k] is not positive" }
                set sizes($k) $size
            }
            set type [dict get {sg13_hv_pmos pmos sg13_hv_nmos nmos} $model]
            set fault [::oursq::spec::deviceFault $type $sizes(w) $sizes(l) $ng]
            if {$fault ne ""} { error "device $prefix$name: $fault" }
            lassign $nets d g s b
            lappend devs [dict create name "${prefix}${name}" local $name model $model \
                d $d g $g s $s b $b w $sizes(w) l $sizes(l) ng $ng \
                inst "" sub $cell]
        } elseif {$model eq "rppd"} {
            if {[llength $nets] != 3} { error "resistor $prefix$name has [llength $nets] nets, not 3" }
            set p [dict get $e params]
            foreach k [dict keys $p] {
                if {$k ni {w l m}} { error "resistor $prefix$name: parameter '$k' is not supported" }
            }
            foreach k {w l} {
                if {![dict exists $p $k]} { error "resistor $prefix$name has no $k" }
            }
            if {[dict exists $p m] && [dict get $p m] ne "1"} { error "resistor $prefix$name: m other than 1 is not supported" }
            foreach k {w l} {
                if {[catch {spice_um [dict get $p $k]} size]} {
                    error "resistor $prefix$name: $k: $size"
                }
                set sizes($k) $size
            }
            set fault [resistor_fault $sizes(w) $sizes(l)]
            if {$fault ne ""} { error "resistor $prefix$name: $fault" }
            lassign $nets a b body
            lappend devs [dict create name "${prefix}${name}" local $name model $model \
                a $a b $b body $body w $sizes(w) l $sizes(l) inst "" sub $cell]
        } else {
            error "unknown device type '$model' in $prefix$name"
        }
    }
    return $devs
}

# Return the bound that one rppd segment breaks, or nothing
# The width bound is the specification's, the length floor the kit's.
proc lay::resistor_fault {width length} {
    lassign [::oursq::spec::bound resistorWidth] low high
    if {$width < $low - 1e-9} { return "w $width um is below $low um" }
    if {$width > $high + 1e-9} { return "w $width um is above $high um" }
    variable rppd_lmin
    if {$length < $rppd_lmin - 1e-9} { return "l $length um is below $rppd_lmin um" }
    return {}
}

# Unit cells

# Read a saved .mag into layer -> list of rects in um
# Magic saves a cell in lambda (0.01 um) unless a magscale line halves the unit.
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

# Group rects into columns by overlapping x range: list of {xc y0 y1 x0 x1}, sorted by x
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

# Make (or reuse) a generator cell and learn its terminal geometry
proc lay::unit_cell {model wf l nf guard {yguard ""}} {
    variable cells
    set key [list $model $wf $l $nf $guard]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set extra {}
    if {$yguard ne ""} { set extra [list set_y_to_guard $yguard] }
    set name [magic::gencell_makecell sg13g2::$model w $wf l $l nf $nf m 1 \
        guard $guard topc 0 botc 1 gate_ring 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 100 doports 0 full_metal 1 {*}$extra]
    if {$name eq ""} { error "the kit's generator made no cell for $key" }
    load $name
    save $name
    set r [read_mag $name.mag]
    if {$model eq "sg13_hv_pmos"} {
        set gl hvpmos; set dl hvpdiff; set cl hvpdiffc; set tl hvnsubdiffcont
    } else {
        set gl hvnmos; set dl hvndiff; set cl hvndiffc; set tl hvpsubdiffcont
    }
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
    set gbar [layers $r {metal2 via1}]
    if {![llength $gbar]} { error "$name: no gate via" }
    set info [dict create name $name model $model wf $wf l $l nf $nf guard $guard \
        bbox [bbox [dict values $r]] \
        diff [bbox [layers $r [list $gl $dl $cl]]] \
        gates $gates sd $sd gbar [bbox $gbar]]
    # bbox of everything
    set all {}
    dict for {k v} $r { lappend all {*}$v }
    dict set info bbox [bbox $all]
    if {[dict exists $r nwell]} { dict set info well [bbox [dict get $r nwell]] }
    if {$guard} {
        set tc [layers $r $tl]
        if {![llength $tc]} { error "$name: no guard ring contacts" }
        set top -1e9
        foreach t $tc { if {[lindex $t 3] > $top} { set top [lindex $t 3]; set ring $t } }
        dict set info ringtop $ring
        # pSD.i1: the pSD that Magic writes stops 0.03 short of the n-tap, and must
        # enclose the gate by 0.4: keep the ring's diffusion 0.5 off the gate's top end
        set gtop [lindex [lindex $gates 0] 2]
        set d0 [expr {[lindex $ring 1] - 0.07 - $gtop}]
        if {$d0 < 0.5 - 0.001} {
            if {$yguard ne ""} { error "$name: guard ring still [format %.3f $d0] um from the gate" }
            # the generator's default distance to the guard ring is 0.22 um
            set yg [expr {ceil((0.22 + 0.5 - $d0) * 100.0) / 100.0}]
            cellname delete $name
            file delete -force $name.mag
            return [unit_cell $model $wf $l $nf $guard $yg]
        }
    }
    dict set cells $key $info
    return $info
}

# Make (or reuse) a straight rppd segment and learn its body and end contacts
# Bar contacts break CntB.h1, and vias are left to the block's own wiring.
proc lay::res_cell {w l} {
    variable cells
    set key [list rppd $w $l]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set name [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        guard 0 bar 0 vias 0 doports 0 full_metal 1]
    if {$name eq ""} { error "the kit's generator made no cell for $key" }
    load $name
    save $name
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
    set all {}
    dict for {k v} $r { lappend all {*}$v }
    set info [dict create name $name w $w l $l bbox [bbox $all] \
        poly [bbox [layers $r {poly polycont ppolyres}]] ends $ends]
    dict set cells $key $info
    return $info
}

# Place a cell with its bounding box's lower left corner at (x, y) and return the instance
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

# Placement

# A unit: one generator cell drawing nf fingers of a device (or a dummy)
proc lay::unit {dev nf {dummy ""}} {
    # dev: device dict.  dummy: supply net for a dummy with dev's finger geometry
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

# Split a device into units of `per` fingers (the last one may be smaller)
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

# Two halves (for common centroid): ng/2 each, the first half larger if odd
proc lay::halves {dev} {
    set ng [dict get $dev ng]
    if {$ng == 1} { return [list [unit $dev 1]] }
    set a [expr {($ng + 1) / 2}]
    return [list [unit $dev $a] [unit $dev [expr {$ng - $a}]]]
}

# Build a row: units placed left to right from x0 with their diffusion bottoms on y=0
# (relative), guard = 1 for units in their own well.  Returns a row dict.
proc lay::make_row {name units guard} {
    variable tp
    set placed {}
    set x 0.0
    foreach u $units {
        set c [unit_cell [dict get $u model] [dict get $u wf] [dict get $u l] [dict get $u nf] $guard]
        dict set u cell $c
        dict set u guard $guard
        lassign [dict get $c diff] dx0 dy0 dx1 dy1
        if {$guard} {
            lassign [dict get $c well] wx0 wy0 wx1 wy1
            # well edge at x; offset maps local -> row coordinates
            set ox [expr {$x - $wx0}]
            set x [expr {$x + ($wx1 - $wx0) + 2.0}]   ;# NW.b1 1.8 between wells
        } else {
            set ox [expr {$x - $dx0}]
            set x [expr {$x + ($dx1 - $dx0) + 0.6}]
        }
        dict set u ox [snap $ox]
        dict set u oy [snap [expr {-$dy0}]]
        lappend placed $u
    }
    # nets on this row and their track order
    set nets {}
    foreach u $placed {
        set nf [dict get $u nf]
        for {set k 0} {$k <= $nf} {incr k} {
            set n [expr {$k % 2 == 0 ? [dict get $u d] : [dict get $u s]}]
            if {$n ni $nets} { lappend nets $n }
        }
        if {[dict get $u g] ni $nets} { lappend nets [dict get $u g] }
    }
    return [dict create name $name units $placed nets $nets guard $guard]
}

# Track order for a row: inputs between shield lines first (nearest the gate bars), then the rest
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

# Geometry of a row relative to its diffusion line: tracks and extent
proc lay::row_geometry {row} {
    variable tp
    variable tw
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
    set ty [dict create]
    set i 0
    foreach n $order {
        # the shield net may occur several times: keep a list per net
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

# Place a row's units with the row's relative origin at (X, Y); fills in absolute geometry
proc lay::place_row {row X Y} {
    variable insts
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
        lappend insts $u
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

# Input gate bars of a row, relative to the row: left edge of the first one and the
# height range from the gate bars to the top shield track; empty if the row has no input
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

# Wiring

# Connection points of a placed row: list of {net x kind ...}
#   S/D:  via1 on the strip (at the track if it lies on the strip) + metal2 to the track
#   gate: metal2 stub from the gate bar up over the first gate to the track
proc lay::wire_row {row} {
    variable tw
    variable inputs
    variable shield
    set pts [dict create]   ;# net -> list of x where it lands on its track
    set ty [dict get $row gty]
    set shields {}
    set flanks {}
    if {[dict exists $ty $shield]} { set shields [lsort -real [dict get $ty $shield]] }
    foreach u [dict get $row units] {
        set c [dict get $u cell]
        set ox [dict get $u gx]; set oy [dict get $u gy]
        set nf [dict get $u nf]
        set l [dict get $u l]
        # gate
        set g [dict get $u g]
        set gy [lindex [dict get $ty $g] 0]
        lassign [lindex [dict get $c gates] 0] gxc
        set gxc [expr {$gxc + $ox}]
        lassign [dict get $c gbar] a b cc d
        # stub must clear the source/drain pads: half pitch at least 0.51
        if {($l + 0.38) / 2.0 < 0.51} { error "gate length $l too short for the gate stubs" }
        rect metal2 [expr {$gxc - $tw/2}] [expr {$b + $oy}] [expr {$gxc + $tw/2}] [expr {$gy + 0.25}]
        crect via2 $gxc $gy 0.2 0.2
        dict lappend pts $g $gxc
        set sdl [dict get $c sd]
        if {$g in $inputs} {
            foreach line [shield_stub $u $gxc $gy $shields $ty] {
                dict lappend pts $shield [lindex $line 0]
                lappend flanks $line
            }
            foreach k {d s} {
                if {[dict get $u $k] in $inputs} { error "unit of [dict get $u dev]: input [dict get $u $k] on a source or drain" }
            }
        }
        # source / drain strips
        for {set k 0} {$k <= $nf} {incr k} {
            set n [expr {$k % 2 == 0 ? [dict get $u d] : [dict get $u s]}]
            lassign [lindex $sdl $k] xc sy0 sy1 sx0 sx1
            set xc [expr {$xc + $ox}]
            set sy0 [expr {$sy0 + $oy}]; set sy1 [expr {$sy1 + $oy}]
            set y [lindex [dict get $ty $n] 0]
            set vy [expr {min(max($y, $sy0 + 0.16), $sy1 - 0.16)}]
            set vy [snap $vy]
            crect metal1 $xc $vy 0.3 0.32
            crect via1 $xc $vy 0.2 0.2
            rect metal2 [expr {$xc - $tw/2}] [expr {min($vy,$y) - 0.25}] [expr {$xc + $tw/2}] [expr {max($vy,$y) + 0.25}]
            crect via2 $xc $y 0.2 0.2
            dict lappend pts $n $xc
            # in its own well, the source ties the well's ring (bulk = source)
            if {[dict get $u guard] && $k % 2 == 1} {
                if {[dict get $u b] ne [dict get $u s]} { error "unit of [dict get $u dev]: bulk is not the source" }
                lassign [dict get $c ringtop] ra rb rc rd
                # Start the tie at the source's own pad when that lies near the strip top, for M1.b
                rect metal1 [expr {$xc - 0.15}] [expr {min($sy1 - 0.2, $vy)}] [expr {$xc + 0.15}] [expr {($rb + $rd)/2.0 + $oy}]
            }
        }
    }
    if {[llength $shields]} {
        foreach x [separate_gates $row [lindex $shields 0] $flanks] { dict lappend pts $shield $x }
    }
    # tracks: from the first to the last landing point (columns extend them later)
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

# Shield an input's gate stub with a vss line on each side, from just above the gate bar
# to the first shield track above the input's own track.  Returns the lines as {x y0 y1}.
proc lay::shield_stub {u gxc gy shields ty} {
    variable tw
    set c [dict get $u cell]
    set ox [dict get $u gx]; set oy [dict get $u gy]
    set top ""
    foreach y $shields { if {$y > $gy} { set top $y; break } }
    if {$top eq ""} { error "no shield track above the input track of [dict get $u dev]" }
    set y0 [expr {[lindex [dict get $c gbar] 3] + $oy + 0.25}]
    set y1 [expr {$top + 0.12}]
    # source/drain pads, as wire_row draws them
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

# Put a vss line between the gate bars of neighbouring units where one of them is an input,
# tied to the lowest shield track.  Returns the lines' x.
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
        # join a stub's shield line that comes closer than the metal2 spacing (short gates)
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

# Resistor block

# Follow a series chain of rppd segments from one net to another
# Every inner node must join exactly two segments and nothing else, because the
# block wires only the chain.  Returns the segments in order, each with its
# entry net first.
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

# Slots of the block, left to right, with the two chains interleaved in pairs
# A B, B A, A B, ... puts both chains on one centroid for an even count.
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

    # Close each end with a plain poly strip the shape of its neighbour, so that
    # the outer segments see the same poly on both sides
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

# Chain ends of a plan as {net slot dy}, with dy from the poly bottom
# A chain enters at the bottom of its first segment, so it leaves at the bottom
# after an even count of segments and at the top after an odd one.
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

# Pick the nearest metal3 track of each chain end's net for its metal4 column
# Returns the joins as {net x y row track} and the clashes of a track, stretched
# right to its column, with another end's metal3 pad.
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

# Draw the block with the left edge of its first segment's poly at X and every
# segment's poly bottom at Y.  Each chain enters at the bottom of its first
# segment; its links alternate between the ends, on metal1 between neighbours
# and on metal2 over the segments in between.  Returns the chain ends as
# {net x y}, each with a via stack up to metal3 and via3, and the EXTBlock
# rectangles that Magic leaves out of the GDS.
proc lay::res_draw {plan X Y} {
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

    # Pad every end contact, for the metal1 area rule
    foreach slot $slots {
        foreach e [dict get $slot ends] { crect metal1 {*}$e 0.46 0.3 }
    }

    # Link the segments of each chain and collect the chain ends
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
    foreach t $terminals {
        lassign $t net x y
        crect via1 $x $y 0.2 0.2
        crect metal2 $x $y 0.3 0.5
        crect via2 $x $y 0.2 0.2
        crect metal3 $x $y 0.3 0.5
        crect via3 $x $y 0.2 0.2
        lappend busy [list $y [expr {$x - 0.15}] [expr {$x + 0.15}] $net]
    }

    # Check that no two metal2 links or stacks at one end come closer than the metal2 spacing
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

    # Cover each segment with EXTBlock 0.18 beyond its poly, joined across the pitch
    set blocks {}
    foreach slot $slots {
        if {[dict get $slot chain] < 0} continue
        set x [dict get $slot x]
        lappend blocks [list [expr {$x - $pitch / 2.0}] [expr {$Y - 0.18}] \
            [expr {$x + $pitch / 2.0}] [expr {[dict get $slot top] + 0.18}]]
    }
    return [dict create terminals $terminals blocks $blocks]
}

# Taps

# Horizontal or vertical tap bar (diffusion + contact + metal1) from (x0,y0) to (x1,y1), centre line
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

# Main

proc lay::main {} {
    variable insts
    variable taps
    variable tw
    variable cp
    variable cw
    variable tapw
    variable inputs
    variable shield

    if {![info exists ::env(NETLIST)]} { error "NETLIST is not set" }
    set top multiplier
    foreach f [list $top.gds $top.mag wells.spice] { file delete -force $f }
    foreach f [glob -nocomplain sg13_hv_*.mag rppd_*.mag] { file delete -force $f }

    set subckts [read_netlist $::env(NETLIST)]
    if {![dict exists $subckts $top]} { error "no subckt $top in $::env(NETLIST)" }
    set ports [dict get $subckts $top pins]
    set m [dict create]
    foreach p $ports { dict set m $p $p }
    set devs [flatten $subckts $top $m ""]
    note "[llength $devs] devices read from $::env(NETLIST)"
    foreach n {vdd vss} { if {$n ni $ports} { error "port $n missing" } }

    # index devices by instance and local name; check models and bulks
    set D [dict create]
    foreach d $devs {
        dict set D [dict get $d inst] [dict get $d local] $d
    }
    set convs {}
    foreach e [dict get $subckts $top elems] {
        if {[dict get $e model] eq "vi_convertor"} { lappend convs [dict get $e name] }
    }
    if {[llength $convs] != 4} { error "[llength $convs] vi_convertor instances, 4 expected" }
    set mir {}; set bia {}
    foreach e [dict get $subckts $top elems] {
        if {[dict get $e model] eq "mirror"} { lappend mir [dict get $e name] }
        if {[dict get $e model] eq "bias"} { lappend bia [dict get $e name] }
    }
    if {[llength $mir] != 1 || [llength $bia] != 1} { error "one mirror and one bias instance expected" }
    set mir [lindex $mir 0]; set bia [lindex $bia 0]
    set used [dict create]
    proc ::lay::get {D inst loc model used_var} {
        upvar $used_var used
        if {![dict exists $D $inst $loc]} { error "device $inst.$loc not in the netlist" }
        set d [dict get $D $inst $loc]
        if {[dict get $d model] ne $model} { error "device $inst.$loc is [dict get $d model], $model expected" }
        dict set used [dict get $d name] 1
        return $d
    }
    foreach c $convs {
        foreach k {xm1 xm2 xm3} { set dv($c,$k) [get $D $c $k sg13_hv_pmos used] }
        foreach k {xm1 xm3} {
            if {[dict get $dv($c,$k) b] ne "vdd"} { error "$c.$k bulk is not vdd" }
        }
        if {[dict get $dv($c,xm2) b] ne [dict get $dv($c,xm2) s]} { error "$c.xm2 bulk is not its source" }
    }
    foreach k {xmd xmo} { set dv($k) [get $D $mir $k sg13_hv_nmos used] }
    foreach k {xnd xn1 xn2} { set dv($k) [get $D $bia $k sg13_hv_nmos used] }
    foreach k {xr1 xr2 xr3} { set dv($k) [get $D $bia $k sg13_hv_pmos used] }
    foreach k {xmd xmo xnd xn1 xn2} {
        if {[dict get $dv($k) b] ne "vss"} { error "$k bulk is not vss" }
    }
    foreach k {xr1 xr2} { if {[dict get $dv($k) b] ne "vdd"} { error "$k bulk is not vdd" } }
    if {[dict get $dv(xr3) b] ne [dict get $dv(xr3) s]} { error "xr3 bulk is not its source" }

    # Count the terminals on each net, ports included
    set uses [dict create]
    foreach p $ports { dict incr uses $p }
    foreach d $devs {
        set keys [expr {[dict get $d model] eq "rppd" ? {a b body} : {d g s b}}]
        foreach k $keys { dict incr uses [dict get $d $k] }
    }

    # Chain the bias resistors from each replica down to its bias nMOS
    set resistors [dict create]
    foreach d $devs {
        if {[dict get $d model] ne "rppd"} continue
        if {[dict get $d inst] ne $bia} { error "resistor [dict get $d name] is outside the bias cell" }
        if {[dict get $d body] ne "vss"} { error "resistor [dict get $d name] body is not vss" }
        dict set resistors [dict get $d name] $d
    }
    set chains {}
    foreach {replica sink} {xr1 xn1 xr3 xn2} {
        set segments [chain $resistors [dict get $dv($replica) d] [dict get $dv($sink) d] $uses]
        foreach r $segments {
            dict unset resistors [dict get $r name]
            dict set used [dict get $r name] 1
        }
        lappend chains $segments
    }
    foreach d $devs {
        if {![dict exists $used [dict get $d name]]} { error "device [dict get $d name] has no place in the layout" }
    }

    # Rows
    # common centroid along a row: A B C D R D C B A (halves of each quad device)
    proc ::lay::cc_row {convs dv key mid} {
        upvar $dv d
        set first {}; set second {}
        foreach c $convs {
            lassign [halves $d($c,$key)] h1 h2
            lappend first $h1
            if {$h2 ne ""} { set second [linsert $second 0 $h2] }
        }
        return [concat $first $mid $second]
    }
    set c0 [lindex $convs 0]
    # core rows in the vdd well: M3 quad with XR1 in the middle, M1 quad with XR2
    set p1 [cc_row $convs dv xm3 [list [unit $dv(xr1) [dict get $dv(xr1) ng]]]]
    set p2 [cc_row $convs dv xm1 [list [unit $dv(xr2) [dict get $dv(xr2) ng]]]]
    set p1 [concat [list [unit $dv($c0,xm3) 1 vdd]] $p1 [list [unit $dv($c0,xm3) 1 vdd]]]
    set p2 [concat [list [unit $dv($c0,xm1) 1 vdd]] $p2 [list [unit $dv($c0,xm1) 1 vdd]]]
    # M2 quad, each half in its own well, with XR3 (in its own well too) in the middle,
    # right under the core array; the end dummies sit in wells of their own at vdd
    set x2 [cc_row $convs dv xm2 [list [unit $dv(xr3) [dict get $dv(xr3) ng]]]]
    set x2 [concat [list [unit $dv($c0,xm2) 1 vdd]] $x2 [list [unit $dv($c0,xm2) 1 vdd]]]
    # mirror: 2-finger units interleaved, two rows point-symmetric
    set ua [split_dev $dv(xmd) 2]; set ub [split_dev $dv(xmo) 2]
    set seq {}
    foreach a $ua b $ub {
        if {$a ne ""} { lappend seq $a }
        if {$b ne ""} { lappend seq $b }
    }
    set h [expr {([llength $seq] + 1) / 2}]
    set n1 [lrange $seq 0 [expr {$h - 1}]]
    set n2 [lreverse [lrange $seq $h end]]
    set n1 [concat [list [unit $dv(xmd) 1 vss]] $n1 [list [unit $dv(xmd) 1 vss]]]
    set n2 [concat [list [unit $dv(xmd) 1 vss]] $n2 [list [unit $dv(xmd) 1 vss]]]
    # bias nMOS: 2-finger units; each device's first half round robin in row b1 and its
    # second half in row b2, mirrored. A device with an odd finger count (N2 has 7)
    # ends in a one-finger unit, so its centroid is off the others' and the rows are
    # point-symmetric only for even counts.
    set r1 {}; set r2 {}
    foreach k {xnd xn1 xn2} {
        set L [split_dev $dv($k) 2]
        set h [expr {([llength $L] + 1) / 2}]
        lappend r1 [lrange $L 0 [expr {$h - 1}]]
        lappend r2 [lrange $L $h end]
    }
    proc ::lay::round_robin {lists} {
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
    set b1 [round_robin $r1]
    set b2 [lreverse [round_robin $r2]]
    set b1 [concat [list [unit $dv(xnd) 1 vss]] $b1 [list [unit $dv(xnd) 1 vss]]]
    set b2 [concat [list [unit $dv(xnd) 1 vss]] $b2 [list [unit $dv(xnd) 1 vss]]]

    # make the top cell
    load $top
    box values 0 0 0 0

    set R(b1) [row_geometry [make_row b1 $b1 0]]
    set R(b2) [row_geometry [make_row b2 $b2 0]]
    set R(n1) [row_geometry [make_row n1 $n1 0]]
    set R(n2) [row_geometry [make_row n2 $n2 0]]
    set R(x2) [row_geometry [make_row x2 $x2 1]]
    set R(p1) [row_geometry [make_row p1 $p1 0]]
    set R(p2) [row_geometry [make_row p2 $p2 0]]
    set plan [res_plan $chains]
    load $top

    set rows {b1 b2 n1 n2 x2 p1 p2}
    set gap 0.7          ;# row extent to tap bar edge
    set hw [expr {$tapw / 2.0}]
    set xin 0.0          ;# left edge of the rows

    # Metal4 columns: nets on tracks in more than one row, and the supplies (tap bars)
    set rowsof [dict create]
    foreach r $rows {
        foreach n [dict get $R($r) order] {
            if {![dict exists $rowsof $n] || $r ni [dict get $rowsof $n]} { dict lappend rowsof $n $r }
        }
    }
    set colnets {}
    foreach n [dict keys $rowsof] {
        if {[llength [dict get $rowsof $n]] > 1 || $n in {vdd vss}} { lappend colnets $n }
    }
    # order: vss first, inputs flanked by vss, then the others
    set corder [list $shield]
    foreach n $colnets { if {$n in $inputs} { lappend corder $n $shield } }
    foreach n $colnets { if {$n ni $inputs && $n ne $shield} { lappend corder $n } }
    note "metal4 columns, left to right: $corder"
    set colx [dict create]
    set cx [expr {$xin + 1.0 + $hw + 1.5}]
    foreach n $corder {
        dict lappend colx $n [snap $cx]
        set cx [expr {$cx + $cp}]
    }

    # Floorplan, bottom to top:
    #   outer ptap ring | b1 | strip | b2 | strip | n1 | strip | n2 | strip | x2 | nwell: ring p1 strip p2 ring | outer ring
    set y 0.0
    # outer ring bottom centre line
    set oring_y0 [expr {$y - $gap - $hw}]
    set order {b1 b2 n1 n2}
    set stripys {}
    foreach r $order {
        lassign [dict get $R($r) ext] a b c d
        set at($r) [list [expr {$xin - $a}] [expr {$y - $b}]]
        set y [expr {$y + ($d - $b)}]
        # strip above
        lappend stripys [expr {$y + $gap + $hw}]
        set y [expr {$y + 2*$gap + $tapw}]
    }
    # M2 wells row
    set y [expr {$y + 0.6}]
    lassign [dict get $R(x2) ext] a b c d
    set at(x2) [list [expr {$xin - $a}] [expr {$y - $b}]]
    set y [expr {$y + ($d - $b)}]
    # pMOS group: nwell edge 2.2 above the wells, ring 1.0 inside the nwell
    set nw_y0 [expr {$y + 2.2}]
    set pring_y0 [expr {$nw_y0 + 1.0 + $hw}]
    set y [expr {$pring_y0 + $hw + 0.9}]
    set pstrips {}
    foreach r {p1 p2} {
        lassign [dict get $R($r) ext] a b c d
        set at($r) [list [expr {$xin + 1.0 + $hw + 0.9 - $a}] [expr {$y - $b}]]
        set y [expr {$y + ($d - $b)}]
        if {$r ne "p2"} {
            lappend pstrips [expr {$y + $gap + $hw}]
            set y [expr {$y + 2*$gap + $tapw}]
        }
    }
    set pring_y1 [expr {$y + 0.9 + $hw}]
    set nw_y1 [expr {$pring_y1 + $hw + 1.0}]
    set oring_y1 [expr {$nw_y1 + 1.0 + $hw}]

    # Move the input rows right until no metal4 column that passes their gate stubs lies
    # over an input unit.  Coupling from the x nodes, r and out would bypass the shields.
    set reach [dict create vss [list $oring_y0 $oring_y1] vdd [list $pring_y0 $pring_y1]]
    foreach r $rows {
        lassign $at($r) X Y
        dict for {n ys} [dict get $R($r) ty] {
            foreach yy $ys { dict lappend reach $n [expr {$yy + $Y}] }
        }
    }
    foreach group {x2 {p1 p2}} {
        set shift 0.0
        foreach r $group {
            set zone [input_zone $R($r)]
            if {![llength $zone]} continue
            lassign $at($r) X Y
            lassign $zone first lo hi
            set clear -1e9
            foreach n $corder {
                set ys [dict get $reach $n]
                if {[tcl::mathfunc::min {*}$ys] < $hi + $Y && [tcl::mathfunc::max {*}$ys] > $lo + $Y} {
                    foreach x [dict get $colx $n] { set clear [expr {max($clear, $x + $cw/2 + 0.5)}] }
                }
            }
            set shift [expr {max($shift, $clear - ($first + $X))}]
        }
        if {$shift > 0} {
            set what [expr {[llength $group] > 1 ? "rows" : "row"}]
            note [format "%s %s moved %.2f um right, clear of the metal4 columns" $what [join $group " and "] $shift]
            foreach r $group { lset at($r) 0 [expr {[lindex $at($r) 0] + $shift}] }
        }
    }
    foreach r $rows {
        set R($r) [place_row $R($r) {*}$at($r)]
    }

    # x extents
    set xmax -1e9
    foreach r $rows {
        lassign [dict get $R($r) gext] a b c d
        set xmax [expr {max($xmax, $c)}]
    }
    set pxmax -1e9
    foreach r {p1 p2} {
        lassign [dict get $R($r) gext] a b c d
        set pxmax [expr {max($pxmax, $c)}]
    }
    set pring_x0 [expr {$xin + 1.0 + $hw}]
    set pring_x1 [expr {$pxmax + 0.9 + $hw}]
    set nw_x0 [expr {$pring_x0 - $hw - 1.0}]
    set nw_x1 [expr {$pring_x1 + $hw + 1.0}]
    set xmax [expr {max($xmax, $nw_x1)}]

    # Place the resistor block right of the rows above b1, clear of the tracks it joins
    set clear 1.5
    set by [expr {[lindex $stripys 0] + $hw + $clear + 0.18}]
    set ends [res_ends $plan]
    # EXTBlock reaches half the spacing beyond the outer segments
    set margin [expr {([dict get $plan pitch] - [dict get $plan wide]) / 2.0}]
    for {set try 0} {1} {incr try} {
        set top_y [expr {$by + [dict get $plan height]}]
        set bx -1e9
        foreach r $rows {
            lassign [dict get $R($r) gext] a b c d
            if {$b < $top_y + 0.18 + $clear && $d > $by - 0.18 - $clear} { set bx [expr {max($bx, $c)}] }
        }
        if {$nw_y0 < $top_y + 0.18 + $clear && $nw_y1 > $by - 0.18 - $clear} { set bx [expr {max($bx, $nw_x1)}] }
        set bx [snap [expr {$bx + $clear + $margin}]]
        set tracks [dict create]
        foreach r $rows { dict set tracks $r [dict get $R($r) gty] }
        set joins [res_joins $plan $ends $tracks $bx $by]
        if {![llength [dict get $joins clash]]} break
        if {$try == 40} { error "no place for the rppd block: [dict get $joins clash]" }
        set by [snap [expr {$by + 0.6}]]
    }
    set bx1 [expr {$bx + [dict get $plan width]}]
    set by1 [expr {$by + [dict get $plan height]}]
    set xmax [expr {max($xmax, $bx1 + $margin + $clear - $gap)}]
    set oring_y1 [expr {max($oring_y1, $by1 + 0.18 + $clear + $hw)}]
    note [format "rppd block: %d segments and 2 poly dummies at a pitch of %.2f um, %.2f x %.2f um at (%.2f, %.2f)" \
        [expr {[llength [dict get $plan slots]] - 2}] [dict get $plan pitch] [dict get $plan width] [dict get $plan height] $bx $by]

    rect nwell $nw_x0 $nw_y0 $nw_x1 $nw_y1
    ring n vdd $pring_x0 $pring_y0 $pring_x1 $pring_y1
    foreach sy $pstrips { strip n vdd $pring_x0 $pring_x1 $sy }
    # outer substrate ring
    set oring_x0 [expr {$xin - $gap - $hw}]
    set oring_x1 [expr {$xmax + $gap + $hw}]
    ring p vss $oring_x0 $oring_y0 $oring_x1 $oring_y1

    # Stop the strips that would run into the resistor block short of it
    foreach sy $stripys {
        set x1 $oring_x1
        if {$sy + $hw > $by - 0.18 - $clear && $sy - $hw < $by1 + 0.18 + $clear} {
            set x1 [expr {$bx - $margin - $clear - $hw}]
        }
        strip p vss $oring_x0 $x1 $sy
    }

    foreach r $rows {
        set us {}
        foreach u [dict get $R($r) units] { lappend us "[dict get $u dev]/[dict get $u nf]" }
        note "row $r: units $us"
        note "row $r: tracks from the gate bars up: [dict get $R($r) order]"
    }

    # Wires inside rows
    set alltracks {}
    foreach r $rows {
        set R($r) [wire_row $R($r)]
        foreach t [dict get $R($r) tracks] { lappend alltracks [concat $t $r] }
    }

    # Column landings
    # tracks: span landing points, the net's columns and, for shields, the inputs they flank
    set spans [dict create]
    foreach t $alltracks {
        lassign $t n y xs r
        set xl $xs
        if {[dict exists $colx $n]} { lappend xl {*}[dict get $colx $n] }
        if {![llength $xl]} { continue }
        dict set spans "$r $y" [list $n [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl] $r $y]
    }
    # shields cover the rows' input tracks
    foreach r $rows {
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
    # Stretch the joined tracks to the resistor block's columns
    foreach j [dict get $joins joins] {
        lassign $j n x y r t
        lassign [dict get $spans "$r $t"] sn a b
        if {$sn ne $n} { error "track of row $r at y $t is $sn, not $n" }
        dict set spans "$r $t" [list $n [expr {min($a, $x)}] [expr {max($b, $x)}] $r $t]
    }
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
    # supplies: via stacks where their columns cross their tap bars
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
            dict lappend colspan $n $y
        }
    }
    dict for {n ys} $colspan {
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        foreach x [dict get $colx $n] {
            rect metal4 [expr {$x - $cw/2}] [expr {$lo - 0.25}] [expr {$x + $cw/2}] [expr {$hi + 0.25}]
        }
    }
    # Draw the resistor block and its metal4 columns, which must not pass over an input unit
    set block [res_draw $plan $bx $by]
    foreach j [dict get $joins joins] {
        lassign $j n x y r t
        crect via3 $x $t 0.2 0.2
        rect metal4 [expr {$x - $cw/2}] [expr {min($y, $t) - 0.25}] [expr {$x + $cw/2}] [expr {max($y, $t) + 0.25}]
        foreach row $rows {
            if {![llength [input_zone $R($row)]]} continue
            lassign [dict get $R($row) gext] a b c d
            if {$x > $a - 0.5 && $x < $c + 0.5 && min($y, $t) < $d && max($y, $t) > $b} {
                error "the rppd column of $n passes over row $row, which carries an input"
            }
        }
    }
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [lmap r [dict get $block blocks] {lmap v $r {format %.3f [snap $v]}}]]
    units {*}$saved

    # nets that still have a single landing point and no column need nothing more;
    # check that every net with two or more rows got a column
    dict for {n rs} $rowsof {
        if {[llength $rs] > 1 && ![dict exists $colspan $n]} { error "net $n is not joined" }
    }

    # Port labels on the first metal3 track of each port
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

    # List the M2 wells, each tied to its convertor's node x
    set f [open wells.spice w]
    puts $f "* Generated by layout/multiplier.tcl: drawn n-wells of the M2 devices (well to substrate), left out by Magic's extraction"
    set i 0
    foreach u [dict get $R(x2) units] {
        set dn [dict get $u dev]
        if {![regexp {^([^.]+)\.xm2$} $dn -> conv]} continue
        incr i
        lassign [dict get $u cell well] a b c d
        set xnet [lindex [split [dict get $u s] .] end]
        puts $f [format "XW%d xdut.%s.%s 0 ddnwpsub l=%.3fu w=%.3fu" $i $conv $xnet [expr {$d - $b}] [expr {$c - $a}]]
    }
    close $f

    # Write
    select top cell
    lassign [box values] a b c d
    note [format "size %.2f x %.2f um = %.0f um2" [expr {$c-$a}] [expr {$d-$b}] [expr {($c-$a)*($d-$b)}]]
    select clear
    writeall force
    save $top

    # Write the GDS under a temporary name and rename it once it is whole
    # A killed Magic leaves a partial file, and gds write only prints a message when it cannot open the file.
    set part $top.gds.part
    file delete -force $part
    gds write $part
    check_gds $part
    file rename -force $part $top.gds
    note "wrote $top.mag, $top.gds and wells.spice"
}

# Follow the records of a GDS stream from its start to the ENDLIB record
proc lay::check_gds {path} {
    if {![file exists $path]} { error "Magic did not write $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set at 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}SuSu length type
        if {$length < 4 || $at + $length > $size} break
        if {$type == 0x0400} return
        incr at $length
    }
    error "$path has no ENDLIB record within its $size bytes"
}

if {[catch {lay::main} err]} {
    puts stderr "multiplier.tcl: ERROR: $err"
    puts stderr $::errorInfo
    # Leave no view that a later step could take for a good one
    foreach view {multiplier.gds multiplier.gds.part multiplier.mag wells.spice} {
        catch {file delete -force $view}
    }
    exit 1
}
quit -noprompt
