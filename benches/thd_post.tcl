# THD bench figures

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::thd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Highest harmonic in the THD
    variable highest 9
    # Each convertor lists its M1 drain, M2 drain, M3 gate, M2 gate and node X
    # as columns of the peak files.
    variable convertors {
        A {out r v1 v2 x_a}
        B {r out v1b v2 x_b}
        C {r out v1 v2b x_c}
        D {out r v1b v2b x_d}
    }
}

# Read a printed figure
proc ::thd::printed {log name} {
    set pattern [string map [list NAME $name] {(?n)^\s*NAME\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$}]
    if {![regexp $pattern $log -> value]} {
        error "the deck printed no $name"
    }
    return $value
}

# Equation (18) with full differences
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

# Return the least saturation margin of the twelve core devices at one drive
# peak, in V. With drives measured down from vdd, M3 keeps Vg - VX + VT, M2
# keeps Vg - Vdrain + VT and M1 keeps VX - Vdrain + VT.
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

    # Read the deck figures
    set logPath [file join $folder run.log]
    if {![file readable $logPath]} {
        error "no run.log in $folder"
    }
    set log [::post::readText $logPath]
    set amplitude [printed $log amplitude_v]
    set fourier [printed $log thd_pct]

    # Take the settled harmonics
    lassign [::post::readColumns [file join $folder thd_record.txt] {time i(Vsense)}] times values
    lassign [::post::window $times $values [expr {1.0 / $frequency}]] samples step
    set amplitudes [::post::harmonics $samples $step $frequency $highest]
    set dft [::post::thd $amplitudes]
    if {$dft <= 0} {
        error "the Tcl DFT finds no distortion"
    }
    set simulated [expr {[lindex $amplitudes 3] / [lindex $amplitudes 1]}]

    # Predict at the reached amplitude
    set entry [::post::prediction $path $corner {poly y vt}]
    set predicted [predictedRatio [dict get $entry poly] [dict get $entry y] $v1d $amplitude]
    set vt [dict get $entry vt]
    set margin [expr {min([saturationMargin [file join $folder thd_peak_high.txt] $vt],
        [saturationMargin [file join $folder thd_peak_low.txt] $vt])}]

    # Print the figures
    puts [format "dft_thd_pct = %.6g" $dft]
    puts [format "dft_disagreement_pct = %.6g" [expr {100.0 * abs($fourier - $dft) / $dft}]]
    puts [format "h3_ratio = %.6g" $simulated]
    puts [format "predicted_ratio = %.6g" $predicted]
    puts [format "distortion_ratio = %.6g" [expr {$simulated / $predicted}]]
    puts [format "sat_margin_mv = %.6g" [expr {1e3 * $margin}]]
}

# Run only as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::thd::main} message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
