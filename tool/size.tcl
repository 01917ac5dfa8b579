# Multiplier sizer

package require Tcl 8.6
package provide oursq::size 1.0

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] wiring.tcl]

namespace eval ::oursq::size {
    # Most passes of each search
    variable passes 8

    # Allowed overdrive loss in V
    variable tolerance 0.005

    # Overdrive search steps in V
    variable coarse 0.01
    variable fine 0.001

    # Bandwidth scan range in Hz
    variable band {1e4 1e9}

    # A half M2 well reaches this far beyond its gates, in um, as the kit's
    # generator draws it with a guard ring.
    variable wellAcross 3.32
    variable wellAlong 3.03

    # Bias resistor kit figures
    variable resistor {}
    # Committed wiring table
    variable wiringPath [file join [file dirname [file dirname [file normalize [info script]]]] spec wiring.tcl]
}

proc ::oursq::size::fail {message} {
    return -code error -errorcode {OURSQ SIZE} "size: $message"
}

# Input readers

proc ::oursq::size::readFits {spec fitDir} {
    set fits {}
    dict for {corner -} [dict get $spec corners] {
        set path [file join $fitDir $corner.tcl]
        if {![file readable $path]} {
            fail "no fit of corner $corner ($path), run make fit"
        }
        if {[catch {::oursq::fit::readFit $path} fit]} {
            fail $fit
        }
        foreach type {pmos nmos} {
            foreach key {w l caps} {
                if {![dict exists $fit $type $key]} {
                    fail "[file tail $path]: $type fit has no $key"
                }
            }
        }
        if {![dict exists $fit pmos well area]} {
            fail "[file tail $path]: pmos fit has no well capacitance"
        }
        dict set fits $corner $fit
    }
    return $fits
}

