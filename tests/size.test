# Sizer tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool size.tcl]

set folder [::helpers::runFolder size]
set fitDir [file join $::helpers::root build fit]
set sizingDir [file join $::helpers::root build sizing]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Read a flat or nested Tcl dict file, without its comment lines
proc readDict {path} {
    set text {}
    foreach line [split [::helpers::readText [::helpers::require $path]] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            append text $line\n
        }
    }
    return $text
}

proc predictions {} {
    return [readDict [file join $::sizingDir predictions.tcl]]
}

proc fitOf {corner} {
    return [::oursq::fit::readFit [::helpers::require [file join $::fitDir $corner.tcl]]]
}

# Equation (18) with full differences
test size-eq18-square {equation (18) of a pure square law gives 2K V1d V2d} -body {
    set k 1.5e-4
    set value [::oursq::size::equation18 $k {0 0 1 0 0 0} 0.5 0.3 -0.2]
    ::helpers::near $value [expr {2 * $k * 0.3 * -0.2}] 1e-9
} -result {within 1e-9 %}

test size-four-square {the four-convertor sum of a pure square law gives 2K V1d V2d} -body {
    set k 1.5e-4
    set value [::oursq::size::fourConvertors $k {0 0 1 0 0 0} 0.5 0.3 -0.2]
    ::helpers::near $value [expr {2 * $k * 0.3 * -0.2}] 1e-9
} -result {within 1e-9 %}

test size-eq18-sum {equation (18) equals the four-convertor sum of the tt_27 polynomial} -body {
    set pmos [dict get [fitOf tt_27] pmos]
    set entry [dict get [predictions] tt_27]
    set k [dict get $entry k]
    set y [dict get $entry y]
    set direct [::oursq::size::fourConvertors $k [dict get $pmos poly] $y 0.4 0.3]
    set equation [::oursq::size::equation18 $k [dict get $pmos poly] $y 0.4 0.3]
    puts [format "  four convertors %.6g A, equation (18) %.6g A" $direct $equation]
    ::helpers::near $equation $direct 1e-6
} -result {within 1e-6 %}

# The predicted conversion gain is that of the four fitted convertors at full scale
test size-gain-fullscale {the predicted gain at tt_27 equals the four-convertor sum at the full-scale corner over V1d V2d} -body {
    set entry [dict get [predictions] tt_27]
    set sum [::oursq::size::fourConvertors [dict get $entry k] [dict get $entry poly] [dict get $entry y] 0.4 0.4]
    set hand [expr {1e6 * $sum / 0.16}]
    puts [format "  four convertors %.2f uA/V2, predictions %s uA/V2, 2K of the window fit %.2f uA/V2" \
        $hand [dict get $entry gain_ua_v2] [expr {2e6 * [dict get $entry k]}]]
    list [::helpers::near [dict get $entry gain_ua_v2] $hand 0.01] [::helpers::near [expr {2e6 * [dict get $entry k_gain]}] $hand 0.01]
} -result {{within 0.01 %} {within 0.01 %}}

# The distortion prediction against a DFT of the four-convertor sum
proc harmonic {k coefficients y v1d amplitude order} {
    set points 256
    set re 0.0
    set im 0.0
    for {set n 0} {$n < $points} {incr n} {
        set phase [expr {2 * acos(-1) * $n / $points}]
        set value [::oursq::size::fourConvertors $k $coefficients $y $v1d [expr {$amplitude * sin($phase)}]]
        set re [expr {$re + $value * cos($order * $phase)}]
        set im [expr {$im + $value * sin($order * $phase)}]
    }
    return [expr {2.0 * hypot($re, $im) / $points}]
}

test size-distortion-sum {the tt_27 distortion prediction equals the third harmonic of the four-convertor sum} -body {
    set pmos [dict get [fitOf tt_27] pmos]
    set entry [dict get [predictions] tt_27]
    set k [dict get $entry k]
    set y [dict get $entry y]
    set amplitude [dict get $entry thd_amplitude]
    set direct [expr {[harmonic $k [dict get $pmos poly] $y 0.4 $amplitude 3] / [harmonic $k [dict get $pmos poly] $y 0.4 $amplitude 1]}]
    set predicted [::oursq::size::distortionRatio $k [dict get $pmos poly] $y 0.4 $amplitude]
    puts [format "  DFT of the sum %.6g, equation (18) %.6g, predictions file %s" $direct $predicted [dict get $entry distortion_ratio]]
    list [::helpers::near $predicted $direct 1e-6] [::helpers::near [dict get $entry distortion_ratio] $direct 0.1]
} -result {{within 1e-6 %} {within 0.1 %}}

