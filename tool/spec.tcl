# Specification reader

package require Tcl 8.6
package provide oursq::spec 1.0

namespace eval ::oursq::spec {
    variable kits {ihp-sg13g2}
    variable processes {tt ss ff sf fs}
    variable required {kit cell vdd corners load fullscale margins limits fit thd sizing}
    variable fitKeys {pmos nmos vds step window poly lengths lambda gmid well_bias}
    # Device bounds in um, which the layout generator enforces too. Lengths
    # start at 0.64 um, above the kit's 0.4 um (pMOS) and 0.45 um (nMOS),
    # because the generator's gate stubs need that much gate.
    variable deviceBounds {
        fingerWidth {0.3 10}
        pmosLength {0.64 10}
        nmosLength {0.64 10}
        resistorWidth {0.5 10}
        fingers {1 64}
    }
}

proc ::oursq::spec::fail {key message} {
    return -code error -errorcode [list OURSQ SPEC $key] "spec: key $key: $message"
}

proc ::oursq::spec::number {key value {low {}} {high {}}} {
    # Accept plain decimals only, so that NaN, Inf, hex and overflow fail.
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || ![string is double -strict $value] || abs($value) > 1e300} {
        fail $key "expected a decimal number, got '$value'"
    }
    if {$low ne {} && $value < $low} {
        fail $key "$value is below $low"
    }
    if {$high ne {} && $value > $high} {
        fail $key "$value is above $high"
    }
    return $value
}

proc ::oursq::spec::count {key value {low 1} {high {}}} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $low} {
        fail $key "expected a whole number of at least $low, got '$value'"
    }
    if {$high ne {} && $value > $high} {
        fail $key "$value is above $high"
    }
    return $value
}

proc ::oursq::spec::bound {name} {
    variable deviceBounds
    return [dict get $deviceBounds $name]
}

proc ::oursq::spec::fingerFault {width fingers} {
    lassign [bound fingerWidth] low high
    set finger [expr {double($width) / $fingers}]
    if {$finger < $low || $finger > $high} {
        return "finger width $finger um is outside $low to $high um"
    }
    return {}
}

proc ::oursq::spec::deviceFault {type width length fingers} {
    lassign [bound fingers] low high
    if {![regexp {^[1-9][0-9]*$} $fingers] || $fingers < $low} {
        return "ng $fingers is not a whole number of at least $low"
    }
    if {$fingers > $high} {
        return "ng $fingers is above $high"
    }
    set fault [fingerFault $width $fingers]
    if {$fault ne {}} {
        return $fault
    }
    lassign [bound ${type}Length] low high
    if {$length < $low} {
        return "l $length um is below $low um"
    }
    if {$length > $high} {
        return "l $length um is above $high um"
    }
    return {}
}

proc ::oursq::spec::table {key value} {
    if {[catch {llength $value} length] || $length % 2 != 0} {
        # Quote only the fault of a whole file, because it can be long.
        if {$key eq "(file)"} {
            if {![string is integer -strict $length]} {
                fail $key "expected a dict, got a text that is no Tcl list ($length)"
            }
            fail $key "expected a dict, got an odd number of words ($length)"
        }
        fail $key "expected a dict, got '$value'"
    }
    set prefix [expr {$key eq "(file)" ? "" : "$key."}]
    set seen {}
    foreach {name item} $value {
        if {$name in $seen} {
            fail $prefix$name "repeated key"
        }
        lappend seen $name
    }
    return $value
}

proc ::oursq::spec::only {key dictionary names} {
    foreach name [dict keys $dictionary] {
        if {$name ni $names} {
            fail $key.$name "unknown key"
        }
    }
}

proc ::oursq::spec::need {key dictionary names} {
    foreach name $names {
        if {![dict exists $dictionary $name]} {
            fail "$key.$name" "missing"
        }
    }
}

proc ::oursq::spec::failLine {line message} {
    return -code error -errorcode [list OURSQ SPEC (file) $line] "spec: line $line: $message"
}

proc ::oursq::spec::balanced {lines} {
    set depth 0
    foreach {line text} $lines {
        set length [string length $text]
        for {set index 0} {$index < $length} {incr index} {
            switch -- [string index $text $index] {
                "\\" { incr index }
                "\{" { incr depth }
                "\}" {
                    if {[incr depth -1] < 0} {
                        return 0
                    }
                }
            }
        }
    }
    return [expr {$depth == 0}]
}

