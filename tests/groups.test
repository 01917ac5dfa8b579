# Offset by device group

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool mc_groups.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error: $message"
    }
    return $message
}

proc netlist {name} {
    return [::helpers::readText [::helpers::case $name]]
}

proc values {name} {
    return [::helpers::readText [::helpers::case $name]]
}

set summaryLine "offset tt_27 mismatch: vos_mv=-6.0121..5.8819(sigma 2.46), vos_product_mv=-1.1..1.2(sigma 0.6)\n"

# Patch the netlist
test groups-devices {every kit device of the netlist is found by cell and instance} -body {
    lsort [dict keys [::oursq::groups::devices [netlist groups_netlist.spice]]]
} -result {bias/XN1 bias/XN2 bias/XND bias/XR1 bias/XR2 bias/XR3 bias/XRES1_1 bias/XRES1_2 bias/XRES1_3 bias/XRES1_4 bias/XRES1_5 bias/XRES1_6 bias/XRES1_7 bias/XRES1_8 bias/XRES2_1 bias/XRES2_2 bias/XRES2_3 bias/XRES2_4 bias/XRES2_5 bias/XRES2_6 bias/XRES2_7 bias/XRES2_8 mirror/XMD mirror/XMO vi_convertor/XM1 vi_convertor/XM2 vi_convertor/XM3}

test groups-patch-m3 {only the devices outside the M3 group get mm_ok=0} -body {
    set patched [::oursq::groups::patch [netlist groups_netlist.spice] m3]
    set off [lmap line [split $patched \n] {
        if {![string match {* mm_ok=0} $line]} continue
        lindex $line 0
    }]
    list [lsort $off] [regexp -line {^XM3 .* ng=4$} $patched]
} -result {{XM1 XM2 XMD XMO XN1 XN2 XND XR1 XR2 XR3 XRES1_1 XRES1_2 XRES1_3 XRES1_4 XRES1_5 XRES1_6 XRES1_7 XRES1_8 XRES2_1 XRES2_2 XRES2_3 XRES2_4 XRES2_5 XRES2_6 XRES2_7 XRES2_8} 1}

test groups-patch-bias {the bias group keeps the mismatch of its six transistors and sixteen resistor segments} -body {
    set patched [::oursq::groups::patch [netlist groups_netlist.spice] bias]
    lsort [lmap line [split $patched \n] {
        if {![regexp {^X\w+ .*(sg13_hv_\w+|rppd) } $line] || [string match {* mm_ok=0} $line]} continue
        lindex $line 0
    }]
} -result {XN1 XN2 XND XR1 XR2 XR3 XRES1_1 XRES1_2 XRES1_3 XRES1_4 XRES1_5 XRES1_6 XRES1_7 XRES1_8 XRES2_1 XRES2_2 XRES2_3 XRES2_4 XRES2_5 XRES2_6 XRES2_7 XRES2_8}

test groups-patch-resistor {a resistor segment outside the group gets mm_ok=0 after its sizes} -body {
    set patched [::oursq::groups::patch [netlist groups_netlist.spice] mirror]
    lsearch -inline -all -regexp [split $patched \n] {^XRES2_8 }
} -result {{XRES2_8 res2_7 vcm2 vss rppd w=0.5u l=55.125u mm_ok=0}}

test groups-patch-all {the reference run keeps every device mismatched} -body {
    set text [netlist groups_netlist.spice]
    expr {[::oursq::groups::patch $text all] eq $text}
} -result 1

test groups-no-group {a device that no group names fails} -body {
    refusal {::oursq::groups::patch [netlist groups_extra_device.spice] m1}
} -result {mc-groups: device vi_convertor/XM4 is in no group}

test groups-two-groups {a device in two groups fails} -body {
    set found [::oursq::groups::devices [netlist groups_netlist.spice]]
    set groups [dict replace $::oursq::groups::groups m1 {vi_convertor/XM1 vi_convertor/XM3}]
    refusal {::oursq::groups::assign $found $groups}
} -result {mc-groups: vi_convertor/XM3 is in groups m1 and m3}

test groups-unknown-instance {a group member that is not in the netlist fails} -body {
    refusal {::oursq::groups::patch [netlist groups_no_replica.spice] m1}
} -result {mc-groups: group bias names bias/XR3, which is not in the netlist}

test groups-unknown-cell {an instance of a cell that the netlist does not define fails} -body {
    refusal {::oursq::groups::patch [netlist groups_unknown_cell.spice] m1}
} -result {mc-groups: netlist line 49: instance XD of unknown cell 'vi_nowhere'}

test groups-no-ends {a cell without its .ends fails} -body {
    refusal {::oursq::groups::patch [netlist groups_no_ends.spice] m1}
} -result {mc-groups: netlist line 18: .subckt bias inside mirror}

test groups-garbled-parameter {a garbled device parameter fails} -body {
    refusal {::oursq::groups::patch [netlist groups_garbled_parameter.spice] m1}
} -result {mc-groups: netlist line 5: garbled parameter 'l' of XM2}

