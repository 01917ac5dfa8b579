# Case deletion probe

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set workers [expr {[llength $argv] ? [lindex $argv 0] : 2}]
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "usage: tclsh tests/case_probe.tcl ?WORKERS?"
    exit 2
}
set probeDir [file join $root build caseprobe]
fconfigure stdout -buffering line

# Select the kit
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

# Build a base copy once
file delete -force $probeDir
set base [file join $probeDir base]
file mkdir $base
cd $root
foreach path [split [exec git ls-files -co --exclude-standard] \n] {
    if {$path eq {} || [string match build/* $path] || ![file exists $path]} continue
    file mkdir [file join $base [file dirname $path]]
    file copy -force $path [file join $base $path]
}
puts "probe: make in [file tail $base]"
if {[catch {exec make -C $base >& [file join $probeDir base.log]}]} {
    puts "probe: make failed in the base copy, see [file join $probeDir base.log]"
    exit 1
}

# Require a green base suite
puts "probe: unit tests in [file tail $base]"
if {[catch {exec [info nameofexecutable] [file join $base tests all.tcl] >& [file join $probeDir base-tests.log]}]} {
    puts "probe: the unit tests fail with every case in place, see [file join $probeDir base-tests.log]"
    exit 1
}

# Start a reduced suite
proc start {name} {
    global probeDir base running
    set folder [file join $probeDir run-$name]
    file delete -force $folder
    exec cp -a $base $folder
    file delete [file join $folder tests cases $name]
    set log [file join $probeDir $name.log]
    set channel [open |[list [info nameofexecutable] [file join $folder tests all.tcl] 2>@1] r]
    set logChannel [open $log w]
    fcopy $channel $logChannel -command [list finish $channel $logChannel $name $folder $log]
    incr running
}

# Judge how the suite ended
proc finish {channel logChannel name folder log args} {
    global running results
    close $logChannel
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set text [exec cat $log]
    set summary [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed.*$} $text] end]
    if {$status == 0 && $summary ne {}} {
        set verdict green
    } elseif {$status == 1 && $summary ne {}} {
        set verdict red
    } else {
        set verdict "not judged (exit $status)"
    }
    dict set results $name [list $verdict $summary]
    puts [format "probe: %-40s %-6s %s" $name $verdict $summary]
    file delete -force $folder
    incr running -1
}

# Remove each case in turn
set cases [lsort [glob -tails -directory [file join $base tests cases] *]]
puts "probe: [llength $cases] cases, $workers at a time"
set running 0
set results {}
foreach name $cases {
    while {$running >= $workers} {
        vwait running
    }
    start $name
}
while {$running > 0} {
    vwait running
}

# Report the green removals
set green {}
set unjudged {}
dict for {name result} $results {
    switch -glob -- [lindex $result 0] {
        green { lappend green $name }
        red {}
        default { lappend unjudged $name }
    }
}
puts "probe: [llength $cases] cases removed one at a time, [llength $green] left the suite green"
foreach name $green {
    puts "probe: green without $name"
}
foreach name $unjudged {
    puts "probe: not judged without $name"
}
exit [expr {[llength $unjudged] > 0}]
