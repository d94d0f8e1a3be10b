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
# Search with a probe that reads only near the target
# ----------------------------------------------------------------------------

# law read between low and high, a bound outside
proc law_window {low high law code} {
    set value [{*}$law $code]
    if {$value < $low} {
        return [list below $low]
    }
    if {$value > $high} {
        return [list above $high]
    }
    return $value
}
set exact_calls 0
proc law_exact {law code} {
    incr ::exact_calls
    {*}$law $code
}

# Codes 16 (30.1) and 20 (36.0) read below, 24 (44.8) above, 22 and 23 in
test trim-3.1 {bounds decide the search alone} -setup {
    set ::exact_calls 0
} -body {
    set result [trim::search {law_window 37.0 43.0 law_filter} 40.0 5 {law_exact law_filter}]
    list [dict get $result code] [format %.2f [dict get $result vsw_mv]] $::exact_calls
} -result {22 39.92 0}

# 39.4 at code 9 and 40.4 at code 10 both lie outside 39.7 to 40.3 mV
test trim-3.2 {two bounds are read again exactly} -setup {
    set ::exact_calls 0
} -body {
    set result [trim::search {law_window 39.7 40.3 {law_linear 30.4}} 40.0 5 {law_exact {law_linear 30.4}}]
    list [dict get $result code] [format %.1f [dict get $result vsw_mv]] $::exact_calls
} -result {10 40.4 2}

# 40.6 at code 10 lies above the window's 40.5 mV, farther than 39.6 at
# code 9 can be
test trim-3.3 {a bound beyond the nearer reading keeps the code} -setup {
    set ::exact_calls 0
} -body {
    set result [trim::search {law_window 39.0 40.5 {law_linear 30.6}} 40.0 5 {law_exact {law_linear 30.6}}]
    list [dict get $result code] [format %.1f [dict get $result vsw_mv]] $::exact_calls
} -result {9 39.6 0}

test trim-3.4 {target below the range, the chosen code read exactly} -setup {
    set ::exact_calls 0
} -body {
    set result [trim::search {law_window 37.0 43.0 {law_linear 50}} 40.0 5 {law_exact {law_linear 50}}]
    list [dict get $result code] [format %.1f [dict get $result vsw_mv]] $::exact_calls
} -result {0 50.0 2}

# 80 - code: every search probe reads above 43 mV, which proves nothing,
# and the exact reads of codes 0 and 1 then show the fall
test trim-3.5 {bounds list a reversal only where they prove it} -body {
    set result [trim::search {law_window 37.0 43.0 law_falling} 40.0 5 {law_exact law_falling}]
    dict get $result reversals
} -result {{0 80.0 1 79.0}}

test trim-3.6 {exact probe returning a bound fails} -body {
    trim::search {law_window 39.7 40.3 {law_linear 30.4}} 40.0 5 {law_window 39.9 40.0 {law_linear 30.4}}
} -returnCodes error -match glob -result {*exact probe at code*gave a bound*}

test trim-3.7 {garbled bound fails} -body {
    trim::search {apply {{code} {return {sideways 40}}}} 40.0
} -returnCodes error -match glob -result {*bad probe bound*}

test trim-3.8 {bound without a number fails} -body {
    trim::search {apply {{code} {return {above many}}}} 40.0
} -returnCodes error -match glob -result {*not a finite number*many*}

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

# The first level ramps in 3 ns and is still held 3.9 ns, so the next
# slot starts at 106.9 ns
test trim-2.3b {first slot ramps and is longer by its ramp} -body {
    lmap value [trim::force_pwl 1.8 100e-9 {10 20} 4e-9 0.1e-9 3e-9] {format %.5g $value}
} -result {0 1.8 1e-07 1.8 1.03e-07 1.79 1.069e-07 1.79 1.07e-07 1.78 1.109e-07 1.78}

test trim-2.3c {first edge past the slot fails} -body {
    trim::force_pwl 1.8 100e-9 {10 20} 4e-9 0.1e-9 5e-9
} -returnCodes error -match glob -result {*first edge < hold*}

test trim-2.4 {empty offsets fail} -body {
    trim::force_pwl 1.8 100e-9 {} 4e-9 0.1e-9
} -returnCodes error -match glob -result {*no FORCE offsets*}

test trim-2.5 {read windows from each edge to near each slot's end} -body {
    lmap window [trim::read_windows 100e-9 2 4e-9 0.1e-9 0.2e-9] {
        lmap value $window {format %.5g $value}
    }
} -result {{1.001e-07 1.038e-07} {1.041e-07 1.078e-07}}

test trim-2.5b {first read window after the ramp, as long as the others} -body {
    lmap window [trim::read_windows 100e-9 2 4e-9 0.1e-9 0.2e-9 3e-9] {
        lmap value $window {format %.5g $value}
    }
} -result {{1.03e-07 1.067e-07} {1.07e-07 1.107e-07}}

test trim-2.5c {guard past the level fails} -body {
    trim::read_windows 100e-9 2 4e-9 0.1e-9 3.95e-9
} -returnCodes error -match glob -result {*guard < hold - edge*}

test trim-2.5d {bad step count fails} -body {
    trim::read_windows 100e-9 0 4e-9 0.1e-9 0.2e-9
} -returnCodes error -match glob -result {*bad step count*}

test trim-2.6 {garbled step fails} -body {
    trim::force_steps 1.8 30 32 half
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
