# Doubler and modulator benches

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root benches post.tcl]

set doublerScript [file join $::helpers::root benches doubler_post.tcl]
set modulatorScript [file join $::helpers::root benches modulator_post.tcl]
set pi [expr {acos(-1)}]

# Write a wrdata doubler record
proc writeDoubler {folder h0 h1 h2 {stop 5e-3}} {
    set omega [expr {2.0 * $::pi * 1e3}]
    set lines [list [format " %-19s %-19s" time i(Vsense)]]
    for {set index 0} {$index <= round($stop / 1e-6)} {incr index} {
        set time [expr {$index * 1e-6}]
        set current [expr {$h0 + $h1 * sin($omega * $time) - $h2 * cos(2.0 * $omega * $time)}]
        lappend lines [format "% .12e % .12e" $time $current]
    }
    ::helpers::writeText [file join $folder doubler_record.txt] "[join $lines \n]\n"
}

# Write a modulator record
proc writeModulator {folder k {errors {}} {stop 2e-3}} {
    set bumps {}
    dict for {time error} $errors {
        dict set bumps [expr {round($time / 0.5e-6)}] $error
    }
    set lines [list [format " %-19s %-19s %-19s %-19s" time v(d1) v(d2) i(Vsense)]]
    for {set index 0} {$index <= round($stop / 0.5e-6)} {incr index} {
        set time [expr {$index * 0.5e-6}]
        set phase [expr {fmod($time, 1e-3) / 1e-3}]
        set v1 [expr {$phase < 0.5 ? -0.4 + 1.6 * $phase : 1.2 - 1.6 * $phase}]
        set v2 [expr {0.4 * sin(2.0 * $::pi * 20e3 * $time)}]
        set current [expr {2.0 * $k * $v1 * $v2}]
        if {[dict exists $bumps $index]} {
            set current [expr {$current + [dict get $bumps $index]}]
        }
        lappend lines [format "% .12e % .12e % .12e % .12e" $time $v1 $v2 $current]
    }
    ::helpers::writeText [file join $folder modulator_record.txt] "[join $lines \n]\n"
}

# Run a post script isolated
proc postRun {script folder settings} {
    set names {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_V1FS SIGNOFF_V2FS OURSQ_PREDICTIONS}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
    puts "  [file tail $script] in [file tail $folder]"
    try {
        return [::helpers::run $folder post.log [info nameofexecutable] $script]
    } finally {
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# Point at the case predictions
proc settings {folder {corner tt_27}} {
    return [list SIGNOFF_DIR $folder SIGNOFF_CORNER $corner SIGNOFF_V1FS 0.4 SIGNOFF_V2FS 0.4 \
        OURSQ_PREDICTIONS [::helpers::case modulation_predictions.tcl]]
}

# Require a failure, no figure
proc failure {run message} {
    set log [dict get $run log]
    foreach name {h2_error_pct fund_pct error_pct} {
        set value [::helpers::figure $log $name]
        if {$value ne {}} {
            return "$name = $value"
        }
    }
    if {[string first $message $log] < 0} {
        return "no figure, but another message: [string trim $log]"
    }
    if {[dict get $run status] == 0} {
        return "message given, but the script exited 0"
    }
    return failed
}

proc zero {value bound} {
    if {$value eq {}} {
        return "no figure"
    }
    if {abs($value) <= $bound} {
        return "within $bound"
    }
    return "$value, above $bound"
}

# K A1 A2 is 75 uA/V2 x 0.4 V x 0.4 V = 12 uA, so a first harmonic of 1.5 uA
# gives fund_pct = 12.5.
test doubler-exact {a record of K A1 A2 (1 - cos 2wt) gives no H2 error and the expected fund_pct} -body {
    set folder [::helpers::runFolder modulation/doubler-exact]
    writeDoubler $folder 12e-6 1.5e-6 12e-6
    set log [dict get [postRun $::doublerScript $folder [settings $folder]] log]
    list [zero [::helpers::figure $log h2_error_pct] 1e-6] [::helpers::near [::helpers::figure $log fund_pct] 12.5 1e-4]
} -result {{within 1e-6} {within 1e-4 %}}

test doubler-h2-above {an H2 10 % above K A1 A2 gives 10} -body {
    set folder [::helpers::runFolder modulation/doubler-above]
    writeDoubler $folder 12e-6 1.5e-6 13.2e-6
    set log [dict get [postRun $::doublerScript $folder [settings $folder]] log]
    ::helpers::near [::helpers::figure $log h2_error_pct] 10 1e-4
} -result {within 1e-4 %}

test doubler-h2-below {an H2 10 % below K A1 A2 gives 10} -body {
    set folder [::helpers::runFolder modulation/doubler-below]
    writeDoubler $folder 12e-6 1.5e-6 10.8e-6
    set log [dict get [postRun $::doublerScript $folder [settings $folder]] log]
    ::helpers::near [::helpers::figure $log h2_error_pct] 10 1e-4
} -result {within 1e-4 %}

# Check the doubler refusals
test doubler-no-record {a run folder without the record gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-no-record]
    failure [postRun $::doublerScript $folder [settings $folder]] "doubler: no record doubler_record.txt in $folder"
} -result failed

test doubler-garbled-line {a garbled record line gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-garbled]
    file copy [::helpers::case doubler_record_garbled.txt] [file join $folder doubler_record.txt]
    failure [postRun $::doublerScript $folder [settings $folder]] "doubler: doubler_record.txt line 4: garbled line"
} -result failed

