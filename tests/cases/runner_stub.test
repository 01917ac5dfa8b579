# Stub test file of the runner tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error skip}

test stub-bad {a test that fails} -body {expr {1}} -result 2
test stub-good {a test that passes} -body {expr {1}} -result 1
cleanupTests
