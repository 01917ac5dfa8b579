# Offset and feedthrough cross-checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root benches post.tcl]

# Interpolate the zero crossing
proc crossing {xs ys} {
    set found {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 == 0.0} {
            lappend found $x0
        } elseif {$y0 * $y1 < 0} {
            lappend found [expr {$x0 - $y0 * double($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] zero crossings in the sweep, one expected"
    }
    return [lindex $found 0]
}

# Compare figures in mV
proc within {value expected tolerance} {
    if {$value eq {} || $expected eq {}} {
        return "no figure"
    }
    if {abs($value - $expected) <= $tolerance} {
        return "within $tolerance mV"
    }
    return [format "%g against %g mV" $value $expected]
}

# Check the interpolation
test offset-crossing-rising {the zero crossing of a rising line is interpolated} -body {
    crossing {-2 -1 0 1 2} {-3 -1 1 3 5}
} -result -0.5

test offset-crossing-falling {the zero crossing of a falling line is interpolated} -body {
    crossing {-2 -1 0 1 2} {5 3 1 -1 -3}
} -result 0.5

test offset-crossing-none {a sweep without a zero crossing fails} -body {
    catch {crossing {-1 0 1} {1 2 3}} message
    set message
} -result {0 zero crossings in the sweep, one expected}

test offset-crossing-two {a sweep with two zero crossings fails} -body {
    catch {crossing {-2 -1 0 1 2} {1 -1 -1 -1 1}} message
    set message
} -result {2 zero crossings in the sweep, one expected}

# Sample 2 of tt_27 gives an offset near -1.2 mV. The sweep deck keeps the
# sample's seed and netlist, so it draws the same mismatch.
test offset-secant-sweep {the secant offset and product-term offset of one sample match a 0.1 mV DC sweep} -body {
    set log [::helpers::schematicSim offset/offset offset --samples 2]
    set sample [file join $::helpers::root build signoff multiplier.sim.offset spec offset tt_27_sample_2]
    set sampleLog [::helpers::readText [::helpers::require [file join $sample run.log]]]
    set secant [::helpers::figure $sampleLog vos_mv]
    set product [::helpers::figure $sampleLog vos_product_mv]
    set run [::helpers::rerun $sample offset/secant_sweep [join {
        "dc Vd1 -0.02 0.02 0.0001"
        "let iout = i(Vsense)"
        "set wr_singlescale"
        "set wr_vecnames"
        "option numdgt=12"
        "wrdata sweep_full.txt iout"
        "alter Vd2 dc = 0"
        "dc Vd1 -0.02 0.02 0.0001"
        "let izero = i(Vsense)"
        "wrdata sweep_zero.txt izero"
    } \n]]
    lassign [::post::readColumns [file join [dict get $run folder] sweep_full.txt] {v-sweep iout}] sweep full
    lassign [::post::readColumns [file join [dict get $run folder] sweep_zero.txt] {v-sweep izero}] - zero
    set swept [expr {1e3 * [crossing $sweep $full]}]
    set difference [lmap a $full b $zero {expr {$a - $b}}]
    set sweptProduct [expr {1e3 * [crossing $sweep $difference]}]
    puts [format "  secant %s mV, sweep %.5f mV; product term: secant %s mV, sweep %.5f mV" \
        $secant $swept $product $sweptProduct]
    list [within $secant $swept 0.01] [within $product $sweptProduct 0.01]
} -result {{within 0.01 mV} {within 0.01 mV}}

# The bench sweeps V1d in twentieths of full scale and the operating points
# take every tenth, so both reach the ends.
test offset-feedthrough-points {the feedthrough at tt_27 matches operating points at reltol 1e-6} -body {
    set log [::helpers::schematicSim offset/feedthrough feedthrough]
    if {![regexp -line {^feedthrough tt_27: .*v1_pct=([-+0-9.eE]+)} $log -> bench]} {
        error "no v1_pct in: $log"
    }
    set source [file join $::helpers::root build signoff multiplier.sim.feedthrough spec feedthrough tt_27]
    set locked [::helpers::lockedParams tt_27]
    set v1fs [dict get $locked v1fs]
    set v2fs [dict get $locked v2fs]
    set lines [list "option reltol=1e-6" "option abstol=1e-15" "option vntol=1e-9" \
        "alter Vd1 dc = $v1fs" "alter Vd2 dc = $v2fs" "op" {let current = i(Vsense)} {echo "full = $&current"} \
        "alter Vd2 dc = 0"]
    for {set step -10} {$step <= 10} {incr step} {
        lappend lines "alter Vd1 dc = [expr {$step * $v1fs / 10.0}]" "op" {let current = i(Vsense)} "echo \"point$step = \$&current\""
    }
    set run [::helpers::rerun $source offset/feedthrough_points [join $lines \n]]
    set points {}
    for {set step -10} {$step <= 10} {incr step} {
        set value [::helpers::figure [dict get $run log] point$step]
        if {$value eq {}} {
            error "no point$step in [dict get $run folder]/run.log"
        }
        lappend points $value
    }
    set center [lindex $points 10]
    set full [expr {[::helpers::figure [dict get $run log] full] - $center}]
    set change 0.0
    foreach point $points {
        set change [expr {max($change, abs($point - $center))}]
    }
    set second [expr {100.0 * $change / abs($full)}]
    puts [format "  bench %s %%, operating points %.5f %%" $bench $second]
    ::helpers::near $bench $second 2
} -result {within 2 %}

# The sizer's mean comes from the L and R drain levels through lambda. A
# window of 40 % still catches a swapped sense or a factor of 2.
test offset-mean-prediction {the sizer's mean offset at tt_27 matches the offset bench without mismatch} -body {
    set log [::helpers::schematicSim offset/nominal offset --samples 0]
    if {![regexp -line {^offset tt_27: .*vos_mv=([-+0-9.eE]+)} $log -> simulated]} {
        error "no vos_mv in: $log"
    }
    set path [file join $::helpers::root build sizing predictions.tcl]
    set predicted [dict get [::post::prediction $path tt_27 offset_mean_mv] offset_mean_mv]
    puts [format "  predicted %s mV, simulated %s mV" $predicted $simulated]
    list [expr {$predicted * $simulated > 0}] [::helpers::near $predicted $simulated 40]
} -result {1 {within 40 %}}

cleanupTests