# Conditions, each at a point just inside and just outside its margin
# The base point keeps every condition by a wide margin. Each case moves one
# input so that one condition lands 0.1 mV either side of its margin.
set base {vt 0.6 x 0.35 y 0.6 a 0.2 b 0.2 vdd 3.3 drain 1.15}

proc slackOf {point name} {
    dict with point {}
    set values [::oursq::size::conditions $vt $x $y $a $b $vdd $drain]
    return [expr {[dict get $values $name] - [::oursq::size::required [::helpers::spec] $name]}]
}

foreach {name key solve} {
    inversion x {expr {$a + $margin + $delta}}
    saturation y {expr {$margin + $delta - $vt + $x + $b + 2*$a}}
    on y {expr {$margin + $delta + $a + $b}}
    headroom drain {expr {$vdd - $vt - $x - $y - $b - $margin - $delta}}
} {
    foreach {side delta} {inside 1e-4 outside -1e-4} {
        test size-condition-$name-$side "the $name condition $side its margin" -body {
            set point $base
            set margin [::oursq::size::required [::helpers::spec] $name]
            dict with point {}
            dict set point $key [eval $solve]
            set slack [slackOf $point $name]
            list [format %.4f $slack] [expr {$slack >= 0}]
        } -result [list [format %.4f $delta] [expr {$delta > 0}]]
    }
}

test size-condition-base {the base point keeps every condition} -body {
    set least {}
    foreach name {inversion saturation on headroom} {
        lappend least [expr {[slackOf $base $name] > 0}]
    }
    set least
} -result {1 1 1 1}

# Synthetic predictions of one corner that keep every bound, with changes
proc entry {args} {
    set entry {supply_ua 300 bandwidth_mhz 8 offset_mv 5 distortion_ratio 0.002 drain_error_pct 0.1
        slack {inversion 0.02 saturation 0.1 on 0.1 headroom 0.2}}
    foreach {key value} $args {
        dict set entry $key $value
    }
    return $entry
}

# Texts of the misses of synthetic predictions, with an area that keeps its bounds
proc missTexts {predictions {area 7000}} {
    return [lmap miss [::oursq::size::misses [::helpers::spec] $predictions $area] {lindex $miss 1}]
}

# A miss names its corner and condition with the shortfall
test size-miss-listed {a negative slack is listed with its shortfall in mV} -body {
    missTexts [dict create tt_27 [entry slack {inversion 0.02 saturation -0.0123 on 0.1 headroom 0.2}]]
} -result {{tt_27: the saturation condition is short of its margin by 12.3 mV}}

test size-miss-none {predictions inside every bound give no miss} -body {
    missTexts [dict create tt_27 [entry] ss_125 [entry]]
} -result {}

