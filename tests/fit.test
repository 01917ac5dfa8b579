# Device fitter tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool fit.tcl]

set folder [::helpers::runFolder fit]
set step 0.005
set rows 661

# The pMOS sweep gets negative vgs and id, as ngspice writes them.
proc writeSweep {path type voltage points} {
    set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]
    set text "v-sweep $voltage id\n"
    foreach point $points {
        lassign $point drive current
        append text [format "%.12e %.12e %.12e\n" [expr {$sign * $drive}] [expr {$sign * $drive}] [expr {$sign * $current}]]
    }
    ::helpers::writeText $path $text
    return $path
}

# Build a square-law sweep
proc squareSweep {k vt {a3 0} {a4 0} {a5 0}} {
    set points {}
    for {set index 0} {$index < $::rows} {incr index} {
        set drive [expr {$index * $::step}]
        set x [expr {$drive - $vt}]
        set current [expr {$x > 0 ? $k * ($x ** 2 + $a3 * $x ** 3 + $a4 * $x ** 4 + $a5 * $x ** 5) : 0.0}]
        lappend points [list $drive $current]
    }
    return $points
}

proc binomial {n k} {
    set value 1
    for {set index 1} {$index <= $k} {incr index} {
        set value [expr {$value * ($n - $k + $index) / $index}]
    }
    return $value
}

# Re-expand about the fitted pair
proc shifted {coefficients k vt fitK fitVt} {
    set delta [expr {$fitVt - $vt}]
    set result {}
    for {set i 0} {$i < 6} {incr i} {
        set sum 0.0
        for {set j $i} {$j < 6} {incr j} {
            set sum [expr {$sum + [lindex $coefficients $j] * [binomial $j $i] * $delta ** ($j - $i)}]
        }
        lappend result [expr {$k / $fitK * $sum}]
    }
    return $result
}

# Compare lists, absolute tolerance
proc within {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return [list $values against $expected]
        }
    }
    return ok
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Fit nMOS and pMOS sweeps
foreach type {nmos pmos} {
    test fit-square-$type "a pure square law given as an $type sweep comes back" -body {
        set path [writeSweep [file join $folder square-$type.txt] $type vgs [squareSweep 2e-4 0.6]]
        set points [::oursq::fit::sweep test $type $path vgs $rows]
        set law [::oursq::fit::squareLaw test $points 0.15 0.6]
        set poly [::oursq::fit::polynomial test $points [dict get $law k] [dict get $law vt] 0.05 1.2]
        list [format %.6f [expr {[dict get $law k] / 2e-4}]] [format %.6f [dict get $law vt]] \
            [within [dict get $poly coefficients] {0 0 1 0 0 0} 1e-6]
    } -result {1.000000 0.600000 ok}

    test fit-poly-known-$type "a2 to a5 come back from an $type sweep at the true K and VT" -body {
        set path [writeSweep [file join $folder poly-$type.txt] $type vgs [squareSweep 2e-4 0.6 0.5 -0.4 0.1]]
        set points [::oursq::fit::sweep test $type $path vgs $rows]
        set poly [::oursq::fit::polynomial test $points 2e-4 0.6 0.05 1.2]
        within [dict get $poly coefficients] {0 0 1 0.5 -0.4 0.1} 1e-6
    } -result ok

    # The square law of a curved sweep lands off the true K and VT, so the
    # expected coefficients are re-expanded about the fitted pair.
    test fit-poly-whole-$type "the whole fit of an $type sweep keeps the signs of a3 to a5" -body {
        set path [writeSweep [file join $folder poly-$type.txt] $type vgs [squareSweep 2e-4 0.6 0.5 -0.4 0.1]]
        set points [::oursq::fit::sweep test $type $path vgs $rows]
        set law [::oursq::fit::squareLaw test $points 0.15 0.6]
        set k [dict get $law k]
        set vt [dict get $law vt]
        set poly [dict get [::oursq::fit::polynomial test $points $k $vt 0.05 1.2] coefficients]
        set expected [shifted {0 0 1 0.5 -0.4 0.1} 2e-4 0.6 $k $vt]
        set signs {}
        foreach value [lrange $poly 3 5] {
            lappend signs [expr {$value > 0 ? "+" : "-"}]
        }
        list [expr {$vt > 0}] [within $poly $expected 1e-6] $signs
    } -result {1 ok {+ - +}}
}

