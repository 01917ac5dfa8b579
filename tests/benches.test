# Bench tests on stubs

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Expected supply current in uA
proc supplyExpected {gain1 gain2} {
    set locked [::helpers::lockedParams tt_27]
    set vdd [dict get [::helpers::spec] vdd]
    set iref [dict get [::helpers::benchParams] iref]
    return [expr {1e6 * ($vdd / 10e3 + $gain1 * [dict get $locked v1fs] \
        + $gain2 * [dict get $locked v2fs] + $iref)}]
}

# A run that stops for any other reason, such as a missing include, prints
# no figure either, so the message itself is asserted.
proc refusal {run name message} {
    set log [dict get $run log]
    set value [::helpers::figure $log $name]
    if {$value ne {}} {
        return "$name = $value"
    }
    if {[string first $message $log] < 0} {
        set errors [::helpers::errors $log]
        return "no figure, but not refused: [expr {[llength $errors] ? [lindex $errors 0] : [lindex [split [string trim $log] \n] end]}]"
    }
    if {[dict get $run status] == 0} {
        return "refused, but ngspice exited 0"
    }
    return refused
}

# Supply bench
test benches-supply-peak-high {the supply bench finds a peak at V1d = V2d = +full scale} -body {
    set run [::helpers::benchRun supply stub_supply_peak_high.spice]
    ::helpers::near [::helpers::figure [dict get $run log] idd_ua] [supplyExpected 100e-6 40e-6] 0.5
} -result {within 0.5 %}

test benches-supply-peak-low {the supply bench finds a peak at V1d = V2d = -full scale} -body {
    set run [::helpers::benchRun supply stub_supply_peak_low.spice]
    ::helpers::near [::helpers::figure [dict get $run log] idd_ua] [supplyExpected 30e-6 90e-6] 0.5
} -result {within 0.5 %}

test benches-supply-garbled {the supply bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun supply stub_garbled.spice] idd_ua "not enough parameters in line\n   gout vss out v2b"
} -result refused

# Ac bench
test benches-ac-5mhz {the ac bench finds a pole at 5 MHz} -body {
    set run [::helpers::benchRun ac stub_ac_pole_5mhz.spice]
    ::helpers::near [::helpers::figure [dict get $run log] f3db_mhz] 5.0 2
} -result {within 2 %}

test benches-ac-4.9mhz {the ac bench finds a pole at 4.9 MHz, below the bandwidth limit} -body {
    set run [::helpers::benchRun ac stub_ac_pole_4p9mhz.spice]
    set value [::helpers::figure [dict get $run log] f3db_mhz]
    set limit [dict get [::helpers::spec] limits bandwidth min]
    list [::helpers::near $value 4.9 2] [expr {$value ne {} && $value < $limit}]
} -result {{within 2 %} 1}

test benches-ac-doublet {the ac bench takes the edge from the DC gain, below a doublet at 20 kHz} -body {
    set run [::helpers::benchRun ac stub_ac_doublet.spice]
    ::helpers::near [::helpers::figure [dict get $run log] f3db_mhz] 3.937 1
} -result {within 1 %}

test benches-ac-no-edge {the ac bench gives no figure when the output never falls by 3 dB} -body {
    refusal [::helpers::benchRun ac stub_ac_pole_3ghz.spice] f3db_mhz "ac: the output does not fall by 3 dB below 1 GHz"
} -result refused

test benches-ac-no-node-x {the ac bench gives no figure when the well diodes find no node X} -body {
    refusal [::helpers::benchRun ac stub_ac_no_node_x.spice] f3db_mhz "ac: node X sits at 0 V, so a well diode is on no net"
} -result refused

test benches-ac-garbled {the ac bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun ac stub_garbled.spice] f3db_mhz "not enough parameters in line\n   gout vss out v2b"
} -result refused

