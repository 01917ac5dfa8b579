# Test runner and listed misses

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run a copied runner
proc runStub {misses} {
    set folder [file join [::tcltest::temporaryDirectory] runner_[incr ::runnerCount]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::helpers::root tests all.tcl] $folder
    file copy [::helpers::case runner_stub.test] [file join $folder stub.test]
    if {$misses ne "none"} {
        set channel [open [file join $folder misses] w]
        puts -nonewline $channel $misses
        close $channel
    }
    set status [catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output]
    file delete -force $folder
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}
set ::runnerCount 0

# Check the listed misses
test runner-listed-miss {a listed failing test is counted apart and the run passes} -body {
    runStub "stub-bad its reason\n"
} -result {0 {1 passed, 0 failed, 1 listed misses}}

test runner-unlisted {an unlisted failing test fails the run} -body {
    runStub "# none\n"
} -result {1 {1 passed, 1 failed, 0 listed misses}}

test runner-listed-passes {a listed test that passes fails the run} -body {
    runStub "stub-bad its reason\nstub-good its reason\n"
} -result {1 {1 passed, 1 failed, 1 listed misses}}

test runner-listed-absent {a listed test that does not run fails the run} -body {
    runStub "stub-bad its reason\nstub-gone its reason\n"
} -result {1 {1 passed, 1 failed, 1 listed misses}}

test runner-misses-garbled {a line without a reason fails the run} -body {
    runStub "stub-bad\n"
} -result {1 {0 passed, 1 failed}}

test runner-misses-missing {a missing list of misses fails the run} -body {
    runStub none
} -result {1 {0 passed, 1 failed}}

cleanupTests