test fit-pmos-equals-nmos {one current fits alike as an nMOS and as a pMOS VGS sweep} -body {
    set fits {}
    foreach type {nmos pmos} {
        set path [writeSweep [file join $folder both-$type.txt] $type vgs [squareSweep 3e-4 0.7 0.3 -0.2 0.05]]
        set points [::oursq::fit::sweep test $type $path vgs $rows]
        set law [::oursq::fit::squareLaw test $points 0.15 0.6]
        set poly [::oursq::fit::polynomial test $points [dict get $law k] [dict get $law vt] 0.05 1.2]
        lappend fits [concat [dict get $law k] [dict get $law vt] [dict get $poly coefficients]]
    }
    within [lindex $fits 1] [lindex $fits 0] 1e-12
} -result ok

# Fit lambda from drain sweeps
foreach type {nmos pmos} {
    test fit-lambda-$type "lambda of 0.02 /V comes back from an $type drain sweep" -body {
        set points {}
        for {set index 0} {$index < $rows} {incr index} {
            set vds [expr {$index * $step}]
            set saturated [expr {min($vds, 0.5)}]
            set current [expr {1e-4 * $saturated * (1.0 - $saturated) / 0.25 * (1 + 0.02 * $vds)}]
            lappend points [list $vds $current]
        }
        set path [writeSweep [file join $folder drain-$type.txt] $type vds $points]
        format %.9f [::oursq::fit::lambda test [::oursq::fit::sweep test $type $path vds $rows] 0.9 2.4]
    } -result 0.020000000
}

# Check gm/ID against hand values
test fit-gmid-weak {an exponential current gives gm/ID of 1/(n Ut)} -body {
    set points {}
    for {set index 0} {$index < $rows} {incr index} {
        set drive [expr {$index * $step}]
        lappend points [list $drive [expr {1e-12 * exp($drive / 0.04)}]]
    }
    set table [::oursq::fit::gmid test $points 10 5 1e-4]
    set row [lindex $table 0]
    format %.3f [lindex $row 2]
} -result [format %.3f [expr {1 / 0.04 * sinh(0.005 / 0.04) / (0.005 / 0.04)}]]

test fit-gmid-square {a square law gives gm/ID of 2 over the drive above VT} -body {
    set table [::oursq::fit::gmid test [squareSweep 2e-4 0.6] 10 5 1e-4]
    set misses {}
    foreach row $table {
        lassign $row drive density ratio
        if {$drive < 0.7} continue
        set expected [expr {2.0 / ($drive - 0.6)}]
        if {abs($ratio - $expected) > 1e-4 * $expected} {
            lappend misses $row
        }
        if {abs($density - 1e6 * 2e-4 * ($drive - 0.6) ** 2 / 10) > 1e-4 * $density} {
            lappend misses $row
        }
    }
    set misses
} -result {}

# Check the window edges
foreach {name shift low high} {window 0.6 0.15 0.6 poly 0.6 0.05 1.2 lambda 0 0.9 2.4} {
    test fit-edges-$name "the $name limits keep a point just inside and drop one just outside" -body {
        set points {}
        foreach value [list [expr {$low - 1e-6}] [expr {$low + 1e-6}] [expr {$high - 1e-6}] [expr {$high + 1e-6}]] {
            lappend points [list [expr {$value + $shift}] 1.0]
        }
        set kept {}
        foreach point [::oursq::fit::select $points $low $high $shift] {
            lappend kept [format %.6f [expr {[lindex $point 0] - $shift}]]
        }
        set kept
    } -result [list [format %.6f [expr {$low + 1e-6}]] [format %.6f [expr {$high - 1e-6}]]]
}

# Count the lambda window points
test fit-lambda-three {a lambda window with three points inside fits} -body {
    set points {{0.9 1.0} {1.5 1.01} {2.4 1.02} {2.41 1.5}}
    format %.4f [::oursq::fit::lambda test $points 0.9 2.4]
} -result 0.0133

test fit-lambda-two {a lambda window with a point just outside holds too few} -body {
    set points {{0.8999 1.0} {1.5 1.01} {2.4 1.02}}
    outcome {::oursq::fit::lambda test $points 0.9 2.4}
} -result {fit: test: the lambda window 0.9 to 2.4 V of drain bias holds 2 sweep points, at least 3 needed}