test groups-resistor-garbled {a resistor segment whose length lost its equals sign fails} -body {
    refusal {::oursq::groups::patch [netlist groups_resistor_garbled.spice] m1}
} -result {mc-groups: netlist line 36: garbled parameter 'l' of XRES2_3}

test groups-resistor-no-length {a resistor segment without its length fails} -body {
    refusal {::oursq::groups::patch [netlist groups_resistor_no_length.spice] m1}
} -result {mc-groups: netlist line 30: XRES1_5 has no l}

test groups-resistor-width {a resistor segment whose width is no number fails} -body {
    refusal {::oursq::groups::patch [netlist groups_resistor_width.spice] m1}
} -result {mc-groups: netlist line 27: garbled w '0.5xu' of XRES1_2}

test groups-no-resistor {a bias cell without one of its resistor segments fails} -body {
    refusal {::oursq::groups::patch [netlist groups_no_resistor.spice] m1}
} -result {mc-groups: group bias names bias/XRES2_8, which is not in the netlist}

test groups-unknown-group {an unknown group name fails} -body {
    refusal {::oursq::groups::patch [netlist groups_netlist.spice] m4}
} -result {mc-groups: unknown group m4}

test groups-empty-netlist {a netlist without a kit device fails} -body {
    refusal {::oursq::groups::patch "* nothing\n" m1}
} -result {mc-groups: netlist holds no kit device}

# Read the signoff sim output
test groups-figures {the mean and 3 sigma come from values.csv, checked against the printed sigma} -body {
    set figures [::oursq::groups::figures $summaryLine [values groups_values.csv] tt_27 200]
    list [format %.4f [dict get $figures mean]] [format %.4f [dict get $figures three]]
} -result {-0.2500 7.3802}

test groups-figures-orders {the two lines of values.csv give the same figures in both orders} -body {
    set lines [split [string trim [values groups_values.csv]] \n]
    set swapped [join [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1]] \n]
    expr {[::oursq::groups::figures $summaryLine [values groups_values.csv] tt_27 200]
        eq [::oursq::groups::figures $summaryLine $swapped tt_27 200]}
} -result 1

test groups-figures-no-line {output without the corner's offset line fails} -body {
    refusal {::oursq::groups::figures "row offset, met on the schematic\n" [values groups_values.csv] tt_27 200}
} -result {mc-groups: no offset figures for tt_27 in the output of signoff sim}

test groups-figures-garbled-line {a garbled offset line of signoff sim fails} -body {
    refusal {::oursq::groups::figures "offset tt_27 mismatch: vos_mv=-6.0121..5.8819(sigma 2.4x)\n" [values groups_values.csv] tt_27 200}
} -result {mc-groups: garbled offset line for tt_27 in the output of signoff sim}

test groups-figures-sigma {a printed sigma that disagrees with values.csv fails} -body {
    refusal {::oursq::groups::figures [string map {{sigma 2.46} {sigma 2.49}} $summaryLine] [values groups_values.csv] tt_27 200}
} -result {mc-groups: tt_27: the 3 sigma of 7.38 mV in values.csv disagrees with the printed sigma of 2.49 mV}

test groups-values-garbled {a garbled value in values.csv fails} -body {
    refusal {::oursq::groups::figures $summaryLine [values groups_values_garbled.csv] tt_27 200}
} -match glob -result {mc-groups: values.csv line 3: garbled offset line *}

test groups-values-samples {a run with another sample count fails} -body {
    refusal {::oursq::groups::figures $summaryLine [values groups_values_samples.csv] tt_27 200}
} -result {mc-groups: values.csv line 2: tt_27, 3sigma of 30 samples on the schematic, 200 samples at tt_27 on the schematic expected}

test groups-values-one {values.csv with one offset line fails} -body {
    refusal {::oursq::groups::figures $summaryLine [values groups_values_one.csv] tt_27 200}
} -result {mc-groups: values.csv holds 1 offset figures for tt_27, two expected}

test groups-values-missing {a missing values.csv fails} -body {
    refusal {::oursq::groups::readText [file join $::helpers::cases groups_values_absent.csv]}
} -match glob -result {mc-groups: no file *groups_values_absent.csv}

# Predictions and sampling errors
test groups-predicted-all {the prediction of the reference run is the root-sum-square of the groups} -body {
    set entry {offset_m1_mv 3 offset_m2_mv 4 offset_m3_mv 12 offset_bias_mv 0 offset_mirror_mv 0 offset_mean_mv -0.5}
    list [::oursq::groups::predicted [dict create tt_27 $entry] tt_27 all] [::oursq::groups::predicted [dict create tt_27 $entry] tt_27 m3]
} -result {{three 13.0 mean -0.5} {three 12.0 mean -0.5}}

test groups-predicted-missing {a prediction without a group key fails} -body {
    refusal {::oursq::groups::predicted {tt_27 {offset_m1_mv 3 offset_mean_mv -0.5}} tt_27 m2}
} -result {mc-groups: tt_27: no usable offset_m2_mv in the sizer's predictions}

test groups-sampling-errors {the errors of the mean and of 3 sigma over 200 samples} -body {
    lmap value [::oursq::groups::samplingErrors 6.0 200] {format %.5f $value}
} -result {0.14142 0.30075}

cleanupTests