# A plain stack pairs the closing brace of a block with an entry that lost its
# own, and then blames the block. So a block is taken to close on a line of its
# own at the indentation of its opening line, and a line at column 0 starts a
# new top-level key.
proc ::oursq::spec::blameBraces {lines} {
    set stack {}
    foreach {line text} $lines {
        set body [string trimleft $text]
        if {$body eq {}} continue
        set indent [expr {[string length $text] - [string length $body]}]

        # Find a block left open
        if {$indent == 0 && [string index $body 0] ne "\}" && [llength $stack]} {
            return [list open [lindex $stack 0 0]]
        }

        set length [string length $text]
        for {set index $indent} {$index < $length} {incr index} {
            switch -- [string index $text $index] {
                "\\" { incr index }
                "\{" {
                    set ends [expr {[string trim [string range $text $index+1 end]] eq {}}]
                    lappend stack [list $line $indent $ends]
                }
                "\}" {
                    if {$index == $indent} {
                        # Match the block by indentation
                        set found -1
                        for {set level [llength $stack]} {[incr level -1] >= 0} {} {
                            if {[lindex $stack $level 1] == $indent} {
                                set found $level
                                break
                            }
                        }
                        if {$found < 0} {
                            return [list surplus $line]
                        }
                        if {$found < [llength $stack] - 1} {
                            return [list open [lindex $stack $found+1 0]]
                        }
                    } elseif {![llength $stack]} {
                        return [list surplus $line]
                    } else {
                        lassign [lindex $stack end] opened - ends
                        if {$opened != $line && $ends} {
                            return [list surplus $line]
                        }
                    }
                    set stack [lrange $stack 0 end-1]
                }
            }
        }
    }
    if {[llength $stack]} {
        return [list open [lindex $stack 0 0]]
    }
    return {}
}

# Apply the layout rules of blameBraces only to a text that does not pair, so
# that a balanced file in another layout still reads.
proc ::oursq::spec::braces {lines} {
    if {[balanced $lines]} {
        return
    }
    lassign [blameBraces $lines] kind line
    if {$kind eq "open"} {
        failLine $line "brace opened here is never closed"
    }
    failLine $line "closing brace has no opening brace"
}

proc ::oursq::spec::parse {text} {
    variable kits
    variable processes
    variable required

    # Drop comments, keep line numbers
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {#*} [string trimleft $line]]} continue
        lappend lines $number $line
    }
    braces $lines
    set spec [table (file) [join [dict values $lines] \n]]
    # Check the top-level keys
    foreach key $required {
        if {![dict exists $spec $key]} {
            fail $key "missing"
        }
    }
    foreach key [dict keys $spec] {
        if {$key ni $required} {
            fail $key "unknown key"
        }
    }

    # Check kit, cell and supply
    if {[dict get $spec kit] ni $kits} {
        fail kit "unknown kit '[dict get $spec kit]'"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $spec cell]]} {
        fail cell "not a cell name: '[dict get $spec cell]'"
    }
    set vdd [number vdd [dict get $spec vdd] 0.1 5.0]

    # Check every corner
    set corners [table corners [dict get $spec corners]]
    if {[dict size $corners] == 0} {
        fail corners "no corner"
    }
    dict for {name corner} $corners {
        table corners.$name $corner
        need corners.$name $corner {process temp}
        only corners.$name $corner {process temp}
        if {[dict get $corner process] ni $processes} {
            fail corners.$name.process "unknown process '[dict get $corner process]'"
        }
        number corners.$name.temp [dict get $corner temp] -55 175
    }

    set load [table load [dict get $spec load]]
    need load $load {r c vref}
    only load $load {r c vref}
    number load.r [dict get $load r] 1e-3
    number load.c [dict get $load c] 0
    number load.vref [dict get $load vref] 0 $vdd

    set fullscale [table fullscale [dict get $spec fullscale]]
    need fullscale $fullscale {v1d v2d}
    only fullscale $fullscale {v1d v2d}
    foreach name {v1d v2d} {
        number fullscale.$name [dict get $fullscale $name] 1e-3 $vdd
    }

    set margins [table margins [dict get $spec margins]]
    need margins $margins {inversion saturation on}
    only margins $margins {inversion saturation on}
    dict for {name value} $margins {
        number margins.$name $value 0 1.0
    }

    # Check every limit row
    set limits [table limits [dict get $spec limits]]
    dict for {row bounds} $limits {
        table limits.$row $bounds
        if {[dict size $bounds] == 0} {
            fail limits.$row "no bound"
        }
        dict for {bound value} $bounds {
            if {$bound ni {min max}} {
                fail limits.$row.$bound "unknown bound"
            }
            number limits.$row.$bound $value
        }
        if {[dict exists $bounds min] && [dict exists $bounds max]
                && [dict get $bounds min] > [dict get $bounds max]} {
            fail limits.$row "min [dict get $bounds min] is above max [dict get $bounds max]"
        }
    }

    checkFit [dict get $spec fit] $vdd

    set thd [table thd [dict get $spec thd]]
    need thd $thd {swing freq}
    only thd $thd {swing freq}
    number thd.swing [dict get $thd swing] 0.01 1.0
    number thd.freq [dict get $thd freq] 1 1e9

    checkSizing $spec $limits
    return $spec
}

