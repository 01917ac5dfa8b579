# Unit test runner

package require Tcl 8.6

set testDir [file dirname [file normalize [info script]]]
# Test file timeout in seconds
set watchdog 600
fconfigure stdout -buffering line

# Order the quick files first
set files {}
foreach name {spec limits netlist benches design} {
    set path [file join $testDir $name.test]
    if {[file exists $path]} {
        lappend files $path
    }
}
foreach path [lsort [glob -nocomplain -directory $testDir *.test]] {
    if {$path ni $files} {
        lappend files $path
    }
}

set passed 0
set failed 0
set skipped 0
set missed 0

# Read the listed misses
set misses {}
set missPath [file join $testDir misses]
if {![file readable $missPath]} {
    puts "all: no list of misses at $missPath"
    puts "0 passed, 1 failed"
    exit 1
}
set missChannel [open $missPath r]
foreach line [split [read $missChannel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> testName reason]} {
        puts "all: garbled line in tests/misses: $line"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set misses $testName $reason
}
close $missChannel
set seen {}

if {[auto_execok timeout] eq {}} {
    puts "all: timeout is not installed"
    puts "0 passed, 1 failed"
    exit 1
}

foreach path $files {
    set name [file tail $path]
    puts "== $name"

    # Run files in child processes
    set channel [open |[list timeout $watchdog [info nameofexecutable] $path 2>@1] r]
    set summary {}
    set listed 0
    while {[gets $channel line] >= 0} {
        puts $line

        # Track the listed misses
        if {[regexp {^==== (\S+) FAILED$} $line -> testName] && [dict exists $misses $testName]} {
            incr listed
            dict set seen $testName missed
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> testName] && [dict exists $misses $testName]} {
            dict set seen $testName passed
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }

    # Fail a file without summary
    if {$summary eq {}} {
        puts "== $name: no summary, exit status $status"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    set fail [expr {$fail - $listed}]
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    incr missed $listed
    if {$status == 124} {
        puts "== $name: stopped after $watchdog s"
        incr failed
    } elseif {$status != 0 && $fail == 0} {
        puts "== $name: exit status $status"
        incr failed
    }
    puts "== $name: $pass passed, $fail failed"
}

# Check the listed misses
dict for {testName reason} $misses {
    if {![dict exists $seen $testName]} {
        puts "all: listed miss $testName did not run"
        incr failed
    } elseif {[dict get $seen $testName] eq "passed"} {
        puts "all: listed miss $testName now passes, remove it from tests/misses"
        incr failed
    } else {
        puts "all: listed miss $testName: $reason"
    }
}

set last "$passed passed, $failed failed, $missed listed misses"
if {$skipped > 0} {
    append last ", $skipped skipped"
}
puts $last
exit [expr {$failed > 0}]
