package require tcltest

set tests [file dirname [file normalize [info script]]]
tcltest::configure -testdir $tests -tmpdir [file join [file dirname $tests] build tests] {*}$argv

# Totals are taken here because cleanupTests clears them before runAllTests
# returns. A test file that dies early reports no totals, so each one found
# in runAllTests' list of broken files counts as a failure.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #1 testFileFailures broken
    set ::passed $numTests(Passed)
    set ::failed [expr {$numTests(Failed) + $numTests(Skipped)}]
    if {[info exists broken]} {
        incr ::failed [llength $broken]
    }
}

set passed 0
set failed 0
tcltest::runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