# Count the square-law window points
test fit-window-three {a square-law window with three points inside fits} -body {
    set points [list {0.5 0} [list 0.8 [expr {2e-4 * 0.04}]] [list 0.9 [expr {2e-4 * 0.09}]] \
        [list 1.0 [expr {2e-4 * 0.16}]] [list 1.3 [expr {2e-4 * 0.49}]]]
    set law [::oursq::fit::squareLaw test $points 0.15 0.6]
    list [dict get $law points] [format %.6f [expr {[dict get $law k] / 2e-4}]] [format %.6f [dict get $law vt]]
} -result {3 1.000000 0.600000}

test fit-window-two {a square-law window with two points inside fails} -body {
    set points [list {0.5 0} [list 0.8 [expr {2e-4 * 0.04}]] \
        [list 1.0 [expr {2e-4 * 0.16}]] [list 1.3 [expr {2e-4 * 0.49}]]]
    outcome {::oursq::fit::squareLaw test $points 0.15 0.6}
} -match glob -result {fit: test: the strong-inversion window 0.15 to 0.6 V above VT * holds 2 sweep points, at least 3 needed}

# Limit the window fit passes
test fit-settle-one-pass {a curved sweep does not settle in one pass} -body {
    set saved $::oursq::fit::passes
    set ::oursq::fit::passes 1
    try {
        outcome {::oursq::fit::squareLaw test [squareSweep 2e-4 0.6 0.5 -0.4 0.1] 0.15 0.6}
    } finally {
        set ::oursq::fit::passes $saved
    }
} -result {fit: test: VT of the window fit does not settle within 1 passes}

test fit-settle-default {the same sweep settles within the default count} -body {
    dict get [::oursq::fit::squareLaw test [squareSweep 2e-4 0.6 0.5 -0.4 0.1] 0.15 0.6] points
} -result 90

# The case is the ss_m40 pMOS sweep at L = 1 um, whose window fit cycled between
# two sets of 120 points 0.18 mV of VT apart.
test fit-window-cycle {a window fit that cycles between two point sets settles on their union} -body {
    set points [::oursq::fit::sweep test pmos [::helpers::case fit_cycle_sweep.txt] vgs]
    set law [::oursq::fit::squareLaw test $points 0.3 0.9]
    list [dict get $law points] [format %.4f [dict get $law vt]]
} -result {121 0.7450}

# Check the gm/ID density floor
test fit-gmid-floor-at {a floor at the second row density keeps two rows} -body {
    llength [::oursq::fit::gmid test {{0 1e-6} {1 2e-6} {2 3e-6} {3 4e-6} {4 5e-6}} 1 1 3.0]
} -result 2

test fit-gmid-floor-past {a floor just above it keeps one row and fails} -body {
    outcome {::oursq::fit::gmid test {{0 1e-6} {1 2e-6} {2 3e-6} {3 4e-6} {4 5e-6}} 1 1 3.0001}
} -result {fit: test: the gm/ID table holds 1 rows at or above 3.0001 uA/um}

# Pick greatest and least corners
test fit-greatest-first {greatest picks the first corner when it is higher} -body {
    ::oursq::fit::greatest {ss_m40 0.76 ff_125 0.43}
} -result {ss_m40 0.76}
test fit-greatest-last {greatest picks the last corner when it is higher} -body {
    ::oursq::fit::greatest {ff_125 0.43 ss_m40 0.76}
} -result {ss_m40 0.76}
test fit-least-first {least picks the first corner when it is lower} -body {
    ::oursq::fit::least {ss_125 94e-6 ff_m40 221e-6}
} -result {ss_125 94e-6}
test fit-least-last {least picks the last corner when it is lower} -body {
    ::oursq::fit::least {ff_m40 221e-6 ss_125 94e-6}
} -result {ss_125 94e-6}

# Build minimal two-corner fits
proc reportFits {vtA kA residualA vtB kB residualB} {
    set results {}
    foreach {corner vt k residual} [list alpha $vtA $kA $residualA beta $vtB $kB $residualB] {
        set entry [dict create k $k vt $vt residual_pct $residual poly {0 0 1 0.5 -0.4 0.1} \
            poly_residual_pct $residual poly_worst_pct 5.0 \
            lengths {1 {lambda 0.01} 10 {lambda 0.001}}]
        dict set results $corner pmos $entry
        dict set results $corner nmos $entry
    }
    return $results
}