# Each one-sigma mismatch parameter is divided by sqrt(W L) in um, delvto in V
# and factuo as a fraction.
proc ::oursq::size::readMismatch {path} {
    if {![file readable $path]} {
        fail "the kit's mismatch file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach type {pmos nmos} {
        foreach {key name} {avt delvto abeta factuo} {
            if {![regexp -line "^\\s*\\.param\\s+sg13g2_hv_${type}_${name}_mm\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value] || $value <= 0} {
                fail "[file tail $path]: no usable sg13g2_hv_${type}_${name}_mm"
            }
            dict set result $type $key $value
        }
    }
    return $result
}

# Read the kit's rppd figures
proc ::oursq::size::readResistor {modelDir} {
    set corners [file join $modelDir cornerRES.lib]
    set models [file join $modelDir resistors_mod.lib]
    foreach path [list $corners $models] {
        if {![file readable $path]} {
            fail "the kit's resistor file $path is missing"
        }
    }
    set result {}
    set text [::oursq::fit::readText $corners]
    foreach {key section} {typical res_typ best res_bcs worst res_wcs} {
        if {![regexp -line "^\\.LIB $section\\s*\n((?:.*\n)*?)\\.ENDL $section" $text -> body]
                || ![regexp -line {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} $body -> value]
                || ![string is double -strict $value] || $value <= 0} {
            fail "cornerRES.lib: no usable rsh_rppd in section $section"
        }
        dict set result $key $value
    }
    set text [::oursq::fit::readText $models]
    if {![regexp {\.subckt rppd .*?\.ends rppd} $text body]} {
        fail "resistors_mod.lib: no subcircuit rppd"
    }
    foreach {key name} {tc1 tc1 tc2 tc2 head rzspec} {
        if {![regexp -line "^\\+?\\s*$name=(\\S+)" $body -> value] || ![string is double -strict $value]} {
            fail "resistors_mod.lib: no usable $name in rppd"
        }
        dict set result $key $value
    }
    return $result
}

# Width and length are in m. The body is drawn as equal segments in series,
# each with its two heads. The kit widens the body by 6 nm in its rppd
# subcircuit and by xw = 6 nm more in its r3_cmc card, so 12 nm is added to
# the drawn width.
proc ::oursq::size::rppdResistance {resistor width length segments} {
    return [expr {[dict get $resistor typical] * $length / ($width + 12e-9) + 2.0 * $segments * [dict get $resistor head] / $width}]
}

# Rppd body length in m
proc ::oursq::size::rppdLength {resistor width resistance segments} {
    set body [expr {$resistance - 2.0 * $segments * [dict get $resistor head] / $width}]
    if {$body <= 0} {
        fail "a resistance of [format %.4g $resistance] ohm is below the heads of an rppd of [format %.3g [expr {$width * 1e6}]] um"
    }
    return [expr {$body * ($width + 12e-9) / [dict get $resistor typical]}]
}

# Interpolate between fitted lengths
proc ::oursq::size::atLength {device length} {
    set table [dict get $device lengths]
    set lengths [lsort -real [dict keys $table]]
    if {$length < [lindex $lengths 0] - 1e-9 || $length > [lindex $lengths end] + 1e-9} {
        fail "length $length um is outside the fitted lengths [lindex $lengths 0] to [lindex $lengths end] um"
    }
    set width [dict get $device w]
    set low [lindex $lengths 0]
    set high [lindex $lengths 1]
    foreach candidate [lrange $lengths 1 end] {
        set high $candidate
        if {$candidate >= $length} break
        set low $candidate
    }
    set t [expr {(log($length) - log($low)) / (log($high) - log($low))}]
    set result {}
    foreach {key mode} {k square vt linear lambda log} {
        set v0 [dict get $table $low $key]
        set v1 [dict get $table $high $key]
        switch -- $mode {
            square {
                set v0 [expr {$v0 * $low / $width}]
                set v1 [expr {$v1 * $high / $width}]
                dict set result ksq [expr {$v0 + $t * ($v1 - $v0)}]
            }
            linear { dict set result $key [expr {$v0 + $t * ($v1 - $v0)}] }
            log { dict set result $key [expr {exp(log($v0) + $t * (log($v1) - log($v0)))}] }
        }
    }
    return $result
}

# Device models

# Polynomial current and slope
proc ::oursq::size::poly {k coefficients x} {
    set current 0.0
    set slope 0.0
    set power 1.0
    set index 0
    foreach a $coefficients {
        set current [expr {$current + $a * $power}]
        if {$index < 5} {
            set slope [expr {$slope + ($index + 1) * [lindex $coefficients $index+1] * $power}]
        }
        set power [expr {$power * $x}]
        incr index
    }
    return [list [expr {$k * $current}] [expr {$k * $slope}]]
}

# Returns IL - IR, with drives measured down from vdd. V1d = V1' - V1,
# V2d = V2 - V2', and xm is the common-mode overdrive of M1.
proc ::oursq::size::fourConvertors {k coefficients xm v1d v2d} {
    set u [expr {($v2d + $v1d) / 2.0}]
    set v [expr {($v2d - $v1d) / 2.0}]
    set sum 0.0
    foreach {sign overdrive} [list 1 [expr {$xm + $u}] 1 [expr {$xm - $u}] -1 [expr {$xm + $v}] -1 [expr {$xm - $v}]] {
        set sum [expr {$sum + $sign * [lindex [poly $k $coefficients $overdrive] 0]}]
    }
    return $sum
}

# Equation (18) of the reference with full differences, as IL - IR
proc ::oursq::size::equation18 {k coefficients xm v1d v2d} {
    lassign $coefficients a0 a1 a2 a3 a4 a5
    return [expr {$k * $v1d * $v2d * (2*$a2 + 6*$a3*$xm + 12*$a4*$xm**2 + 20*$a5*$xm**3
        + ($a4 + 5*$a5*$xm) * ($v1d**2 + $v2d**2))}]
}

# Fundamental gain Iout / (V1d A) of equation (18) for a sine of amplitude A on V2d
proc ::oursq::size::fundamental {k coefficients xm v1d amplitude} {
    lassign $coefficients a0 a1 a2 a3 a4 a5
    return [expr {$k * (2*$a2 + 6*$a3*$xm + 12*$a4*$xm**2 + 20*$a5*$xm**3
        + ($a4 + 5*$a5*$xm) * ($v1d**2 + 0.75 * $amplitude**2))}]
}

# Third harmonic over the fundamental
proc ::oursq::size::distortionRatio {k coefficients xm v1d amplitude} {
    lassign $coefficients a0 a1 a2 a3 a4 a5
    set third [expr {$k * abs($a4 + 5*$a5*$xm) * $amplitude**2 / 4.0}]
    return [expr {$third / abs([fundamental $k $coefficients $xm $v1d $amplitude])}]
}

# Returns IL and IR of the core from the square law. Each device keeps its own
# K and VT for the offset sensitivities, because the M2 drive equals the M3
# drive only through their square laws.
proc ::oursq::size::branches {devices vt x y v1d v2d} {
    set il 0.0
    set ir 0.0
    foreach convertor {A B C D} s1 [list [expr {-$v1d/2.0}] [expr {$v1d/2.0}] [expr {-$v1d/2.0}] [expr {$v1d/2.0}]] \
            s2 [list [expr {$v2d/2.0}] [expr {$v2d/2.0}] [expr {-$v2d/2.0}] [expr {-$v2d/2.0}]] \
            m1 {L R R L} {
        lassign [dict get $devices $convertor] k1 t1 k2 t2 k3 t3
        set vin [expr {$vt + $x + $s1}]
        set v2 [expr {2*$vt + $x + $y + $s2}]
        set i3 [expr {$vin > $t3 ? $k3 * ($vin - $t3)**2 : 0.0}]
        set drive2 [expr {$t2 + sqrt($i3 / $k2)}]
        set node [expr {$v2 - $drive2}]
        set i1 [expr {$node > $t1 ? $k1 * ($node - $t1)**2 : 0.0}]
        if {$m1 eq "L"} {
            set il [expr {$il + $i1}]
            set ir [expr {$ir + $i3}]
        } else {
            set ir [expr {$ir + $i1}]
            set il [expr {$il + $i3}]
        }
    }
    return [list $il $ir]
}

proc ::oursq::size::nominalDevices {k vt} {
    set devices {}
    foreach convertor {A B C D} {
        dict set devices $convertor [list $k $vt $k $vt $k $vt]
    }
    return $devices
}

# Output current IL - IO
proc ::oursq::size::output {devices mirror vt x y v1d v2d} {
    lassign [branches $devices $vt $x $y $v1d $v2d] il ir
    lassign $mirror kd td ko to
    set node [expr {$td + sqrt($ir / $kd)}]
    set io [expr {$node > $to ? $ko * ($node - $to)**2 : 0.0}]
    return [expr {$il - $io}]
}

# Convertor conditions

# Margins in V at the worst input peaks. a and b are half of V1d and of the
# V2d amplitude, and drain is the highest drain level of M2 (the L or R node).
proc ::oursq::size::conditions {vt x y a b vdd drain} {
    set vinLow [expr {$vt + $x - $a}]
    set vinHigh [expr {$vt + $x + $a}]
    set v2Low [expr {2*$vt + $x + $y - $b}]
    set v2High [expr {2*$vt + $x + $y + $b}]
    return [dict create \
        inversion [expr {$vinLow - $vt}] \
        saturation [expr {$v2Low - (2*$vinHigh - $vt)}] \
        on [expr {$v2Low - $vinHigh - $vt}] \
        headroom [expr {($vdd - $drain + $vt) - $v2High}]]
}

# Margin each condition must keep
proc ::oursq::size::required {spec name} {
    set margins [dict get $spec margins]
    switch -- $name {
        inversion { return [dict get $margins inversion] }
        saturation - headroom { return [dict get $margins saturation] }
        on { return [dict get $margins on] }
    }
    fail "unknown condition $name"
}

# Corner figures

# Corner figures independent of overdrives
proc ::oursq::size::cornerData {spec fits corner length mirrorLength} {
    variable resistor
    set fit [dict get $fits $corner]
    set p [atLength [dict get $fit pmos] $length]
    set n [atLength [dict get $fit nmos] $mirrorLength]
    set rscale 1.0
    if {[dict size $resistor]} {
        set reference [dict get $spec corners [dict get $spec sizing reference] temp]
        set t [expr {[dict get $spec corners $corner temp] - $reference}]
        set rscale [expr {1.0 + [dict get $resistor tc1] * $t + [dict get $resistor tc2] * $t**2}]
    }
    return [dict create rscale $rscale \
        ksq [dict get $p ksq] vt [dict get $p vt] lambda [dict get $p lambda] \
        poly [dict get $fit pmos poly] \
        nksq [dict get $n ksq] nvt [dict get $n vt] nlambda [dict get $n lambda]]
}

# Sheet resistance spread factors
proc ::oursq::size::spreads {spec} {
    variable resistor
    if {[dict get $spec sizing bias resistor share] == 0 || ![dict size $resistor]} {
        return {1.0}
    }
    set typical [dict get $resistor typical]
    return [list [expr {[dict get $resistor best] / $typical}] 1.0 [expr {[dict get $resistor worst] / $typical}]]
}

# Overdrive at a corner over that at the reference. The replica's part scales
# as 1/sqrt(K) at the fixed bias current, and the part that the series resistor
# drops follows the resistor, times the spread of its sheet resistance.
proc ::oursq::size::scale {spec c ratio {spread 1.0}} {
    set share [dict get $spec sizing bias resistor share]
    return [expr {(1.0 - $share) / sqrt($ratio) + $share * [dict get $c rscale] * $spread}]
}

# Bias current over the reference K and the square of the reference x. iref is
# the current of one replica string, (1 - share) x squared through the
# replica's fingers, and the bias cell draws iref in its diode and both strings.
proc ::oursq::size::biasRatio {spec n1 n2 fingers} {
    set bias [dict get $spec sizing bias]
    set share [dict get $bias resistor share]
    return [expr {(2.0 + double($n2) / $n1) * [dict get $bias replica] * (1.0 - $share)**2 / $fingers}]
}

# Full-scale supply current over K
proc ::oursq::size::supplyOverK {x y v1fs v2fs biasOverK} {
    return [expr {4*$x**2 + 4*$y**2 + 2*$v1fs**2 + $v2fs**2 + $biasOverK}]
}

# V2d amplitude whose output swing is the THD share of the supply current. The
# fundamental G0 A + G2 A^3 is solved by Newton steps. An amplitude that the
# polynomial cannot reach is held at the limit, so that the conditions fail
# there rather than the search.
proc ::oursq::size::thdAmplitude {k coefficients y v1fs supply swing limit} {
    lassign $coefficients a0 a1 a2 a3 a4 a5
    set g0 [fundamental $k $coefficients $y $v1fs 0.0]
    set g2 [expr {0.75 * $k * ($a4 + 5*$a5*$y)}]
    set target [expr {$swing * $supply / (2.0 * $v1fs)}]
    if {$g0 <= 0} {
        return $limit
    }
    set amplitude [expr {$target / $g0}]
    for {set pass 0} {$pass < 50} {incr pass} {
        set value [expr {$g0 * $amplitude + $g2 * $amplitude**3 - $target}]
        set slope [expr {$g0 + 3.0 * $g2 * $amplitude**2}]
        if {$slope <= 0 || $amplitude > $limit} {
            return $limit
        }
        set next [expr {$amplitude - $value / $slope}]
        if {abs($next - $amplitude) < 1e-12} {
            return [expr {min($next, $limit)}]
        }
        set amplitude $next
    }
    return [expr {min($amplitude, $limit)}]
}

# Slack of every condition at every corner for reference overdrives. Each slack
# is the value less its margin, and the headroom (M2's saturation into the
# drain node) also less the guard, which covers the model's error in the levels
# of V2 and the drain nodes. x and y scale as 1/sqrt(K) from the reference
# because the replica holds currents. kRef is the core K at the reference
# corner, which sets the absolute currents of the drain levels.
proc ::oursq::size::margins {spec data reference xRef yRef kRef biasRatio {guard 0.0}} {
    set vdd [dict get $spec vdd]
    set v1fs [dict get $spec fullscale v1d]
    set v2fs [dict get $spec fullscale v2d]
    set vref [dict get $spec load vref]
    set rload [dict get $spec load r]
    set swing [dict get $spec thd swing]
    set ref [dict get $data $reference]
    set iR0 [expr {2.0 * $kRef * ($xRef**2 + $yRef**2)}]
    set nOverdrive [expr {$vref - [dict get $ref nvt]}]

    set result {}
    dict for {corner c} $data {
        set ratio [expr {[dict get $c ksq] / [dict get $ref ksq]}]
        set k [expr {$kRef * $ratio}]
        set vt [dict get $c vt]
        set kn [expr {$iR0 / $nOverdrive**2 * [dict get $c nksq] / [dict get $ref nksq]}]
        set biasOverK [expr {$biasRatio * $xRef**2 / $ratio}]

        # Check each resistor spread
        set slack {}
        foreach spread [spreads $spec] {
            set s [scale $spec $c $ratio $spread]
            set x [expr {$xRef * $s}]
            set y [expr {$yRef * $s}]
            set supply [expr {$k * [supplyOverK $x $y $v1fs $v2fs $biasOverK]}]
            set amplitude [thdAmplitude $k [dict get $c poly] $y $v1fs $supply $swing $vdd]
            set peak $amplitude

            # Find the highest drain level
            set drain $vref
            set devices [nominalDevices $k $vt]
            foreach v2d [list $peak [expr {-$peak}]] {
                lassign [branches $devices $vt $x $y $v1fs $v2d] il ir
                set vr [expr {[dict get $c nvt] + sqrt($ir / $kn)}]
                set vl [expr {$vref + ($il - $ir) * $rload}]
                set drain [expr {max($drain, $vr, $vl)}]
            }
            dict for {name value} [conditions $vt $x $y [expr {$v1fs / 2.0}] [expr {$peak / 2.0}] $vdd $drain] {
                set reserve [expr {$name eq "headroom" ? $guard : 0.0}]
                set value [expr {$value - [required $spec $name] - $reserve}]
                if {![dict exists $slack $name] || $value < [dict get $slack $name]} {
                    dict set slack $name $value
                }
            }
            if {$spread == 1.0} {
                set typical [dict create x $x y $y amplitude $amplitude supply $supply drain $drain]
            }
        }
        dict set result $corner [dict merge $typical [dict create k $k vt $vt slack $slack]]
    }
    return $result
}

# Least slack, corner and condition
proc ::oursq::size::worstSlack {margins} {
    set worst {}
    dict for {corner entry} $margins {
        dict for {name value} [dict get $entry slack] {
            if {$worst eq {} || $value < [lindex $worst 0]} {
                set worst [list $value $corner $name]
            }
        }
    }
    return $worst
}

# Overdrive search

# With the rule least, x + y is taken as small as the conditions allow, because
# the offset grows with both overdrives while the bandwidth bound sets the core
# length. With the rule largest, it is taken as large as they allow. Then x is
# taken as large as it can be. Where no point keeps every condition, the point
# of the largest least slack is taken.
proc ::oursq::size::overdrives {spec data reference kRef biasRatio} {
    variable coarse
    variable fine
    set low [expr {[dict get $spec fullscale v1d] / 2.0}]
    set best {}
    set fallback {}

    # Scan x in coarse steps
    set steps [expr {int(round((1.0 - $low) / $coarse))}]
    for {set index 0} {$index <= $steps} {incr index} {
        consider [expr {$low + $index * $coarse}]
    }

    # Refine around the coarse choice
    set centre [expr {$best ne {} ? [lindex $best 0] : [lindex $fallback 0]}]
    set steps [expr {int(round(2 * $coarse / $fine))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set x [expr {$centre - $coarse + $index * $fine}]
        if {$x >= $low} {
            consider $x
        }
    }
    if {$best ne {}} {
        return [list {*}$best 1]
    }
    return [list [lindex $fallback 0] [lindex $fallback 1] 0]
}

# Weigh one candidate x
proc ::oursq::size::consider {x} {
    upvar 1 spec spec data data reference reference kRef kRef biasRatio biasRatio best best fallback fallback
    lassign [columnBest $spec $data $reference $kRef $biasRatio $x] y slack edge
    if {$fallback eq {} || $slack > [lindex $fallback 2]} {
        set fallback [list $x $y $slack]
    }
    if {$slack < 0} return
    if {$best eq {}} {
        set best [list $x $edge]
        return
    }
    set sense [sense $spec]
    set sum [expr {$sense * ($x + $edge)}]
    set bestSum [expr {$sense * ([lindex $best 0] + [lindex $best 1])}]
    if {$sum > $bestSum + 1e-4 || (abs($sum - $bestSum) <= 1e-4 && $x > [lindex $best 0])} {
        set best [list $x $edge]
    }
}

# Sign of the overdrive rule
proc ::oursq::size::sense {spec} {
    return [expr {[dict get $spec sizing overdrives] eq "least" ? -1 : 1}]
}

# For one x, return the y of the largest least slack, that slack, and the edge
# of the range of y that keeps every condition (its bottom for the rule least,
# else its top).
proc ::oursq::size::columnBest {spec data reference kRef biasRatio x} {
    set slackAt [list apply {{spec data reference kRef biasRatio x y} {
        lindex [::oursq::size::worstSlack [::oursq::size::margins $spec $data $reference $x $y $kRef $biasRatio \
            [dict get $spec sizing guard]]] 0
    }} $spec $data $reference $kRef $biasRatio $x]

    # Search y by golden section
    set a 0.0
    set b 2.0
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$slackAt $c]
    set fd [{*}$slackAt $d]
    for {set pass 0} {$pass < 30} {incr pass} {
        if {$fc > $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$slackAt $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$slackAt $d]
        }
    }
    set y [expr {($a + $b) / 2.0}]
    set slack [{*}$slackAt $y]
    if {$slack < 0} {
        return [list $y $slack $y]
    }

    # Bisect for the range top
    if {[sense $spec] > 0} {
        set low $y
        set high 2.0
        if {[{*}$slackAt $high] >= 0} {
            return [list $y $slack $high]
        }
        for {set pass 0} {$pass < 30} {incr pass} {
            set mid [expr {($low + $high) / 2.0}]
            if {[{*}$slackAt $mid] >= 0} {
                set low $mid
            } else {
                set high $mid
            }
        }
        return [list $y $slack $low]
    }

    # Bisect for the range bottom
    set low 0.0
    set high $y
    if {[{*}$slackAt $low] >= 0} {
        return [list $y $slack $low]
    }
    for {set pass 0} {$pass < 30} {incr pass} {
        set mid [expr {($low + $high) / 2.0}]
        if {[{*}$slackAt $mid] >= 0} {
            set high $mid
        } else {
            set low $mid
        }
    }
    return [list $y $slack $high]
}