# Levels bench
test benches-levels {the levels bench gives the replica levels and the supply current at zero input} -body {
    set log [dict get [::helpers::benchRun levels stub_transfer_bilinear.spice] log]
    list [::helpers::near [::helpers::figure $log vcm1_v] [expr {0.666667 * [dict get [::helpers::spec] vdd]}] 0.01] \
        [::helpers::near [::helpers::figure $log vcm2_v] [expr {0.333333 * [dict get [::helpers::spec] vdd]}] 0.01] \
        [::helpers::near [::helpers::figure $log idd_zero_ua] [supplyExpected 0 0] 0.01]
} -result {{within 0.01 %} {within 0.01 %} {within 0.01 %}}

test benches-levels-garbled {the levels bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun levels stub_garbled.spice] vcm1_v "not enough parameters in line\n   gout vss out v2b"
} -result refused

# Offset bench

# The bilinear stub gives Iout = 150u V1d V2d + 2u + 5u V1d - 3u V2d, so at
# V2d = 0.4 V the output is zero at V1d = -0.8/65 V, and the output less its
# V2d = 0 value is zero at V1d = 3/150 V.
test benches-offset-bilinear {the offset bench finds the zero of the output at V2d = v2fs} -body {
    set run [::helpers::benchRun offset stub_transfer_bilinear.spice]
    ::helpers::near [::helpers::figure [dict get $run log] vos_mv] [expr {-1e3 * 0.8 / 65}] 0.01
} -result {within 0.01 %}

test benches-offset-product {the offset bench finds the zero of the product term} -body {
    set run [::helpers::benchRun offset stub_transfer_bilinear.spice]
    ::helpers::near [::helpers::figure [dict get $run log] vos_product_mv] 20.0 0.01
} -result {within 0.01 %}

# Read a stopped search
proc productStop {run message} {
    set log [dict get $run log]
    return [list [::helpers::figure $log vos_mv] [::helpers::figure $log vos_product_mv] \
        [expr {[string first $message $log] >= 0}] [dict get $run status]]
}

test benches-offset-v2-dead {the product-term search refuses an output that V2d does not move, and vos_mv stands} -body {
    lassign [productStop [::helpers::benchRun offset stub_offset_v2_dead.spice] \
        "offset: product-term search stopped, the output does not move with V2d near V1d ="] vos product found status
    list [::helpers::near $vos -2.0 0.01] $product $found $status
} -result {{within 0.01 %} {} 1 0}

test benches-offset-product-9pa {a product term that moves 9 pA over the first 10 mV step is refused} -body {
    lassign [productStop [::helpers::benchRun offset stub_offset_product_9pa.spice] \
        "offset: product-term search stopped, the output does not move with V2d"] vos product found status
    list [expr {$vos ne {}}] $product $found $status
} -result {1 {} 1 0}

test benches-offset-product-11pa {a product term that moves 11 pA over the first 10 mV step is searched} -body {
    set run [::helpers::benchRun offset stub_offset_product_11pa.spice]
    ::helpers::near [::helpers::figure [dict get $run log] vos_product_mv] 100.0 0.01
} -result {within 0.01 %}

test benches-offset-product-slow {a product-term search that does not land in four steps stops, and vos_mv stands} -body {
    lassign [productStop [::helpers::benchRun offset stub_offset_product_slow.spice] \
        "offset: product-term search stopped, the product term is still"] vos product found status
    list [expr {$vos ne {}}] $product $found $status
} -result {1 {} 1 0}

test benches-offset-flat {the offset bench gives no figure when the output does not move with V1d} -body {
    refusal [::helpers::benchRun offset stub_offset_flat.spice] vos_mv "offset: the output does not move with V1d"
} -result refused

test benches-offset-garbled {the offset bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun offset stub_garbled.spice] vos_mv "not enough parameters in line\n   gout vss out v2b"
} -result refused

# Feedthrough bench

