# Design figures against the square law

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# K of one square of sg13_hv_pmos at tt 27 C, from 67 uA/V2 of a 10/2 um device
set kSquare 13.4e-6

proc coreK {} {
    set start [dict get [::helpers::spec] start]
    return [expr {$::kSquare * [dict get $start w_core] / [dict get $start l_core]}]
}

# Supply current at the full-scale grid corner, tt 27 C
# With the start geometry K = 13.4 uA/V2 x 34 / 2.75 = 165.67 uA/V2, and
#   4K (0.32^2 + 0.53^2)           = 254.00 uA
#   K (2 x 0.4^2 + 0.4^2)          =  79.52 uA
#   4.3 uA x (1 + 4/4 + 7/4)       =  16.13 uA
# which gives 349.7 uA against 352.8 uA from the supply bench.
test design-supply {the supply figure at tt 27 C is within 10 % of the square law} -body {
    set spec [::helpers::spec]
    set start [dict get $spec start]
    set k [coreK]
    set v1d [dict get $spec fullscale v1d]
    set v2d [dict get $spec fullscale v2d]
    set bias [expr {1.0 + double([dict get $start ng_bias_1]) / [dict get $start ng_bias_d] \
        + double([dict get $start ng_bias_2]) / [dict get $start ng_bias_d]}]
    set hand [expr {1e6 * (4 * $k * ([dict get $start x]**2 + [dict get $start y]**2) \
        + $k * (2 * $v1d**2 + $v2d**2) + [dict get $spec iref] * $bias)}]

    ::helpers::require [file join $::helpers::root build cells multiplier.spice]
    set folder [::helpers::runFolder design/supply]
    puts "  signoff sim supply --schematic --corner tt_27"
    set run [::helpers::run $::helpers::root [file join $folder signoff.log] \
        signoff sim signoff/multiplier.toml supply --schematic --corner tt_27]
    if {[dict get $run status] != 0} {
        error "signoff exited with status [dict get $run status]: [dict get $run log]"
    }
    if {![regexp -line {^supply tt_27: .*idd_ua=([-+0-9.eE]+)} [dict get $run log] -> simulated]} {
        error "no idd_ua in: [dict get $run log]"
    }
    puts [format "  square law %.1f uA, simulated %.1f uA" $hand $simulated]
    ::helpers::near $simulated $hand 10
} -result {within 10 %}

# Sign of the output current at one DC point
# The deck sets V1d = +0.4 V, so 2K V1d V2d = 2 x 165.7 uA/V2 x 0.16 V2 = 53.0 uA
# at V2d = +0.4 V, where the simulation gives 52.9 uA.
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

test design-sign-positive {Iout is positive and near 2K V1d V2d at V1d = V2d = +0.4 V} -body {
    set hand [expr {1e6 * 2 * [coreK] * 0.4 * 0.4}]
    set simulated [dict get [signRun] positive]
    puts [format "  square law %.1f uA, simulated %.1f uA" $hand $simulated]
    list [expr {$simulated > 0}] [::helpers::near $simulated $hand 15]
} -result {1 {within 15 %}}

test design-sign-negative {Iout is negative at V1d = +0.4 V, V2d = -0.4 V} -body {
    set simulated [dict get [signRun] negative]
    puts [format "  simulated %.1f uA" $simulated]
    expr {$simulated < 0}
} -result 1

cleanupTests
