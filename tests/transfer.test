# Transfer bench and gain fit

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root benches transfer_post.tcl]

set postScript [file join $::helpers::root benches transfer_post.tcl]

# Write a bilinear wrdata sweep
proc writeSweep {folder gain c0 c1 c2 {v1Levels {}} {v2Levels {}}} {
    if {$v1Levels eq {}} {
        for {set step -10} {$step <= 10} {incr step} {
            lappend v1Levels [expr {0.04 * $step}]
        }
    }
    if {$v2Levels eq {}} {
        set v2Levels {-0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4}
    }
    set lines [list [format " %-19s %-19s %-19s %-19s" v-sweep v1d v2d iout]]
    foreach v2d $v2Levels {
        foreach v1d $v1Levels {
            set current [expr {$gain * $v1d * $v2d + $c0 + $c1 * $v1d + $c2 * $v2d}]
            lappend lines [format "% .12e % .12e % .12e % .12e" $v1d $v1d $v2d $current]
        }
    }
    ::helpers::writeText [file join $folder transfer.dat] "[join $lines \n]\n"
}

# Write explicit sweep rows
proc writeRows {folder rows} {
    set lines [list " v-sweep v1d v2d iout"]
    foreach row $rows {
        lassign $row v1d v2d current
        lappend lines [format "% .12e % .12e % .12e % .12e" $v1d $v1d $v2d $current]
    }
    ::helpers::writeText [file join $folder transfer.dat] "[join $lines \n]\n"
}

