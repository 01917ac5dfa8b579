# Netlist writer

package require Tcl 8.6
package provide oursq::netlist 1.0

namespace eval ::oursq::netlist {
    variable cells {vi_convertor mirror bias multiplier}
    variable sizeKeys {
        l_core w_core ng_core w_rep ng_rep l_mirror w_mirror ng_mirror
        l_bias w_bias_d ng_bias_d w_bias_1 ng_bias_1 w_bias_2 ng_bias_2
        w_res l_res1 l_res2 iref
    }

    # The segment count is replaced from the specification. The rppd limits are
    # in um, with the width bound of the specification.
    variable segments 8
    variable rppdBounds {w {0.5 10} l {0.5 1000}}
}

# Snap to the 5 nm grid, or to another grid in um
proc ::oursq::netlist::micron {value {grid 0.005}} {
    set text [format %.3f [expr {round($value / $grid) * $grid}]]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# Format the device sizes
proc ::oursq::netlist::values {geometry} {
    set values {}
    dict for {name value} $geometry {
        switch -glob -- $name {
            w_* - l_* { dict set values $name [micron $value] }
            ng_*      { dict set values $name $value }
        }
    }
    return $values
}

# Fill one cell's parameters
proc ::oursq::netlist::fill {text values {source cell}} {
    variable segments
    set out {}
    set uses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {\**} [string trimleft $line]]} {
            lappend out $line
            continue
        }
        set filled $line
        foreach name [regexp -all -inline -- {\{[^{}]*\}} $line] {
            set key [string range $name 1 end-1]

            # Split a length into segments
            if {[regexp {^(\w+)/([0-9]+)$} $key -> whole count]} {
                if {$count != $segments} {
                    return -code error -errorcode {OURSQ NETLIST} \
                        "netlist: $source line $number: '$key' is not split into $segments segments"
                }
                if {![dict exists $values $whole] || ![regexp {^(.+)u$} [dict get $values $whole] -> length]} {
                    return -code error -errorcode {OURSQ NETLIST} \
                        "netlist: $source line $number: unknown length '$whole'"
                }
                # The kit's rppd generator centres the body on its origin, so it
                # draws a length on the 10 nm grid.
                dict incr uses $whole
                set filled [string map [list $name [micron [expr {double($length) / $count}] 0.01]] $filled]
                continue
            }
            if {![dict exists $values $key]} {
                return -code error -errorcode {OURSQ NETLIST} \
                    "netlist: $source line $number: unknown parameter '$key'"
            }
            set filled [string map [list $name [dict get $values $key]] $filled]
        }
        if {[regexp {[{}]} $filled]} {
            return -code error -errorcode {OURSQ NETLIST} \
                "netlist: $source line $number: unbalanced brace"
        }
        lappend out $filled
    }

    # Check each length's segment count
    dict for {whole count} $uses {
        if {$count != $segments} {
            return -code error -errorcode {OURSQ NETLIST} \
                "netlist: $source: $whole is split into $count segments, not $segments"
        }
    }

    # Refuse m= on joined instances
    set instance {}
    set first 0
    set number 0
    foreach line [concat $out {{}}] {
        incr number
        if {[string match {+*} [string trimleft $line]]} {
            append instance " " [string range [string trimleft $line] 1 end]
            continue
        }
        if {[regexp -nocase {^\s*x} $instance] && [regexp -nocase {\sm\s*=} $instance]} {
            return -code error -errorcode {OURSQ NETLIST} \
                "netlist: $source line $first: m= on an instance, repeat the instance instead"
        }
        set instance $line
        set first $number
    }
    return [join $out \n]
}

proc ::oursq::netlist::slurp {path} {
    if {![file readable $path]} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::oursq::netlist::readSizes {path} {
    variable sizeKeys
    variable segments
    variable rppdBounds
    set name [file tail $path]
    if {![file readable $path]} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: no sizes file $path, run make size"
    }
    # Drop comment lines
    set text {}
    foreach line [split [slurp $path] \n] {
        if {![string match {#*} [string trimleft $line]]} {
            append text $line\n
        }
    }
    if {[catch {llength $text} count] || $count % 2} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: $name is no dict"
    }
    # Check keys and values
    set seen {}
    foreach {key value} $text {
        if {$key in $seen} {
            return -code error -errorcode {OURSQ NETLIST} "netlist: $name: $key is repeated"
        }
        lappend seen $key
    }
    foreach key $sizeKeys {
        if {![dict exists $text $key]} {
            return -code error -errorcode {OURSQ NETLIST} "netlist: $name has no $key"
        }
        set value [dict get $text $key]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            return -code error -errorcode {OURSQ NETLIST} "netlist: $name: $key is no positive number: '$value'"
        }
    }

    # The layout draws each core device as two halves and a replica with the core
    # finger width.
    if {[dict get $text ng_core] % 2} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: $name: ng_core [dict get $text ng_core] is odd"
    }
    set finger [expr {double([dict get $text w_core]) / [dict get $text ng_core]}]
    set replica [expr {double([dict get $text w_rep]) / [dict get $text ng_rep]}]
    if {abs($finger - $replica) > 1e-6} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: $name: replica finger width $replica um differs from the core's $finger um"
    }
    # Check every device's bounds
    foreach {type w l ng} {
        pmos w_core l_core ng_core pmos w_rep l_core ng_rep nmos w_mirror l_mirror ng_mirror
        nmos w_bias_d l_bias ng_bias_d nmos w_bias_1 l_bias ng_bias_1 nmos w_bias_2 l_bias ng_bias_2
    } {
        set fault [::oursq::spec::deviceFault $type [dict get $text $w] [dict get $text $l] [dict get $text $ng]]
        if {$fault ne {}} {
            return -code error -errorcode {OURSQ NETLIST} "netlist: $name: $w/$l: $fault"
        }
    }

    # Check rppd width and segments
    lassign [dict get $rppdBounds w] low high
    set width [dict get $text w_res]
    if {$width < $low || $width > $high} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: $name: w_res $width um is outside the rppd width of $low to $high um"
    }
    lassign [dict get $rppdBounds l] low high
    foreach key {l_res1 l_res2} {
        set length [expr {double([dict get $text $key]) / $segments}]
        if {$length < $low - 1e-9 || $length > $high} {
            return -code error -errorcode {OURSQ NETLIST} \
                "netlist: $name: $key [dict get $text $key] um gives segments of [format %.4g $length] um, outside the rppd length of $low to $high um"
        }
    }
    return $text
}

