# Distortion figures of the thd bench

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::thd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Harmonics taken into the THD
    variable highest 9
    # Node columns of the peak files and the convertors that use them
    # Each convertor gives its M1 drain, M2 drain, M3 gate, M2 gate and node X.
    variable convertors {
        A {out r v1 v2 x_a}
        B {r out v1b v2 x_b}
        C {r out v1 v2b x_c}
        D {out r v1b v2b x_d}
    }
}

# Read one figure that the deck printed as name = number
proc ::thd::printed {log name} {
    set pattern [string map [list NAME $name] {(?n)^\s*NAME\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$}]
    if {![regexp $pattern $log -> value]} {
        error "the deck printed no $name"
    }
    return $value
}

# Ratio of the third harmonic to the fundamental of equation (18) with full differences
proc ::thd::predictedRatio {coefficients xm v1d amplitude} {
    lassign $coefficients a0 a1 a2 a3 a4 a5
    set third [expr {abs($a4 + 5*$a5*$xm) * $amplitude**2 / 4.0}]
    set first [expr {2*$a2 + 6*$a3*$xm + 12*$a4*$xm**2 + 20*$a5*$xm**3
        + ($a4 + 5*$a5*$xm) * ($v1d**2 + 0.75 * $amplitude**2)}]
    if {$first == 0} {
        error "the prediction has no fundamental"
    }
    return [expr {$third / abs($first)}]
}

# Least saturation margin of the twelve core devices at one drive peak, in V
# With drives measured down from vdd, M3 keeps Vg - VX + VT, M2 keeps
# Vg - Vdrain + VT and M1 keeps VX - Vdrain + VT.
proc ::thd::saturationMargin {path vt} {
    variable convertors
    set names {x_a x_b x_c x_d v1 v1b v2 v2b out r}
    set columns [::post::readColumns $path $names]
    set level {}
    foreach name $names column $columns {
        if {[llength $column] != 1} {
            error "[file tail $path] holds [llength $column] operating points, not 1"
        }
        dict set level $name [lindex $column 0]
    }
    set least {}
    dict for {convertor nodes} $convertors {
        lassign $nodes d1 d2 g3 g2 x
        set vx [dict get $level $x]
        foreach margin [list \
                [expr {[dict get $level $g3] - $vx + $vt}] \
                [expr {[dict get $level $g2] - [dict get $level $d2] + $vt}] \
                [expr {$vx - [dict get $level $d1] + $vt}]] {
            if {$least eq {} || $margin < $least} {
                set least $margin
            }
        }
    }
    return $least
}

proc ::thd::main {} {
    variable root
    variable highest
    set corner [::post::setting SIGNOFF_CORNER]
    set folder [::post::setting SIGNOFF_DIR]
    set frequency [::post::positive SIGNOFF_THD_FREQ]
    set v1d [::post::positive SIGNOFF_V1FS]
    set path [::post::predictionsPath $root]

    # Figures of the deck
    set logPath [file join $folder run.log]
    if {![file readable $logPath]} {
        error "no run.log in $folder"
    }
    set log [::post::readText $logPath]
    set amplitude [printed $log amplitude_v]
    set fourier [printed $log thd_pct]

    # Harmonics of every kept period, after one period of settling
    lassign [::post::readColumns [file join $folder thd_record.txt] {time i(Vsense)}] times values
    lassign [::post::window $times $values [expr {1.0 / $frequency}]] samples step
    set amplitudes [::post::harmonics $samples $step $frequency $highest]
    set dft [::post::thd $amplitudes]
    if {$dft <= 0} {
        error "the Tcl DFT finds no distortion"
    }
    set simulated [expr {[lindex $amplitudes 3] / [lindex $amplitudes 1]}]

    # Prediction at the amplitude that the deck reached
    set entry [::post::prediction $path $corner {poly y vt}]
    set predicted [predictedRatio [dict get $entry poly] [dict get $entry y] $v1d $amplitude]
    set vt [dict get $entry vt]
    set margin [expr {min([saturationMargin [file join $folder thd_peak_high.txt] $vt],
        [saturationMargin [file join $folder thd_peak_low.txt] $vt])}]

    puts [format "dft_thd_pct = %.6g" $dft]
    puts [format "dft_disagreement_pct = %.6g" [expr {100.0 * abs($fourier - $dft) / $dft}]]
    puts [format "h3_ratio = %.6g" $simulated]
    puts [format "predicted_ratio = %.6g" $predicted]
    puts [format "distortion_ratio = %.6g" [expr {$simulated / $predicted}]]
    puts [format "sat_margin_mv = %.6g" [expr {1e3 * $margin}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::thd::main} message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
