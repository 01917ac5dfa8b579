# LVS with the kit's KLayout deck

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set runner [file join $::helpers::root tool klayout_lvs.tcl]
set blockLayout [file join $::helpers::root build layout multiplier.gds]
set blockForm [file join $::helpers::root build cells multiplier_klayout.spice]

# Run the deck and give the verdict and the first message
proc lvs {name gds netlist} {
    set folder [::helpers::runFolder klayout_lvs/$name]
    set run [::helpers::run $folder lvs.log [info nameofexecutable] $::runner $gds $netlist multiplier [file join $folder run]]
    set log [dict get $run log]
    if {![regexp -line {^klayout lvs (PASS|FAIL)$} $log -> verdict]} {
        error "no verdict, exit status [dict get $run status]: $log"
    }
    if {($verdict eq "PASS") != ([dict get $run status] == 0)} {
        error "verdict $verdict with exit status [dict get $run status]: $log"
    }
    set first {}
    regexp -line {^klayout_lvs: ((?:error: .*ERROR|the pins|cannot|the deck).*)$} $log -> first
    return [list [string tolower $verdict] $first]
}

# Write the built form with one line changed
proc changed {name from to} {
    set text [::helpers::readText [::helpers::require $::blockForm]]
    if {[string first $from $text] < 0} {
        error "the built form has no '$from'"
    }
    set path [file join [::helpers::runFolder klayout_lvs/$name-schematic] $name.spice]
    ::helpers::writeText $path [string map [list $from $to] $text]
    return $path
}

test klayout-lvs-block {the built multiplier matches its schematic in the kit's KLayout deck} -body {
    lvs block [::helpers::require $blockLayout] [::helpers::require $blockForm]
} -result {pass {}}

test klayout-lvs-width {a schematic with M1 of every convertor 33 um wide instead of 32.76 um fails} -body {
    set sizes [::helpers::sizes]
    set width [::oursq::netlist::micron [dict get $sizes w_core]]
    lvs width $blockLayout [changed width "MM1 d1 x vdd vdd sg13_hv_pmos w=$width" "MM1 d1 x vdd vdd sg13_hv_pmos w=33u"]
} -match glob -result {fail {error: *Netlists don't match}}

test klayout-lvs-length {a schematic with ND 0.05 um longer fails} -body {
    set sizes [::helpers::sizes]
    set length [::oursq::netlist::micron [dict get $sizes l_bias]]
    set longer [::oursq::netlist::micron [expr {[dict get $sizes l_bias] + 0.05}]]
    lvs length $blockLayout [changed length "MND iref iref vss vss sg13_hv_nmos w=[::oursq::netlist::micron [dict get $sizes w_bias_d]] l=$length" "MND iref iref vss vss sg13_hv_nmos w=[::oursq::netlist::micron [dict get $sizes w_bias_d]] l=$longer"]
} -match glob -result {fail {error: *Netlists don't match}}

test klayout-lvs-pin {a schematic without vcm2 among the ports of the top cell fails on its pins} -body {
    lvs pin $blockLayout [changed pin ".subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss" ".subckt multiplier v1 v1b v2 v2b out iref vcm1 vdd vss"]
} -result {fail {the pins of multiplier differ: iref out v1 v1b v2 v2b vcm1 vcm2 vdd vss in the layout, iref out v1 v1b v2 v2b vcm1 vdd vss in the schematic}}

test klayout-lvs-missing {a missing schematic fails} -body {
    lvs missing $blockLayout [file join $::helpers::root build absent.spice]
} -match glob -result {fail {cannot read */build/absent.spice}}

test klayout-lvs-garbled {a text file in place of the layout fails} -body {
    set path [file join [::helpers::runFolder klayout_lvs/garbled-layout] garbled.gds]
    ::helpers::writeText $path "This is a text file, not a GDS stream.\n"
    lindex [lvs garbled $path $blockForm] 0
} -result fail

cleanupTests