test doubler-part-period {a record that stops half a period early gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-part-period]
    writeDoubler $folder 12e-6 1.5e-6 12e-6 4.5e-3
    failure [postRun $::doublerScript $folder [settings $folder]] \
        "doubler: the record of 3500 samples is not a whole number of periods of 1000 samples"
} -result failed

test doubler-no-second-harmonic {a record of zero current gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-zero]
    writeDoubler $folder 0 0 0
    failure [postRun $::doublerScript $folder [settings $folder]] "doubler: the record has no second harmonic"
} -result failed

test doubler-no-predictions {a missing predictions file gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-no-predictions]
    writeDoubler $folder 12e-6 1.5e-6 12e-6
    set missing [file join $folder predictions.tcl]
    set run [postRun $::doublerScript $folder [dict replace [settings $folder] OURSQ_PREDICTIONS $missing]]
    failure $run "doubler: no predictions file $missing"
} -result failed

test doubler-no-k {a corner without k gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-no-k]
    writeDoubler $folder 12e-6 1.5e-6 12e-6
    set path [::helpers::case modulation_predictions.tcl]
    failure [postRun $::doublerScript $folder [settings $folder fs_27]] "doubler: predictions file $path: no k_gain for fs_27"
} -result failed

test doubler-k-zero {a k of zero gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-k-zero]
    writeDoubler $folder 12e-6 1.5e-6 12e-6
    failure [postRun $::doublerScript $folder [settings $folder sf_27]] "k_gain of sf_27 is not a positive number: '0'"
} -result failed

test doubler-garbled-amplitude {a full-scale setting that is no number gives no figure} -body {
    set folder [::helpers::runFolder modulation/doubler-amplitude]
    writeDoubler $folder 12e-6 1.5e-6 12e-6
    set run [postRun $::doublerScript $folder [dict replace [settings $folder] SIGNOFF_V1FS 0.4V]]
    failure $run "doubler: SIGNOFF_V1FS is not a positive number: '0.4V'"
} -result failed

# 2K v1fs v2fs is 150 uA/V2 x 0.4 V x 0.4 V = 24 uA, so an error of 1.2 uA
# gives 5 % and one of 0.6 uA gives 2.5 %.
test modulator-exact {a record of exactly 2K V1d V2d gives 0} -body {
    set folder [::helpers::runFolder modulation/modulator-exact]
    writeModulator $folder 75e-6
    zero [::helpers::figure [dict get [postRun $::modulatorScript $folder [settings $folder]] log] error_pct] 1e-6
} -result {within 1e-6}

test modulator-larger-early {the larger of two errors is found early in the record} -body {
    set folder [::helpers::runFolder modulation/modulator-early]
    writeModulator $folder 75e-6 {1.1e-3 -1.2e-6 1.9e-3 0.6e-6}
    set log [dict get [postRun $::modulatorScript $folder [settings $folder]] log]
    ::helpers::near [::helpers::figure $log error_pct] 5 1e-4
} -result {within 1e-4 %}

test modulator-larger-late {the larger of two errors is found late in the record} -body {
    set folder [::helpers::runFolder modulation/modulator-late]
    writeModulator $folder 75e-6 {1.1e-3 0.6e-6 1.9e-3 -1.2e-6}
    set log [dict get [postRun $::modulatorScript $folder [settings $folder]] log]
    ::helpers::near [::helpers::figure $log error_pct] 5 1e-4
} -result {within 1e-4 %}

test modulator-settling-left-out {an error in the settling period does not count} -body {
    set folder [::helpers::runFolder modulation/modulator-settling]
    writeModulator $folder 75e-6 {0.5e-3 2.4e-6 1.5e-3 0.6e-6}
    set log [dict get [postRun $::modulatorScript $folder [settings $folder]] log]
    ::helpers::near [::helpers::figure $log error_pct] 2.5 1e-4
} -result {within 1e-4 %}

# Check the modulator refusals
test modulator-no-record {a run folder without the record gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-no-record]
    failure [postRun $::modulatorScript $folder [settings $folder]] "modulator: no record modulator_record.txt in $folder"
} -result failed

test modulator-garbled-line {a record line short of a column gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-garbled]
    file copy [::helpers::case modulator_record_garbled.txt] [file join $folder modulator_record.txt]
    failure [postRun $::modulatorScript $folder [settings $folder]] "modulator: modulator_record.txt line 3: garbled line"
} -result failed