# Run the post script isolated
proc postRun {folder settings {command {}}} {
    set names {SIGNOFF_DIR SIGNOFF_CORNER OURSQ_PREDICTIONS}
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
    if {$command eq {}} {
        set command [list [info nameofexecutable] $::postScript]
    }
    puts "  post script in [file tail $folder]"
    try {
        return [::helpers::run $folder post.log {*}$command]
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
    return [list SIGNOFF_DIR $folder SIGNOFF_CORNER $corner \
        OURSQ_PREDICTIONS [::helpers::case transfer_predictions.tcl]]
}

# Require a failure, no figure
proc failure {run message} {
    set log [dict get $run log]
    foreach name {gain_ua_v2 gain_error_pct} {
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

# Fit synthetic sweeps
test transfer-fit-positive {a positive gain comes back from a synthetic sweep within 1e-6} -body {
    set folder [::helpers::runFolder transfer/fit-positive]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set run [postRun $folder [settings $folder]]
    ::helpers::near [::helpers::figure [dict get $run log] gain_ua_v2] 150 1e-4
} -result {within 1e-4 %}

test transfer-fit-negative {a negative gain comes back from a synthetic sweep within 1e-6} -body {
    set folder [::helpers::runFolder transfer/fit-negative]
    writeSweep $folder -80e-6 -4e-6 -6e-6 7e-6
    set run [postRun $folder [settings $folder]]
    ::helpers::near [::helpers::figure [dict get $run log] gain_ua_v2] -80 1e-4
} -result {within 1e-4 %}

test transfer-fit-terms {the offset and both feedthrough terms come back within 1e-6} -body {
    set folder [::helpers::runFolder transfer/fit-terms]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set result [::transfer::fit [::transfer::readSweep [file join $folder transfer.dat]]]
    set found {}
    foreach {key value} {g 150e-6 c0 2e-6 c1 5e-6 c2 -3e-6} {
        lappend found $key [::helpers::near [dict get $result $key] $value 1e-4]
    }
    set found
} -result {g {within 1e-4 %} c0 {within 1e-4 %} c1 {within 1e-4 %} c2 {within 1e-4 %}}

test transfer-fit-four-points {four points, the least the fit takes, give the gain} -body {
    set folder [::helpers::runFolder transfer/fit-four]
    set rows {}
    foreach {v1d v2d} {-0.4 -0.4 0.4 -0.4 -0.4 0.4 0.4 0.4} {
        lappend rows [list $v1d $v2d [expr {150e-6 * $v1d * $v2d + 2e-6 + 5e-6 * $v1d - 3e-6 * $v2d}]]
    }
    writeRows $folder $rows
    set run [postRun $folder [settings $folder]]
    ::helpers::near [::helpers::figure [dict get $run log] gain_ua_v2] 150 1e-4
} -result {within 1e-4 %}

# The synthetic gain is 150 uA/V2, so a prediction of 165 gives 100 x 15 / 165
# = 9.0909 % and one of 140 gives 100 x 10 / 140 = 7.1429 %.
test transfer-error-prediction-above {a prediction above the simulated gain gives its relative error} -body {
    set folder [::helpers::runFolder transfer/error-above]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set run [postRun $folder [settings $folder tt_27]]
    ::helpers::near [::helpers::figure [dict get $run log] gain_error_pct] 9.090909 1e-4
} -result {within 1e-4 %}

test transfer-error-prediction-below {a prediction below the simulated gain gives its relative error} -body {
    set folder [::helpers::runFolder transfer/error-below]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set run [postRun $folder [settings $folder ss_27]]
    ::helpers::near [::helpers::figure [dict get $run log] gain_error_pct] 7.142857 1e-4
} -result {within 1e-4 %}

# Check the refused inputs
test transfer-no-data {a run folder without the data file gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-data]
    failure [postRun $folder [settings $folder]] "transfer: no record transfer.dat in $folder"
} -result failed

test transfer-garbled-line {a data line that is not four numbers gives no figure} -body {
    set folder [::helpers::runFolder transfer/garbled]
    file copy [::helpers::case transfer_garbled.dat] [file join $folder transfer.dat]
    failure [postRun $folder [settings $folder]] "transfer: transfer.dat line 5: garbled line"
} -result failed

test transfer-no-current-column {a header without the current column gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-current]
    file copy [::helpers::case transfer_no_current.dat] [file join $folder transfer.dat]
    failure [postRun $folder [settings $folder]] "transfer: transfer.dat: the header line has no column iout"
} -result failed

test transfer-too-few-points {three points, one short of the fit, give no figure} -body {
    set folder [::helpers::runFolder transfer/three-points]
    writeRows $folder {{-0.4 -0.4 2.5e-5} {0.4 -0.4 -2.1e-5} {0.4 0.4 2.6e-5}}
    failure [postRun $folder [settings $folder]] "transfer: too few points for the fit: 3, at least 4"
} -result failed

test transfer-singular-zero-column {a sweep at V2d = 0 alone gives no figure} -body {
    set folder [::helpers::runFolder transfer/singular-zero]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6 {} {0.0}
    failure [postRun $folder [settings $folder]] "transfer: singular fit: the V1d*V2d column is zero"
} -result failed

test transfer-singular-collinear {a sweep with V2d always equal to V1d gives no figure} -body {
    set folder [::helpers::runFolder transfer/singular-collinear]
    set rows {}
    foreach drive {-0.4 -0.2 0.0 0.2 0.4} {
        lappend rows [list $drive $drive [expr {150e-6 * $drive * $drive + 2e-6}]]
    }
    writeRows $folder $rows
    failure [postRun $folder [settings $folder]] "transfer: singular fit: the inputs do not separate"
} -result failed

test transfer-no-corner-setting {a run without SIGNOFF_CORNER gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-corner-setting]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set run [postRun $folder [dict remove [settings $folder] SIGNOFF_CORNER]]
    failure $run "transfer: SIGNOFF_CORNER is not set"
} -result failed

test transfer-no-folder-setting {a run without SIGNOFF_DIR gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-folder-setting]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set run [postRun $folder [dict remove [settings $folder] SIGNOFF_DIR]]
    failure $run "transfer: SIGNOFF_DIR is not set"
} -result failed

test transfer-no-predictions {a missing predictions file gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-predictions]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set missing [file join $folder predictions.tcl]
    set run [postRun $folder [dict replace [settings $folder] OURSQ_PREDICTIONS $missing]]
    failure $run "transfer: no predictions file $missing"
} -result failed

test transfer-garbled-predictions {a predictions file that is no dict gives no figure} -body {
    set folder [::helpers::runFolder transfer/garbled-predictions]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set path [::helpers::case transfer_predictions_garbled.tcl]
    set run [postRun $folder [dict replace [settings $folder] OURSQ_PREDICTIONS $path]]
    failure $run "transfer: garbled predictions file $path: unmatched open brace"
} -result failed

test transfer-corner-absent {a corner without a prediction gives no figure} -body {
    set folder [::helpers::runFolder transfer/corner-absent]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    failure [postRun $folder [settings $folder tt_m40]] "has no corner tt_m40"
} -result failed