# Bias ratios

# The ratio n2/n1 sets y/x = 2 sqrt(n2/n1) - 1, so for each pair near the ratio
# asked, x is moved along that line to the edge of the range that keeps every
# condition, the least x for the rule least and else the largest. n1 equals
# the diode's count, so iref is the vcm1 replica current.
proc ::oursq::size::biasFingers {spec data reference kRef fingers xRef yRef diodeMin} {
    variable tolerance
    set sense [sense $spec]
    set target [expr {(($xRef + $yRef) / (2.0 * $xRef))**2}]
    set candidates {}
    set fallback {}
    for {set n1 $diodeMin} {$n1 <= 12} {incr n1} {
        foreach n2 [lsort -unique -integer [list [expr {int(floor($n1 * $target))}] [expr {int(ceil($n1 * $target))}]]] {
            if {$n2 < 1 || $n2 > 64} continue
            set ratio [expr {2.0 * sqrt(double($n2) / $n1) - 1.0}]
            set biasRatio [biasRatio $spec $n1 $n2 $fingers]
            set slackAt [list apply {{spec data reference kRef biasRatio ratio x} {
                lindex [::oursq::size::worstSlack [::oursq::size::margins $spec $data $reference $x [expr {$ratio * $x}] \
                    $kRef $biasRatio [dict get $spec sizing guard]]] 0
            }} $spec $data $reference $kRef $biasRatio $ratio]

            # Find the feasible range edge
            set inside {}
            for {set x [expr {$xRef - 0.03}]} {$x <= $xRef + 0.03} {set x [expr {$x + 0.002}]} {
                set slack [{*}$slackAt $x]
                if {$fallback eq {} || $slack > [lindex $fallback 0]} {
                    set fallback [list $slack $n1 $n2 $x [expr {$ratio * $x}]]
                }
                if {$slack >= 0} {
                    lappend inside $x
                }
            }
            if {![llength $inside]} continue
            if {$sense > 0} {
                set good [lindex $inside end]
                set bad [expr {$good + 0.002}]
            } else {
                set good [lindex $inside 0]
                set bad [expr {$good - 0.002}]
            }
            if {[{*}$slackAt $bad] < 0} {
                for {set pass 0} {$pass < 20} {incr pass} {
                    set mid [expr {($good + $bad) / 2.0}]
                    if {[{*}$slackAt $mid] >= 0} { set good $mid } else { set bad $mid }
                }
            }
            lappend candidates [list [expr {$good * (1.0 + $ratio)}] $n1 $n2 $good [expr {$ratio * $good}]]
        }
    }

    # Take the fewest fingers whose x + y and x both come within the tolerance of
    # the best pair, which has the best x + y for the rule and then the largest x.
    # More fingers round the ratio more finely, but each adds bias row length.
    if {[llength $candidates]} {
        set best {}
        foreach candidate $candidates {
            set sum [expr {$sense * [lindex $candidate 0]}]
            if {$best eq {} || $sum > $sense * [lindex $best 0] + 1e-6
                    || ($sum > $sense * [lindex $best 0] - 1e-6 && [lindex $candidate 3] > [lindex $best 3])} {
                set best $candidate
            }
        }
        foreach candidate $candidates {
            if {$sense * [lindex $candidate 0] >= $sense * [lindex $best 0] - $tolerance
                    && [lindex $candidate 3] >= [lindex $best 3] - $tolerance} {
                return [list {*}[lrange $candidate 1 end] 1]
            }
        }
    }
    return [list {*}[lrange $fallback 1 end] 0]
}

# Mirror sizing

# The diode node sits at VREF at the reference corner, so that the L and R
# nodes sit at one level there.
proc ::oursq::size::mirror {spec fits reference kRef xRef yRef coreData mismatch} {
    variable passes
    set sizing [dict get $spec sizing]
    set vref [dict get $spec load vref]
    set v2fs [dict get $spec fullscale v2d]
    set budget [expr {[dict get $sizing mirror share] * [dict get $sizing budgets offset] * 1e-3}]
    set iR0 [expr {2.0 * $kRef * ($xRef**2 + $yRef**2)}]
    set avt [dict get $mismatch nmos avt]
    set abeta [dict get $mismatch nmos abeta]
    set lengths [lsort -real [dict keys [dict get $fits $reference nmos lengths]]]
    set lmin [lindex $lengths 0]
    set lmax [expr {min([lindex $lengths end], [lindex [::oursq::spec::bound nmosLength] 1])}]

    set length $lmax
    for {set pass 0} {$pass < $passes} {incr pass} {
        set n [atLength [dict get $fits $reference nmos] $length]
        set overdrive [expr {$vref - [dict get $n vt]}]
        if {$overdrive < 0.05} {
            fail "VREF leaves the mirror [format %.3f $overdrive] V of overdrive at $reference"
        }
        set aspect [expr {$iR0 / ([dict get $n ksq] * $overdrive**2)}]

        # Area for the offset share
        set area [dict get $sizing mirror area_min]
        dict for {corner c} $coreData {
            set nc [atLength [dict get $fits $corner nmos] $length]
            set ov [expr {$overdrive * sqrt([dict get $n ksq] / [dict get $nc ksq])}]
            set k [expr {$kRef * [dict get $c ksq] / [dict get $coreData $reference ksq]}]
            set spread [expr {3.0 * sqrt(2.0) * $iR0 * sqrt($abeta**2 + (2.0 * $avt / $ov)**2) / (2.0 * $k * $v2fs * $budget)}]
            set area [expr {max($area, $spread**2)}]
        }
        set next [expr {min($lmax, max($lmin, sqrt($area / $aspect)))}]
        if {abs($next - $length) < 1e-4} break
        set length $next
    }
    set width [expr {$aspect * $length}]
    set fingers [expr {2 * int(ceil($width / 20.0))}]
    set finger [expr {round($width / $fingers / 0.01) * 0.01}]
    return [dict create l [format %.2f $length] fingers $fingers finger [format %.2f $finger] \
        w [format %.2f [expr {$finger * $fingers}]]]
}

# Offset prediction

# Offset referred to V1 at V2d = v2fs, as |mean| + 3 sigma and its parts, in V.
# Each device's sensitivity comes from the square-law circuit and each sigma
# from the kit's Pelgrom parameters over its gate area. The parts are the
# 3 sigma of each device group, and the bias group counts only when bias is
# given.
proc ::oursq::size::offset {spec c k x y kn mirrorTvt core mirrorGeometry mismatch drainError {bias {}}} {
    set v2fs [dict get $spec fullscale v2d]
    set vt [dict get $c vt]
    set devices [nominalDevices $k $vt]
    set mirror [list $kn $mirrorTvt $kn $mirrorTvt]
    set base [output $devices $mirror $vt $x $y 0.0 $v2fs]
    set step 1e-4
    set gain [expr {([output $devices $mirror $vt $x $y $step $v2fs] - $base) / $step}]
    if {$gain <= 0} {
        fail "the output does not rise with V1d at V2d = $v2fs V"
    }

    # Core devices by position
    set area [expr {[dict get $core w] * [dict get $core l]}]
    set sigmaVt [expr {[dict get $mismatch pmos avt] / sqrt($area)}]
    set sigmaBeta [expr {[dict get $mismatch pmos abeta] / sqrt($area)}]
    set sums {m1 0.0 m2 0.0 m3 0.0}
    foreach convertor {A B C D} {
        foreach device {0 1 2} group {m1 m2 m3} {
            set shifted [dict get $devices $convertor]
            lset shifted [expr {2*$device + 1}] [expr {$vt + $step}]
            set up [dict replace $devices $convertor $shifted]
            set dvt [expr {([output $up $mirror $vt $x $y 0.0 $v2fs] - $base) / $step}]
            set shifted [dict get $devices $convertor]
            lset shifted [expr {2*$device}] [expr {$k * (1 + $step)}]
            set up [dict replace $devices $convertor $shifted]
            set dbeta [expr {([output $up $mirror $vt $x $y 0.0 $v2fs] - $base) / $step}]
            dict set sums $group [expr {[dict get $sums $group] + ($dvt * $sigmaVt)**2 + ($dbeta * $sigmaBeta)**2}]
        }
    }
    set groups {}
    dict for {group sum} $sums {
        dict set groups $group [expr {sqrt($sum) / $gain}]
    }

    # Mirror devices
    set area [expr {[dict get $mirrorGeometry w] * [dict get $mirrorGeometry l]}]
    set sigmaVt [expr {[dict get $mismatch nmos avt] / sqrt($area)}]
    set sigmaBeta [expr {[dict get $mismatch nmos abeta] / sqrt($area)}]
    set sum 0.0
    for {set device 0} {$device < 2} {incr device} {
        set shifted $mirror
        lset shifted [expr {2*$device + 1}] [expr {$mirrorTvt + $step}]
        set dvt [expr {([output $devices $shifted $vt $x $y 0.0 $v2fs] - $base) / $step}]
        set shifted $mirror
        lset shifted [expr {2*$device}] [expr {$kn * (1 + $step)}]
        set dbeta [expr {([output $devices $shifted $vt $x $y 0.0 $v2fs] - $base) / $step}]
        set sum [expr {$sum + ($dvt * $sigmaVt)**2 + ($dbeta * $sigmaBeta)**2}]
    }
    dict set groups mirror [expr {sqrt($sum) / $gain}]

    # Bias cell group
    set biasSigma 0.0
    if {$bias ne {}} {
        set biasSigma [biasOffset $spec $c $k $x $y $kn $mirrorTvt $mismatch $bias]
    }
    dict set groups bias $biasSigma

    set coreSigma [expr {sqrt([dict get $groups m1]**2 + [dict get $groups m2]**2 + [dict get $groups m3]**2)}]
    set sigma [expr {sqrt($coreSigma**2 + [dict get $groups mirror]**2 + $biasSigma**2)}]
    # The output is zero where V1d cancels the drain error, so the mean offset
    # is minus the error over the gain.
    set mean [expr {-$drainError / $gain}]
    set result [dict create total [expr {abs($mean) + 3.0 * $sigma}] mean $mean sigma $sigma \
        core [expr {3.0 * $coreSigma}]]
    dict for {group value} $groups {
        dict set result $group [expr {3.0 * $value}]
    }
    return $result
}

