# Unit test helpers

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

# Report tests as they end
fconfigure stdout -buffering line
configure -verbose {pass body error skip} {*}$::argv

namespace eval ::helpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    # Tool run timeout in seconds
    variable watchdog 300
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Set the kit and threads
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1

source [file join $::helpers::root tool spec.tcl]
source [file join $::helpers::root tool netlist.tcl]

proc ::helpers::readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::helpers::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Require a built input
proc ::helpers::require {path} {
    if {![file readable $path]} {
        error "missing [file tail $path], run make first"
    }
    return $path
}

proc ::helpers::spec {} {
    variable root
    return [::oursq::spec::read [file join $root spec multiplier.tcl]]
}

proc ::helpers::sizes {} {
    variable root
    return [::oursq::netlist::readSizes [require [file join $root build sizing sizes.tcl]]]
}

# Read the netlist writer's bench levels
proc ::helpers::benchParams {} {
    variable root
    set path [require [file join $root build cells bench_params.spice]]
    set values {}
    foreach line [split [readText $path] \n] {
        if {![string match -nocase .param* $line]} continue
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values $name $value
        }
    }
    return $values
}

proc ::helpers::runFolder {name} {
    variable root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc ::helpers::run {folder logName args} {
    variable watchdog
    foreach tool [list timeout [lindex $args 0]] {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed"
        }
    }
    set log [file join $folder $logName]
    set here [pwd]
    cd $folder
    set failed [catch {exec timeout $watchdog {*}$args >& $log} message options]
    cd $here
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $message"
        }
        set status [lindex $code 2]
    }
    if {$status == 124} {
        error "[lindex $args 0] stopped after $watchdog s in $folder"
    }
    return [dict create status $status log [readText $log]]
}

proc ::helpers::ngspice {folder deck} {
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    writeText [file join $folder .spiceinit] "[readText $init]\nset num_threads=1\n"
    puts "  ngspice [file tail $folder]/$deck"
    return [run $folder run.log ngspice -b $deck]
}

# Simulate a bench at tt_27
proc ::helpers::schematicSim {folder bench args} {
    variable root
    require [file join $root build cells multiplier.spice]
    set folder [runFolder $folder]
    puts "  signoff sim $bench --schematic --corner tt_27 $args"
    set run [run $root [file join $folder signoff.log] \
        signoff sim signoff/multiplier.toml $bench --schematic --corner tt_27 {*}$args]
    if {[dict get $run status] != 0} {
        error "signoff exited with status [dict get $run status]: [dict get $run log]"
    }
    return [dict get $run log]
}

# Rerun a signoff deck with another control section
proc ::helpers::rerun {source name control} {
    set text [readText [file join $source run.sp]]
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "no control section in $source/run.sp"
    }
    set folder [runFolder $name]
    file copy [file join $source cells.spice] $folder
    writeText [file join $folder run.sp] "[string range $text 0 $start].control\n$control\n.endc\n.end\n"
    set run [ngspice $folder run.sp]
    set log [dict get $run log]
    if {[dict get $run status] != 0 || [llength [errors $log]] > 0} {
        error "ngspice failed in $folder: [lindex [errors $log] 0]"
    }
    return [dict create folder $folder log $log]
}

# Printed figure, empty if none
proc ::helpers::figure {log name} {
    variable number
    if {[regexp -line "^\\s*$name\\s*=\\s*($number)\\s*\$" $log -> value]} {
        return $value
    }
    return {}
}

proc ::helpers::errors {log} {
    return [regexp -all -inline -line -nocase {^\s*error\y.*$} $log]
}

# Compare a figure in percent
proc ::helpers::near {value expected percent} {
    if {$value eq {}} {
        return "no figure"
    }
    set error [expr {100.0 * abs($value - $expected) / abs($expected)}]
    if {$error <= $percent} {
        return "within $percent %"
    }
    return [format "%g against %g, off by %.3g %%" $value $expected $error]
}

proc ::helpers::sourceFiles {folder {prefix {}}} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -tails * .*] {
        if {$path in {. .. .git build}} continue
        set full [file join $folder $path]
        if {[file isdirectory $full]} {
            lappend found {*}[sourceFiles $full [file join $prefix $path]]
        } else {
            lappend found [file join $prefix $path]
        }
    }
    return $found
}