test transfer-no-gain-entry {a corner entry without gain_ua_v2 gives no figure} -body {
    set folder [::helpers::runFolder transfer/no-gain-entry]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    failure [postRun $folder [settings $folder fs_27]] "no gain_ua_v2 for fs_27"
} -result failed

test transfer-gain-not-number {a predicted gain that is no number gives no figure} -body {
    set folder [::helpers::runFolder transfer/gain-not-number]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    failure [postRun $folder [settings $folder ff_27]] "gain_ua_v2 of ff_27 is not a number: '1S0'"
} -result failed

test transfer-gain-zero {a predicted gain of zero gives no figure} -body {
    set folder [::helpers::runFolder transfer/gain-zero]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    failure [postRun $folder [settings $folder sf_27]] "gain_ua_v2 of sf_27 is not a positive number: '0'"
} -result failed

# The script finds its default predictions file from its own place, so a copy
# in a root of its own never reads the project's predictions.
test transfer-default-predictions {without OURSQ_PREDICTIONS the script reads build/sizing/predictions.tcl} -body {
    set root [::helpers::runFolder transfer/default-root]
    file mkdir [file join $root benches] [file join $root build sizing]
    file copy $::postScript [file join $::helpers::root benches post.tcl] [file join $root benches]
    file copy [::helpers::case transfer_predictions.tcl] [file join $root build sizing predictions.tcl]
    set folder [::helpers::runFolder transfer/default-predictions]
    writeSweep $folder 150e-6 2e-6 5e-6 -3e-6
    set command [list [info nameofexecutable] [file join $root benches transfer_post.tcl]]
    set run [postRun $folder [list SIGNOFF_DIR $folder SIGNOFF_CORNER ss_27] $command]
    ::helpers::near [::helpers::figure [dict get $run log] gain_error_pct] 7.142857 1e-4
} -result {within 1e-4 %}

test transfer-failure-stderr {a refused input leaves stdout empty} -body {
    set folder [::helpers::runFolder transfer/stderr]
    set command [list sh -c {exec "$0" "$1" 2>/dev/null} [info nameofexecutable] $::postScript]
    set run [postRun $folder [settings $folder] $command]
    list [dict get $run status] [string trim [dict get $run log]]
} -result {1 {}}

# Run the stub bench
proc stubRun {} {
    variable stubRun
    if {![info exists stubRun]} {
        set run [::helpers::benchRun transfer stub_transfer_bilinear.spice]
        set log [dict get $run log]
        if {[dict get $run status] != 0 || [llength [::helpers::errors $log]] > 0} {
            error "ngspice failed in [dict get $run folder]: [lindex [::helpers::errors $log] 0]"
        }
        set stubRun [dict get $run folder]
    }
    return $stubRun
}

test transfer-bench-grid {the bench sweeps V1d and at least five V2d levels over full scale} -body {
    set locked [::helpers::lockedParams tt_27]
    set rows [::transfer::readSweep [file join [stubRun] transfer.dat]]
    set v1Levels {}
    set v2Levels {}
    foreach row $rows {
        lassign $row v1d v2d
        lappend v1Levels [format %.6f $v1d]
        lappend v2Levels [format %.6f $v2d]
    }
    set v1Levels [lsort -real -unique $v1Levels]
    set v2Levels [lsort -real -unique $v2Levels]
    list [llength $rows] [expr {[llength $v2Levels] >= 5}] [expr {[lsearch -exact -real $v2Levels 0.0] >= 0}] \
        [expr {abs([lindex $v1Levels 0] + [dict get $locked v1fs]) < 1e-6}] \
        [expr {abs([lindex $v1Levels end] - [dict get $locked v1fs]) < 1e-6}] \
        [expr {abs([lindex $v2Levels 0] + [dict get $locked v2fs]) < 1e-6}] \
        [expr {abs([lindex $v2Levels end] - [dict get $locked v2fs]) < 1e-6}]
} -result {189 1 1 1 1 1 1}

# The stub gives 150 uA/V2 V1d V2d plus offset and feedthrough terms.
test transfer-bench-stub {the bench and the post script give the gain of a bilinear stub} -body {
    set folder [stubRun]
    set run [postRun $folder [settings $folder]]
    set log [dict get $run log]
    list [dict get $run status] [::helpers::near [::helpers::figure $log gain_ua_v2] 150 0.5] \
        [::helpers::near [::helpers::figure $log gain_error_pct] 9.090909 0.5]
} -result {0 {within 0.5 %} {within 0.5 %}}

cleanupTests
