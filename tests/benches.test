# Bench measurements on stub multipliers

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Copy a bench into its own run folder with a stub in place of the multiplier
# The deck's title line stays first, and the supply level and the stub go
# right below it, where signoff puts its own header.
proc benchRun {bench stub} {
    set root $::helpers::root
    set folder [::helpers::runFolder benches/$bench-[file rootname $stub]]
    ::helpers::require [file join $root build cells bench_params.spice]
    set text [::helpers::readText [file join $root benches $bench.sp]]
    set wells [file join $::helpers::cases stub_wells.spice]
    set text [string map [list {$ROOT/build/layout/wells.spice} $wells {$ROOT} $root] $text]
    set lines [split $text \n]
    set header [list [lindex $lines 0] ".param vdd=[dict get [::helpers::spec] vdd]" \
        ".include [file join $::helpers::cases $stub]"]
    ::helpers::writeText [file join $folder run.sp] [join [concat $header [lrange $lines 1 end]] \n]
    return [::helpers::ngspice $folder run.sp]
}

# Expected VDD current of a supply stub in uA
# Each stub draws vdd over 10 kOhm plus one transconductance on each input
# difference, and the bench adds the reference current.
proc supplyExpected {gain1 gain2} {
    set params [::helpers::benchParams]
    set vdd [dict get [::helpers::spec] vdd]
    return [expr {1e6 * ($vdd / 10e3 + $gain1 * [dict get $params v1fs] \
        + $gain2 * [dict get $params v2fs] + [dict get $params iref])}]
}

# Pass when a run gives no figure, or when ngspice reports an error
proc noFigure {run name} {
    set value [::helpers::figure [dict get $run log] $name]
    set errors [::helpers::errors [dict get $run log]]
    if {$value eq {}} {
        return "no figure"
    }
    if {[dict get $run status] != 0 || [llength $errors] > 0} {
        return "ngspice error: [lindex $errors 0]"
    }
    return "$name = $value"
}

# Supply bench
test benches-supply-peak-high {the supply bench finds a peak at V1d = V2d = +full scale} -body {
    set run [benchRun supply stub_supply_peak_high.spice]
    ::helpers::near [::helpers::figure [dict get $run log] idd_ua] [supplyExpected 100e-6 40e-6] 0.5
} -result {within 0.5 %}

test benches-supply-peak-low {the supply bench finds a peak at V1d = V2d = -full scale} -body {
    set run [benchRun supply stub_supply_peak_low.spice]
    ::helpers::near [::helpers::figure [dict get $run log] idd_ua] [supplyExpected 30e-6 90e-6] 0.5
} -result {within 0.5 %}

test benches-supply-garbled {the supply bench gives no figure for a garbled stub} -body {
    noFigure [benchRun supply stub_garbled.spice] idd_ua
} -match regexp -result {^(no figure|ngspice error)}

# Ac bench
test benches-ac-5mhz {the ac bench finds a pole at 5 MHz} -body {
    set run [benchRun ac stub_ac_pole_5mhz.spice]
    ::helpers::near [::helpers::figure [dict get $run log] f3db_mhz] 5.0 2
} -result {within 2 %}

test benches-ac-4.9mhz {the ac bench finds a pole at 4.9 MHz, below the bandwidth limit} -body {
    set run [benchRun ac stub_ac_pole_4p9mhz.spice]
    set value [::helpers::figure [dict get $run log] f3db_mhz]
    set limit [dict get [::helpers::spec] limits bandwidth min]
    list [::helpers::near $value 4.9 2] [expr {$value ne {} && $value < $limit}]
} -result {{within 2 %} 1}

test benches-ac-no-edge {the ac bench gives no figure when the output never falls by 3 dB} -body {
    noFigure [benchRun ac stub_ac_pole_3ghz.spice] f3db_mhz
} -match regexp -result {^(no figure|ngspice error)}

test benches-ac-no-node-x {the ac bench gives no figure when the well diodes find no node X} -body {
    noFigure [benchRun ac stub_ac_no_node_x.spice] f3db_mhz
} -match regexp -result {^(no figure|ngspice error)}

test benches-ac-garbled {the ac bench gives no figure for a garbled stub} -body {
    noFigure [benchRun ac stub_garbled.spice] f3db_mhz
} -match regexp -result {^(no figure|ngspice error)}

cleanupTests