# At V2d = 0 the stubs change by 5 uA/V V1d plus 10 uA/V2 V1d^2, so the
# greatest change of 3.6 uA lies at one end of the sweep, over a full-scale
# output of 27.6 uA for the rising stub and 23.6 uA for the falling one.
# Both stubs set reltol to 1e-6, because at 1e-3 ngspice left the rising
# stub's square term 4 nA short at the top three sweep points (0.11 %).
test benches-feedthrough-bilinear {the feedthrough bench gives the V2d = 0 change over the full-scale output} -body {
    set run [::helpers::benchRun feedthrough stub_transfer_bilinear.spice]
    ::helpers::near [::helpers::figure [dict get $run log] v1_pct] [expr {100 * 2.0 / 24.8}] 0.01
} -result {within 0.01 %}

test benches-feedthrough-rising {the feedthrough bench finds the greatest change at V1d = +v1fs} -body {
    set run [::helpers::benchRun feedthrough stub_feedthrough_rising.spice]
    ::helpers::near [::helpers::figure [dict get $run log] v1_pct] [expr {100 * 3.6 / 27.6}] 0.01
} -result {within 0.01 %}

test benches-feedthrough-falling {the feedthrough bench finds the greatest change at V1d = -v1fs} -body {
    set run [::helpers::benchRun feedthrough stub_feedthrough_falling.spice]
    ::helpers::near [::helpers::figure [dict get $run log] v1_pct] [expr {100 * 3.6 / 23.6}] 0.01
} -result {within 0.01 %}

test benches-feedthrough-flat {the feedthrough bench gives no figure without a full-scale output} -body {
    refusal [::helpers::benchRun feedthrough stub_offset_flat.spice] v1_pct "feedthrough: the full-scale output is only"
} -result refused

test benches-feedthrough-garbled {the feedthrough bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun feedthrough stub_garbled.spice] v1_pct "not enough parameters in line\n   gout vss out v2b"
} -result refused

# Noise bench

# Thermal noise current of one resistor that passes into another in pA/rtHz
proc thermalShare {from to} {
    set share [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * $from) / ($from + $to)}]
    return [expr {1e12 * $share}]
}

# A resistor as the output sends its thermal noise current into the load and
# the load's own noise back into itself, each divided by the two resistances.
test benches-noise-resistor {the noise bench gives the thermal noise of a 1 MOhm output resistor} -body {
    set log [dict get [::helpers::benchRun noise stub_noise_resistor.spice] log]
    set rload [dict get [::helpers::lockedParams tt_27] rload]
    list [::helpers::near [::helpers::figure $log out_pa_rthz] [thermalShare 1e6 $rload] 1] \
        [::helpers::near [::helpers::figure $log load_pa_rthz] [thermalShare $rload 1e6] 1]
} -result {{within 1 %} {within 1 %}}

test benches-noise-load-above {the noise bench keeps the output's own noise under a load share 32 times larger} -body {
    set log [dict get [::helpers::benchRun noise stub_noise_low_resistor.spice] log]
    set rload [dict get [::helpers::lockedParams tt_27] rload]
    list [::helpers::near [::helpers::figure $log out_pa_rthz] [thermalShare 1.0 $rload] 1] \
        [::helpers::near [::helpers::figure $log load_pa_rthz] [thermalShare $rload 1.0] 1]
} -result {{within 1 %} {within 1 %}}

test benches-noise-faint {the noise bench gives the faint noise of a 1e15 Ohm output resistor} -body {
    set log [dict get [::helpers::benchRun noise stub_noise_faint.spice] log]
    set rload [dict get [::helpers::lockedParams tt_27] rload]
    ::helpers::near [::helpers::figure $log out_pa_rthz] [thermalShare 1e15 $rload] 1
} -result {within 1 %}

test benches-noise-open {the noise bench gives no figure when nothing drives the output} -body {
    refusal [::helpers::benchRun noise stub_noise_open.spice] out_pa_rthz "noise: the output carries no noise beyond the load's own"
} -result refused

test benches-noise-garbled {the noise bench gives no figure for a garbled stub} -body {
    refusal [::helpers::benchRun noise stub_garbled.spice] out_pa_rthz "not enough parameters in line\n   gout vss out v2b"
} -result refused

cleanupTests