# Check a window in V
proc ::oursq::spec::window {key value low high} {
    table $key $value
    need $key $value {min max}
    only $key $value {min max}
    set min [number $key.min [dict get $value min] $low $high]
    set max [number $key.max [dict get $value max] $low $high]
    if {$min >= $max} {
        fail $key "min $min is not below max $max"
    }
}

proc ::oursq::spec::checkFit {value vdd} {
    variable fitKeys
    set fit [table fit $value]
    need fit $fit $fitKeys
    only fit $fit $fitKeys

    # Check both fit devices
    foreach type {pmos nmos} {
        set device [table fit.$type [dict get $fit $type]]
        need fit.$type $device {model w l ng}
        only fit.$type $device {model w l ng}
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $device model]]} {
            fail fit.$type.model "not a device name: '[dict get $device model]'"
        }
        count fit.$type.ng [dict get $device ng] {*}[bound fingers]
        set fault [fingerFault [number fit.$type.w [dict get $device w]] [dict get $device ng]]
        if {$fault ne {}} {
            fail fit.$type.w $fault
        }
        number fit.$type.l [dict get $device l] {*}[bound ${type}Length]
    }

    # Check bias, step and windows
    number fit.vds [dict get $fit vds] 0.1 $vdd
    set step [number fit.step [dict get $fit step] 0.001 0.05]
    set ratio [expr {$vdd / $step}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        fail fit.step "vdd $vdd V is no whole number of $step V steps"
    }
    window fit.window [dict get $fit window] 0 $vdd
    window fit.poly [dict get $fit poly] 0 $vdd

    # Check the lambda lengths
    set lengths [dict get $fit lengths]
    if {[catch {llength $lengths} count] || $count < 4} {
        fail fit.lengths "expected at least four lengths, got '$lengths'"
    }
    set previous 0
    foreach length $lengths {
        number fit.lengths $length {*}[bound pmosLength]
        number fit.lengths $length {*}[bound nmosLength]
        if {$length <= $previous} {
            fail fit.lengths "lengths must rise, $length follows $previous"
        }
        set previous $length
    }
    if {[lindex $lengths 0] > 1 || [lindex $lengths end] < 10} {
        fail fit.lengths "lengths must span 1 um to 10 um, got $lengths"
    }

    set lambda [table fit.lambda [dict get $fit lambda]]
    need fit.lambda $lambda {overdrive min max}
    only fit.lambda $lambda {overdrive min max}
    number fit.lambda.overdrive [dict get $lambda overdrive] 0.01 $vdd
    window fit.lambda [dict remove $lambda overdrive] 0 $vdd

    set gmid [table fit.gmid [dict get $fit gmid]]
    need fit.gmid $gmid {step floor}
    only fit.gmid $gmid {step floor}
    set gmidStep [number fit.gmid.step [dict get $gmid step] $step 1.0]
    set ratio [expr {$gmidStep / $step}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        fail fit.gmid.step "$gmidStep V is no whole number of sweep steps"
    }
    number fit.gmid.floor [dict get $gmid floor] 1e-9 1.0
    number fit.well_bias [dict get $fit well_bias] 0 $vdd
}

