# ----------------------------------------------------------------------------
# model.test  Model parameter readers, model rings and the comparison
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ring.tcl]
source [file join $here .. tcl model.tcl]
source [file join $here .. tcl blocks.tcl]
set cases [file join $here cases]
file mkdir $cases

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Clock edges
# ----------------------------------------------------------------------------

# A 1 GHz square wave from 0 to 1.8 V with 20 ps edges, rising at 0.25 ns
# and falling at 0.75 ns of each nanosecond: four crossings of 0.9 V in a
# 2 ns period, at 0.26, 0.76, 1.26 and 1.76 ns.
set clock_times  {}
set clock_values {}
for {set index 0} {$index <= 10000} {incr index} {
    set time [expr {$index * 1e-12}]
    set phase [expr {fmod($time, 1e-9)}]
    if {$phase < 0.25e-9} {
        set value 0.0
    } elseif {$phase < 0.27e-9} {
        set value [expr {1.8 * ($phase - 0.25e-9) / 20e-12}]
    } elseif {$phase < 0.75e-9} {
        set value 1.8
    } elseif {$phase < 0.77e-9} {
        set value [expr {1.8 * (0.77e-9 - $phase) / 20e-12}]
    } else {
        set value 0.0
    }
    lappend clock_times  $time
    lappend clock_values $value
}

test model-1.1 {four edges of a doubled clock in one period} -body {
    set edges [model::grid $clock_times $clock_values 0.9 2e-9 4e-9]
    lmap edge $edges {format %.3f [expr {$edge * 1e9}]}
} -result {0.260 0.760 1.260 1.760}

test model-1.2 {a pulse that never reaches half the rail gives no edge} -body {
    set clipped [lmap value $clock_values {expr {$value > 1.2 ? 1.2 : $value}}]
    set clipped [lmap value $clipped {expr {$value < 1.0 ? 1.0 : $value}}]
    model::grid $clock_times $clipped 0.9 2e-9 4e-9
} -returnCodes error -match glob -result {*never crosses*}

test model-1.3 {empty waveform fails} -body {
    model::grid {} {} 0.9 2e-9 0
} -returnCodes error -match glob -result {*matching times and values*}

