# ----------------------------------------------------------------------------
# ring.test  Ring peak-to-peak, suppression and toggles
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl ring.tcl]

# ----------------------------------------------------------------------------
# Damped sine
# ----------------------------------------------------------------------------

# v(t) = 1.8 - A exp(-t'/tau) sin(2 pi f t') with t' = t - t0, flat before t0.
# With tau = 1/(2 f ln 2) the envelope halves every half period, and
# omega tau = pi/ln 2 = 4.5324. The extremes sit where tan(omega t') = omega tau,
# so the first trough is at omega t' = atan(4.5324) = 1.3536 rad (3.314 ns):
#   trough depth   = A sin(1.3536) exp(-1.3536/4.5324)
#                  = 100 mV * 0.97651 * 0.74181 = 72.44 mV
#   overshoot      = 72.44 mV / 2 = 36.22 mV
#   peak-to-peak   = 72.44 + 36.22 = 108.66 mV
# Up to t0 + 0.4/f the wave has not come back up, so there the pre-step
# level is the maximum and the peak-to-peak is the trough depth, 72.44 mV.
set amplitude 0.1
set frequency 65e6
set tau       [expr {1.0 / (2 * $frequency * log(2))}]
set t0        10.0005e-9

set times  {}
set values {}
for {set index 0} {$index <= 100000} {incr index} {
    set time [expr {$index * 1e-12}]
    if {$time <= $t0} {
        set value 1.8
    } else {
        set value [expr {1.8 - $amplitude * exp(-($time - $t0) / $tau)
                         * sin(2 * acos(-1) * $frequency * ($time - $t0))}]
    }
    lappend times  $time
    lappend values $value
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Peak-to-peak
# ----------------------------------------------------------------------------

test ring-1.1 {damped sine over the whole ring} -body {
    within [ring::peak_to_peak $times $values $t0 100e-9] 0.10866 0.005
} -result 1

test ring-1.2 {pre-step level counts in a short window} -body {
    within [ring::peak_to_peak $times $values $t0 [expr {$t0 + 0.4 / $frequency}]] 0.07244 0.005
} -result 1

test ring-1.3 {window edges interpolate} -body {
    ring::peak_to_peak {0 1 2 3} {0 1 0 1} 0.5 1.5
} -result 0.5

test ring-1.4 {unequal lengths} -body {
    ring::peak_to_peak {0 1 2} {1 2} 0 2
} -returnCodes error -match glob -result {*3 times against 2 values*}

test ring-1.5 {reversed window} -body {
    ring::peak_to_peak $times $values 100e-9 $t0
} -returnCodes error -match glob -result {*not after its start*}

test ring-1.6 {empty record} -body {
    ring::peak_to_peak {} {} 0 1
} -returnCodes error -match glob -result {*at least 2 points*}

test ring-1.7 {garbled value} -body {
    ring::peak_to_peak {0 1} {1.0 abc} 0 1
} -returnCodes error -match glob -result {*not a finite number*abc*}

test ring-1.8 {times not increasing} -body {
    ring::peak_to_peak {0 2 1} {1 2 3} 0 1
} -returnCodes error -match glob -result {*do not increase*}

test ring-1.9 {window outside record} -body {
    ring::peak_to_peak {0 1 2} {1 2 3} 0.5 2.5
} -returnCodes error -match glob -result {*outside record*}

test ring-1.10 {one point} -body {
    ring::peak_to_peak {0} {1} 0 1
} -returnCodes error -match glob -result {*at least 2 points*}

test ring-1.11 {edge a rounding step past the record} -body {
    format %.3f [ring::peak_to_peak {0 1e-9 2e-9} {1.8 1.7 1.75} 0 2.0000000000000002e-9]
} -result 0.100

test ring-1.12 {edge well past the record fails} -body {
    ring::peak_to_peak {0 1e-9 2e-9} {1.8 1.7 1.75} 0 2.1e-9
} -returnCodes error -match glob -result {*outside record*}

# ----------------------------------------------------------------------------
# Suppression
# ----------------------------------------------------------------------------

test ring-2.1 {smaller active ring gives positive dB} -body {
    within [ring::suppression_db 0.178 0.126] 3.001 0.001
} -result 1

test ring-2.2 {larger active ring gives negative dB} -body {
    within [ring::suppression_db 0.126 0.178] -3.001 0.001
} -result 1

test ring-2.3 {zero active ring} -body {
    ring::suppression_db 0.178 0
} -returnCodes error -match glob -result {*must be positive*}

test ring-2.4 {negative reference} -body {
    ring::suppression_db -0.178 0.126
} -returnCodes error -match glob -result {*must be positive*}

test ring-2.5 {garbled input} -body {
    ring::suppression_db abc 0.126
} -returnCodes error -match glob -result {*not a finite number*}

test ring-2.6 {empty input} -body {
    ring::suppression_db {} 0.126
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# Worst phase
# ----------------------------------------------------------------------------

test ring-3.1 {worst of unequal values} -body {
    ring::worst {4.1 2.7 3.3}
} -result 2.7

test ring-3.2 {worst of the reversed list} -body {
    ring::worst {3.3 2.7 4.1}
} -result 2.7

test ring-3.3 {negative suppression is worst} -body {
    ring::worst {4.1 -0.5 3.3}
} -result -0.5

test ring-3.4 {empty list} -body {
    ring::worst {}
} -returnCodes error -match glob -result {*no suppression values*}

test ring-3.5 {garbled list} -body {
    ring::worst {1.0 abc}
} -returnCodes error -match glob -result {*not a finite number*abc*}

# ----------------------------------------------------------------------------
# Toggles
# ----------------------------------------------------------------------------

# Square wave of 10 ns period and 0.1 ns edges, low first, five periods.
# It rises through 0.9 V near 5, 15, 25, 35, 45 ns and falls near 10, 20,
# 30, 40, 50 ns.
set square_times  {}
set square_values {}
for {set period 0} {$period < 5} {incr period} {
    set start [expr {$period * 10e-9}]
    lappend square_times  $start [expr {$start + 4.9e-9}] \
        [expr {$start + 5e-9}] [expr {$start + 9.9e-9}]
    lappend square_values 0 0 1.8 1.8
}
lappend square_times  50e-9
lappend square_values 0

test ring-4.1 {toggles over the whole wave} -body {
    ring::toggles $square_times $square_values 0 50e-9 0.9
} -result 10

test ring-4.2 {toggles in a window} -body {
    ring::toggles $square_times $square_values 12e-9 38e-9 0.9
} -result 5

test ring-4.3 {no toggle inside one level} -body {
    ring::toggles $square_times $square_values 0 4e-9 0.9
} -result 0

test ring-4.4 {touching the level is no toggle} -body {
    ring::toggles $square_times $square_values 0 50e-9 1.8
} -result 0

test ring-4.5 {reversed window} -body {
    ring::toggles $square_times $square_values 38e-9 12e-9 0.9
} -returnCodes error -match glob -result {*not after its start*}

test ring-4.6 {garbled level} -body {
    ring::toggles $square_times $square_values 0 50e-9 high
} -returnCodes error -match glob -result {*not a finite number*high*}

test ring-4.7 {unequal lengths} -body {
    ring::toggles {0 1 2} {0 1} 0 2 0.5
} -returnCodes error -match glob -result {*3 times against 2 values*}

test ring-4.8 {empty record} -body {
    ring::toggles {} {} 0 1 0.5
} -returnCodes error -match glob -result {*at least 2 points*}

# ----------------------------------------------------------------------------
# First crossing
# ----------------------------------------------------------------------------

test ring-5.1 {first rising crossing, interpolated} -body {
    ring::first_crossing {0 1 2 3 4 5} {0 0 2 0 2 0} 0 5 1.5
} -result 1.75

test ring-5.2 {a falling crossing is skipped} -body {
    ring::first_crossing {0 1 2 3 4 5} {2 0 0 0 2 0} 0 5 1.0
} -result 3.5

test ring-5.3 {crossing before the window is left out} -body {
    ring::first_crossing {0 1 2 3 4 5} {0 2 0 0 2 0} 2 5 1.0
} -result 3.5

test ring-5.4 {no crossing} -body {
    ring::first_crossing {0 1 2 3} {0 0.5 0.2 0.1} 0 3 1.0
} -result {}

test ring-5.5 {garbled level} -body {
    ring::first_crossing {0 1 2 3} {0 1 0 1} 0 3 high
} -returnCodes error -match glob -result {*not a finite number*}

test ring-5.6 {empty record} -body {
    ring::first_crossing {} {} 0 3 1.0
} -returnCodes error -match glob -result {*need at least 2 points*}

test ring-5.7 {first falling crossing, interpolated} -body {
    ring::first_crossing {0 1 2 3 4 5} {2 2 0 2 0 2} 0 5 1.5 fall
} -result 1.25

test ring-5.8 {a rising crossing is skipped when falling is asked} -body {
    ring::first_crossing {0 1 2 3 4 5} {0 2 2 2 0 2} 0 5 1.0 fall
} -result 3.5

test ring-5.9 {unknown direction} -body {
    ring::first_crossing {0 1 2 3} {0 1 0 1} 0 3 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

cleanupTests
