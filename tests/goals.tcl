# Goals of benches that no specification row runs

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set config signoff/multiplier.toml
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
fconfigure stdout -buffering line

# Read the goals of the configuration as figure, bound and value
proc readGoals {path} {
    global number
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set goals {}
    set inside 0
    set figure {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$inside && $figure ne {}} {
                foreach {bound value} $bounds {
                    lappend goals [list $figure $bound $value]
                }
            }
            set inside [expr {$table eq "goal"}]
            set figure {}
            set bounds {}
            continue
        }
        if {!$inside || $line eq {} || [string index $line 0] eq "#"} continue
        if {[regexp {^figure\s*=\s*"([\w.]+)"$} $line -> name]} {
            set figure $name
        } elseif {[regexp "^(min|max)\\s*=\\s*($number)\$" $line -> bound value]} {
            lappend bounds $bound $value
        } elseif {![regexp {^value\s*=} $line]} {
            error "$path: garbled goal line '$line'"
        }
    }
    return $goals
}

# Pick the worst of corner and value pairs for a bound, min or max
proc worst {pairs bound} {
    set worst {}
    foreach {corner value} $pairs {
        if {$worst eq {} || ($bound eq "max" ? $value > [lindex $worst 1] : $value < [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# Say whether a value keeps its bound
proc keeps {value bound limit} {
    return [expr {$bound eq "max" ? $value <= $limit : $value >= $limit}]
}

# Values of one figure from the lines that signoff sim prints for a bench
proc figureValues {bench name log} {
    global number
    set pairs {}
    set missing {}
    foreach line [split $log \n] {
        if {![regexp "^$bench (\\w+): (.*)\$" $line -> corner rest]} continue
        if {[regexp "(?:^|, )$name=($number)(?:,|\$)" $rest -> value]} {
            lappend pairs $corner $value
        } else {
            lappend missing $corner
        }
    }
    return [list $pairs $missing]
}

proc main {benches} {
    global root config
    set goals [readGoals [file join $root $config]]
    set failures 0
    cd $root
    foreach bench $benches {
        set mine [lsearch -all -inline -index 0 -glob $goals $bench.*]
        if {![llength $mine]} {
            puts "goals: no goal names a figure of $bench"
            incr failures
            continue
        }

        # Run the bench at every corner on the extracted netlist
        puts "goals: signoff sim $config $bench"
        if {[catch {exec signoff sim $config $bench 2>@1} log]} {
            puts "goals: signoff sim $bench failed: [lindex [split $log \n] end]"
            incr failures
            continue
        }

        # Hold every corner's figure to its bound
        foreach goal $mine {
            lassign $goal figure bound limit
            lassign [figureValues $bench [lindex [split $figure .] 1] $log] pairs missing
            if {[llength $missing] || ![llength $pairs]} {
                puts "goals: $figure: no value at [expr {[llength $missing] ? [join $missing {, }] : {any corner}}]"
                incr failures
                continue
            }
            lassign [worst $pairs $bound] corner value
            if {[keeps $value $bound $limit]} {
                puts "goals: $figure worst $value at $corner, $bound $limit, met"
            } else {
                puts "goals: $figure = $value at $corner misses its $bound of $limit"
                incr failures
            }
        }
    }
    puts "goals: [expr {$failures ? "$failures failed" : "every goal met"}]"
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh tests/goals.tcl BENCH ?BENCH ...?"
        exit 2
    }
    if {[catch {main $argv} failures]} {
        puts "goals: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