# Mean offset in V
proc ::oursq::size::meanOffset {spec c k x y kn mirrorTvt} {
    set v2fs [dict get $spec fullscale v2d]
    set vt [dict get $c vt]
    set devices [nominalDevices $k $vt]
    set mirror [list $kn $mirrorTvt $kn $mirrorTvt]
    set step 1e-4
    set gain [expr {([output $devices $mirror $vt $x $y $step $v2fs] - [output $devices $mirror $vt $x $y 0.0 $v2fs]) / $step}]
    set error [lindex [drainError $spec $c $k $x $y $kn $mirrorTvt] 2]
    return [expr {-$error / $gain}]
}

# Drives of vcm1 and vcm2 below vdd, in V. devices holds a pair of K and VT for
# each of ND, N1 and N2 (nMOS) and R1, R2 and R3 (replicas), in that order. R3
# sits in a well tied to its source, so it sees no body effect.
proc ::oursq::size::biasDrives {iref devices} {
    lassign $devices nd n1 n2 r1 r2 r3
    set gate [expr {[lindex $nd 1] + sqrt($iref / [lindex $nd 0])}]
    set i1 [expr {[lindex $n1 0] * ($gate - [lindex $n1 1])**2}]
    set i2 [expr {[lindex $n2 0] * ($gate - [lindex $n2 1])**2}]
    set drive1 [expr {[lindex $r1 1] + sqrt($i1 / [lindex $r1 0])}]
    set drive2 [expr {[lindex $r2 1] + sqrt($i2 / [lindex $r2 0]) + [lindex $r3 1] + sqrt($i2 / [lindex $r3 0])}]
    return [list $drive1 $drive2]
}

# One sigma of the bias cell's offset, referred to V1, in V. A bias error moves
# vcm1 and vcm2 and with them x and y of all four convertors at once. That
# cancels in the ideal core, so it reaches the output only through the drain
# error of the L and R sides and the mirror. In bias, iref is in A and nksq is
# the nMOS K per square at the bias length l.
proc ::oursq::size::biasOffset {spec c k x y kn mirrorTvt mismatch bias} {
    set vt [dict get $c vt]
    set length [dict get $bias l]
    set kSquare [dict get $bias nksq]
    set nominal {}
    set sigmas {}
    foreach name {nd n1 n2} {
        set width [expr {[dict get $bias $name] * [dict get $bias finger]}]
        lappend nominal [list [expr {$kSquare * $width / $length}] [dict get $c nvt]]
        set area [expr {$width * $length}]
        lappend sigmas [list [expr {[dict get $mismatch nmos abeta] / sqrt($area)}] [expr {[dict get $mismatch nmos avt] / sqrt($area)}]]
    }
    set replica [list [expr {$k * [dict get $bias w_rep] / [dict get $bias w_core]}] $vt]
    lappend nominal $replica $replica $replica
    set area [expr {[dict get $bias w_rep] * [dict get $bias l_core]}]
    set replicaSigma [list [expr {[dict get $mismatch pmos abeta] / sqrt($area)}] [expr {[dict get $mismatch pmos avt] / sqrt($area)}]]
    lappend sigmas $replicaSigma $replicaSigma $replicaSigma

    # Shift each K and VT
    set iref [dict get $bias iref]
    lassign [biasDrives $iref $nominal] drive1 drive2
    set base [meanOffset $spec $c $k $x $y $kn $mirrorTvt]
    set step 1e-4
    set sum 0.0
    for {set device 0} {$device < 6} {incr device} {
        lassign [lindex $nominal $device] kDevice vtDevice
        lassign [lindex $sigmas $device] sigmaBeta sigmaVt
        foreach shifted [list [list [expr {$kDevice * (1 + $step)}] $vtDevice] [list $kDevice [expr {$vtDevice + $step}]]] \
                sigma [list $sigmaBeta $sigmaVt] {
            lassign [biasDrives $iref [lreplace $nominal $device $device $shifted]] up1 up2
            set dx [expr {$up1 - $drive1}]
            set dy [expr {($up2 - $drive2) - $dx}]
            set moved [meanOffset $spec $c $k [expr {$x + $dx}] [expr {$y + $dy}] $kn $mirrorTvt]
            set sum [expr {$sum + (($moved - $base) / $step * $sigma)**2}]
        }
    }
    return [expr {sqrt($sum)}]
}

# Output current from the drain-level difference of the L and R sides through
# lambda. Returns the core's share and the whole, each the largest over the
# full-scale grid, then the whole at the offset point (V1d = 0, V2d = v2fs).
proc ::oursq::size::drainError {spec c k x y kn mirrorTvt} {
    set v1fs [dict get $spec fullscale v1d]
    set v2fs [dict get $spec fullscale v2d]
    set vref [dict get $spec load vref]
    set rload [dict get $spec load r]
    set vt [dict get $c vt]
    set devices [nominalDevices $k $vt]
    set core 0.0
    set whole 0.0
    set atOffset {}
    foreach {v1d v2d} [list 0 $v2fs 0 0 $v1fs $v2fs $v1fs -$v2fs -$v1fs $v2fs -$v1fs -$v2fs] {
        lassign [branches $devices $vt $x $y $v1d $v2d] il ir
        set vr [expr {$mirrorTvt + sqrt($ir / $kn)}]
        set vl [expr {$vref + ($il - $ir) * $rload}]
        set side [expr {($il + $ir) / 2.0}]
        set coreError [expr {$side * [dict get $c lambda] * ($vr - $vl)}]
        set wholeError [expr {$side * ([dict get $c lambda] + [dict get $c nlambda]) * ($vr - $vl)}]
        if {$atOffset eq {}} {
            set atOffset $wholeError
        }
        if {abs($coreError) > abs($core)} {
            set core $coreError
        }
        if {abs($wholeError) > abs($whole)} {
            set whole $wholeError
        }
    }
    return [list $core $whole $atOffset]
}

# Bandwidth model

# Capacitance of one M2 well
proc ::oursq::size::wellCapacitance {well fingers length finger} {
    variable wellAcross
    variable wellAlong
    set across [expr {$fingers * $length + $wellAcross}]
    set along [expr {$finger + $wellAlong}]
    return [expr {[dict get $well area] * $across * $along
        + [dict get $well perimeter] * 2.0 * ($across + $along) + [dict get $well corner]}]
}

# Interpolate the gm/ID table
proc ::oursq::size::tableGm {device overdrive} {
    set drive [expr {[dict get $device vt] + $overdrive}]
    set rows [dict get $device gmid]
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $drive} {
            if {$previous eq {}} {
                fail "overdrive [format %.4f $overdrive] V lies below the gm/ID table"
            }
            lassign $previous d0 n0 g0
            lassign $row d1 n1 g1
            set t [expr {($drive - $d0) / ($d1 - $d0)}]
            set density [expr {exp(log($n0) + $t * (log($n1) - log($n0)))}]
            set ratio [expr {$g0 + $t * ($g1 - $g0)}]
            return [expr {$ratio * $density * 1e-6 * [dict get $device w]}]
        }
        set previous $row
    }
    fail "overdrive [format %.4f $overdrive] V lies above the gm/ID table"
}

# Interpolate the charge table
proc ::oursq::size::tableCharges {device overdrive} {
    if {![dict exists $device charges rows]} {
        fail "the fit has no charge table, run make fit"
    }
    set names [dict get $device charges names]
    set rows [dict get $device charges rows]

    # Hold an overdrive outside the table at its nearest row. A least-violating
    # point can lie outside the fitted range, and the sizer must still write it,
    # so it says so once and goes on.
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$overdrive < $first || $overdrive > $last} {
        variable chargeClamp
        if {![info exists chargeClamp]} {
            set chargeClamp 1
            puts "size: overdrive [format %.4f $overdrive] V lies outside the charge table ([format %.3f $first] to [format %.3f $last] V), so its nearest row is taken"
        }
        set overdrive [expr {min(max($overdrive, $first), $last)}]
    }
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $overdrive} {
            if {$previous eq {}} {
                return [lindex [tableChargeRow $names $row] 0]
            }
            set t [expr {($overdrive - [lindex $previous 0]) / ([lindex $row 0] - [lindex $previous 0])}]
            set result {}
            foreach name $names v0 [lrange $previous 1 end] v1 [lrange $row 1 end] {
                dict set result $name [expr {$v0 + $t * ($v1 - $v0)}]
            }
            return $result
        }
        set previous $row
    }
    return [lindex [tableChargeRow $names [lindex $rows end]] 0]
}