# Every cell is filled and checked before the first file is written, so that a
# bad cell leaves the earlier build as it was.
proc ::oursq::netlist::write {spec sizes cellDir outDir {extra {}}} {
    variable cells
    set values [values $sizes]
    set header "* Generated by tool/netlist.tcl from $cellDir and the sizes; do not edit"
    set top [dict get $spec cell]
    if {$top ni $cells} {
        return -code error -errorcode {OURSQ NETLIST} "netlist: no cell file for the top cell '$top'"
    }

    # Fill every cell
    set bodies {}
    foreach cell $cells {
        set path [file join $cellDir $cell.spice]
        dict set bodies $cell [fill [slurp $path] $values $path]
    }

    # Collect the files to write
    set files {}
    set subcells {}
    foreach cell $cells {
        if {$cell eq $top} continue
        lappend subcells [dict get $bodies $cell]
        dict set files $cell.spice "$header\n[dict get $bodies $cell]"
    }
    set all [concat $subcells [list [dict get $bodies $top]]]
    dict set files $top.spice "$header\n[join $all \n]"
    dict set files ${top}_klayout.spice "* Generated by tool/netlist.tcl from $cellDir and the sizes, with the kit devices as M and R cards for the kit's KLayout LVS deck; do not edit\n[klayoutForm [join $all \n]]"
    dict for {name text} $extra {
        dict set files $name $text
    }

    # Write .part files, then rename
    file mkdir $outDir
    dict for {name text} $files {
        set channel [open [file join $outDir $name.part] w]
        puts $channel $text
        close $channel
    }
    dict for {name text} $files {
        file rename -force [file join $outDir $name.part] [file join $outDir $name]
    }
}

# Write the kit's devices as M and R cards, the form that the kit's KLayout LVS
# deck reads as devices. Every other X card calls a subcircuit of the text.
proc ::oursq::netlist::klayoutForm {text} {
    set defined {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} { lappend defined [string tolower $cell] }
    }
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x(\S+)\s+(.*)$} $line -> name rest]} {
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        set model {}
        foreach word $words {
            if {[string first = $word] >= 0} break
            set model $word
        }
        switch -- [string tolower $model] {
            sg13_hv_pmos - sg13_hv_nmos { lappend out "M$name $rest" }
            rppd                       { lappend out "R$name $rest" }
            default {
                if {[string tolower $model] ni $defined} {
                    return -code error -errorcode {OURSQ NETLIST} "netlist: X$name calls '$model', which is neither a subcircuit of the netlist nor a kit device"
                }
                lappend out $line
            }
        }
    }
    return [join $out \n]
}

# Write only iref, because signoff places the load, the full-scale inputs and
# the THD drive ahead of every deck as locked corner parameters.
proc ::oursq::netlist::benchParams {sizes} {
    return [format ".param iref=%.6g" [dict get $sizes iref]]
}

proc ::oursq::netlist::main {argv} {
    set here [file dirname [file normalize [info script]]]
    source [file join $here spec.tcl]
    lassign $argv specPath sizesPath cellDir outDir
    if {$outDir eq {} || [llength $argv] != 4} {
        puts stderr "usage: tclsh tool/netlist.tcl SPEC SIZES CELLDIR OUTDIR"
        exit 2
    }
    if {[catch {
        set spec [::oursq::spec::read $specPath]
        set ::oursq::netlist::segments [dict get $spec sizing bias resistor segments]
        set sizes [readSizes $sizesPath]
        set params "* Generated by tool/netlist.tcl from the sizes; do not edit\n[benchParams $sizes]"
        write $spec $sizes $cellDir $outDir [dict create bench_params.spice $params]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "netlist: wrote [llength $::oursq::netlist::cells] cells to $outDir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::oursq::netlist::main $argv
}