test modulator-short-record {a record that stops half a period early gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-short]
    writeModulator $folder 75e-6 {} 1.5e-3
    failure [postRun $::modulatorScript $folder [settings $folder]] \
        "modulator: the record holds 1000 samples after 0.001 s, fewer than the 2000 of one period"
} -result failed

test modulator-no-predictions {a missing predictions file gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-no-predictions]
    writeModulator $folder 75e-6
    set missing [file join $folder predictions.tcl]
    set run [postRun $::modulatorScript $folder [dict replace [settings $folder] OURSQ_PREDICTIONS $missing]]
    failure $run "modulator: no predictions file $missing"
} -result failed

test modulator-no-k {a corner without k gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-no-k]
    writeModulator $folder 75e-6
    failure [postRun $::modulatorScript $folder [settings $folder fs_27]] "no k_gain for fs_27"
} -result failed

test modulator-k-not-number {a k that is no number gives no figure} -body {
    set folder [::helpers::runFolder modulation/modulator-k-garbled]
    writeModulator $folder 75e-6
    failure [postRun $::modulatorScript $folder [settings $folder ff_27]] "k_gain of ff_27 is not a number: '7S.5e-6'"
} -result failed

# The stub gives 150 uA/V2 V1d V2d + 1.2 uA + 5 uA/V V1d, so its K is the
# 75 uA/V2 of the predictions case. The doubler then sees H1 = 2 uA against
# H2 = 12 uA, and the modulator's error peaks at 1.2 + 2 = 3.2 uA on the
# triangle's top, 13.333 % of 24 uA.
proc stubRun {bench} {
    variable stubRuns
    if {![info exists stubRuns($bench)]} {
        set run [::helpers::benchRun $bench stub_modulation_bilinear.spice]
        set log [dict get $run log]
        if {[dict get $run status] != 0 || [llength [::helpers::errors $log]] > 0} {
            error "ngspice failed in [dict get $run folder]: [lindex [::helpers::errors $log] 0]"
        }
        set stubRuns($bench) [dict get $run folder]
    }
    return $stubRuns($bench)
}

# Use the locked full-scale inputs
proc stubSettings {folder} {
    set locked [::helpers::lockedParams tt_27]
    return [dict replace [settings $folder] SIGNOFF_V1FS [dict get $locked v1fs] SIGNOFF_V2FS [dict get $locked v2fs]]
}

# Check the stub benches
test doubler-bench-record {the doubler bench writes 5 ms of output current at a 1 us step} -body {
    lassign [::post::readColumns [file join [stubRun doubler] doubler_record.txt] {time i(Vsense)}] times
    list [llength $times] [lindex $times 0] [format %.9f [lindex $times 1]] [format %.9f [lindex $times end]]
} -result {5001 0.0 0.000001000 0.005000000}

test doubler-bench-stub {the doubler bench and its post script give the stub's H2 and H1} -body {
    set folder [stubRun doubler]
    set run [postRun $::doublerScript $folder [stubSettings $folder]]
    set log [dict get $run log]
    list [dict get $run status] [zero [::helpers::figure $log h2_error_pct] 0.01] \
        [::helpers::near [::helpers::figure $log fund_pct] 16.666667 0.1]
} -result {0 {within 0.01} {within 0.1 %}}

# The record is interpolated from the simulator's own time points, so the
# peaks of the 20 kHz sine can sit up to 0.2 mV below full scale.
test modulator-bench-record {the modulator bench writes 2 ms of a triangle and a 20 kHz sine at a 0.5 us step} -body {
    set locked [::helpers::lockedParams tt_27]
    set v1fs [dict get $locked v1fs]
    set v2fs [dict get $locked v2fs]
    set names {time v(d1) v(d2)}
    lassign [::post::readColumns [file join [stubRun modulator] modulator_record.txt] $names] times v1 v2

    # Check the turning points
    set found {}
    foreach {time column expected} [list 1e-3 v1 -$v1fs 1.25e-3 v1 0 1.5e-3 v1 $v1fs \
            1.0125e-3 v2 $v2fs 1.0375e-3 v2 -$v2fs] {
        set value [lindex [set $column] [expr {round($time / 0.5e-6)}]]
        if {abs($value - $expected) > 4e-4} {
            lappend found "$column at $time s is $value, not $expected"
        }
    }
    list [llength $times] [format %.9f [lindex $times 1]] [format %.9f [lindex $times end]] $found
} -result {4001 0.000000500 0.002000000 {}}

test modulator-bench-stub {the modulator bench and its post script give the stub's greatest error} -body {
    set folder [stubRun modulator]
    set run [postRun $::modulatorScript $folder [stubSettings $folder]]
    set log [dict get $run log]
    list [dict get $run status] [::helpers::near [::helpers::figure $log error_pct] 13.333333 0.1]
} -result {0 {within 0.1 %}}

cleanupTests