proc ::oursq::size::tableChargeRow {names row} {
    set result {}
    foreach name $names value [lrange $row 1 end] {
        dict set result $name $value
    }
    return [list $result]
}

# Stamp one device into G and C, dicts keyed by node pairs. Terminals are
# d g s b. The intrinsic charges scale with the gate area and the overlaps and
# junctions with the width, each relative to the fit geometry.
proc ::oursq::size::stampDevice {gName cName terminals gm charges area width} {
    upvar 1 $gName g $cName c
    lassign $terminals d gate s b
    foreach {row column value} [list $d $gate $gm $d $s -$gm $s $gate -$gm $s $s $gm] {
        addEntry g $row $column $value
    }
    foreach i {d g s b} rowNode $terminals {
        foreach j {d g s b} columnNode $terminals {
            set value [expr {[dict get $charges c$i$j] * $area}]
            if {$i ne $j} {
                set value [expr {-$value}]
            }
            addEntry c $rowNode $columnNode $value
        }
    }
    foreach {name a z} [list cgsol $gate $s cgdol $gate $d cjd $d $b cjs $s $b] {
        couple c $a $z [expr {[dict get $charges $name] * $width}]
    }
}

proc ::oursq::size::addEntry {matrixName row column value} {
    upvar 1 $matrixName matrix
    set key [list $row $column]
    dict set matrix $key [expr {([dict exists $matrix $key] ? [dict get $matrix $key] : 0.0) + $value}]
}

# Stamp a two-terminal capacitance
proc ::oursq::size::couple {cName a z value} {
    upvar 1 $cName c
    addEntry c $a $a $value
    addEntry c $z $z $value
    addEntry c $a $z -$value
    addEntry c $z $a -$value
}

proc ::oursq::size::loadWiring {path} {
    variable wiring
    if {[catch {::oursq::wiring::readTable $path} table]} {
        fail $table
    }
    set wiring $table
}

# Scale the wiring from the extracted geometry to this one. Each node's wiring
# follows the summed width of the device terminals on it: a node X holds three
# core terminals, r four core drains and three mirror terminals, out four core
# drains and one mirror drain.
proc ::oursq::size::scaledWiring {core mirrorGeometry} {
    variable wiring
    if {![info exists wiring]} {
        fail "no wiring table is loaded"
    }
    set coreRatio [expr {double([dict get $core w]) / [dict get $wiring geometry w_core]}]
    set mirrorRatio [expr {double([dict get $mirrorGeometry w]) / [dict get $wiring geometry w_mirror]}]
    set wc [dict get $wiring geometry w_core]
    set wm [dict get $wiring geometry w_mirror]
    set scale [dict create xa_x $coreRatio xb_x $coreRatio xc_x $coreRatio xd_x $coreRatio \
        v2 $coreRatio v2b $coreRatio \
        r [expr {(4 * $wc * $coreRatio + 3 * $wm * $mirrorRatio) / (4 * $wc + 3 * $wm)}] \
        out [expr {(4 * $wc * $coreRatio + $wm * $mirrorRatio) / (4 * $wc + $wm)}]]
    set ground {}
    dict for {node value} [dict get $wiring ground] {
        dict set ground $node [expr {$value * [dict get $scale $node]}]
    }
    set couplings {}
    dict for {pair value} [dict get $wiring couplings] {
        lassign $pair a z
        dict set couplings $pair [expr {$value * ([dict get $scale $a] + [dict get $scale $z]) / 2.0}]
    }
    return [dict create ground $ground couplings $couplings]
}

# Solve the complex nodal equations
proc ::oursq::size::solveNodes {g c nodes inputs w} {
    set n [llength $nodes]
    set rows {}
    set vector {}
    foreach part {real imag} {
        foreach row $nodes {
            set line {}
            foreach block {real imag} {
                foreach column $nodes {
                    set key [list $row $column]
                    set gv [expr {[dict exists $g $key] ? [dict get $g $key] : 0.0}]
                    set bv [expr {[dict exists $c $key] ? $w * [dict get $c $key] : 0.0}]
                    lappend line [expr {$part eq $block ? $gv : ($part eq "real" ? -$bv : $bv)}]
                }
            }
            lappend rows $line
            set sum 0.0
            dict for {input value} $inputs {
                set key [list $row $input]
                set gv [expr {[dict exists $g $key] ? [dict get $g $key] : 0.0}]
                set bv [expr {[dict exists $c $key] ? $w * [dict get $c $key] : 0.0}]
                set sum [expr {$sum - ($part eq "real" ? $gv : $bv) * $value}]
            }
            lappend vector $sum
        }
    }
    set solution [::math::linearalgebra::solveGauss $rows $vector]
    set result {}
    foreach node $nodes re [lrange $solution 0 [expr {$n - 1}]] im [lrange $solution $n end] {
        dict set result $node [list $re $im]
    }
    return $result
}

# Small-signal network of the bench. The load is placed at out, and every
# other net is an AC ground (0).
proc ::oursq::size::network {spec fit c k x y kn mirrorTvt core mirrorGeometry} {
    set v1fs [dict get $spec fullscale v1d]
    set pmos [dict get $fit pmos]
    set nmos [dict get $fit nmos]
    set coreArea [expr {double([dict get $core w]) * [dict get $core l] / ([dict get $pmos w] * [dict get $pmos l])}]
    set coreWidth [expr {double([dict get $core w]) / [dict get $pmos w]}]
    set mirrorArea [expr {double([dict get $mirrorGeometry w]) * [dict get $mirrorGeometry l] / ([dict get $nmos w] * [dict get $nmos l])}]
    set mirrorWidth [expr {double([dict get $mirrorGeometry w]) / [dict get $nmos w]}]
    set scale [expr {$k / [dict get $pmos k]}]
    set g {}
    set cap {}

    # Convertors A to D
    foreach node {xa_x xb_x xc_x xd_x} input {v2 v2 v2b v2b} s1 [list -$v1fs $v1fs -$v1fs $v1fs] \
            d1 {out r r out} d2 {r out out r} {
        set xi [expr {$x + $s1 / 2.0}]
        set yi [expr {$y - $s1 / 2.0}]
        set gm2 [expr {$scale * [tableGm $pmos $xi]}]
        set gm1 [expr {$scale * [tableGm $pmos $yi]}]
        set charges3 [tableCharges $pmos $xi]
        stampDevice g cap [list $node 0 0 0] 0.0 $charges3 $coreArea $coreWidth
        stampDevice g cap [list $d2 $input $node $node] $gm2 $charges3 $coreArea $coreWidth
        stampDevice g cap [list $d1 $node 0 0] $gm1 [tableCharges $pmos $yi] $coreArea $coreWidth
        set half [expr {[dict get $core fingers] / 2}]
        couple cap $node 0 [expr {2.0 * [wellCapacitance [dict get $pmos well] $half [dict get $core l] [dict get $core finger]]}]
    }

    # Mirror at the R current
    set vt [dict get $c vt]
    lassign [branches [nominalDevices $k $vt] $vt $x $y $v1fs 0.0] il ir
    set gmd [expr {2.0 * sqrt($kn * $ir)}]
    set charges [tableCharges $nmos [expr {sqrt($ir / $kn)}]]
    stampDevice g cap {r r 0 0} $gmd $charges $mirrorArea $mirrorWidth
    stampDevice g cap {out r 0 0} $gmd $charges $mirrorArea $mirrorWidth

    # Wiring of the extracted layout
    set wiring [scaledWiring $core $mirrorGeometry]
    dict for {node value} [dict get $wiring ground] {
        couple cap $node 0 $value
    }
    dict for {pair value} [dict get $wiring couplings] {
        couple cap {*}$pair $value
    }

    # Load to the return level
    addEntry g out out [expr {1.0 / [dict get $spec load r]}]
    addEntry cap out out [dict get $spec load c]
    return [dict create g $g c $cap nodes {xa_x xb_x xc_x xd_x r out} inputs {v2 -0.5 v2b 0.5}]
}

# Load current in A/V
proc ::oursq::size::loadCurrent {spec network f} {
    set w [expr {2 * acos(-1) * $f}]
    dict with network {
        lassign [dict get [solveNodes $g $c $nodes $inputs $w] out] re im
    }
    set conductance [expr {1.0 / [dict get $spec load r]}]
    set susceptance [expr {$w * [dict get $spec load c]}]
    return [expr {hypot($re * $conductance - $im * $susceptance, $im * $conductance + $re * $susceptance)}]
}

# -3 dB frequency from V2d to the output current, with V1d at full scale. The
# nodal model holds the four X nodes, r and out with every device's charge
# matrix, so the current that charges node X reaches the far side through M2.
proc ::oursq::size::bandwidth {spec fit c k x y kn mirrorTvt core mirrorGeometry} {
    variable band
    set network [network $spec $fit $c $k $x $y $kn $mirrorTvt $core $mirrorGeometry]
    lassign $band low high
    set target [expr {[loadCurrent $spec $network $low] / sqrt(2.0)}]
    set previous $low
    for {set f [expr {$low * 1.25}]} {$f <= $high} {set f [expr {$f * 1.25}]} {
        if {[loadCurrent $spec $network $f] < $target} {
            set a $previous
            set b $f
            for {set pass 0} {$pass < 30} {incr pass} {
                set mid [expr {sqrt($a * $b)}]
                if {[loadCurrent $spec $network $mid] < $target} { set b $mid } else { set a $mid }
            }
            return [expr {sqrt($a * $b)}]
        }
        set previous $f
    }

    # Take the scan's top where the model never falls by 3 dB. A least-violating
    # point can leave the output flat over the scan, and the sizer must still
    # write it, so it says so and goes on.
    puts "size: the predicted output does not fall by 3 dB below [format %g $high] Hz, so the bandwidth is taken as [format %g $high] Hz"
    return $high
}

# Whole design

proc ::oursq::size::allData {spec fits length mirrorLength} {
    set data {}
    dict for {corner -} [dict get $spec corners] {
        dict set data $corner [cornerData $spec $fits $corner $length $mirrorLength]
    }
    return $data
}