proc ::oursq::spec::checkSizing {spec limits} {
    set keys {reference core bias mirror budgets length_step area_factor guard aims bandwidth_error overdrives}
    set sizing [table sizing [dict get $spec sizing]]
    need sizing $sizing $keys
    only sizing $sizing $keys

    set reference [dict get $sizing reference]
    if {![dict exists $spec corners $reference]} {
        fail sizing.reference "'$reference' is not a corner"
    }

    set core [table sizing.core [dict get $sizing core]]
    need sizing.core $core {fingers}
    only sizing.core $core {fingers}
    set fingers [count sizing.core.fingers [dict get $core fingers] 2 {*}[lrange [bound fingers] 1 1]]
    if {$fingers % 2} {
        fail sizing.core.fingers "$fingers is odd, but each core device is drawn as two halves"
    }

    set bias [table sizing.bias [dict get $sizing bias]]
    need sizing.bias $bias {l finger diode replica resistor}
    only sizing.bias $bias {l finger diode replica resistor}
    number sizing.bias.l [dict get $bias l] {*}[bound nmosLength]
    number sizing.bias.finger [dict get $bias finger] {*}[bound fingerWidth]
    count sizing.bias.diode [dict get $bias diode] 1 12
    count sizing.bias.replica [dict get $bias replica] 1 $fingers
    set resistor [table sizing.bias.resistor [dict get $bias resistor]]
    need sizing.bias.resistor $resistor {share width segments}
    only sizing.bias.resistor $resistor {share width segments}
    number sizing.bias.resistor.share [dict get $resistor share] 0 0.8
    number sizing.bias.resistor.width [dict get $resistor width] {*}[bound resistorWidth]
    count sizing.bias.resistor.segments [dict get $resistor segments] 1 16

    set mirror [table sizing.mirror [dict get $sizing mirror]]
    need sizing.mirror $mirror {share area_min}
    only sizing.mirror $mirror {share area_min}
    number sizing.mirror.share [dict get $mirror share] 0.05 0.95
    number sizing.mirror.area_min [dict get $mirror area_min] 1 10000

    # Hold budgets under their rows
    set budgets [table sizing.budgets [dict get $sizing budgets]]
    need sizing.budgets $budgets {supply offset drain_error}
    only sizing.budgets $budgets {supply offset drain_error}
    foreach {name row} {supply supply_current offset offset} {
        if {![dict exists $limits $row max]} {
            fail sizing.budgets.$name "the $row row has no max to hold the budget under"
        }
        number sizing.budgets.$name [dict get $budgets $name] 1e-3 [dict get $limits $row max]
    }
    number sizing.budgets.drain_error [dict get $budgets drain_error] 1e-3 100

    set step [number sizing.length_step [dict get $sizing length_step] 0.005 1.0]
    if {abs($step / 0.005 - round($step / 0.005)) > 1e-6} {
        fail sizing.length_step "$step um is off the 5 nm grid"
    }
    number sizing.area_factor [dict get $sizing area_factor] 1.0 10.0
    number sizing.guard [dict get $sizing guard] 0 0.5

    # Hold aims within their rows
    set aims [table sizing.aims [dict get $sizing aims]]
    need sizing.aims $aims {offset bandwidth area thd}
    only sizing.aims $aims {offset bandwidth area thd}
    foreach {name row} {offset offset area area thd thd} {
        if {![dict exists $limits $row max]} {
            fail sizing.aims.$name "the $row row has no max to hold the aim under"
        }
        number sizing.aims.$name [dict get $aims $name] 1e-3 [rowMagnitude $limits $row]
    }
    if {![dict exists $limits bandwidth min]} {
        fail sizing.aims.bandwidth "the bandwidth row has no min to hold the aim over"
    }
    number sizing.aims.bandwidth [dict get $aims bandwidth] [dict get $limits bandwidth min]
    number sizing.bandwidth_error [dict get $sizing bandwidth_error] 0 0.5
    if {[dict get $sizing overdrives] ni {least largest}} {
        fail sizing.overdrives "expected least or largest, got '[dict get $sizing overdrives]'"
    }
}

# Largest magnitude a row allows
proc ::oursq::spec::rowMagnitude {limits row} {
    set bound [dict get $limits $row max]
    if {[dict exists $limits $row min] && [dict get $limits $row min] < 0} {
        set bound [expr {min($bound, -[dict get $limits $row min])}]
    }
    return $bound
}

proc ::oursq::spec::read {path} {
    if {![file readable $path]} {
        fail (file) "cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text]
}
