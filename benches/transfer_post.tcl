# Transfer bench conversion gain

package require Tcl 8.6
package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval ::transfer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dataName transfer.dat
    # One point per unknown
    variable leastPoints 4
    # Least ratio of singular values
    variable leastRatio 1e-6
}

# Rows of V1d, V2d, Iout
proc ::transfer::readSweep {path} {
    lassign [::post::readColumns $path {v1d v2d iout}] drives1 drives2 currents
    set rows {}
    foreach v1d $drives1 v2d $drives2 current $currents {
        lappend rows [list $v1d $v2d $current]
    }
    return $rows
}

# Fit Iout = g V1d V2d + c0 + c1 V1d + c2 V2d by least squares. The columns
# are scaled to unit length first, so the singular values compare their
# shapes and not their sizes.
proc ::transfer::fit {rows} {
    variable leastPoints
    variable leastRatio
    if {[llength $rows] < $leastPoints} {
        error "too few points for the fit: [llength $rows], at least $leastPoints"
    }

    # Build the scaled design columns
    set basis {}
    set values {}
    foreach row $rows {
        lassign $row v1d v2d current
        lappend basis [list [expr {$v1d * $v2d}] 1.0 $v1d $v2d]
        lappend values $current
    }
    set scales {}
    foreach column {0 1 2 3} name {V1d*V2d constant V1d V2d} {
        set sum 0.0
        foreach terms $basis {
            set sum [expr {$sum + [lindex $terms $column] ** 2}]
        }
        if {$sum == 0.0} {
            error "singular fit: the $name column is zero"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set scaled {}
    foreach terms $basis {
        lappend scaled [lmap term $terms scale $scales {expr {$term / $scale}}]
    }

    # Refuse nearly dependent columns
    lassign [::math::linearalgebra::determineSVD $scaled] - singular -
    set singular [lsort -real $singular]
    if {[lindex $singular 0] < $leastRatio * [lindex $singular end]} {
        error "singular fit: the inputs do not separate V1d*V2d, V1d, V2d and the offset"
    }
    set solution [::math::linearalgebra::leastSquaresSVD $scaled $values]
    set result {}
    foreach key {g c0 c1 c2} value $solution scale $scales {
        dict set result $key [expr {$value / $scale}]
    }
    return $result
}

proc ::transfer::main {} {
    variable root
    variable dataName

    # Read the run settings
    set corner [::post::setting SIGNOFF_CORNER]
    set folder [::post::setting SIGNOFF_DIR]
    set predictions [::post::predictionsPath $root]

    # Fit and compare the gain
    set gain [expr {1e6 * [dict get [fit [readSweep [file join $folder $dataName]]] g]}]
    set predicted [::post::positiveEntry $predictions $corner gain_ua_v2]
    set error [expr {100.0 * abs($gain - $predicted) / $predicted}]

    # Print both figures only after every input is read, because signoff
    # judges any figure that a failed run leaves in its log.
    puts [format "gain_ua_v2 = %.10g" $gain]
    puts [format "gain_error_pct = %.10g" $error]
}

# Run only as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::transfer::main} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
