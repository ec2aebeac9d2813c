# ----------------------------------------------------------------------------
# all.tcl  runs every tcltest file of the project
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -notfile {} {*}$argv

# the last call of the hook carries the totals of every file
set passed 0
set failed 0
set listed_missed 0
proc tcltest::cleanupTestsHook {} {
    set ::passed $tcltest::numTests(Passed)
    set ::failed $tcltest::numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed, $listed_missed listed misses (tests/misses)"
exit [expr {$failed > 0}]
