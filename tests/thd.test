# THD post script and DFT

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root benches thd_post.tcl]

set postScript [file join $::helpers::root benches thd_post.tcl]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Harmonics of 1 kHz are given as pairs of order and amplitude in A.
proc writeRecord {path harmonics {stop 5e-3} {step 1e-6}} {
    set text " time                i(Vsense)\n"
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set value 0.0
        foreach {order amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * 1e3 * $order * $time)}]
        }
        append text [format " %.12e  %.12e\n" $time $value]
    }
    ::helpers::writeText $path $text
    return $path
}

# Measure THD in percent
proc recordThd {name harmonics args} {
    set path [writeRecord [file join [::helpers::runFolder thd/$name] record.txt] $harmonics {*}$args]
    lassign [::post::readColumns $path {time i(Vsense)}] times values
    lassign [::post::window $times $values 1e-3] samples step
    return [::post::thd [::post::harmonics $samples $step 1e3 9]]
}

# Check the DFT on known records
test thd-dft-pure {a pure sine has no distortion} -body {
    format %.6f [recordThd pure {1 1e-4}]
} -result 0.000000

test thd-dft-third {a sine with 1 % third harmonic gives THD 1.000 %} -body {
    format %.3f [recordThd third {1 1e-4 3 1e-6}]
} -result 1.000

foreach {name harmonics} {second-larger {1 1e-4 2 2e-6 3 1e-6} third-larger {1 1e-4 2 1e-6 3 2e-6}} {
    test thd-dft-$name "harmonics of unequal size, $name, give sqrt(5) % and each its own amplitude" -body {
        set path [writeRecord [file join [::helpers::runFolder thd/$name] record.txt] $harmonics]
        lassign [::post::readColumns $path {time i(Vsense)}] times values
        lassign [::post::window $times $values 1e-3] samples step
        set amplitudes [::post::harmonics $samples $step 1e3 9]
        list [format %.4f [::post::thd $amplitudes]] [format %.3g [lindex $amplitudes 2]] [format %.3g [lindex $amplitudes 3]]
    } -result [list [format %.4f [expr {sqrt(5)}]] [format %.3g [lindex $harmonics 3]] [format %.3g [lindex $harmonics 5]]]
}

test thd-dft-part-period {a record that is not a whole number of periods fails} -body {
    set path [writeRecord [file join [::helpers::runFolder thd/part] record.txt] {1 1e-4} 4.5e-3]
    lassign [::post::readColumns $path {time i(Vsense)}] times values
    lassign [::post::window $times $values 1e-3] samples step
    outcome {::post::harmonics $samples $step 1e3 9}
} -result {the record of 3500 samples is not a whole number of periods of 1000 samples}

test thd-dft-empty {an empty record fails} -body {
    outcome {::post::harmonics {} 1e-6 1e3 9}
} -result {the record is empty}

test thd-dft-no-samples {a record file with a header and no samples fails} -body {
    set path [file join [::helpers::runFolder thd/nosamples] record.txt]
    ::helpers::writeText $path " time                i(Vsense)\n"
    outcome {::post::readColumns $path {time i(Vsense)}}
} -result {record.txt holds no samples}

test thd-dft-garbled {a garbled line of a record fails naming its line} -body {
    outcome {::post::readColumns [::helpers::case thd_record_garbled.txt] {time i(Vsense)}}
} -result {thd_record_garbled.txt line 4: garbled line '2.000000000000e-06  1.2566O4e-06'}

# Mimic the deck's run folder
proc runFolder {name fourier harmonics {record 1}} {
    set folder [::helpers::runFolder thd/post-$name]
    ::helpers::writeText [file join $folder run.log] "supply_ua = 350\namplitude_v = 0.4\nthd_pct = $fourier\nswing_ua = 105\n"
    if {$record} {
        writeRecord [file join $folder thd_record.txt] $harmonics
    }
    foreach peak {high low} {
        file copy [::helpers::case thd_peak_$peak.txt] $folder
    }
    return $folder
}

proc postRun {folder {corner tt_27}} {
    set settings [list SIGNOFF_DIR=$folder SIGNOFF_CORNER=$corner SIGNOFF_THD_FREQ=1000.0 \
        SIGNOFF_V1FS=0.4 OURSQ_PREDICTIONS=[::helpers::case thd_predictions.tcl]]
    return [::helpers::run $folder post.log env {*}$settings [info nameofexecutable] $::postScript]
}

# Require a refusal, no figure
proc refused {run message} {
    set log [dict get $run log]
    if {[regexp -line {^\s*\w+\s*=\s*[-+0-9.]} $log]} {
        return "printed a figure: $log"
    }
    if {[dict get $run status] == 0} {
        return "exited 0"
    }
    if {[string first $message $log] < 0} {
        return "another message: [string trim $log]"
    }
    return refused
}

