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

# ----------------------------------------------------------------------------
# Sticky capture over read windows
# ----------------------------------------------------------------------------

# SW rises at 6.05 ns and reads are taken over [k, k + 0.9] ns
proc sw_record {t_end} {
    set times {}
    set values {}
    for {set index 0} {$index * 0.1 <= $t_end + 1e-9} {incr index} {
        set time [expr {$index * 0.1}]
        lappend times  $time
        lappend values [expr {$time > 6.05 ? 1.8 : 0.0}]
    }
    return [list $times $values]
}
set windows {}
for {set index 1} {$index <= 9} {incr index} {
    lappend windows [list $index [expr {$index + 0.9}]]
}

test threshold-2.1 {highest value in each window} -body {
    lassign [sw_record 10.0] times values
    threshold::captures $times $values $windows
} -result {0.0 0.0 0.0 0.0 0.0 1.8 1.8 1.8 1.8}

test threshold-2.2 {lowest value, the record upside down} -body {
    lassign [sw_record 10.0] times values
    threshold::captures $times [lmap value $values {expr {1.8 - $value}}] $windows min
} -result {1.8 1.8 1.8 1.8 1.8 0.0 0.0 0.0 0.0}

test threshold-2.3 {a run stopped inside a window ends there} -body {
    lassign [sw_record 6.1] times values
    threshold::captures $times $values $windows
} -result {0.0 0.0 0.0 0.0 0.0 1.8}

# The last sample, at 5.95 ns, lies between the windows of 5 and 6 ns
test threshold-2.4 {a run stopped in a gap reads in the next window} -body {
    lassign [sw_record 5.9] times values
    lappend times 5.95
    lappend values 1.8
    threshold::captures $times $values $windows
} -result {0.0 0.0 0.0 0.0 0.0 1.8}

test threshold-2.5 {window with no sample fails} -body {
    threshold::captures {0 1 2 3} {0 0 0 0} {{1.2 1.8}}
} -returnCodes error -match glob -result {*no sample in the read window*}

test threshold-2.6 {windows out of order fail} -body {
    lassign [sw_record 10.0] times values
    threshold::captures $times $values {{5 5.9} {2 2.9}}
} -returnCodes error -match glob -result {*out of order*}

test threshold-2.7 {garbled value fails} -body {
    threshold::captures {0 1 2} {0 nan 0} {{0.5 1.5}}
} -returnCodes error -match glob -result {*not a finite number*nan*}

test threshold-2.8 {unequal lengths fail} -body {
    threshold::captures {0 1 2} {0 0} {{0.5 1.5}}
} -returnCodes error -match glob -result {*3 times against 2 values*}

test threshold-2.9 {no windows fail} -body {
    threshold::captures {0 1 2} {0 0 0} {}
} -returnCodes error -match glob -result {*no read windows*}

test threshold-2.10 {bad mode fails} -body {
    threshold::captures {0 1 2} {0 0 0} {{0.5 1.5}} mean
} -returnCodes error -match glob -result {*bad capture mode*}

cleanupTests