# Copy the sources to scratch
proc ::helpers::scratchCopy {name} {
    variable root
    set folder [runFolder scratch/$name]

    # List the files with git in a checkout, so that new files count too, and
    # walk the folder in a copy that has no .git.
    if {[file exists [file join $root .git]]} {
        set here [pwd]
        cd $root
        try {
            set files [split [exec git ls-files -co --exclude-standard] \n]
        } finally {
            cd $here
        }
    } else {
        set files [sourceFiles $root]
    }
    foreach path $files {
        if {$path eq {} || [string match build/* $path]} continue
        set source [file join $root $path]
        if {![file exists $source]} continue
        file mkdir [file join $folder [file dirname $path]]
        file copy -force $source [file join $folder $path]
    }
    return $folder
}

# Require a test case
proc ::helpers::case {name} {
    variable cases
    set path [file join $cases $name]
    if {![file readable $path]} {
        error "missing test case tests/cases/$name"
    }
    return $path
}

# Return a limits file as a list of table name and fields. Only single-line
# values occur in a limits file, so anything else is garbled.
proc ::helpers::readTables {path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set tables {}
    set table {}
    set fields {}
    set count 0
    foreach line [split [readText $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> name]} {
            if {$table ne {}} {
                lappend tables $table $fields
            }
            set table $name
            set fields {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            error "limits: [file tail $path] line $count: garbled line '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![regexp "^(?:$number|true|false|\\\[.*\\\]|\\{.*\\})\$" $value]} {
            error "limits: [file tail $path] line $count: garbled value '$value'"
        }
        if {$key in {min max} && ![string is double -strict $value]} {
            error "limits: [file tail $path] line $count: $key is no number: '$value'"
        }
        dict set fields $key $value
    }
    if {$table ne {}} {
        lappend tables $table $fields
    }
    return $tables
}

# Read corner params by name
proc ::helpers::cornerParams {path} {
    set corners {}
    foreach {table fields} [::helpers::readTables $path] {
        if {$table ne "corner"} continue
        set name [dict get $fields name]
        if {![dict exists $fields params]} {
            error "limits: corner $name: no params"
        }
        set params {}
        foreach pair [split [string range [dict get $fields params] 1 end-1] ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]
                    || ![string is double -strict $value]} {
                error "limits: corner $name: garbled parameter '[string trim $pair]'"
            }
            dict set params $key $value
        }
        dict set corners $name $params
    }
    if {[dict size $corners] == 0} {
        error "limits: [file tail $path]: no corner"
    }
    return $corners
}

# Read locked corner params
proc ::helpers::lockedParams {corner} {
    variable root
    set path [file join $root signoff multiplier.limits.toml]
    if {![file readable $path]} {
        error "missing [file tail $path]"
    }
    set corners [cornerParams $path]
    if {![dict exists $corners $corner]} {
        error "limits: [file tail $path]: no corner $corner"
    }
    return [dict get $corners $corner]
}

# Write .param lines like signoff
proc ::helpers::paramLines {corner} {
    set lines {}
    dict for {key value} [lockedParams $corner] {
        lappend lines ".param $key=$value"
    }
    return $lines
}

# Run a bench on a stub multiplier
proc ::helpers::benchRun {bench stub} {
    set root $::helpers::root
    set folder [::helpers::runFolder benches/$bench-[file rootname $stub]]
    ::helpers::require [file join $root build cells bench_params.spice]
    set text [::helpers::readText [file join $root benches $bench.sp]]
    set wells [::helpers::case stub_wells.spice]
    set text [string map [list {$ROOT/build/layout/wells.spice} $wells {$ROOT} $root] $text]
    set lines [split $text \n]

    # Keep the title line first and put the supply level and the stub right
    # below it, where signoff puts its own header.
    set header [concat [list [lindex $lines 0] ".param vdd=[dict get [::helpers::spec] vdd]"] \
        [::helpers::paramLines tt_27] [list ".include [::helpers::case $stub]"]]
    ::helpers::writeText [file join $folder run.sp] [join [concat $header [lrange $lines 1 end]] \n]
    return [dict merge [::helpers::ngspice $folder run.sp] [dict create folder $folder]]
}

# Run a KLayout Python script with name=value options, under PYTHON_EXE when it
# is set and under klayout -b otherwise
proc ::helpers::klayoutRun {folder logName script args} {
    if {[info exists ::env(PYTHON_EXE)] && [auto_execok $::env(PYTHON_EXE)] ne {}} {
        set command [list $::env(PYTHON_EXE) $script {*}$args]
    } elseif {[auto_execok klayout] ne {}} {
        set command [list klayout -b -r $script]
        foreach option $args {
            lappend command -rd $option
        }
    } else {
        error "neither PYTHON_EXE nor klayout is installed"
    }
    puts "  [file tail [lindex $command 0]] [file tail $script] [join $args]"
    return [::helpers::run $folder $logName {*}$command]
}

# Draw a test layout with a case generator into its own folder under group
proc ::helpers::drawCase {group drawer name case args} {
    set folder [runFolder $group/$name]
    set run [klayoutRun $folder draw.log $drawer case=$case gds=$name.gds {*}$args]
    if {[dict get $run status] != 0} {
        error "drawing $case exited with status [dict get $run status]: [dict get $run log]"
    }
    return $folder
}