test size-miss-budget {a supply current over its budget is listed as a miss of the aim} -body {
    set budget [dict get [::helpers::spec] sizing budgets supply]
    missTexts [dict create ff_m40 [entry supply_ua [expr {$budget + 1}]]]
} -result {{ff_m40: the supply current of 381 uA is over the sizer's aim of 380 uA by 1 uA}}

test size-miss-offset-reference {an offset over its budget counts as a budget miss only at the reference corner} -body {
    set budget [dict get [::helpers::spec] sizing budgets offset]
    set entry [entry offset_mv [expr {$budget + 1}]]
    set kinds [lmap miss [::oursq::size::misses [::helpers::spec] [dict create tt_27 $entry tt_125 $entry] 7000] {lindex $miss 0}]
    llength [lsearch -all -exact $kinds budget]
} -result 1

# Rows and aims, each just inside and just past
foreach {name key value expected} {
    offset-aim-met      offset_mv        7.49    {}
    offset-aim-missed   offset_mv        7.51    {{ss_125: the offset of 7.51 mV is over the sizer's aim of 7.5 mV by 0.01 mV}}
    offset-row          offset_mv        10.01   {{ss_125: the offset of 10.01 mV is over the offset row's limit of 10 mV by 0.01 mV}
                                                  {ss_125: the offset of 10.01 mV is over the sizer's aim of 7.5 mV by 2.51 mV}}
    offset-row-negative offset_mv        -10.01  {{ss_125: the offset of 10.01 mV is over the offset row's limit of 10 mV by 0.01 mV}
                                                  {ss_125: the offset of 10.01 mV is over the sizer's aim of 7.5 mV by 2.51 mV}}
    offset-row-at       offset_mv        -10     {{ss_125: the offset of 10 mV is over the sizer's aim of 7.5 mV by 2.5 mV}}
    bandwidth-row       bandwidth_mhz    4.99    {{ss_125: the bandwidth of 4.99 MHz is under the bandwidth row's limit of 5 MHz by 0.01 MHz}
                                                  {ss_125: the bandwidth of 4.99 MHz is under the sizer's aim of 6 MHz by 1.01 MHz}}
    bandwidth-aim       bandwidth_mhz    5.99    {{ss_125: the bandwidth of 5.99 MHz is under the sizer's aim of 6 MHz by 0.01 MHz}}
    bandwidth-aim-met   bandwidth_mhz    6.0     {}
    supply-row          supply_ua        400.1   {{ss_125: the supply current of 400.1 uA is over the supply_current row's limit of 400 uA by 0.1 uA}
                                                  {ss_125: the supply current of 400.1 uA is over the sizer's aim of 380 uA by 20.1 uA}}
    supply-aim          supply_ua        380.1   {{ss_125: the supply current of 380.1 uA is over the sizer's aim of 380 uA by 0.1 uA}}
    supply-aim-met      supply_ua        380     {}
    thd-row             distortion_ratio 0.0101  {{ss_125: the THD of 1.01 % is over the thd row's limit of 1 % by 0.01 %}
                                                  {ss_125: the THD of 1.01 % is over the sizer's aim of 0.5 % by 0.51 %}}
    thd-aim             distortion_ratio 0.00501 {{ss_125: the THD of 0.501 % is over the sizer's aim of 0.5 % by 0.001 %}}
    thd-aim-met         distortion_ratio 0.00499 {}
} {
    test size-miss-$name "a $key of $value against its row and aim" -body {
        missTexts [dict create ss_125 [entry $key $value]]
    } -result [list {*}$expected]
}

foreach {name area expected} {
    row      20000.5 {{every corner: the area of 20000.5 um2 is over the area row's limit of 20000 um2 by 0.5 um2}
                      {every corner: the area of 20000.5 um2 is over the sizer's aim of 18000 um2 by 2000.5 um2}}
    aim      18000.5 {{every corner: the area of 18000.5 um2 is over the sizer's aim of 18000 um2 by 0.5 um2}}
    aim-met  18000   {}
} {
    test size-miss-area-$name "an area of $area um2 against its row and aim" -body {
        missTexts [dict create tt_27 [entry]] $area
    } -result [list {*}$expected]
}

test size-miss-garbled-figure {a prediction that is no number fails} -body {
    outcome {missTexts [dict create tt_27 [entry bandwidth_mhz fast]]}
} -result {size: tt_27: bandwidth_mhz prediction 'fast' is no number}

test size-miss-missing-figure {a corner without a prediction fails} -body {
    outcome {missTexts [dict create tt_27 [dict remove [entry] distortion_ratio]]}
} -result {size: tt_27: no distortion_ratio prediction}

test size-miss-garbled-area {an area that is no number fails} -body {
    outcome {missTexts [dict create tt_27 [entry]] {}}
} -result {size: area prediction '' is no number}

# Summary sentence from the list of misses
test size-summary-empty {no miss says that every bound is met} -body {
    ::oursq::size::summary {}
} -result {Every condition, row, budget and aim is met at every corner.}

test size-summary-count {the summary counts the misses of each kind} -body {
    set predictions [dict create tt_27 [entry offset_mv 10.01] ss_125 [entry bandwidth_mhz 5.99 \
        slack {inversion 0.02 saturation -0.001 on 0.1 headroom 0.2}]]
    ::oursq::size::summary [::oursq::size::misses [::helpers::spec] $predictions 7000]
} -result {The design has 5 misses: 1 against a condition margin, 1 against a budget, 1 against a specification row and 2 against aims of the sizer.}

test size-summary-one {a single miss is counted alone} -body {
    ::oursq::size::summary [::oursq::size::misses [::helpers::spec] [dict create tt_27 [entry bandwidth_mhz 5.99]] 7000]
} -result {The design has 1 miss: 1 against an aim of the sizer.}

# Worst corner of each figure, unequal values in both orders
foreach {name key side low high worst} {
    offset    offset_mv        magnitude 8.6 13.03 {b 13.03}
    bandwidth bandwidth_mhz    min       5.5 7.5   {a 5.5}
    supply    supply_ua        max       320 379   {b 379}
    thd       distortion_ratio max       0.002 0.003 {b 0.3}
} {
    test size-worst-$name "the worst $key is named in both orders" -body {
        set first [dict create a [entry $key $low] b [entry $key $high]]
        set second [dict create b [entry $key $high] a [entry $key $low]]
        set scale [expr {$key eq "distortion_ratio" ? 100 : 1}]
        list [::oursq::size::worst $first $key $scale $side] [::oursq::size::worst $second $key $scale $side]
    } -result [list $worst $worst]
}

test size-worst-table {the report's table names the corner of the greatest offset in both orders} -body {
    set spec [::helpers::spec]
    set rows {}
    foreach order {{a b} {b a}} {
        set predictions {}
        foreach corner $order {
            dict set predictions $corner [entry offset_mv [expr {$corner eq "a" ? 9.5 : 12.25}]]
        }
        regexp -line {^\| Offset \(mV\) .*$} [::oursq::size::spanTable $spec $predictions 7000] row
        lappend rows $row
    }
    set rows
} -result [lrepeat 2 {| Offset (mV) | 9.5 at a | 12.25 at b | b (12.25) | min -10, max 10 | max 7.5 |}]

# Picks of a least or greatest, unequal values in both orders
test size-worst-first {the least slack is found in the first corner} -body {
    ::oursq::size::worstSlack {a {slack {on 0.01 headroom 0.2}} b {slack {on 0.05 headroom 0.3}}}
} -result {0.01 a on}

test size-worst-last {the least slack is found in the last corner and condition} -body {
    ::oursq::size::worstSlack {a {slack {on 0.05 headroom 0.3}} b {slack {on 0.2 headroom -0.01}}}
} -result {-0.01 b headroom}

test size-span-orders {the least and greatest prediction are picked in both orders} -body {
    list [::oursq::size::span {a {supply_ua 300} b {supply_ua 380}} supply_ua] \
        [::oursq::size::span {b {supply_ua 380} a {supply_ua 300}} supply_ua]
} -result {{{a 300} {b 380}} {{a 300} {b 380}}}

# The supply budget is met at the corner of the largest K, in either order
proc supplyData {order} {
    set data {}
    foreach corner $order {
        dict set data $corner [dict create ksq [expr {$corner eq "fast" ? 2e-5 : 1e-5}]]
    }
    return $data
}

foreach {name order} {fast-first {fast slow} fast-last {slow fast}} {
    test size-supply-$name "the reference K puts the fastest corner at the budget, $name" -body {
        set spec [::helpers::spec]
        set data [supplyData $order]
        set kRef [::oursq::size::supplyK $spec $data slow 0.3 0.5 0.5]
        set ratio 2.0
        set x [expr {0.3 / sqrt($ratio)}]
        set y [expr {0.5 / sqrt($ratio)}]
        set supply [expr {1e6 * $kRef * $ratio * [::oursq::size::supplyOverK $x $y 0.4 0.4 [expr {0.5 * $x**2}]]}]
        format %.6f $supply
    } -result [format %.6f [dict get [dict get [::helpers::spec] sizing budgets] supply]]
}

# THD amplitude
test size-thd-amplitude {the THD amplitude gives the asked swing through equation (18)} -body {
    set coefficients {0 0 1 0.5 -0.4 0.1}
    set k 1.6e-4
    set amplitude [::oursq::size::thdAmplitude $k $coefficients 0.55 0.4 350e-6 0.3 3.3]
    set swing [expr {2 * 0.4 * $amplitude * [::oursq::size::fundamental $k $coefficients 0.55 0.4 $amplitude]}]
    ::helpers::near $swing [expr {0.3 * 350e-6}] 1e-6
} -result {within 1e-6 %}

test size-thd-no-gain {a polynomial without gain holds the amplitude at its limit} -body {
    ::oursq::size::thdAmplitude 1.6e-4 {0 0 -1 0 0 0} 0.55 0.4 350e-6 0.3 3.3
} -result 3.3

# Lengths
test size-length-fitted {a fitted length gives the fitted K per square, VT and lambda} -body {
    set pmos [dict get [fitOf tt_27] pmos]
    set entry [dict get $pmos lengths 4]
    set values [::oursq::size::atLength $pmos 4]
    list [::helpers::near [dict get $values ksq] [expr {[dict get $entry k] * 4 / [dict get $pmos w]}] 1e-9] \
        [::helpers::near [dict get $values vt] [dict get $entry vt] 1e-9] \
        [::helpers::near [dict get $values lambda] [dict get $entry lambda] 1e-9]
} -result {{within 1e-9 %} {within 1e-9 %} {within 1e-9 %}}

test size-length-outside {a length past the fitted lengths fails} -body {
    outcome {::oursq::size::atLength [dict get [fitOf tt_27] pmos] 10.01}
} -result {size: length 10.01 um is outside the fitted lengths 1 to 10 um}

# Missing and garbled inputs
test size-missing-fit {a missing fit fails naming its corner} -body {
    set spec [::helpers::spec]
    set empty [::helpers::runFolder size/empty]
    outcome {::oursq::size::readFits $spec $empty}
} -match glob -result {size: no fit of corner tt_27 (*tt_27.tcl), run make fit}

test size-garbled-fit {a fit without K fails naming the file} -body {
    set spec [::helpers::spec]
    dict set spec corners {tt_27 {process tt temp 27}}
    set dir [::helpers::runFolder size/garbled]
    file copy [::helpers::case fit_no_k.tcl] [file join $dir tt_27.tcl]
    outcome {::oursq::size::readFits $spec $dir}
} -result {size: fit: tt_27.tcl: pmos fit has no k}

test size-mismatch-missing {a missing mismatch file fails} -body {
    outcome {::oursq::size::readMismatch [file join $folder absent.lib]}
} -match glob -result {size: the kit's mismatch file *absent.lib is missing}

test size-mismatch-garbled {a mismatch parameter that is no number fails} -body {
    outcome {::oursq::size::readMismatch [::helpers::case mismatch_garbled.lib]}
} -result {size: mismatch_garbled.lib: no usable sg13g2_hv_pmos_factuo_mm}

test size-command-garbled-spec {a garbled specification stops the sizer and writes nothing} -body {
    set text [::helpers::readText [file join $::helpers::root spec multiplier.tcl]]
    set path [file join $folder garbled.tcl]
    ::helpers::writeText $path [string map {"drain_error 0.5" "drain_error half"} $text]
    set out [::helpers::runFolder size/garbled-out]
    set run [::helpers::run $folder garbled.log [info nameofexecutable] \
        [file join $::helpers::root tool size.tcl] $path $fitDir $out]
    list [dict get $run status] [string trim [dict get $run log]] [file exists [file join $out sizes.tcl]]
} -result {1 {spec: key sizing.budgets.drain_error: expected a decimal number, got 'half'} 0}

# Write a variant of the project specification, which must change
proc specVariant {name from to} {
    set text [::helpers::readText [file join $::helpers::root spec multiplier.tcl]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the specification has no '$from'"
    }
    set path [file join $::folder $name.tcl]
    ::helpers::writeText $path $changed
    return $path
}

proc runSizer {name spec} {
    set out [::helpers::runFolder size/$name-out]
    set run [::helpers::run $::folder $name.log [info nameofexecutable] \
        [file join $::helpers::root tool size.tcl] $spec $::fitDir $out]
    return [dict merge $run [dict create out $out]]
}

foreach {name to expected} {
    missing-aim {aims {offset 7.5 bandwidth 6 area 18000}}
        {spec: key sizing.aims.thd: missing}
    garbled-aim {aims {offset 7.5 bandwidth 6MHz area 18000 thd 0.5}}
        {spec: key sizing.aims.bandwidth: expected a decimal number, got '6MHz'}
} {
    test size-command-$name "a specification with a $name stops the sizer and writes nothing" -body {
        set path [specVariant $name {aims {offset 7.5 bandwidth 6 area 18000 thd 0.5}} $to]
        set run [runSizer $name $path]
        list [dict get $run status] [string trim [dict get $run log]] [file exists [file join [dict get $run out] sizes.tcl]]
    } -result [list 1 $expected 0]
}

# A supply budget of 190 uA gives a bandwidth under its row, listed and counted
test size-command-low-supply {a sizing on 190 uA lists its bandwidth misses and counts them in the summary} -body {
    set path [specVariant low-supply {supply 380 offset} {supply 190 offset}]
    set run [runSizer low-supply $path]
    set log [dict get $run log]
    set report [::helpers::readText [::helpers::require [file join [dict get $run out] report.md]]]
    set listed [regexp -all -line {^- } $report]
    regexp -line {^size: core .*, (\d+) misses$} $log -> counted
    regexp -line {^The design has (\d+) misses: (.*)$} $report -> summed kinds
    puts "  $counted misses, $kinds"
    list [dict get $run status] \
        [regexp -line {^size: ff_m40: the bandwidth of [0-9.]+ MHz is under the bandwidth row's limit of 5 MHz by [0-9.]+ MHz$} $log] \
        [regexp -line {^- ff_m40: the bandwidth of [0-9.]+ MHz is under the sizer's aim of 6 MHz by [0-9.]+ MHz$} $report] \
        [regexp {Every condition} $report] [expr {$listed == $counted && $listed == $summed}]
} -result {0 1 1 0 1}

# Margins that no point can keep give the least-violating point, listed
test size-command-least-violating {margins out of reach still give sizes and list each miss} -body {
    set text [::helpers::readText [file join $::helpers::root spec multiplier.tcl]]
    set path [file join $folder tight.tcl]
    ::helpers::writeText $path [string map {"margins {inversion 0.05 saturation 0.05 on 0.05}"
        "margins {inversion 0.05 saturation 0.05 on 0.5}"} $text]
    set out [::helpers::runFolder size/tight-out]
    set run [::helpers::run $folder tight.log [info nameofexecutable] \
        [file join $::helpers::root tool size.tcl] $path $fitDir $out]
    set log [dict get $run log]
    list [dict get $run status] [file exists [file join $out sizes.tcl]] \
        [regexp -line {^size: \w+: the on condition is short of its margin by [0-9.]+ mV$} $log] \
        [regexp {No overdrives keep every condition} [::helpers::readText [file join $out report.md]]]
} -result {0 1 1 1}

# The built design at every corner
test size-built-conditions {the sized design keeps every condition at every fitted corner} -body {
    set short {}
    dict for {corner entry} [dict remove [predictions] area_um2] {
        dict for {name value} [dict get $entry slack] {
            if {$value < 0} {
                lappend short "$corner $name $value"
            }
        }
    }
    set short
} -result {}

test size-built-supply {the predicted supply current stays within its budget at every corner} -body {
    set budget [dict get [::helpers::spec] sizing budgets supply]
    set over {}
    dict for {corner entry} [dict remove [predictions] area_um2] {
        if {[dict get $entry supply_ua] > $budget * 1.000001} {
            lappend over "$corner [dict get $entry supply_ua]"
        }
    }
    set over
} -result {}

# The report of the built design lists the offset of every corner over its row
test size-built-offset-listed {the report lists every corner whose predicted offset is over the offset row} -body {
    set limit [dict get [::helpers::spec] limits offset max]
    set report [::helpers::readText [::helpers::require [file join $sizingDir report.md]]]
    set lines [regexp -all -inline -line "^- \\w+: the offset of .* over the offset row's limit of $limit mV by .*\$" $report]
    set expected {}
    dict for {corner entry} [dict remove [predictions] area_um2] {
        set offset [dict get $entry offset_mv]
        if {abs($offset) > $limit} {
            lappend expected [format "- %s: the offset of %s mV is over the offset row's limit of %s mV by %s mV" \
                $corner [::oursq::size::shown [expr {abs($offset)}]] $limit [::oursq::size::shown [expr {abs($offset) - $limit}]]]
        }
    }
    puts "  [llength $expected] corners over $limit mV"
    list [expr {$lines eq $expected}] [expr {[llength $expected] == 0 || ![regexp {Every condition} $report]}]
} -result {1 1}

test size-built-summary {the report's summary counts the listed misses} -body {
    set report [::helpers::readText [::helpers::require [file join $sizingDir report.md]]]
    set listed [regexp -all -line {^- } $report]
    if {$listed == 0} {
        regexp -line {^Every condition, row, budget and aim is met at every corner\.$} $report
    } else {
        expr {[regexp -line {^The design has (\d+) miss(?:es)?: } $report -> count] && $count == $listed}
    }
} -result 1

# Offset sensitivity of one device against a second simulation
# A 1 mV source in series with the gate of M3 of convertor A raises its drive
# by 1 mV, which is a threshold 1 mV lower. The output change over the V1d
# gain is the V1-referred offset of that shift.
test size-offset-sensitivity {the sizer's offset from one M3 threshold shift matches a simulation within 10 %} -body {
    set root $::helpers::root
    set spec [::helpers::spec]
    set entry [dict get [predictions] tt_27]
    set k [dict get $entry k]
    set vt [dict get $entry vt]
    set x [dict get $entry x]
    set y [dict get $entry y]
    set v2fs [dict get $spec fullscale v2d]
    set devices [::oursq::size::nominalDevices $k $vt]
    set shifted $devices
    dict set shifted A [lreplace [dict get $devices A] 5 5 [expr {$vt - 1e-3}]]
    set mirror {1 0 1 0}
    set gain [expr {([::oursq::size::output $devices $mirror $vt $x $y 1e-4 $v2fs] \
        - [::oursq::size::output $devices $mirror $vt $x $y 0 $v2fs]) / 1e-4}]
    set predicted [expr {([::oursq::size::output $shifted $mirror $vt $x $y 0 $v2fs] \
        - [::oursq::size::output $devices $mirror $vt $x $y 0 $v2fs]) / $gain}]

    # Netlist with the gate shift on XA's M3
    set run [::helpers::runFolder size/offset]
    set text [::helpers::readText [::helpers::require [file join $root build cells multiplier.spice]]]
    if {![regexp {\.subckt vi_convertor.*?\.ends vi_convertor} $text convertor]} {
        error "no vi_convertor in the built netlist"
    }
    set copy [string map {".subckt vi_convertor" ".subckt vi_shifted" ".ends vi_convertor" ".ends vi_shifted"} $convertor]
    if {![regsub -line {^XM3 x vin1 } $copy "Vshift gshift vin1 {shift}\nXM3 x gshift " copy]} {
        error "no XM3 line in the convertor"
    }
    set text [string map [list $convertor "$convertor\n$copy" "XA out r v1 v2 vdd vi_convertor" "XA out r v1 v2 vdd vi_shifted"] $text]
    ::helpers::writeText [file join $run cells.spice] $text
    set deck [::helpers::readText [::helpers::case offset_shift.sp]]
    set lines [split $deck \n]
    set params [list ".param iref=[dict get [::helpers::sizes] iref]" {*}[::helpers::paramLines tt_27]]
    ::helpers::writeText [file join $run run.sp] [join [concat [lrange $lines 0 0] $params [lrange $lines 1 end]] \n]
    set result [::helpers::ngspice $run run.sp]
    set log [dict get $result log]
    set base [::helpers::figure $log base_ua]
    set moved [::helpers::figure $log shifted_ua]
    set slope [::helpers::figure $log gain_ua_v]
    if {$base eq {} || $moved eq {} || $slope eq {}} {
        error "no figures in [file join $run run.log]"
    }
    set simulated [expr {($moved - $base) / $slope}]
    puts [format "  sizer %.4f mV, simulation %.4f mV" [expr {1e3 * $predicted}] [expr {1e3 * $simulated}]]
    ::helpers::near $predicted $simulated 10
} -result {within 10 %}

# Offset by device group
# The figures are worked out again from the built sizes at one corner, the
# way the sizer's predictions are, and held against predictions.tcl.
proc groupOffset {corner} {
    set spec [::helpers::spec]
    set fits [::oursq::size::readFits $spec $::fitDir]
    set mismatch [::oursq::size::readMismatch [file join [::oursq::fit::modelDir] sg13g2_moshv_mismatch.lib]]
    set sizes [::helpers::sizes]
    set reference [dict get $spec sizing reference]
    set data [::oursq::size::allData $spec $fits [dict get $sizes l_core] [dict get $sizes l_mirror]]
    set core [dict create l [dict get $sizes l_core] w [dict get $sizes w_core] \
        fingers [dict get $sizes ng_core] finger [dict get $sizes w_rep]]
    set mirror [dict create l [dict get $sizes l_mirror] w [dict get $sizes w_mirror] \
        fingers [dict get $sizes ng_mirror] finger [expr {[dict get $sizes w_mirror] / [dict get $sizes ng_mirror]}]]
    set kRef [expr {[dict get $data $reference ksq] * [dict get $sizes w_core] / [dict get $sizes l_core]}]
    set c [dict get $data $corner]
    set figures [::oursq::size::budgetFigures $spec $fits $corner $c $data $reference \
        [dict get $sizes x] [dict get $sizes y] $kRef $core $mirror $mismatch]
    dict with figures {}
    set error [lindex [::oursq::size::drainError $spec $c $k $x $y $kn [dict get $c nvt]] 2]
    set bias [dict create iref [dict get $sizes iref] l [dict get $sizes l_bias] finger [dict get $spec sizing bias finger] \
        nksq [dict get [::oursq::size::atLength [dict get $fits $corner nmos] [dict get $sizes l_bias]] ksq] \
        nd [dict get $sizes ng_bias_d] n1 [dict get $sizes ng_bias_1] n2 [dict get $sizes ng_bias_2] \
        w_rep [dict get $sizes w_rep] w_core [dict get $sizes w_core] l_core [dict get $sizes l_core]]
    return [::oursq::size::offset $spec $c $k $x $y $kn [dict get $c nvt] $core $mirror $mismatch $error $bias]
}

test size-offset-groups-rss {the root-sum-square of the groups is the 3 sigma of the offset at tt_27 and ss_125} -body {
    set result {}
    foreach corner {tt_27 ss_125} {
        set offset [groupOffset $corner]
        set sum 0.0
        foreach group {m1 m2 m3 bias mirror} {
            set sum [expr {$sum + [dict get $offset $group]**2}]
        }
        set core [expr {sqrt([dict get $offset m1]**2 + [dict get $offset m2]**2 + [dict get $offset m3]**2)}]
        puts [format "  %s: groups %.4f mV, 3 sigma %.4f mV, bias %.4f mV" $corner [expr {1e3 * sqrt($sum)}] \
            [expr {3e3 * [dict get $offset sigma]}] [expr {1e3 * [dict get $offset bias]}]]
        lappend result [::helpers::near [expr {sqrt($sum)}] [expr {3.0 * [dict get $offset sigma]}] 1e-9] \
            [::helpers::near $core [dict get $offset core] 1e-9]
    }
    set result
} -result {{within 1e-9 %} {within 1e-9 %} {within 1e-9 %} {within 1e-9 %}}

test size-offset-groups-written {the group figures worked out again match predictions.tcl at ss_125} -body {
    set offset [groupOffset ss_125]
    set entry [dict get [predictions] ss_125]
    lmap {key group} {offset_m1_mv m1 offset_m2_mv m2 offset_m3_mv m3 offset_bias_mv bias offset_mirror_mv mirror offset_mv total} {
        ::helpers::near [dict get $entry $key] [expr {1e3 * [dict get $offset $group]}] 0.1
    }
} -result {{within 0.1 %} {within 0.1 %} {within 0.1 %} {within 0.1 %} {within 0.1 %} {within 0.1 %}}

test size-offset-bias-small {the replicas and bias give a non-zero offset well under that of the mirror at every corner} -body {
    set wrong {}
    dict for {corner entry} [predictions] {
        if {$corner eq "area_um2"} continue
        if {![string is double -strict [dict get $entry offset_bias_mv]] || [dict get $entry offset_bias_mv] <= 0
                || [dict get $entry offset_bias_mv] > 0.1 * [dict get $entry offset_mirror_mv]} {
            lappend wrong $corner
        }
    }
    set wrong
} -result {}

# Hand sensitivity of the plan's Offset section: an M3 threshold error referred
# to V1 is (x + y +/- v2fs/2)/v2fs times the error, two convertors with each
# sign. A K error of dK/K acts as a threshold error of x dK/K / 2.
test size-offset-m3-hand {the M3 group at tt_27 matches the hand sensitivity within 3 %} -body {
    set spec [::helpers::spec]
    set sizes [::helpers::sizes]
    set entry [dict get [predictions] tt_27]
    set mismatch [::oursq::size::readMismatch [file join [::oursq::fit::modelDir] sg13g2_moshv_mismatch.lib]]
    set v2fs [dict get $spec fullscale v2d]
    set x [dict get $entry x]
    set y [dict get $entry y]
    set area [expr {[dict get $sizes w_core] * [dict get $sizes l_core]}]
    set sigmaVt [expr {[dict get $mismatch pmos avt] / sqrt($area)}]
    set sigmaBeta [expr {[dict get $mismatch pmos abeta] / sqrt($area)}]
    set device [expr {$sigmaVt**2 + ($x * $sigmaBeta / 2.0)**2}]
    set high [expr {($x + $y + $v2fs / 2.0) / $v2fs}]
    set low [expr {($x + $y - $v2fs / 2.0) / $v2fs}]
    set hand [expr {3e3 * sqrt(2.0 * ($high**2 + $low**2) * $device)}]
    puts [format "  hand %.3f mV, sizer %s mV" $hand [dict get $entry offset_m3_mv]]
    ::helpers::near [dict get $entry offset_m3_mv] $hand 3
} -result {within 3 %}

cleanupTests