# K for the supply budget
proc ::oursq::size::supplyK {spec data reference xRef yRef biasRatio} {
    set v1fs [dict get $spec fullscale v1d]
    set v2fs [dict get $spec fullscale v2d]
    set budget [expr {[dict get $spec sizing budgets supply] * 1e-6}]
    set worst 0.0
    dict for {corner c} $data {
        set ratio [expr {[dict get $c ksq] / [dict get $data $reference ksq]}]

        # Check each resistor spread
        foreach spread [spreads $spec] {
            set s [scale $spec $c $ratio $spread]
            set x [expr {$xRef * $s}]
            set y [expr {$yRef * $s}]
            set worst [expr {max($worst, $ratio * [supplyOverK $x $y $v1fs $v2fs [expr {$biasRatio * $xRef**2 / $ratio}]])}]
        }
    }
    return [expr {$budget / $worst}]
}

proc ::oursq::size::coreGeometry {spec ksqRef kRef length} {
    set fingerMax [lindex [::oursq::spec::bound fingerWidth] 1]
    set width [expr {$kRef * $length / $ksqRef}]
    set fingers [expr {max([dict get $spec sizing core fingers], 2 * int(ceil($width / (2.0 * $fingerMax))))}]
    set finger [expr {floor($width / $fingers / 0.01 + 1e-9) * 0.01}]
    return [dict create l $length fingers $fingers finger [format %.2f $finger] \
        w [format %.2f [expr {$finger * $fingers}]]]
}

# Drain error and offset
proc ::oursq::size::budgetFigures {spec fits corner c data reference xRef yRef kRef core mirrorGeometry mismatch {spread 1.0}} {
    set ratio [expr {[dict get $c ksq] / [dict get $data $reference ksq]}]
    set k [expr {$kRef * $ratio}]
    set s [scale $spec $c $ratio $spread]
    set x [expr {$xRef * $s}]
    set y [expr {$yRef * $s}]
    set nref [atLength [dict get $fits $reference nmos] [dict get $mirrorGeometry l]]
    set vref [dict get $spec load vref]
    set iR0 [expr {2.0 * $kRef * ($xRef**2 + $yRef**2)}]
    set knRef [expr {$iR0 / ($vref - [dict get $nref vt])**2}]
    set kn [expr {$knRef * [dict get $c nksq] / [dict get $nref ksq]}]
    set fullScale [expr {2.0 * $k * [dict get $spec fullscale v1d] * [dict get $spec fullscale v2d]}]
    lassign [drainError $spec $c $k $x $y $kn [dict get $c nvt]] coreError wholeError offsetError
    set offset [offset $spec $c $k $x $y $kn [dict get $c nvt] $core $mirrorGeometry $mismatch $offsetError]
    return [dict create k $k x $x y $y kn $kn \
        drain_pct [expr {100.0 * abs($coreError) / $fullScale}] \
        drain_whole_pct [expr {100.0 * abs($wholeError) / $fullScale}] \
        offset $offset]
}

# Least bandwidth and its corner
proc ::oursq::size::leastBandwidth {spec fits reference xRef yRef biasRatio mirrorGeometry mismatch length} {
    set data [allData $spec $fits $length [dict get $mirrorGeometry l]]
    set kRef [supplyK $spec $data $reference $xRef $yRef $biasRatio]
    set core [coreGeometry $spec [dict get $data $reference ksq] $kRef $length]
    set pairs {}
    dict for {corner c} $data {

        # Take the least over spreads
        set least {}
        foreach spread [spreads $spec] {
            set figures [budgetFigures $spec $fits $corner $c $data $reference $xRef $yRef $kRef $core $mirrorGeometry $mismatch $spread]
            set band [bandwidth $spec [dict get $fits $corner] $c [dict get $figures k] [dict get $figures x] \
                [dict get $figures y] [dict get $figures kn] [dict get $c nvt] $core $mirrorGeometry]
            if {$least eq {} || $band < $least} {
                set least $band
            }
        }
        lappend pairs $corner $least
    }
    return [::oursq::fit::least $pairs]
}

# The length is the shortest on the grid that keeps both budgets at every
# corner, but never longer than the bound where the least predicted bandwidth,
# less the prediction's own error, still meets the bandwidth row. Returns the
# length, whether the budgets are met, and the bound (its length, bandwidth in
# Hz and corner) where the bound held the length back.
proc ::oursq::size::chooseLength {spec fits reference xRef yRef biasRatio mirrorGeometry mismatch} {
    set step [dict get $spec sizing length_step]
    set lengths [lsort -real [dict keys [dict get $fits $reference pmos lengths]]]
    set lmin [expr {max([lindex $lengths 0], [lindex [::oursq::spec::bound pmosLength] 0])}]
    set lmax [expr {min([lindex $lengths end], [lindex [::oursq::spec::bound pmosLength] 1])}]
    set drainBudget [dict get $spec sizing budgets drain_error]
    set offsetBudget [expr {[dict get $spec sizing budgets offset] * 1e-3}]
    set floor [expr {1e6 * [dict get $spec limits bandwidth min] / (1.0 - [dict get $spec sizing bandwidth_error])}]

    # Build the length grid
    set grid {}
    for {set index [expr {int(ceil($lmin / $step - 1e-9))}]} {$index * $step <= $lmax + 1e-9} {incr index} {
        lappend grid [expr {round($index * $step * 1000.0) / 1000.0}]
    }

    # Find the shortest in budget
    set chosen {}
    set best {}
    foreach length $grid {
        set data [allData $spec $fits $length [dict get $mirrorGeometry l]]
        set kRef [supplyK $spec $data $reference $xRef $yRef $biasRatio]
        set core [coreGeometry $spec [dict get $data $reference ksq] $kRef $length]
        set worst 0.0
        dict for {corner c} $data {
            set figures [budgetFigures $spec $fits $corner $c $data $reference $xRef $yRef $kRef $core $mirrorGeometry $mismatch]
            set worst [expr {max($worst, [dict get $figures drain_pct] / $drainBudget,
                [dict get $figures offset total] / $offsetBudget)}]
        }
        if {$worst <= 1.0} {
            set chosen $length
            break
        }
        if {$best eq {} || $worst < [lindex $best 1]} {
            set best [list $length $worst]
        }
    }
    set inBudget [expr {$chosen ne {}}]
    if {!$inBudget} {
        set chosen [lindex $best 0]
    }

    # Bisect for the bandwidth bound
    lassign [leastBandwidth $spec $fits $reference $xRef $yRef $biasRatio $mirrorGeometry $mismatch $chosen] corner band
    if {$band >= $floor} {
        return [list $chosen $inBudget {}]
    }
    set low 0
    set high [lsearch -real $grid $chosen]
    lassign [leastBandwidth $spec $fits $reference $xRef $yRef $biasRatio $mirrorGeometry $mismatch [lindex $grid 0]] corner band
    if {$band < $floor} {
        return [list [lindex $grid 0] 0 [list [lindex $grid 0] $band $corner]]
    }
    set bound [list [lindex $grid 0] $band $corner]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        lassign [leastBandwidth $spec $fits $reference $xRef $yRef $biasRatio $mirrorGeometry $mismatch [lindex $grid $mid]] corner band
        if {$band >= $floor} {
            set low $mid
            set bound [list [lindex $grid $mid] $band $corner]
        } else {
            set high $mid
        }
    }
    return [list [lindex $bound 0] 0 $bound]
}

# Size the multiplier
proc ::oursq::size::design {spec fits mismatch} {
    variable passes
    set sizing [dict get $spec sizing]
    set reference [dict get $sizing reference]
    if {![dict exists $spec corners $reference]} {
        fail "the reference corner $reference is not a corner of the specification"
    }
    set length [dict get $fits $reference pmos l]
    set mirrorLength [lindex [::oursq::spec::bound nmosLength] 1]
    set fingers [dict get $sizing core fingers]
    set biasRatio [biasRatio $spec 1 2 $fingers]
    set kRef 1e-4
    set settled 0

    for {set pass 1} {$pass <= $passes} {incr pass} {
        puts [format "size: pass %d at L %.2f um" $pass $length]
        set data [allData $spec $fits $length $mirrorLength]
        lassign [overdrives $spec $data $reference $kRef $biasRatio] xRef yRef feasible

        # Round the bias fingers
        lassign [biasFingers $spec $data $reference $kRef $fingers $xRef $yRef [dict get $sizing bias diode]] \
            n1 n2 xRef yRef rounded
        set feasible [expr {$feasible && $rounded}]
        set biasRatio [biasRatio $spec $n1 $n2 $fingers]

        # Size the core and mirror
        set kRef [supplyK $spec $data $reference $xRef $yRef $biasRatio]
        set core [coreGeometry $spec [dict get $data $reference ksq] $kRef $length]
        set kRef [expr {[dict get $data $reference ksq] * [dict get $core w] / $length}]
        set mirrorGeometry [mirror $spec $fits $reference $kRef $xRef $yRef $data $mismatch]

        lassign [chooseLength $spec $fits $reference $xRef $yRef $biasRatio $mirrorGeometry $mismatch] next inBudget bound
        set changed [expr {abs($next - $length) > 1e-9 || [dict get $core fingers] != $fingers
            || abs([dict get $mirrorGeometry l] - $mirrorLength) > 1e-9}]
        set length $next
        set fingers [dict get $core fingers]
        set mirrorLength [dict get $mirrorGeometry l]
        set biasRatio [biasRatio $spec $n1 $n2 $fingers]
        if {!$changed} {
            set settled 1
            break
        }
    }

    # Settle the final geometry at the chosen length. The drain levels of the
    # conditions follow the absolute currents, so the overdrives are fitted
    # again to the final K until the two agree.
    set data [allData $spec $fits $length $mirrorLength]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set kRef [supplyK $spec $data $reference $xRef $yRef $biasRatio]
        set core [coreGeometry $spec [dict get $data $reference ksq] $kRef $length]
        set kRef [expr {[dict get $data $reference ksq] * [dict get $core w] / $length}]
        set before [list $xRef $yRef $n1 $n2]
        lassign [biasFingers $spec $data $reference $kRef [dict get $core fingers] $xRef $yRef [dict get $sizing bias diode]] \
            n1 n2 xRef yRef rounded
        set biasRatio [biasRatio $spec $n1 $n2 [dict get $core fingers]]
        if {abs([lindex $before 0] - $xRef) < 1e-5 && abs([lindex $before 1] - $yRef) < 1e-5} break
    }
    set feasible [expr {$feasible && $rounded}]
    set kRef [supplyK $spec $data $reference $xRef $yRef $biasRatio]
    set core [coreGeometry $spec [dict get $data $reference ksq] $kRef $length]
    set kRef [expr {[dict get $data $reference ksq] * [dict get $core w] / $length}]

    # Collect the sizes
    set bias [dict get $sizing bias]
    set replica [dict get $bias replica]
    set share [dict get $bias resistor share]
    set iref [expr {$kRef * $replica / [dict get $core fingers] * ((1.0 - $share) * $xRef)**2}]
    set sizes [dict create \
        l_core [dict get $core l] w_core [dict get $core w] ng_core [dict get $core fingers] \
        w_rep [format %.2f [expr {$replica * [dict get $core finger]}]] ng_rep $replica \
        l_mirror [dict get $mirrorGeometry l] w_mirror [dict get $mirrorGeometry w] ng_mirror [dict get $mirrorGeometry fingers] \
        l_bias [dict get $bias l] \
        w_bias_d [format %.2f [expr {$n1 * [dict get $bias finger]}]] ng_bias_d $n1 \
        w_bias_1 [format %.2f [expr {$n1 * [dict get $bias finger]}]] ng_bias_1 $n1 \
        w_bias_2 [format %.2f [expr {$n2 * [dict get $bias finger]}]] ng_bias_2 $n2 \
        iref [format %.4g $iref] \
        x [format %.4f $xRef] y [format %.4f $yRef]]

    # Size the series resistors
    if {$share > 0} {
        variable resistor
        if {![dict size $resistor]} {
            fail "a resistor share of $share needs the kit's rppd figures"
        }
        set width [expr {[dict get $bias resistor width] * 1e-6}]
        set segments [dict get $bias resistor segments]
        set r1 [expr {$share * $xRef / $iref}]
        set r2 [expr {$share * ($xRef + $yRef) / ($iref * $n2 / $n1)}]
        dict set sizes w_res [format %.2f [dict get $bias resistor width]]
        dict set sizes l_res1 [format %.2f [expr {1e6 * [rppdLength $resistor $width $r1 $segments]}]]
        dict set sizes l_res2 [format %.2f [expr {1e6 * [rppdLength $resistor $width $r2 $segments]}]]
        dict set sizes r_res1 [format %.5g $r1]
        dict set sizes r_res2 [format %.5g $r2]
    }
    return [dict create sizes $sizes data $data core $core mirror $mirrorGeometry kRef $kRef \
        xRef $xRef yRef $yRef biasRatio $biasRatio feasible $feasible settled $settled \
        n1 $n1 n2 $n2 bound $bound]
}

