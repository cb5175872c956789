package require tcltest
namespace import ::tcltest::*
# tcltest skips files named l*.test unless told otherwise.
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -notfile {} {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed
    incr failed $numTests(Failed)
}
# runAllTests returns 1 when a test file stopped on an error, which runs none of its later tests.
if {[runAllTests]} {
    incr failed
}
exit [expr {$failed ? 1 : 0}]