proc reportPick {text} {
    regexp -line {^\| pmos \| ([0-9.]+ V at \w+) \| ([0-9.]+ uA/V2 at \w+) \| ([0-9.]+ % at \w+) \| ([0-9.]+ % at \w+) \|} $text -> vt k residual poly
    return [list $vt $k $residual $poly]
}

test fit-report-first {the report names the first corner where it holds the worst value} -body {
    reportPick [::oursq::fit::report [::helpers::spec] [reportFits 0.7 100e-6 3.0 0.5 200e-6 1.0] 1.0]
} -result {{0.7000 V at alpha} {100.00 uA/V2 at alpha} {3 % at alpha} {3 % at alpha}}

test fit-report-last {the report names the last corner where it holds the worst value} -body {
    reportPick [::oursq::fit::report [::helpers::spec] [reportFits 0.5 200e-6 1.0 0.7 100e-6 3.0] 1.0]
} -result {{0.7000 V at beta} {100.00 uA/V2 at beta} {3 % at beta} {3 % at beta}}

# The first VT estimate follows the steepest rise of the square root of the current.
test fit-first-vt-late {a steeper rise after a shallow one sets the first VT} -body {
    format %.4f [::oursq::fit::firstThreshold test {{0 0} {0.1 0.04} {0.2 0.36} {0.3 0.49}}]
} -result 0.0500

test fit-first-vt-early {a steeper rise before a shallow one sets the first VT} -body {
    format %.4f [::oursq::fit::firstThreshold test {{0 0} {0.1 0.16} {0.2 0.36}}]
} -result 0.0000

# Check the current direction
foreach {name data result} {
    negative-first {0 -5e-3 1 1e-3 2 2e-3} fail
    negative-last {0 1e-3 1 2e-3 2 -5e-3} fail
    positive-first {0 5e-3 1 -1e-3 2 -2e-3} ok
    positive-last {0 -1e-3 1 -2e-3 2 5e-3} ok
} {
    test fit-direction-$name "the largest current $name decides the direction" -body {
        set message [outcome {::oursq::fit::toDrive test nmos $data}]
        expr {$message eq "ok" ? "ok" : "fail"}
    } -result $result
}

# Refuse bad sweep inputs
test fit-missing-file {a missing sweep fails naming the corner} -body {
    outcome {::oursq::fit::sweep {tt_27 pmos} pmos [file join $folder absent.txt] vgs}
} -result {fit: tt_27 pmos: sweep file absent.txt is missing}

test fit-garbled-line {a garbled line fails naming its line} -body {
    outcome {::oursq::fit::sweep {tt_27 pmos} pmos [::helpers::case fit_garbled.txt] vgs}
} -result {fit: tt_27 pmos: fit_garbled.txt line 4: garbled line '-1.000000000000e-02 -1.000000000000e-02 -3.2O000e-13'}

test fit-short-line {a line with a field missing fails} -body {
    outcome {::oursq::fit::sweep {tt_27 pmos} pmos [::helpers::case fit_short_line.txt] vgs}
} -result {fit: tt_27 pmos: fit_short_line.txt line 3: garbled line '-5.000000000000e-03 -3.100000000000e-13'}

test fit-no-column {a sweep without an id column fails} -body {
    outcome {::oursq::fit::sweep {tt_27 pmos} pmos [::helpers::case fit_no_id.txt] vgs}
} -result {fit: tt_27 pmos: fit_no_id.txt line 1: no column 'id' in 'v-sweep vgs i(vm1)'}

test fit-empty-sweep {a sweep with a header and no rows fails} -body {
    set path [file join $folder empty.txt]
    ::helpers::writeText $path "v-sweep vgs id\n"
    outcome {::oursq::fit::sweep {tt_27 nmos} nmos $path vgs}
} -result {fit: tt_27 nmos: empty.txt has no data}

test fit-short-sweep {a sweep that ended early fails} -body {
    set path [writeSweep [file join $folder short.txt] nmos vgs [lrange [squareSweep 2e-4 0.6] 0 199]]
    outcome {::oursq::fit::sweep {tt_27 nmos} nmos $path vgs $rows}
} -result {fit: tt_27 nmos: short.txt holds 200 rows, expected 661}

test fit-wrong-way {an nMOS sweep read as a pMOS fails} -body {
    set path [writeSweep [file join $folder wrong.txt] nmos vgs [squareSweep 2e-4 0.6]]
    outcome {::oursq::fit::sweep {tt_27 pmos} pmos $path vgs}
} -result {fit: tt_27 pmos: drain current 0.001458 A at vgs 3.3 V flows the wrong way for pmos}

