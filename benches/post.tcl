# Post script procedures

package require Tcl 8.6

namespace eval ::post {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc ::post::readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Read wrdata columns by name
proc ::post::readColumns {path names} {
    variable number
    set name [file tail $path]
    if {![file readable $path]} {
        error "no record $name in [file dirname $path]"
    }
    set lines [split [string trimright [readText $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach column $names {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "$name: the header line has no column $column"
        }
        lappend indices $index
    }
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != [llength $header]} {
            error "$name line $line: garbled line '[string trim $text]'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$name line $line: garbled line '[string trim $text]'"
            }
        }
        set position 0
        foreach index $indices {
            lappend kept($position) [expr {double([lindex $fields $index])}]
            incr position
        }
    }
    if {$line == 1} {
        error "$name holds no samples"
    }
    set columns {}
    for {set position 0} {$position < [llength $indices]} {incr position} {
        lappend columns $kept($position)
    }
    return $columns
}

proc ::post::window {times values start} {
    set kept {}
    set keptTimes {}

    # Leave out the last sample, because it closes the last period and
    # repeats the phase of the first kept sample.
    foreach time [lrange $times 0 end-1] value [lrange $values 0 end-1] {
        if {$time >= $start - 1e-12} {
            lappend keptTimes $time
            lappend kept $value
        }
    }
    if {[llength $kept] < 2} {
        error "the record holds [llength $kept] samples after [format %g $start] s"
    }

    # Check the even step
    set step [expr {([lindex $keptTimes end] - [lindex $keptTimes 0]) / ([llength $keptTimes] - 1)}]
    set previous {}
    foreach time $keptTimes {
        if {$previous ne {} && abs($time - $previous - $step) > 1e-6 * $step} {
            error "the record has no even step near [format %g $time] s"
        }
        set previous $time
    }
    return [list $kept $step]
}

# Harmonic amplitudes, 0 to count
proc ::post::harmonics {samples step frequency count} {
    set total [llength $samples]
    if {$total == 0} {
        error "the record is empty"
    }
    set perPeriod [expr {1.0 / ($frequency * $step)}]
    set periods [expr {$total / $perPeriod}]

    # Refuse a partial period, because without a window each harmonic must
    # fall on one bin.
    if {abs($perPeriod - round($perPeriod)) > 1e-6 * $perPeriod
            || abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        error [format "the record of %d samples is not a whole number of periods of %d samples" $total [expr {round($perPeriod)}]]
    }
    set periods [expr {round($periods)}]
    set amplitudes {}
    set pi [expr {acos(-1)}]
    for {set harmonic 0} {$harmonic <= $count} {incr harmonic} {
        set bin [expr {$harmonic * $periods}]
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set phase [expr {2.0 * $pi * $bin * $index / $total}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im - $value * sin($phase)}]
            incr index
        }
        set scale [expr {$harmonic == 0 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * hypot($re, $im) / $total}]
    }
    return $amplitudes
}

# Return THD in percent
proc ::post::thd {amplitudes} {
    set fundamental [lindex $amplitudes 1]
    if {$fundamental <= 0} {
        error "the record has no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 2 end] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

proc ::post::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

# Locate the sizing predictions
proc ::post::predictionsPath {root} {
    if {[info exists ::env(OURSQ_PREDICTIONS)] && $::env(OURSQ_PREDICTIONS) ne {}} {
        return $::env(OURSQ_PREDICTIONS)
    }
    return [file join $root build sizing predictions.tcl]
}

# Read and check a prediction
proc ::post::prediction {path corner keys} {
    variable number
    if {![file readable $path]} {
        error "no predictions file $path"
    }
    set kept {}
    foreach line [split [readText $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    set predictions [join $kept \n]
    if {[catch {dict size $predictions} message]} {
        error "garbled predictions file $path: $message"
    }
    if {![dict exists $predictions $corner]} {
        error "predictions file $path has no corner $corner"
    }
    set entry [dict get $predictions $corner]
    if {[catch {dict size $entry} message]} {
        error "predictions file $path: garbled entry of $corner: $message"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "predictions file $path: no $key for $corner"
        }
        foreach value [dict get $entry $key] {
            if {![regexp $number $value]} {
                error "predictions file $path: $key of $corner is not a number: '[dict get $entry $key]'"
            }
        }
    }
    return $entry
}

# Read a positive run setting
proc ::post::positive {name} {
    set value [setting $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive number: '$value'"
    }
    return [expr {double($value)}]
}

# Read a positive prediction
proc ::post::positiveEntry {path corner key} {
    set value [dict get [prediction $path $corner $key] $key]
    if {$value <= 0} {
        error "predictions file $path: $key of $corner is not a positive number: '$value'"
    }
    return [expr {double($value)}]
}
