# Frequency doubler figures

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::doubler {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 1e3
    variable recordName doubler_record.txt
}

proc ::doubler::main {} {
    variable root
    variable frequency
    variable recordName

    # Read the run settings
    set corner [::post::setting SIGNOFF_CORNER]
    set folder [::post::setting SIGNOFF_DIR]
    set v1fs [::post::positive SIGNOFF_V1FS]
    set v2fs [::post::positive SIGNOFF_V2FS]
    set path [::post::predictionsPath $root]

    # Take the settled harmonics
    set record [file join $folder $recordName]
    lassign [::post::readColumns $record {time i(Vsense)}] times values
    lassign [::post::window $times $values [expr {1.0 / $frequency}]] samples step
    lassign [::post::harmonics $samples $step $frequency 4] - first second
    if {$second <= 0} {
        error "the record has no second harmonic"
    }

    # Predict the second harmonic
    set expected [expr {[::post::positiveEntry $path $corner k_gain] * $v1fs * $v2fs}]

    # Print the figures only after every input is read, because signoff
    # judges any figure that a failed run leaves in its log.
    puts [format "h2_error_pct = %.10g" [expr {100.0 * abs($second - $expected) / $expected}]]
    puts [format "fund_pct = %.10g" [expr {100.0 * $first / $second}]]
}

# Run only as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::doubler::main} message]} {
        puts stderr "doubler: $message"
        exit 1
    }
}
