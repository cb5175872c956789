package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed
    incr failed $numTests(Failed)
}
runAllTests
exit [expr {$failed ? 1 : 0}]