test fit-empty-window {a sweep that stops below the window fails} -body {
    set points [lrange [squareSweep 2e-4 0.6] 0 149]
    outcome {::oursq::fit::squareLaw {tt_27 nmos} $points 0.15 0.6}
} -match glob -result {fit: tt_27 nmos: the strong-inversion window 0.15 to 0.6 V above VT * holds 0 sweep points, at least 3 needed}

test fit-empty-poly {a sweep that stops below the polynomial range fails} -body {
    set points [lrange [squareSweep 2e-4 0.6] 0 125]
    outcome {::oursq::fit::polynomial {tt_27 nmos} $points 2e-4 0.6 0.05 1.2}
} -result {fit: tt_27 nmos: the polynomial range 0.05 to 1.2 V above VT holds 0 sweep points, at least 12 needed}

test fit-poly-eleven {a polynomial range with eleven points fails} -body {
    set points [lrange [squareSweep 2e-4 0.6] 0 140]
    outcome {::oursq::fit::polynomial {tt_27 nmos} $points 2e-4 0.6 0.05 1.2}
} -result {fit: tt_27 nmos: the polynomial range 0.05 to 1.2 V above VT holds 11 sweep points, at least 12 needed}

test fit-poly-twelve {a polynomial range with twelve points fits} -body {
    set points [lrange [squareSweep 2e-4 0.6] 0 141]
    dict get [::oursq::fit::polynomial {tt_27 nmos} $points 2e-4 0.6 0.05 1.2] points
} -result 12

test fit-flat-sweep {a sweep whose current never rises fails} -body {
    set points {}
    for {set index 0} {$index < 20} {incr index} {
        lappend points [list [expr {$index * 0.1}] 1e-6]
    }
    outcome {::oursq::fit::squareLaw {tt_27 nmos} $points 0.15 0.6}
} -result {fit: tt_27 nmos: the drain current never rises with the drive}

# Refuse nokit corners and devices
test fit-nokit-corner {a corner that the kit lacks fails naming the corner} -body {
    set spec [::helpers::spec]
    dict set spec corners nokit_27 {process nokit temp 27}
    outcome {::oursq::fit::device $spec nokit_27 pmos [file join $folder nokit]}
} -result {fit: nokit_27 pmos: the kit has no corner mos_nokit in cornerMOShv.lib}

test fit-nokit-device {a device that the kit lacks fails naming the corner} -body {
    set spec [::helpers::spec]
    dict set spec fit nmos model nokit
    outcome {::oursq::fit::device $spec ss_125 nmos [file join $folder nokit]}
} -result {fit: ss_125 nmos: the kit has no device nokit in its corner mos_ss}

test fit-command-nokit {the command line stops with a non-zero exit on a device the kit lacks and clears only old fits} -body {
    set text [::helpers::readText [file join $::helpers::root spec multiplier.tcl]]
    set path [file join $folder nokit.tcl]
    ::helpers::writeText $path [string map {"model sg13_hv_pmos" "model nokit"} $text]
    set out [file join $folder nokit-out]
    file mkdir $out
    ::helpers::writeText [file join $out tt_27.tcl] "stale\n"
    ::helpers::writeText [file join $out keep.tcl] "not a fit\n"
    set run [::helpers::run $folder nokit.log [info nameofexecutable] \
        [file join $::helpers::root tool fit.tcl] $path $out 2]
    list [dict get $run status] [regexp -line {^fit: tt_27 pmos: the kit has no device nokit in its corner mos_tt$} [dict get $run log]] \
        [file exists [file join $out tt_27.tcl]] [file exists [file join $out report.md]] [file exists [file join $out keep.tcl]]
} -result {1 1 0 0 1}

# Refuse a failed simulation
test fit-no-convergence {an ngspice run without a solution fails naming the corner} -body {
    set run [::helpers::runFolder fit/convergence]
    file copy [::helpers::case fit_no_convergence.sp] $run
    outcome {::oursq::fit::simulate {tt_27 pmos} $run fit_no_convergence.sp {}}
} -match glob -result {fit: tt_27 pmos: ngspice fit_no_convergence.sp: *}

