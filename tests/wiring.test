# Wiring table tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::helpers::root tool wiring.tcl]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc tableWith {key name value} {
    set table [::oursq::wiring::readTable [::helpers::require [file join $::helpers::root spec wiring.tcl]]]
    dict set table $key $name $value
    return $table
}

# Extract the capacitors
test wiring-extract-sum {capacitors sum per net, fragments of one net drop out, other nets count to ground} -body {
    set table [::oursq::wiring::extract [::helpers::case wiring_extracted.spice]]
    puts "  ground xa_x [dict get $table ground xa_x], couplings [dict get $table couplings]"
    list [expr {abs([dict get $table ground xa_x] - 3e-14) < 1e-20}] \
        [expr {abs([dict get $table couplings {v2 xa_x}] - 3e-15) < 1e-21}] \
        [expr {abs([dict get $table couplings {r xa_x}] - 4e-15) < 1e-21}] \
        [expr {abs([dict get $table couplings {out r}] - 6e-15) < 1e-21}] \
        [dict exists $table couplings {v2 v2b}]
} -result {1 1 1 1 0}

test wiring-extract-missing {a missing extracted netlist fails} -body {
    outcome {::oursq::wiring::extract [file join $::helpers::root build tests no_such.spice]}
} -match glob -result {wiring: the extracted netlist * is missing, run make}

test wiring-extract-garbled {a capacitor line without a value fails} -body {
    outcome {::oursq::wiring::extract [::helpers::case wiring_extracted_garbled.spice]}
} -result {wiring: wiring_extracted_garbled.spice line 9: garbled capacitor 'Cw5 r__a_1t2 out__label4xt1'}

test wiring-extract-no-node {an extraction without wiring on a model node fails} -body {
    outcome {::oursq::wiring::extract [::helpers::case wiring_extracted_no_out.spice]}
} -result {wiring: wiring_extracted_no_out.spice holds no wiring capacitance on node out}

# Read the table
test wiring-read-committed {the committed table reads back with every node} -body {
    set table [::oursq::wiring::readTable [::helpers::require [file join $::helpers::root spec wiring.tcl]]]
    lsort [dict keys [dict get $table ground]]
} -result {out r xa_x xb_x xc_x xd_x}

test wiring-read-missing {a missing table fails} -body {
    outcome {::oursq::wiring::readTable [file join $::helpers::root build tests no_such_wiring.tcl]}
} -match glob -result {wiring: the wiring table * is missing, run make wiring}

test wiring-read-garbled {a value with a unit fails} -body {
    outcome {::oursq::wiring::readTable [::helpers::case wiring_garbled.tcl]}
} -result {wiring: wiring_garbled.tcl: ground r is no capacitance: '1.8786e-13F'}

test wiring-read-no-node {a table without node out fails} -body {
    outcome {::oursq::wiring::readTable [::helpers::case wiring_missing_node.tcl]}
} -result {wiring: wiring_missing_node.tcl: ground has no node out}

test wiring-read-unknown-coupling {a coupling to a net outside the model fails} -body {
    outcome {::oursq::wiring::readTable [::helpers::case wiring_unknown_coupling.tcl]}
} -result {wiring: wiring_unknown_coupling.tcl: coupling 'out vref' does not join two known nodes}

# Check the comparison tolerance
test wiring-compare-inside {a value 4.9 % off the extraction passes} -body {
    set fresh [tableWith ground r 2e-13]
    ::oursq::wiring::compare [tableWith ground r 2.098e-13] $fresh
} -result {}

test wiring-compare-past {a value 5.1 % off the extraction fails, above or below} -body {
    set fresh [tableWith ground r 2e-13]
    list [llength [::oursq::wiring::compare [tableWith ground r 2.102e-13] $fresh]] \
        [llength [::oursq::wiring::compare [tableWith ground r 1.898e-13] $fresh]]
} -result {1 1}

test wiring-compare-floor {a small coupling may move by 1 fF, not more} -body {
    set fresh [tableWith couplings {v2 xc_x} 2e-16]
    list [llength [::oursq::wiring::compare [tableWith couplings {v2 xc_x} 1.19e-15] $fresh]] \
        [llength [::oursq::wiring::compare [tableWith couplings {v2 xc_x} 1.21e-15] $fresh]]
} -result {0 1}

test wiring-compare-geometry {a table of another core width fails} -body {
    set fresh [tableWith geometry w_core 33.00]
    ::oursq::wiring::compare [tableWith geometry w_core 39.60] $fresh
} -result {{geometry w_core: 39.60 in the table, 33.00 extracted}}

# Check the committed table
test wiring-committed-current {spec/wiring.tcl matches the current extraction within 5 % or 1 fF} -body {
    set fresh [::oursq::wiring::extract [file join $::helpers::root build extracted multiplier.spice]]
    dict set fresh geometry [::oursq::wiring::sizes [file join $::helpers::root build sizing sizes.tcl]]
    set differences [::oursq::wiring::compare \
        [::oursq::wiring::readTable [file join $::helpers::root spec wiring.tcl]] $fresh]
    foreach difference $differences {
        puts "  $difference"
    }
    if {$differences ne {}} {
        puts "  the wiring table is stale, run make wiring and commit spec/wiring.tcl"
    }
    llength $differences
} -result 0

cleanupTests
