# Unit tests of the bench measurements
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test -verbose e
set summary {0 0 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::summary [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}
runAllTests
lassign $summary passed failed skipped
puts "unit: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