test fit-no-convergence-cause {the message of a run without a solution gives its cause} -body {
    set run [::helpers::runFolder fit/convergence]
    file copy [::helpers::case fit_no_convergence.sp] $run
    catch {::oursq::fit::simulate {tt_27 pmos} $run fit_no_convergence.sp {}} message
    regexp -nocase {could not be simulated|timestep too small|no convergence} $message
} -result 1

# Check the make fit output
set fitDir [file join $::helpers::root build fit]

test fit-files {make fit wrote a fit of both device types at every corner} -body {
    set missing {}
    dict for {corner -} [dict get [::helpers::spec] corners] {
        if {[catch {::oursq::fit::readFit [file join $fitDir $corner.tcl]} message]} {
            lappend missing $message
        }
    }
    set missing
} -result {}

test fit-report-rows {the fit report has one row per corner} -body {
    set text [::helpers::readText [::helpers::require [file join $fitDir report.md]]]
    set count 0
    dict for {corner -} [dict get [::helpers::spec] corners] {
        incr count [regexp -line "^\\| $corner \\|" $text]
    }
    set count
} -result 15

test fit-lengths {every fit holds lambda at four or more lengths from 1 um to 10 um} -body {
    set faults {}
    dict for {corner -} [dict get [::helpers::spec] corners] {
        set fits [::oursq::fit::readFit [file join $fitDir $corner.tcl]]
        foreach type {pmos nmos} {
            set lengths [lsort -real [dict keys [dict get $fits $type lengths]]]
            if {[llength $lengths] < 4 || [lindex $lengths 0] > 1 || [lindex $lengths end] < 10} {
                lappend faults "$corner $type: $lengths"
            }
            if {[dict get $fits $type vt] <= 0} {
                lappend faults "$corner $type: VT [dict get $fits $type vt]"
            }
        }
    }
    set faults
} -result {}

test fit-read-garbled {a fit file without K fails naming the file} -body {
    outcome {::oursq::fit::readFit [::helpers::case fit_no_k.tcl]}
} -result {fit: fit_no_k.tcl: pmos fit has no k}

# Resimulate one tt_27 bias point
proc pointRun {type drive} {
    set fits [::oursq::fit::readFit [file join $::fitDir tt_27.tcl]]
    set device [dict get $fits $type]
    set run [::helpers::runFolder fit/point-$type]
    set params [format ".param drive=%.6f vds=%s width=%s length=%s fingers=%s" $drive \
        [dict get $device vds] [dict get $device w] [dict get $device l] [dict get $device ng]]
    set lines [split [::helpers::readText [::helpers::case fit_point_$type.sp]] \n]
    ::helpers::writeText [file join $run point.sp] [join [linsert $lines 1 $params] \n]
    set result [::helpers::ngspice $run point.sp]
    set log [dict get $result log]
    if {[dict get $result status] != 0 || [llength [::helpers::errors $log]]} {
        error "ngspice failed in $run"
    }
    set id [::helpers::figure $log {i\(vm\)}]
    set gm [::helpers::figure $log "@n\\.xm\\.n[dict get $device model]\\\[gm\\\]"]
    if {$id eq {} || $gm eq {}} {
        error "no drain current or gm in [file join $run run.log]"
    }

    # Convert the current to the drive convention here, not with the fitter's code.
    set current [expr {$type eq "pmos" ? -$id : $id}]
    return [list $current $gm $device]
}

foreach type {pmos nmos} {
    test fit-point-current-$type "K (drive - VT)^2 of the tt_27 $type fit against a second simulation" -body {
        set device [dict get [::oursq::fit::readFit [file join $fitDir tt_27.tcl]] $type]
        set drive [expr {[dict get $device vt] + 0.35}]
        lassign [pointRun $type $drive] current
        ::helpers::near [expr {[dict get $device k] * 0.35 ** 2}] $current 5
    } -result {within 5 %}

    test fit-point-gmid-$type "gm/ID of the tt_27 $type table against ngspice's gm over id" -body {
        set device [dict get [::oursq::fit::readFit [file join $fitDir tt_27.tcl]] $type]
        set target [expr {[dict get $device vt] + 0.2}]
        set best {}
        foreach row [dict get $device gmid] {
            if {$best eq {} || abs([lindex $row 0] - $target) < abs([lindex $best 0] - $target)} {
                set best $row
            }
        }
        lassign $best drive density ratio
        lassign [pointRun $type $drive] current gm
        ::helpers::near $ratio [expr {$gm / $current}] 1
    } -result {within 1 %}
}

cleanupTests
