# ----------------------------------------------------------------------------
# trim.test  Code search and FORCE sweep stimulus
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

# Synthetic monotonic laws, each call counted
set calls 0
proc law_filter {code} {
    incr ::calls
    expr {78.0 / (1.0 + (31 - $code) * 0.106)}
}
proc law_linear {offset code} {
    incr ::calls
    expr {$offset + $code}
}
proc law_falling {code} {
    expr {80.0 - $code}
}
proc law_garbled {code} {
    return "n/a"
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# V(21) = 37.86, V(22) = 39.92, V(23) = 42.21 mV
test trim-1.1 {filter law lands on code 22} -body {
    set result [trim::search law_filter 40.0]
    list [dict get $result code] [format %.2f [dict get $result vsw_mv]]
} -result {22 39.92}

# Codes 16, 24, 20, 22 and 23, the last one reused for the final choice
test trim-1.2 {each code is probed once} -setup {
    set ::calls 0
} -body {
    trim::search law_filter 40.0
    set ::calls
} -result 5

# 39.4 at code 9 and 40.4 at code 10: the code above is nearer
test trim-1.3 {nearer code above the search result} -body {
    dict get [trim::search {law_linear 30.4} 40.0] code
} -result 10

# 39.6 at code 9 and 40.6 at code 10: the search result is nearer
test trim-1.4 {nearer code at the search result} -body {
    dict get [trim::search {law_linear 30.6} 40.0] code
} -result 9

test trim-1.5 {target above the range gives the top code} -body {
    dict get [trim::search {law_linear 0} 40.0] code
} -result 31

test trim-1.6 {target below the range gives code 0} -body {
    dict get [trim::search {law_linear 50} 40.0] code
} -result 0

# 80 - code: code 16 reads 64 mV and code 8 then reads 72 mV
test trim-1.7 {falling law is listed} -body {
    set result [trim::search law_falling 40.0]
    lindex [dict get $result reversals] 0
} -result {16 64.0 8 72.0}

test trim-1.7b {monotonic law lists nothing} -body {
    dict get [trim::search law_filter 40.0] reversals
} -result {}

test trim-1.8 {garbled probe value fails} -body {
    trim::search law_garbled 40.0
} -returnCodes error -match glob -result {*not a finite number*n/a*}

test trim-1.9 {empty probe fails} -body {
    trim::search {} 40.0
} -returnCodes error -match glob -result {*empty probe*}

test trim-1.10 {garbled target fails} -body {
    trim::search law_filter forty
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# FORCE stimulus
# ----------------------------------------------------------------------------

test trim-2.1 {steps include both ends} -body {
    trim::force_steps 1.8 30 32 0.5
} -result {30.0 30.5 31.0 31.5 32.0}

test trim-2.2 {stop below start fails} -body {
    trim::force_steps 1.8 32 30 0.5
} -returnCodes error -match glob -result {*below start*}

test trim-2.3 {steps in PWL slots} -body {
    lmap value [trim::force_pwl 1.8 100e-9 {10 20} 4e-9 0.1e-9] {format %.5g $value}
} -result {0 1.8 1e-07 1.8 1.001e-07 1.79 1.04e-07 1.79 1.041e-07 1.78 1.08e-07 1.78}

test trim-2.3b {first slot ramps} -body {
    lmap value [trim::force_pwl 1.8 100e-9 {10 20} 4e-9 0.1e-9 3e-9] {format %.5g $value}
} -result {0 1.8 1e-07 1.8 1.03e-07 1.79 1.04e-07 1.79 1.041e-07 1.78 1.08e-07 1.78}

test trim-2.3c {first edge past the slot fails} -body {
    trim::force_pwl 1.8 100e-9 {10 20} 4e-9 0.1e-9 5e-9
} -returnCodes error -match glob -result {*first edge < hold*}

test trim-2.4 {empty offsets fail} -body {
    trim::force_pwl 1.8 100e-9 {} 4e-9 0.1e-9
} -returnCodes error -match glob -result {*no FORCE offsets*}

test trim-2.5 {sample times near each slot's end} -body {
    lmap value [trim::sample_times 100e-9 2 4e-9 0.2e-9] {format %.5g $value}
} -result {1.038e-07 1.078e-07}

test trim-2.6 {garbled step fails} -body {
    trim::force_steps 1.8 30 32 half
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
