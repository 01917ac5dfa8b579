# Design against the square law

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Read one corner's prediction
proc prediction {corner} {
    set path [::helpers::require [file join $::helpers::root build sizing predictions.tcl]]
    set text {}
    foreach line [split [::helpers::readText $path] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            append text $line\n
        }
    }
    if {![dict exists $text $corner]} {
        error "no prediction for $corner in $path"
    }
    return [dict get $text $corner]
}

# Work out full-scale supply current
proc supplyHand {} {
    set spec [::helpers::spec]
    set sizes [::helpers::sizes]
    set entry [prediction tt_27]
    set k [dict get $entry k]
    set x [dict get $entry x]
    set y [dict get $entry y]
    set v1d [dict get $spec fullscale v1d]
    set v2d [dict get $spec fullscale v2d]
    set bias [expr {[dict get $sizes iref] * (1.0 + double([dict get $sizes ng_bias_1]) / [dict get $sizes ng_bias_d] \
        + double([dict get $sizes ng_bias_2]) / [dict get $sizes ng_bias_d])}]
    return [expr {1e6 * ($k * (4*$x**2 + 4*$y**2 + 2*$v1d**2 + $v2d**2) + $bias)}]
}

# Check the supply current
test design-supply-formula {the sizer's supply figure at tt 27 C equals the formula worked out here} -body {
    set hand [supplyHand]
    set predicted [dict get [prediction tt_27] supply_ua]
    puts [format "  formula %.2f uA, sizer %.2f uA" $hand $predicted]
    ::helpers::near $predicted $hand 0.01
} -result {within 0.01 %}

test design-supply {the supply bench at tt 27 C is within 5 % of the predicted supply current} -body {
    set hand [supplyHand]
    set log [::helpers::schematicSim design/supply supply]
    if {![regexp -line {^supply tt_27: .*idd_ua=([-+0-9.eE]+)} $log -> simulated]} {
        error "no idd_ua in: $log"
    }
    puts [format "  predicted %.1f uA, simulated %.1f uA" $hand $simulated]
    ::helpers::near $simulated $hand 5
} -result {within 5 %}

# Run the DC sign deck
proc signRun {} {
    variable signRun
    if {![info exists signRun]} {
        set root $::helpers::root
        ::helpers::require [file join $root build cells multiplier.spice]
        ::helpers::require [file join $root build cells bench_params.spice]
        set folder [::helpers::runFolder design/dc_sign]
        set text [::helpers::readText [::helpers::case dc_sign.sp]]
        set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$ROOT} $root] $text]
        set lines [split $text \n]
        set text [join [concat [lrange $lines 0 0] [::helpers::paramLines tt_27] [lrange $lines 1 end]] \n]
        ::helpers::writeText [file join $folder run.sp] $text
        set run [::helpers::ngspice $folder run.sp]
        set log [dict get $run log]
        if {[dict get $run status] != 0 || [llength [::helpers::errors $log]] > 0} {
            error "ngspice failed in $folder: [lindex [::helpers::errors $log] 0]"
        }
        if {[::helpers::figure $log points] != 2} {
            error "expected two DC points in $folder"
        }
        set signRun [dict create positive [::helpers::figure $log iout_pos_ua] \
            negative [::helpers::figure $log iout_neg_ua]]
    }
    return $signRun
}

# Check the output sign
test design-sign-positive {Iout is positive and near 2K V1d V2d at V1d = V2d = +0.4 V} -body {
    set hand [expr {[dict get [prediction tt_27] gain_ua_v2] * 0.4 * 0.4}]
    set simulated [dict get [signRun] positive]
    puts [format "  2K V1d V2d %.1f uA, simulated %.1f uA" $hand $simulated]
    list [expr {$simulated > 0}] [::helpers::near $simulated $hand 15]
} -result {1 {within 15 %}}

test design-sign-negative {Iout is negative at V1d = +0.4 V, V2d = -0.4 V} -body {
    set simulated [dict get [signRun] negative]
    puts [format "  simulated %.1f uA" $simulated]
    expr {$simulated < 0}
} -result 1

cleanupTests