proc ::oursq::size::predict {spec fits mismatch design} {
    set reference [dict get $spec sizing reference]
    set data [dict get $design data]
    set kRef [dict get $design kRef]
    set xRef [dict get $design xRef]
    set yRef [dict get $design yRef]
    set core [dict get $design core]
    set mirrorGeometry [dict get $design mirror]
    set sizes [dict get $design sizes]
    set v1fs [dict get $spec fullscale v1d]
    set v2fs [dict get $spec fullscale v2d]
    set iref [dict get $sizes iref]
    set biasCurrent [expr {$iref * (2.0 + double([dict get $design n2]) / [dict get $design n1])}]
    set margins [margins $spec $data $reference $xRef $yRef $kRef [dict get $design biasRatio]]

    set predictions {}
    dict for {corner c} $data {
        set figures [budgetFigures $spec $fits $corner $c $data $reference $xRef $yRef $kRef $core $mirrorGeometry $mismatch]
        set k [dict get $figures k]
        set x [dict get $figures x]
        set y [dict get $figures y]
        set entry [dict get $margins $corner]
        set supply [expr {$k * (4*$x**2 + 4*$y**2 + 2*$v1fs**2 + $v2fs**2) + $biasCurrent}]
        set amplitude [dict get $entry amplitude]
        set band [bandwidth $spec [dict get $fits $corner] $c $k $x $y [dict get $figures kn] [dict get $c nvt] $core $mirrorGeometry]
        set bias [dict create iref $iref l [dict get $sizes l_bias] finger [dict get $spec sizing bias finger] \
            nksq [dict get [atLength [dict get $fits $corner nmos] [dict get $sizes l_bias]] ksq] \
            nd [dict get $sizes ng_bias_d] n1 [dict get $sizes ng_bias_1] n2 [dict get $sizes ng_bias_2] \
            w_rep [dict get $sizes w_rep] w_core [dict get $core w] l_core [dict get $core l]]
        set offsetError [lindex [drainError $spec $c $k $x $y [dict get $figures kn] [dict get $c nvt]] 2]
        set offset [offset $spec $c $k $x $y [dict get $figures kn] [dict get $c nvt] $core $mirrorGeometry \
            $mismatch $offsetError $bias]
        set slack {}
        dict for {name value} [dict get $entry slack] {
            dict set slack $name [format %.4f $value]
        }
        # Conversion gain at full scale
        set gain [expr {[fourConvertors $k [dict get $c poly] $y $v1fs $v2fs] / ($v1fs * $v2fs)}]
        dict set predictions $corner [dict create \
            k [format %.6g $k] \
            k_gain [format %.6g [expr {$gain / 2.0}]] \
            gain_ua_v2 [format %.5g [expr {1e6 * $gain}]] \
            x [format %.4f $x] y [format %.4f $y] vt [format %.4f [dict get $c vt]] \
            supply_ua [format %.5g [expr {1e6 * $supply}]] \
            thd_amplitude [format %.4f $amplitude] \
            distortion_ratio [format %.4g [distortionRatio $k [dict get $c poly] $y $v1fs $amplitude]] \
            poly [dict get $c poly] \
            bandwidth_mhz [format %.4g [expr {$band / 1e6}]] \
            offset_mv [format %.4g [expr {1e3 * [dict get $offset total]}]] \
            offset_mean_mv [format %.4g [expr {1e3 * [dict get $offset mean]}]] \
            offset_core_mv [format %.4g [expr {1e3 * [dict get $offset core]}]] \
            offset_mirror_mv [format %.4g [expr {1e3 * [dict get $offset mirror]}]] \
            offset_m1_mv [format %.4g [expr {1e3 * [dict get $offset m1]}]] \
            offset_m2_mv [format %.4g [expr {1e3 * [dict get $offset m2]}]] \
            offset_m3_mv [format %.4g [expr {1e3 * [dict get $offset m3]}]] \
            offset_bias_mv [format %.4g [expr {1e3 * [dict get $offset bias]}]] \
            drain_error_pct [format %.4g [dict get $figures drain_pct]] \
            drain_error_whole_pct [format %.4g [dict get $figures drain_whole_pct]] \
            slack $slack]
    }
    return $predictions
}

# Gate area and block area
proc ::oursq::size::area {spec sizes} {
    dict with sizes {
        set gates [expr {12 * $w_core * $l_core + 3 * $w_rep * $l_core
            + 2 * $w_mirror * $l_mirror + ($w_bias_d + $w_bias_1 + $w_bias_2) * $l_bias}]
    }
    return [list $gates [expr {$gates * [dict get $spec sizing area_factor]}]]
}

# Output files and report

proc ::oursq::size::formatFlat {title values} {
    set text "# $title\n"
    dict for {key value} $values {
        append text "$key [list $value]\n"
    }
    return $text
}

proc ::oursq::size::formatPredictions {predictions area} {
    set text "# Predictions at every corner, written by tool/size.tcl\n"
    append text "area_um2 [format %.5g [lindex $area 1]]\n"
    dict for {corner entry} $predictions {
        append text "$corner \{\n"
        dict for {key value} $entry {
            append text "    $key [list $value]\n"
        }
        append text "\}\n"
    }
    return $text
}

# Figures held against their rows and aims at every corner. Each line gives the
# prediction, its scale to the row's unit, the label, the unit, the row and the
# side of the bound. The offset prediction is a magnitude (|mean| + 3 sigma), so
# it is held within the tighter bound of its row.
namespace eval ::oursq::size {
    variable checks {
        supply_ua        1   "supply current" uA  supply_current max
        bandwidth_mhz    1   bandwidth        MHz bandwidth      min
        offset_mv        1   offset           mV  offset         magnitude
        distortion_ratio 100 THD              %   thd            max
    }
}

proc ::oursq::size::rowBound {spec row side} {
    set limits [dict get $spec limits]
    switch -- $side {
        magnitude { return [::oursq::spec::rowMagnitude $limits $row] }
        default { return [dict get $limits $row $side] }
    }
}

proc ::oursq::size::aim {spec row} {
    set sizing [dict get $spec sizing]
    if {$row eq "supply_current"} {
        return [dict get $sizing budgets supply]
    }
    return [dict get $sizing aims $row]
}

# Six digits, no exponent
proc ::oursq::size::shown {value} {
    if {abs($value) >= 1e6} {
        return [format %.0f $value]
    }
    return [format %.6g $value]
}

# Describe a missed bound
proc ::oursq::size::judge {place label unit value bound side source} {
    if {$side eq "min"} {
        if {$value >= $bound} {
            return {}
        }
        set shortfall [expr {$bound - $value}]
        set word under
    } else {
        if {$value <= $bound} {
            return {}
        }
        set shortfall [expr {$value - $bound}]
        set word over
    }
    return "$place: the $label of [shown $value] $unit is $word $source of [shown $bound] $unit by [shown $shortfall] $unit"
}

# Prediction in its row's unit
proc ::oursq::size::figure {corner entry key scale side} {
    if {![dict exists $entry $key]} {
        fail "$corner: no $key prediction"
    }
    set value [dict get $entry $key]
    if {![string is double -strict $value]} {
        fail "$corner: $key prediction '$value' is no number"
    }
    set value [expr {$scale * $value}]
    if {$side eq "magnitude"} {
        set value [expr {abs($value)}]
    }
    return $value
}

