# Xschem symbol and testbench

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set symbol [file join $::helpers::root cells multiplier.sym]
set testbench [file join $::helpers::root cells multiplier_tb.sch]
set cellNetlist [file join $::helpers::root build cells multiplier.spice]

# Net on each pin of the symbol in the testbench
set wiring {v1 v1 v1b v1b v2 v2 v2b v2b out out iref iref vcm1 vcm1 vcm2 vcm2 vdd vdd vss GND}

# Read the pins of .subckt multiplier
proc subcircuitPins {path} {
    set text [::helpers::readText [::helpers::require $path]]
    if {![regexp -line -nocase {^\.subckt\s+multiplier\s+(.*?)\s*$} $text -> pins]} {
        error "no .subckt multiplier in [file tail $path]"
    }
    return [regexp -all -inline {\S+} $pins]
}

# Read the nets of the multiplier instance
proc instanceNets {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set text [string map {"\n+" " "} [::helpers::readText $path]]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string tolower [lindex $words end]] eq "multiplier"} {
            lappend found [lrange $words 1 end-1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of multiplier in [file tail $path], one expected"
    }
    return [lindex $found 0]
}

# Compare the nets with the subcircuit's pin order
proc pinOrder {nets pins wiring} {
    if {[llength $nets] != [llength $pins]} {
        return "[llength $nets] nets on [llength $pins] pins"
    }
    set wrong {}
    foreach net $nets pin $pins {
        if {![dict exists $wiring $pin]} {
            return "pin $pin is not wired in the testbench"
        }
        if {$net ne [dict get $wiring $pin]} {
            lappend wrong "$pin on $net"
        }
    }
    if {$wrong eq {}} {
        return "in order"
    }
    return "out of order: [join $wrong {, }]"
}