# Check the post figures
test thd-post-fourier-above {a fourier THD 2 % above the DFT gives a disagreement of 2 %} -body {
    set run [postRun [runFolder above 1.02 {1 1e-4 3 1e-6}]]
    ::helpers::near [::helpers::figure [dict get $run log] dft_disagreement_pct] 2.0 0.01
} -result {within 0.01 %}

test thd-post-fourier-below {a fourier THD 2 % below the DFT gives a disagreement of 2 %} -body {
    set run [postRun [runFolder below 0.98 {1 1e-4 3 1e-6}]]
    ::helpers::near [::helpers::figure [dict get $run log] dft_disagreement_pct] 2.0 0.01
} -result {within 0.01 %}

test thd-post-dft {the post script prints the DFT THD of the record} -body {
    set run [postRun [runFolder dft 1.0 {1 1e-4 3 1e-6}]]
    ::helpers::near [::helpers::figure [dict get $run log] dft_thd_pct] 1.0 0.01
} -result {within 0.01 %}

# With V1d = A = 0.4 V the third harmonic over the fundamental is
# |a4 + 5a5 X| A^2 / 4 over 2a2 + 6a3 X + 12a4 X^2 + 20a5 X^3 + (a4 + 5a5 X)(V1d^2 + 3A^2/4).
test thd-post-prediction {the predicted ratio at tt_27 matches the hand value} -body {
    set entry [::post::prediction [::helpers::case thd_predictions.tcl] tt_27 {poly y}]
    lassign [dict get $entry poly] a0 a1 a2 a3 a4 a5
    set x [dict get $entry y]
    set hand [expr {abs($a4 + 5*$a5*$x) * 0.16 / 4 / (2*$a2 + 6*$a3*$x + 12*$a4*$x**2 + 20*$a5*$x**3
        + ($a4 + 5*$a5*$x) * (0.16 + 0.75*0.16))}]
    set run [postRun [runFolder prediction 1.0 {1 1e-4 3 1e-6}]]
    set printed [::helpers::figure [dict get $run log] predicted_ratio]
    puts [format "  hand %.6g, post script %s" $hand $printed]
    ::helpers::near $printed $hand 0.01
} -result {within 0.01 %}

test thd-post-ratio {the distortion ratio is the simulated third harmonic ratio over the prediction} -body {
    set run [postRun [runFolder ratio 1.0 {1 1e-4 3 2e-7}]]
    set log [dict get $run log]
    ::helpers::near [::helpers::figure $log distortion_ratio] [expr {0.002 / [::helpers::figure $log predicted_ratio]}] 0.01
} -result {within 0.01 %}

# The case peaks leave M2 of convertor D least at the low peak and its M3 least
# at the high peak, and with VT = 0.6 V the M2 is the least.
test thd-post-margin {the least saturation margin of the twelve devices is found} -body {
    set run [postRun [runFolder margin 1.0 {1 1e-4 3 1e-6}]]
    ::helpers::near [::helpers::figure [dict get $run log] sat_margin_mv] 61 0.01
} -result {within 0.01 %}

test thd-margin-orders {the least margin is found at either peak} -body {
    set high [::thd::saturationMargin [::helpers::case thd_peak_high.txt] 0.6]
    set low [::thd::saturationMargin [::helpers::case thd_peak_low.txt] 0.6]
    list [format %.3f $high] [format %.3f $low]
} -result {0.152 0.061}

# Check the refusals
test thd-post-no-record {a run whose record is missing prints no figure} -body {
    refused [postRun [runFolder norecord 1.0 {} 0]] "no record thd_record.txt"
} -result refused

test thd-post-no-amplitude {a log without the amplitude prints no figure} -body {
    set folder [runFolder noamplitude 1.0 {1 1e-4}]
    ::helpers::writeText [file join $folder run.log] "thd_pct = 1.0\n"
    refused [postRun $folder] "the deck printed no amplitude_v"
} -result refused

test thd-post-no-corner {a corner without a prediction prints no figure} -body {
    refused [postRun [runFolder nocorner 1.0 {1 1e-4 3 1e-6}] nokit_27] "has no corner nokit_27"
} -result refused

test thd-post-no-peak {a run without its peak file prints no figure} -body {
    set folder [runFolder nopeak 1.0 {1 1e-4 3 1e-6}]
    file delete [file join $folder thd_peak_low.txt]
    refused [postRun $folder] "no record thd_peak_low.txt"
} -result refused

# Run a recordless stub
test thd-stub-no-record {a stub that stops the deck before its record gives no figure} -body {
    set run [::helpers::benchRun thd stub_garbled.spice]
    set folder [dict get $run folder]
    set post [postRun $folder]
    list [::helpers::figure [dict get $run log] thd_pct] [refused $post "the deck printed no amplitude_v"]
} -result {{} refused}

cleanupTests
