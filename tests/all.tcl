package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set broken [runAllTests]

# a test file that stops with an error counts as a failure
if {$broken && $::failed == 0} {
    incr ::failed
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]
