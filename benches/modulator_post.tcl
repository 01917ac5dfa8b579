# Modulator error figure

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::modulator {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The triangle period of V1d also holds whole periods of the carrier.
    variable period 1e-3
    variable recordName modulator_record.txt
}

# Largest output error, in A
proc ::modulator::largestError {k v1 v2 currents} {
    set largest 0.0
    foreach drive1 $v1 drive2 $v2 current $currents {
        set error [expr {abs($current - 2.0 * $k * $drive1 * $drive2)}]
        if {$error > $largest} {
            set largest $error
        }
    }
    return $largest
}

proc ::modulator::main {} {
    variable root
    variable period
    variable recordName

    # Read the run settings
    set corner [::post::setting SIGNOFF_CORNER]
    set folder [::post::setting SIGNOFF_DIR]
    set v1fs [::post::positive SIGNOFF_V1FS]
    set v2fs [::post::positive SIGNOFF_V2FS]
    set path [::post::predictionsPath $root]

    # Drop the settling period
    set record [file join $folder $recordName]
    lassign [::post::readColumns $record {time v(d1) v(d2) i(Vsense)}] times v1 v2 currents
    lassign [::post::window $times $v1 $period] v1 step
    lassign [::post::window $times $v2 $period] v2
    lassign [::post::window $times $currents $period] currents

    # Refuse a record that ends before the kept period does, because its
    # greatest error would miss part of the triangle.
    set perPeriod [expr {round($period / $step)}]
    if {[llength $currents] < $perPeriod} {
        error "the record holds [llength $currents] samples after [format %g $period] s, fewer than the $perPeriod of one period"
    }

    # Scale to the full-scale output
    set k [::post::positiveEntry $path $corner k_gain]
    set error [largestError $k $v1 $v2 $currents]
    set fullScale [expr {2.0 * $k * $v1fs * $v2fs}]

    # Print the figure only after every input is read, because signoff
    # judges any figure that a failed run leaves in its log.
    puts [format "error_pct = %.10g" [expr {100.0 * $error / $fullScale}]]
}

# Run only as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::modulator::main} message]} {
        puts stderr "modulator: $message"
        exit 1
    }
}
