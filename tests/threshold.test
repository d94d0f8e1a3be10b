# ----------------------------------------------------------------------------
# threshold.test  Switch threshold from a FORCE sweep
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl threshold.tcl]

# Sweep of 38 to 45 mV in 0.5 mV steps, SW asserted from 41.5 mV on
set offsets {}
set sw      {}
for {set index 0} {$index <= 14} {incr index} {
    set offset [expr {38.0 + 0.5 * $index}]
    lappend offsets $offset
    lappend sw      [expr {$offset >= 41.5 ? 1.78 : 0.02}]
}

test threshold-1.1 {ascending record} -body {
    threshold::vsw $offsets $sw 0.9
} -result 41.5

test threshold-1.2 {descending record gives the same answer} -body {
    threshold::vsw [lreverse $offsets] [lreverse $sw] 0.9
} -result 41.5

test threshold-1.3 {SW never asserted} -body {
    threshold::vsw $offsets [lrepeat 15 0.02] 0.9
} -returnCodes error -match glob -result {*never asserted*}

test threshold-1.4 {SW asserted at the first step} -body {
    threshold::vsw $offsets [lrepeat 15 1.78] 0.9
} -returnCodes error -match glob -result {*already asserted at 38.0 mV*}

test threshold-1.5 {unequal lengths} -body {
    threshold::vsw $offsets [lrange $sw 1 end] 0.9
} -returnCodes error -match glob -result {*15 offsets against 14 SW samples*}

test threshold-1.6 {empty record} -body {
    threshold::vsw {} {} 0.9
} -returnCodes error -match glob -result {*empty sweep record*}

test threshold-1.7 {garbled SW sample} -body {
    threshold::vsw {38.0 38.5} {1.0 abc} 0.9
} -returnCodes error -match glob -result {*not a finite number*abc*}

test threshold-1.8 {garbled offset} -body {
    threshold::vsw {38.0 x} {0.02 1.78} 0.9
} -returnCodes error -match glob -result {*not a finite number*x*}

test threshold-1.9 {repeated offset} -body {
    threshold::vsw {38.0 38.5 38.5} {0.02 0.02 1.78} 0.9
} -returnCodes error -match glob -result {*38.5 appears twice*}

test threshold-1.10 {empty level} -body {
    threshold::vsw $offsets $sw {}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
