# ----------------------------------------------------------------------------
# ramp.tcl  The code law by one slow FORCE ramp a code
# ----------------------------------------------------------------------------
# A quick read of V_SW at codes 0, 16 and 31 while the detector is drawn
# and sized: FORCE is held at VDD for the filter's settling, then falls at
# 1 mV/ns, and V_SW is the FORCE depth at SW's first rise. The filter drop
# VDD - VFILT is read just before the ramp. The ramp runs eight times as
# fast as the trim's stepped sweep, so it reads later by the detection
# delay times the rate, a few mV; the sweep is the procedure of record. No
# row judges these figures.
#
# "tclsh benches/ramp.tcl alone" loads SW with the array's input stage only
# (signoff/andecap_detector.toml).

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

macro::arguments $argv ramp.tcl

set ramp_depth 0.15     ;# V, over which SW must rise
set ramp_rate  1e6      ;# V/s, 1 mV/ns

macro::main {
    foreach code {0 16 31} {
        set vdd   $macro::vdd
        lassign [sweep::settle $code 27] start_mv hold
        set hold  [expr {max($hold, 150e-9)}]
        set t_end [expr {$hold + $ramp_depth / $ramp_rate}]
        set pwl   [list 0 $vdd $hold $vdd $t_end [expr {$vdd - $ramp_depth}]]

        set half [expr {$vdd / 2.0}]
        set control "meas tran vdd_hold find v(vdd) at=$hold\n"
        append control "meas tran vfilt_hold find v(xmac.xdet.vfilt) at=$hold\n"
        append control "meas tran sw_max max v(sw) from=$hold to=$t_end\n"
        # The crossing is measured only where SW rises, so that a code
        # without a threshold leaves no failed measure in the log
        append control "if sw_max > $half\n"
        append control "  meas tran t_rise when v(sw)=$half rise=1 from=$hold\n"
        append control "end\n"

        set circuit [macro::supply ""]\n[macro::pins $code 1 [join $pwl] $start_mv]
        set deck [macro::deck "andecap FORCE ramp, code $code" 27 $circuit \
            [expr {$t_end + 5e-9}] $sweep::max_step {v(sw) v(vdd) v(xmac.xdet.vfilt)} $control]
        set results [ngspice::run [file join $macro::dir ramp$code] ramp $deck]

        set drop [expr {1000.0 * ([dict get $results vdd_hold] - [dict get $results vfilt_hold])}]
        macro::figure drop_code${code}_mv $drop %.1f
        if {[dict exists $results t_rise]} {
            set vsw [expr {1000.0 * ([dict get $results t_rise] - $hold) * $ramp_rate}]
            macro::figure vsw_code${code}_mv $vsw %.1f
        } else {
            puts "code $code: SW did not rise over [expr {1000 * $ramp_depth}] mV of ramp"
        }
    }
}