# Each miss is a pair of its kind (condition, budget, row or aim) and its text.
# The supply budget is checked as the supply aim.
proc ::oursq::size::misses {spec predictions area} {
    variable checks
    set budgets [dict get $spec sizing budgets]
    set reference [dict get $spec sizing reference]
    set found {}
    dict for {corner entry} $predictions {
        # Condition margins
        dict for {name value} [dict get $entry slack] {
            if {$value < 0} {
                lappend found [list condition [format "%s: the %s condition is short of its margin by %.1f mV" \
                    $corner $name [expr {-1e3 * $value}]]]
            }
        }

        # Rows and aims
        foreach {key scale label unit row side} $checks {
            set value [figure $corner $entry $key $scale $side]
            foreach {kind bound source} [list row [rowBound $spec $row $side] "the $row row's limit" \
                    aim [aim $spec $row] "the sizer's aim"] {
                set text [judge $corner $label $unit $value $bound $side $source]
                if {$text ne {}} {
                    lappend found [list $kind $text]
                }
            }
        }

        # Budgets of the length search
        foreach {key budget unit label} [list offset_mv [dict get $budgets offset] mV "offset" \
                drain_error_pct [dict get $budgets drain_error] % "drain error"] {
            set value [expr {abs([figure $corner $entry $key 1 max])}]
            if {$value > $budget * (1 + 1e-6)} {
                lappend found [list budget [format "%s: the %s of %.4g %s is over its budget of %g %s by %.3g %s" \
                    $corner $label $value $unit $budget $unit [expr {$value - $budget}] $unit]]
            }
        }
    }

    # Check the area once
    if {![string is double -strict $area]} {
        fail "area prediction '$area' is no number"
    }
    foreach {kind bound source} [list row [rowBound $spec area max] "the area row's limit" \
            aim [aim $spec area] "the sizer's aim"] {
        set text [judge "every corner" area um2 $area $bound max $source]
        if {$text ne {}} {
            lappend found [list $kind $text]
        }
    }
    return $found
}

# Closing sentence of the report
proc ::oursq::size::summary {misses} {
    if {![llength $misses]} {
        return "Every condition, row, budget and aim is met at every corner."
    }
    set counts {}
    foreach miss $misses {
        dict incr counts [lindex $miss 0]
    }
    set parts {}
    foreach {kind one many} {
        condition "a condition margin" "condition margins"
        budget "a budget" budgets
        row "a specification row" "specification rows"
        aim "an aim of the sizer" "aims of the sizer"
    } {
        if {[dict exists $counts $kind]} {
            set count [dict get $counts $kind]
            lappend parts "$count against [expr {$count == 1 ? $one : $many}]"
        }
    }
    set total [llength $misses]
    set text "The design has $total [expr {$total == 1 ? "miss" : "misses"}]: "
    if {[llength $parts] == 1} {
        append text [lindex $parts 0]
    } else {
        append text "[join [lrange $parts 0 end-1] ", "] and [lindex $parts end]"
    }
    return "$text."
}

# Least and greatest over corners
proc ::oursq::size::span {predictions key {scale 1}} {
    set pairs {}
    dict for {corner entry} $predictions {
        lappend pairs $corner [expr {$scale * [dict get $entry $key]}]
    }
    return [list [::oursq::fit::least $pairs] [::oursq::fit::greatest $pairs]]
}

# Worst corner of one prediction
proc ::oursq::size::worst {predictions key scale side} {
    set pairs {}
    dict for {corner entry} $predictions {
        lappend pairs $corner [figure $corner $entry $key $scale $side]
    }
    if {$side eq "min"} {
        return [::oursq::fit::least $pairs]
    }
    return [::oursq::fit::greatest $pairs]
}

# Spans against rows and aims
proc ::oursq::size::spanTable {spec predictions area} {
    variable checks
    set limits [dict get $spec limits]
    set text "| Prediction | Least | Greatest | Worst corner | Row | Aim |\n|---|---|---|---|---|---|\n"
    foreach {key scale label unit row side} $checks {
        lassign [span $predictions $key $scale] low high
        lassign [worst $predictions $key $scale $side] corner value
        set bounds [join [lmap {bound limit} [dict get $limits $row] {string cat $bound " " $limit}] ", "]
        set aimSide [expr {$side eq "min" ? "min" : "max"}]
        append text [format "| %s (%s) | %s at %s | %s at %s | %s (%s) | %s | %s %s |\n" \
            [string totitle $label 0 0] $unit [shown [lindex $low 1]] [lindex $low 0] [shown [lindex $high 1]] [lindex $high 0] \
            $corner [shown $value] $bounds $aimSide [aim $spec $row]]
    }
    append text [format "| Area (um2) | %.0f | %.0f | every corner | max %s | max %s |\n" \
        $area $area [dict get $limits area max] [aim $spec area]]
    return $text
}

# Offset 3 sigma by group
proc ::oursq::size::offsetTable {predictions} {
    set text "| Corner | M1 (mV) | M2 (mV) | M3 (mV) | Replicas and bias (mV) | Mirror (mV) | 3 sigma (mV) | Mean (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    dict for {corner entry} $predictions {
        set row [list $corner]
        set sum 0.0
        foreach key {offset_m1_mv offset_m2_mv offset_m3_mv offset_bias_mv offset_mirror_mv} {
            set value [figure $corner $entry $key 1 max]
            set sum [expr {$sum + $value**2}]
            lappend row [format %.3f $value]
        }
        lappend row [format %.3f [expr {sqrt($sum)}]] [format %.3f [figure $corner $entry offset_mean_mv 1 max]]
        append text "| [join $row " | "] |\n"
    }
    append text "\nEach group's 3 sigma comes from the kit's Pelgrom parameters and the square-law sensitivity of each device, "
    append text "and the 3 sigma of the offset is their root-sum-square. "
    append text "The replicas and bias nMOS move x and y of all four convertors at once, "
    append text "which reaches the output only through the drain error and the mirror.\n"
    return $text
}

proc ::oursq::size::report {spec design predictions area misses} {
    set sizes [dict get $design sizes]
    set text "# Sizing\n\n"
    append text "The core devices are [dict get $sizes w_core]/[dict get $sizes l_core] um with [dict get $sizes ng_core] fingers, "
    append text "and the replicas are [dict get $sizes w_rep]/[dict get $sizes l_core] um with [dict get $sizes ng_rep] [expr {[dict get $sizes ng_rep] == 1 ? "finger" : "fingers"}]. "
    append text "The mirror devices are [dict get $sizes w_mirror]/[dict get $sizes l_mirror] um with [dict get $sizes ng_mirror] fingers. "
    append text "The bias nMOS have [dict get $sizes ng_bias_d], [dict get $sizes ng_bias_1] and [dict get $sizes ng_bias_2] fingers of [dict get $spec sizing bias finger] um at L [dict get $sizes l_bias] um, "
    append text "and iref is [format %.4g [expr {1e6 * [dict get $sizes iref]}]] uA. "
    append text "At [dict get $spec sizing reference] the overdrives are x = [dict get $sizes x] V and y = [dict get $sizes y] V.\n\n"
    if {![dict get $design feasible]} {
        append text "No overdrives keep every condition at every corner, so the least-violating point was taken.\n\n"
    }
    set bound [dict get $design bound]
    if {[llength $bound]} {
        append text [format "The core length is held at %s um by the bandwidth bound: there the least predicted bandwidth is %.3g MHz (%s), which less the prediction's error of %g %% still meets the row of %g MHz. The offset budget of %g mV would need a longer core.\n\n" \
            [lindex $bound 0] [expr {[lindex $bound 1] / 1e6}] [lindex $bound 2] [expr {100 * [dict get $spec sizing bandwidth_error]}] \
            [dict get $spec limits bandwidth min] [dict get $spec sizing budgets offset]]
    }
    if {![dict get $design settled]} {
        append text "The length search did not settle within its passes, so the last pass was taken.\n\n"
    }
    append text "| Corner | K (uA/V2) | 2K (uA/V2) | x (V) | y (V) | VT (V) | Supply (uA) | THD amplitude (V) | Distortion ratio | Bandwidth (MHz) | Offset (mV) | Drain error (%) | Least slack (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {corner entry} $predictions {
        set least [::oursq::fit::least [dict get $entry slack]]
        append text [format "| %s | %.2f | %.2f | %s | %s | %s | %.1f | %s | %.3g | %.3g | %.3g | %.3g | %.1f (%s) |\n" \
            $corner [expr {1e6 * [dict get $entry k]}] [dict get $entry gain_ua_v2] [dict get $entry x] [dict get $entry y] \
            [dict get $entry vt] [dict get $entry supply_ua] [dict get $entry thd_amplitude] [dict get $entry distortion_ratio] \
            [dict get $entry bandwidth_mhz] [dict get $entry offset_mv] [dict get $entry drain_error_pct] \
            [expr {1e3 * [lindex $least 1]}] [lindex $least 0]]
    }
    append text "\n[spanTable $spec $predictions [lindex $area 1]]"
    append text "\n[offsetTable $predictions]"
    append text "\nThe offset is the mean and 3 sigma, and the THD is 100 times the distortion ratio. "
    append text "The area is the drawn gate area of [format %.0f [lindex $area 0]] um2 times [dict get $spec sizing area_factor].\n"
    if {[llength $misses]} {
        append text "\nMisses:\n\n"
        foreach miss $misses {
            append text "- [lindex $miss 1]\n"
        }
    }
    append text "\n[summary $misses]\n"
    return $text
}

proc ::oursq::size::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: size.tcl SPEC FITDIR OUTDIR"
        exit 2
    }
    lassign $argv specPath fitDir outDir
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    fconfigure stdout -buffering line

    # Read the inputs
    if {[catch {
        set spec [::oursq::spec::read $specPath]
        set fits [readFits $spec $fitDir]
        set mismatch [readMismatch [file join [::oursq::fit::modelDir] sg13g2_moshv_mismatch.lib]]
        variable resistor
        set resistor [readResistor [::oursq::fit::modelDir]]
        loadWiring $::oursq::size::wiringPath
    } message]} {
        puts stderr $message
        exit 1
    }

    # Size and predict
    set design [design $spec $fits $mismatch]
    set predictions [predict $spec $fits $mismatch $design]
    set area [area $spec [dict get $design sizes]]
    set misses [misses $spec $predictions [lindex $area 1]]
    foreach miss $misses {
        puts "size: [lindex $miss 1]"
    }

    # Write the outputs
    file mkdir $outDir
    ::oursq::fit::writeText [file join $outDir sizes.tcl] \
        [formatFlat "Sizes written by tool/size.tcl" [dict get $design sizes]]
    ::oursq::fit::writeText [file join $outDir predictions.tcl] [formatPredictions $predictions $area]
    ::oursq::fit::writeText [file join $outDir report.md] [report $spec $design $predictions $area $misses]
    set sizes [dict get $design sizes]
    puts "size: core [dict get $sizes w_core]/[dict get $sizes l_core] um, mirror [dict get $sizes w_mirror]/[dict get $sizes l_mirror] um, iref [format %.4g [dict get $sizes iref]] A, [llength $misses] misses"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::oursq::size::main $::argv
}
