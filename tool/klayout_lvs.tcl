# LVS with the kit's KLayout deck

package require Tcl 8.6

proc fail {message} {
    puts "klayout_lvs: $message"
    puts "klayout lvs FAIL"
    exit 1
}

# Check the inputs
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tool/klayout_lvs.tcl GDS NETLIST TOPCELL RUNDIR"
    exit 2
}
lassign $argv gds netlist top runDir
foreach path [list $gds $netlist] {
    if {![file readable $path]} { fail "cannot read $path" }
}
set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set deck [file join $root ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
if {![file readable $deck]} { fail "no LVS deck at $deck" }
set python [auto_execok python3]
if {$python eq {}} { fail "python3 is not installed" }

# Run the deck
file delete -force $runDir
file mkdir $runDir
puts "klayout_lvs: $deck on [file tail $gds] against [file tail $netlist]"
set status [catch {
    exec {*}$python $deck --layout=[file normalize $gds] --netlist=[file normalize $netlist] \
        --run_dir=[file normalize $runDir] --topcell=$top 2>@1
} log]
set channel [open [file join $runDir run.log] w]
puts $channel $log
close $channel

# The deck exits 0 on a mismatch too, so read its summary
if {![regexp -line {\|\s*Status\s*\|\s*(\S+)} $log -> verdict]} {
    fail "the deck printed no status (exit status $status); see [file join $runDir run.log]"
}
regexp -line {\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$} $log -> outcome
puts "klayout_lvs: status $verdict: [expr {[info exists outcome] ? $outcome : {no outcome line}}]"
foreach line [split $log \n] {
    if {[regexp {\|\s*(WARNING|ERROR)\s*\|\s*(.*)$} $line -> level text]} {
        puts "klayout_lvs: [string tolower $level]: [string trim $text]"
    }
}
if {$verdict ne "PASS" || $status != 0} {
    puts "klayout lvs FAIL"
    exit 1
}

# The deck matches with pins missing from the schematic's port list, so compare
# the top cell's pins of both netlists here.
proc pins {path top} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $top]} {
            return [lsort [lrange $words 2 end]]
        }
    }
    fail "no subcircuit $top in $path"
}
set extracted [glob -nocomplain -directory $runDir *_extracted.cir]
if {[llength $extracted] != 1} { fail "the deck wrote [llength $extracted] extracted netlists to $runDir, 1 expected" }
set drawn [pins [lindex $extracted 0] $top]
set wanted [pins $netlist $top]
puts "klayout_lvs: pins of $top in the layout: [join $drawn]"
if {$drawn ne $wanted} {
    fail "the pins of $top differ: [join $drawn] in the layout, [join $wanted] in the schematic"
}
puts "klayout lvs PASS"
