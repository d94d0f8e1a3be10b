# ----------------------------------------------------------------------------
# all.tcl  Run every tcltest file in this folder
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# Totals over files
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# Test files
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

# A file that stops with an error counts as one failure. Its cleanup is
# called here so the tests it did run still reach the totals.
foreach file $files {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file]: file error: $message"
        tcltest::cleanupTests
        incr failed
    }
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