# Netlist a schematic in batch with an empty home
proc netlist {folder schematic {rcfile {}}} {
    if {$rcfile eq {}} {
        set rcfile [file join $::helpers::root xschemrc]
    }
    set home [file join $folder home]
    file mkdir $home
    set saved {}
    foreach name {HOME DISPLAY} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(HOME) $home
    unset -nocomplain ::env(DISPLAY)
    puts "  xschem --rcfile [file tail $rcfile] [file tail $schematic]"
    try {
        set run [::helpers::run $folder xschem.log xschem -n -s -q -x --no_x --rcfile $rcfile \
            -o $folder -N multiplier_tb.spice $schematic]
    } finally {
        unset -nocomplain ::env(HOME) ::env(DISPLAY)
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
    if {[dict get $run status] != 0} {
        error "xschem exited with status [dict get $run status]: [dict get $run log]"
    }
    return [file join $folder multiplier_tb.spice]
}

# Netlist the testbench on a changed symbol
proc variant {name edit} {
    set folder [::helpers::runFolder xschem/$name]
    file mkdir [file join $folder lib]
    ::helpers::writeText [file join $folder lib multiplier.sym] [{*}$edit [::helpers::readText $::symbol]]

    # Put the changed symbol ahead of cells/ on the library path
    set rcfile [file join $folder xschemrc]
    ::helpers::writeText $rcfile [join [list "source [file join $::helpers::root xschemrc]" \
        "set XSCHEM_LIBRARY_PATH [file join $folder lib]:\$XSCHEM_LIBRARY_PATH" {}] \n]
    set path [netlist $folder $::testbench $rcfile]
    if {[string first [file join $folder lib multiplier.sym] [::helpers::readText $path]] < 0} {
        error "xschem did not read the changed symbol in $folder/lib"
    }
    return $path
}

# Exchange the pin lines of v1 and v1b
proc swapOrder {text} {
    if {![regexp -line {^B 5 .*\{name=v1 .*$} $text first] || ![regexp -line {^B 5 .*\{name=v1b .*$} $text second]} {
        error "no pins v1 and v1b in the symbol"
    }
    return [string map [list $first $second $second $first] $text]
}

# Exchange the names of v1 and v1b
proc swapPlaces {text} {
    return [string map {{name=v1 } {name=v1b } {name=v1b } {name=v1 }} $text]
}

# Read the .param lines of a netlist
proc netlistParams {path} {
    set values {}
    foreach line [split [::helpers::readText $path] \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Pin-order check
test xschem-netlist-pins {the testbench netlist instantiates multiplier with its ten pins in the subcircuit's order} -body {
    set folder [::helpers::runFolder xschem/netlist]
    set path [netlist $folder $testbench]
    set pins [subcircuitPins $cellNetlist]
    puts "  subcircuit: $pins"
    puts "  instance:   [instanceNets $path]"
    list [llength $pins] [pinOrder [instanceNets $path] $pins $wiring]
} -result {10 {in order}}

# Xschem takes the symbol's own order when it cannot read the .subckt line
test xschem-symbol-order {the symbol lists its pins in the subcircuit's order} -body {
    set names [regexp -all -inline -line {^B 5 .*\{name=(\S+) } [::helpers::readText $symbol]]
    set pins [lmap {- name} $names {set name}]
    expr {$pins eq [subcircuitPins $cellNetlist] ? "in order" : "symbol $pins"}
} -result {in order}

test xschem-netlist-order {a symbol with the pin lines of v1 and v1b exchanged still netlists in the subcircuit's order} -body {
    set path [variant swapped_order swapOrder]
    pinOrder [instanceNets $path] [subcircuitPins $cellNetlist] $wiring
} -result {in order}

test xschem-netlist-places {a symbol whose pins v1 and v1b trade places fails the pin-order check} -body {
    set path [variant swapped_places swapPlaces]
    pinOrder [instanceNets $path] [subcircuitPins $cellNetlist] $wiring
} -result {out of order: v1 on v1b, v1b on v1}

test xschem-check-nine {an instance with nine nets fails the pin-order check} -body {
    pinOrder [instanceNets [::helpers::case xschem_nine_nets.spice]] [subcircuitPins $cellNetlist] $wiring
} -result {9 nets on 10 pins}

test xschem-check-none {a netlist without the multiplier instance fails} -body {
    catch {instanceNets [::helpers::case xschem_no_instance.spice]} message
    set message
} -result {0 instances of multiplier in xschem_no_instance.spice, one expected}

test xschem-check-missing {a missing netlist fails} -body {
    set folder [::helpers::runFolder xschem/missing]
    catch {instanceNets [file join $folder multiplier_tb.spice]} message
    string match "no netlist at *" $message
} -result 1

test xschem-check-subcircuit {a netlist without .subckt multiplier fails} -body {
    catch {subcircuitPins [::helpers::case xschem_no_instance.spice]} message
    set message
} -result {no .subckt multiplier in xschem_no_instance.spice}

# Corner values
test xschem-params {the testbench's .param lines repeat the locked tt_27 values} -body {
    set folder [::helpers::runFolder xschem/params]
    set params [netlistParams [netlist $folder $testbench]]
    set locked [::helpers::lockedParams tt_27]
    foreach {table fields} [::helpers::readTables [file join $::helpers::root signoff multiplier.limits.toml]] {
        if {$table eq "corner" && [dict get $fields name] eq "tt_27"} {
            dict set locked vdd [dict get $fields vdd]
        }
    }
    set differ {}
    foreach name {vdd v1fs v2fs vref rload cload} {
        if {![dict exists $params $name]} {
            lappend differ "$name missing"
        } elseif {[dict get $params $name] != [dict get $locked $name]} {
            lappend differ "$name=[dict get $params $name], locked [dict get $locked $name]"
        }
    }
    set differ
} -result {}

# DC point against the transfer bench
test xschem-dc-point {the testbench gives the transfer bench's output current at V1d = v1fs/2, V2d = v2fs/2 within 0.1 %} -body {
    set folder [::helpers::runFolder xschem/dc]
    set path [netlist $folder $testbench]
    set run [::helpers::ngspice $folder [file tail $path]]
    set log [dict get $run log]
    if {[dict get $run status] != 0 || [llength [::helpers::errors $log]] > 0} {
        error "ngspice failed in $folder: [lindex [::helpers::errors $log] 0]"
    }
    set schematic [::helpers::figure $log iout]
    if {$schematic eq {}} {
        error "no iout in $folder/run.log"
    }

    ::helpers::schematicSim xschem/transfer transfer
    set source [file join $::helpers::root build signoff multiplier.sim.transfer spec transfer tt_27]
    set locked [::helpers::lockedParams tt_27]
    set v1d [expr {[dict get $locked v1fs] / 2.0}]
    set v2d [expr {[dict get $locked v2fs] / 2.0}]
    set bench [::helpers::rerun $source xschem/transfer_point [join [list \
        "alter Vd1 dc = $v1d" "alter Vd2 dc = $v2d" "op" {let iout = i(Vsense)} "print iout"] \n]]
    set figure [::helpers::figure [dict get $bench log] iout]
    puts [format "  V1d %g V, V2d %g V: testbench %s A, transfer bench %s A, difference %.4f %%" \
        $v1d $v2d $schematic $figure [expr {100.0 * ($schematic - $figure) / $figure}]]
    ::helpers::near $schematic $figure 0.1
} -result {within 0.1 %}

cleanupTests