test model-1.4 {garbled sample fails} -body {
    model::grid {0 1e-9 2e-9} {0 x 1.8} 0.9 2e-9 0
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# Delay table
# ----------------------------------------------------------------------------

# Steps 9/64 of a 2 ns period apart, from 30 ns, the first on a period's
# start
set steps  [lmap index {0 1 2 3 4 5 6 7} {expr {30e-9 + $index * 2e-9 * 9 / 64}}]
set delays {1.3e-9 1.4e-9 1.1e-9 0.9e-9 1.5e-9 1.2e-9 0.9e-9 1.3e-9}

test model-2.1 {delay table sorted by phase in the period} -body {
    set table [model::delay_table $steps $delays 2e-9]
    lmap entry $table {format "%.3f %.1f" [expr {1e9 * [lindex $entry 0]}] [expr {1e9 * [lindex $entry 1]}]}
} -result {{0.000 1.3} {0.281 1.4} {0.562 1.1} {0.844 0.9} {1.125 1.5} {1.406 1.2} {1.687 0.9} {1.969 1.3}}

test model-2.2 {steps a whole period apart fall at one phase and fail} -body {
    model::delay_table {30e-9 32e-9} {1e-9 1e-9} 2e-9
} -returnCodes error -match glob -result {*same phase*}

test model-2.3 {empty step list fails} -body {
    model::delay_table {} {} 2e-9
} -returnCodes error -match glob -result {*matching steps and delays*}

test model-2.4 {garbled delay fails} -body {
    model::delay_table {30e-9 31e-9} {0.5e-9 none} 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

test model-2.5 {a negative delay fails} -body {
    model::delay_table {30e-9} {-0.1e-9} 2e-9
} -returnCodes error -match glob -result {*must be positive*}

# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

test model-3.1 {a named result is read} -body {
    model::result {i_link 0.0281 actuation_set 4.1e-10} i_link
} -result 0.0281

test model-3.2 {a missing result fails} -body {
    model::result {i_link 0.0281} i_refill_1 "array run"
} -returnCodes error -result {model: array run printed no i_refill_1}

test model-3.3 {a garbled result fails} -body {
    model::result {i_link nan} i_link
} -returnCodes error -match glob -result {*not a finite number*}

# One pole of 20 ns read at 5, 15 and 25 ns after a 10 mV step
set pole [lmap time {5e-9 15e-9 25e-9} {expr {1.7 + 0.01 * (1 - exp(-$time / 20e-9))}}]

test model-3.4 {filter time constant from three reads} -body {
    format %.3f [expr {1e9 * [blocks::tau_of {*}$pole 10e-9]}]
} -result 20.000

test model-3.5 {reads that do not settle fail} -body {
    blocks::tau_of 1.70 1.71 1.73 10e-9
} -returnCodes error -match glob -result {*one pole*}

test model-3.6 {release is the first step back with no SW rise} -body {
    blocks::release {48 47 46 45 44} {1.8 1.8 1.7 0.1 0.0} 0.9
} -result 45

test model-3.7 {SW low at the first step back fails} -body {
    blocks::release {48 47} {0.1 0.0} 0.9
} -returnCodes error -match glob -result {*first step back*}

test model-3.8 {SW never released fails} -body {
    blocks::release {48 47} {1.8 1.8} 0.9
} -returnCodes error -match glob -result {*still rose*}

test model-3.9 {empty release read fails} -body {
    blocks::release {} {} 0.9
} -returnCodes error -match glob -result {*matching offsets*}

# V_SW = I R(code) + offset: 30 mV across 300 ohm is 100 uA, so 400 ohm
# gives 40 mV, plus 5 mV of offset. The hysteresis segment takes 400 to
# 350 ohm, 5 mV, plus 4 mV at the comparator.
test model-3.10 {threshold law at a code} -body {
    set law {r {20 300.0 21 400.0} r_hyst {20 280.0 21 350.0} r_trim 300.0
             drop 0.030 offset 0.005 h_comparator 0.004}
    lmap value [model::threshold_at $law 21] {format %.4f $value}
} -result {0.0450 0.0090}

test model-3.11 {threshold law without a code's resistance fails} -body {
    model::threshold_at {r {} r_hyst {} r_trim 300.0 drop 0.03 offset 0.0 h_comparator 0.0} 5
} -returnCodes error -match glob -result {*no resistance at code 5*}

# ----------------------------------------------------------------------------
# Parameters and model rings
# ----------------------------------------------------------------------------

set network {v_reg 1.8 r_package 0.0 l_package 10e-9 c_other 400e-12
             i_step 0.03 t_edge 1e-9 c_half 100e-12}
set active [dict merge $network {v_sw 0.040 v_hyst 0.010 tau_filter 15e-9
    period 2e-9 delays 2 delay_phase_0 0.3e-9 delay_set_0 0.6e-9
    release_phase_0 0.3e-9 delay_release_0 0.6e-9 delay_phase_1 1.3e-9
    delay_set_1 0.6e-9 release_phase_1 1.3e-9 delay_release_1 0.6e-9 i_link 0.028 v_knee 0.3 actuation_set 0.4e-9
    actuation_clear 0.3e-9 i_refill_1 1.7e-3 i_refill_2 1.7e-3}]

test model-4.1 {a missing parameter fails} -body {
    model::check_parameters [dict remove $active i_link] 0
} -returnCodes error -result {model: parameter i_link missing}

test model-4.2 {a missing delay entry fails} -body {
    model::check_parameters [dict remove $active delay_set_1] 0
} -returnCodes error -result {model: parameter delay_set_1 missing}

test model-4.3 {a garbled parameter fails} -body {
    model::check_parameters [dict replace $active tau_filter 15ns] 0
} -returnCodes error -match glob -result {*not a finite number*}

test model-4.4 {a passive ring needs only the network} -body {
    model::check_parameters $network 1
} -result {}

# With no package resistance a current step I with edge T rings at
# 2 I Z0 sin(x)/x peak to peak, Z0 = sqrt(L/C) and x = w0 T/2. For 10 nH
# and 600 pF, Z0 = 4.0825 ohm, w0 = 408.25 Mrad/s, x = 0.20412, so 30 mA
# gives 244.95 mV * 0.99307 = 243.25 mV.
test model-4.5 {lossless passive ring of the model} -body {
    set binary [model::compile [file join $cases run_model]]
    set record [model::ring $binary [file join $cases run_model] lossless $network 5e-9 40e-9 1]
    within [ring::peak_to_peak [dict get $record time] [dict get $record vdd] 5e-9 45e-9] 0.24325 0.005
} -result 1

# A detector that answers only after the window leaves the halves on the
# rail throughout, so the active ring is the passive one.
test model-4.6 {a late detector leaves the passive ring} -body {
    set binary [model::compile [file join $cases run_model]]
    set late [dict replace $active r_package 0.82 delay_set_0 1e-6 delay_set_1 1e-6]
    set passive [model::ring $binary [file join $cases run_model] passive $late 5e-9 40e-9 1]
    set record  [model::ring $binary [file join $cases run_model] late $late 5e-9 40e-9 0]
    set a [ring::peak_to_peak [dict get $passive time] [dict get $passive vdd] 5e-9 45e-9]
    set b [ring::peak_to_peak [dict get $record time] [dict get $record vdd] 5e-9 45e-9]
    format %.3f [ring::suppression_db $a $b]
} -result 0.000

test model-4.7 {an early detector damps the ring} -body {
    set binary [model::compile [file join $cases run_model]]
    set damped [dict replace $active r_package 0.82]
    set passive [model::ring $binary [file join $cases run_model] passive $damped 5e-9 80e-9 1]
    set record  [model::ring $binary [file join $cases run_model] damped $damped 5e-9 80e-9 0]
    set a [ring::peak_to_peak [dict get $passive time] [dict get $passive vdd] 5e-9 85e-9]
    set b [ring::peak_to_peak [dict get $record time] [dict get $record vdd] 5e-9 85e-9]
    expr {[ring::suppression_db $a $b] > 2.0}
} -result 1

test model-4.8 {an empty ring record fails} -body {
    set path [file join $cases model_empty.txt]
    close [open $path w]
    model::read_ring $path
} -returnCodes error -match glob -result {*no header or no data*}

test model-4.9 {a garbled ring record fails} -body {
    set path [file join $cases model_garbled.txt]
    set file [open $path w]
    puts $file "time vdd dump link\n0 1.8 0 0\n1e-12 1.8x 0 0\n2e-12 1.8 0 0"
    close $file
    model::read_ring $path
} -returnCodes error -match glob -result {*not a finite number*}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test model-5.1 {error of a model above the transistors} -body {
    format %.2f [model::error_db 4.2 3.7]
} -result 0.50

test model-5.2 {error of a model below the transistors} -body {
    format %.2f [model::error_db 1.25 3.05]
} -result 1.80

test model-5.3 {an empty suppression fails} -body {
    model::error_db "" 3.0
} -returnCodes error -match glob -result {*not a finite number*}

test model-5.4 {a garbled suppression fails} -body {
    model::error_db 3.1 3.0dB
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
