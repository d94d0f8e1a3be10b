# ----------------------------------------------------------------------------
# blocks.tcl  Block runs that give the model its parameters
# ----------------------------------------------------------------------------

namespace eval blocks {
    namespace import ::check::number

    # Filter runs: the drop across the bank for its resistance, and the
    # rail step for its time constant, read at three equally spaced times
    variable tau_step_mv 10.0
    variable tau_reads   {5e-9 15e-9 25e-9}

    # Hysteresis read in test mode on the detector alone: FORCE stepped down
    # in 0.5 mV steps over the set threshold, then back up in 1 mV steps
    variable set_below_mv   10.0
    variable set_above_mv   8.0
    variable release_span_mv 30.0

    # Droop ramps on a stiff rail, one detector for each phase, shaped as
    # the passive ring's first trough: 130 mV down in 3 ns, 1 ns there and
    # back in 4 ns, read for 6 ns more for the release. The ramps start 9/64 of a period apart, so that they
    # fall 1/16 of the half-period apart within the gaps between decisions.
    variable step_phases  8
    variable step_spacing [expr {9.0 / 64}]
    variable step_from    30e-9
    variable ramp_mv      130.0
    variable ramp_fall    3e-9
    variable ramp_hold    1e-9
    variable ramp_rise    4e-9
    variable ramp_tail    6e-9
    variable rail_r      0.5
    variable rail_c      20p
}

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

proc blocks::filter_lines {} {
    return [join [list ".include $macro::header" ".include $macro::netlist"] \n]
}

# Bank resistance at every code, with the hysteresis segment off and on,
# across drop_mv with the bias off. Returns {r {code R} r_hyst {code R}}.
proc blocks::filter_law {drop_mv} {
    number "filter drop" $drop_mv
    set drop [expr {$drop_mv / 1000.0}]
    set lines [list "* filter bank resistance" [filter_lines]]
    lappend lines "VDD   VDD   0 {vdd}"
    lappend lines "VFS   VFILT 0 {vdd - $drop}"
    foreach bit {4 3 2 1 0} {
        lappend lines "VC$bit  CODE$bit 0 0"
    }
    lappend lines "VSWB  SWB   0 {vdd}"
    lappend lines "VIBA  IBA   0 {vdd}"
    lappend lines "XFILT VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB 0 VBN VBP IBA 0 andecap_filter"
    lappend lines ".control" "set num_threads=1"
    foreach swb {1 0} name {r r_hyst} {
        lappend lines "alter VSWB dc = [expr {$swb * $macro::vdd}]"
        for {set code 0} {$code < 32} {incr code} {
            foreach bit {4 3 2 1 0} {
                lappend lines "alter VC$bit dc = [expr {(($code >> $bit) & 1) * $macro::vdd}]"
            }
            lappend lines "op" "let value = $drop / vfs#branch" "echo \"${name}_$code = \$&value\""
        }
    }
    lappend lines ".endc" ".end"
    set results [ngspice::run [file join $macro::dir filter_law] law [join $lines \n]\n]
    set law [dict create]
    foreach name {r r_hyst} {
        for {set code 0} {$code < 32} {incr code} {
            set value [model::result $results ${name}_$code "filter law"]
            if {$value <= 0} {
                error "blocks: bank resistance ${name}_$code is $value ohm"
            }
            dict set law $name $code $value
        }
    }
    return $law
}

# Filter time constant at one code: VDD steps up by tau_step_mv and VFILT
# is read at three equally spaced times, so that
# tau = dt / ln((v2 - v1) / (v3 - v2)) needs no final value.
proc blocks::filter_tau {code} {
    variable tau_step_mv
    variable tau_reads
    set t_step 2e-9
    set top [expr {$tau_step_mv / 1000.0}]
    set lines [list "* filter time constant, code $code" [filter_lines]]
    lappend lines "VDD   VDD   0 PWL(0 {vdd} $t_step {vdd} [expr {$t_step + 100e-12}] {vdd + $top})"
    foreach bit {4 3 2 1 0} {
        lappend lines "VC$bit  CODE$bit 0 [expr {(($code >> $bit) & 1) * $macro::vdd}]"
    }
    lappend lines "VSWB  SWB   0 {vdd}"
    lappend lines "IBIAS VDD   IBIAS $macro::ibias"
    lappend lines "VIBA  IBA   0 {vdd}"
    lappend lines "XFILT VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP IBA 0 andecap_filter"
    lappend lines ".control" "set num_threads=1" "save v(vfilt)"
    set t_stop [expr {$t_step + [lindex $tau_reads end] + 1e-9}]
    lappend lines "tran 10p $t_stop 0 50p"
    set index 0
    foreach read $tau_reads {
        incr index
        lappend lines "meas tran v$index find v(vfilt) at=[expr {$t_step + $read}]"
    }
    lappend lines ".endc" ".end"
    set results [ngspice::run [file join $macro::dir filter_tau] tau [join $lines \n]\n]
    set v1 [model::result $results v1 "filter time constant"]
    set v2 [model::result $results v2 "filter time constant"]
    set v3 [model::result $results v3 "filter time constant"]
    set spacing [expr {[lindex $tau_reads 1] - [lindex $tau_reads 0]}]
    if {abs([lindex $tau_reads 2] - [lindex $tau_reads 1] - $spacing) > 1e-15} {
        error "blocks: filter reads are not equally spaced"
    }
    return [tau_of $v1 $v2 $v3 $spacing]
}

proc blocks::tau_of {v1 v2 v3 spacing} {
    foreach value [list $v1 $v2 $v3 $spacing] {
        number "filter settling" $value
    }
    set first  [expr {$v2 - $v1}]
    set second [expr {$v3 - $v2}]
    if {$first <= 0 || $second <= 0 || $second >= $first} {
        error "blocks: VFILT does not settle as one pole ($v1, $v2, $v3 V)"
    }
    return [expr {$spacing / log($first / $second)}]
}

# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

# A deck of the detector with the array's input stage for a load, at the
# header's temperature
proc blocks::alone_deck {title circuit t_stop saves control} {
    set wrapper $macro::wrapper
    set macro::wrapper benches/detector_alone.spice
    try {
        return [macro::deck $title "" $circuit $t_stop $sweep::max_step $saves $control]
    } finally {
        set macro::wrapper $wrapper
    }
}

# Set threshold and release threshold at one code in test mode, on the
# detector alone at the header's temperature. FORCE steps down in 0.5 mV
# steps from set_below_mv short of expect_mv to set_above_mv past it, and
# back up in 1 mV steps. SW is read as the trim reads it, high if it was
# high at any time in the step: the set threshold is the first step down
# where it is, and the release the first step back where it is not. Near
# the threshold SW may pulse once a period, when the four decisions of a
# period disagree. hold_mv is the first step down through which SW stays
# high, or empty. Returns {vsw_mv release_mv hold_mv drop_mv}.
proc blocks::hysteresis {code expect_mv} {
    variable set_below_mv
    variable set_above_mv
    variable release_span_mv
    number "hysteresis expected V_SW" $expect_mv
    set vdd  $macro::vdd
    set half [expr {$vdd / 2.0}]

    set start   [expr {max(0.0, round(2 * ($expect_mv - $set_below_mv)) / 2.0)}]
    set top     [expr {$expect_mv + $set_above_mv}]
    set falling [trim::force_steps $vdd $start $top 0.5]
    set bottom  [expr {max(0.0, [lindex $falling end] - $release_span_mv)}]
    set rising  [lreverse [trim::force_steps $vdd $bottom [expr {[lindex $falling end] - 1.0}] 1.0]]
    set offsets [concat $falling $rising]

    lassign [sweep::settle $code ""] level_mv hold
    set pwl     [trim::force_pwl $vdd $hold $offsets $sweep::step_hold $sweep::step_edge $sweep::first_edge]
    set windows [trim::read_windows $hold [llength $offsets] $sweep::step_hold $sweep::step_edge \
        $sweep::guard $sweep::first_edge]
    set t_stop  [expr {[lindex $windows end 1] + $sweep::guard}]

    set vfilt [macro::detector_node vfilt]
    set at [expr {$hold - $sweep::guard}]
    set control "meas tran sw_hold find v(sw) at=$at\n"
    append control "meas tran vfilt_hold find v($vfilt) at=$at\n"
    append control "meas tran vdd_hold find v(vdd) at=$at\n"
    set data [file join $macro::dir hysteresis wave.txt]
    append control "wrdata $data v(sw)"

    set circuit [macro::supply ""]\n[macro::pins $code 1 [join $pwl] $level_mv]
    set deck [alone_deck "andecap detector alone, FORCE down and up, code $code" \
        $circuit $t_stop [list v(sw) v(vdd) v($vfilt)] $control]
    set results [ngspice::run [file join $macro::dir hysteresis] sweep $deck]
    if {[model::result $results sw_hold "hysteresis read"] > $half} {
        error "blocks: SW high with FORCE at VDD, code $code"
    }
    set wave [ngspice::read_wrdata $data 2]
    set highs [threshold::captures [dict get $wave time] [dict get $wave v(sw)] $windows]
    set lows  [threshold::captures [dict get $wave time] [dict get $wave v(sw)] $windows min]
    set count [llength $falling]
    set vsw_mv [threshold::vsw $falling [lrange $highs 0 $count-1] $half]
    set release_mv [release $rising [lrange $highs $count end] $half]
    set hold_mv ""
    foreach offset $falling low [lrange $lows 0 $count-1] {
        if {$low > $half} {
            set hold_mv $offset
            break
        }
    }
    set drop_mv [expr {1000.0 * ([model::result $results vdd_hold] - [model::result $results vfilt_hold])}]
    return [dict create vsw_mv $vsw_mv release_mv $release_mv hold_mv $hold_mv drop_mv $drop_mv]
}

# First offset of a rising FORCE sweep at which SW no longer rises, with
# offsets in the order they were applied
proc blocks::release {offsets highs level} {
    if {[llength $offsets] == 0 || [llength $offsets] != [llength $highs]} {
        error "blocks: release read needs matching offsets and SW samples, got\
            [llength $offsets] and [llength $highs]"
    }
    foreach offset $offsets high $highs {
        number "release offset" $offset
        number "release SW sample" $high
    }
    if {[lindex $highs 0] < $level} {
        error "blocks: SW released at the first step back, [lindex $offsets 0] mV"
    }
    foreach offset $offsets high $highs {
        if {$high < $level} {
            return $offset
        }
    }
    error "blocks: SW still rose at the last step back, [lindex $offsets end] mV"
}

# DUMP after droops shaped as the passive ring's first trough, on a stiff
# rail, one detector for each of step_phases phases of the clock period,
# and the doubled clock's edges at rest. The rail falls by ramp_mv in
# ramp_fall, stays there for ramp_hold and comes back in ramp_rise. The set
# delay runs from the droop below VFILT reaching V_SW to DUMP's rise, and
# the release delay from the droop falling back under V_SW less h to
# DUMP's fall, the droop being VFILT plus its drop at rest less VDD.
# Returns {edges {..} set_steps {..} set_delays {..} release_steps {..}
# release_delays {..}}, the steps being the threshold crossings.
proc blocks::steps {code drop_mv vsw_mv h_mv} {
    variable step_phases
    variable step_spacing
    variable step_from
    variable ramp_mv
    variable ramp_fall
    variable ramp_hold
    variable ramp_rise
    variable ramp_tail
    variable rail_r
    variable rail_c
    set vdd    $macro::vdd
    set half   [expr {$vdd / 2.0}]
    set period [macro::value $macro::clock_t]
    set edge   [macro::value $macro::clock_edge]
    set high   [expr {$period / 2 - $edge}]
    set depth  [expr {$ramp_mv / 1000.0}]
    set span   [expr {$ramp_fall + $ramp_hold + $ramp_rise + $ramp_tail}]
    set node   [string range [macro::detector_node vfilt] 5 end]
    set clkd   "xmac0.[string range [macro::detector_node clkd] 5 end]"

    set lines {}
    set saves {}
    set starts {}
    for {set index 0} {$index < $step_phases} {incr index} {
        set start [expr {$step_from + $index * $period * $step_spacing}]
        lappend starts $start
        set bottom [expr {$start + $ramp_fall}]
        set back   [expr {$bottom + $ramp_hold}]
        set pwl [list 0 {{vdd}} $start {{vdd}} $bottom "{vdd - $depth}" \
            $back "{vdd - $depth}" [expr {$back + $ramp_rise}] {{vdd}}]
        lappend lines "VR$index  R$index  0 PWL([join $pwl])"
        lappend lines "RR$index  R$index  V$index $rail_r"
        lappend lines "CR$index  V$index  0 $rail_c"
        lappend lines "VK$index  K$index  0 PULSE(0 {vdd} 0 $edge $edge $high $period)"
        lappend lines "RK$index  K$index  CLK$index $macro::clock_r"
        lappend lines "IB$index  V$index  IBIAS$index $macro::ibias"
        lappend lines "CB$index  IBIAS$index 0 0.5p"
        lappend lines "CS$index  SW$index 0 20f"
        lappend lines "XMAC$index V$index 0 CLK$index IBIAS$index CODE4 CODE3 CODE2 CODE1 CODE0 0 V$index SW$index andecap"
        lappend lines ".ic v(xmac$index.$node)=\{vdd-[expr {$drop_mv / 1000.0}]\}"
        lappend saves "v(xmac$index.dump)" "v(v$index)" "v(xmac$index.$node)"
    }
    foreach bit {4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1}]
        lappend lines "VC$bit  CS$bit 0 {$level*vdd}" "RC$bit  CS$bit CODE$bit $macro::pin_r"
    }
    set data [file join $macro::dir steps wave.txt]
    set control "wrdata $data v($clkd) [join $saves]"
    set t_stop [expr {[lindex $starts end] + $span}]

    set deck [alone_deck "andecap detector alone, droop ramps, code $code" \
        [join $lines \n] $t_stop [concat [list v($clkd)] $saves] $control]
    ngspice::run [file join $macro::dir steps] steps $deck
    set wave  [ngspice::read_wrdata $data [expr {3 * $step_phases + 2}]]
    set times [dict get $wave time]

    set edges [model::grid $times [dict get $wave v($clkd)] $half $period \
        [expr {$step_from - 2 * $period}]]
    set result [dict create edges $edges set_steps {} set_delays {} release_steps {} release_delays {}]
    set v_sw  [expr {$vsw_mv / 1000.0}]
    set v_rel [expr {($vsw_mv - $h_mv) / 1000.0}]
    for {set index 0} {$index < $step_phases} {incr index} {
        set dump  [dict get $wave v(xmac$index.dump)]
        set rail  [dict get $wave v(v$index)]
        set vfilt [dict get $wave v(xmac$index.$node)]
        set start [lindex $starts $index]
        set end   [expr {$start + $span}]
        if {[ring::first_crossing $times $dump [expr {$start - $period}] $start $half] ne ""} {
            error "blocks: DUMP rose before the droop ramp of phase $index"
        }

        # Droop below VFILT plus its drop at rest
        set rest [expr {[ring::interpolate $times $rail $start] - [ring::interpolate $times $vfilt $start]}]
        set droop [lmap v $rail f $vfilt {expr {$f + $rest - $v}}]
        set cross [ring::first_crossing $times $droop $start $end $v_sw]
        if {$cross eq ""} {
            error "blocks: the droop ramp of phase $index never reaches V_SW"
        }
        set rise [ring::first_crossing $times $dump $start $end $half]
        dict lappend result set_steps $cross
        if {$rise eq ""} {
            set bound [expr {$end - $cross}]
            puts [format "droop ramp at phase %d: no DUMP, set delay taken as %.1f ns" \
                $index [expr {1e9 * $bound}]]
            dict lappend result set_delays $bound
            dict lappend result release_steps $cross
            dict lappend result release_delays ""
            continue
        }
        dict lappend result set_delays [expr {max(10e-12, $rise - $cross)}]
        set back [ring::first_crossing $times $droop $rise $end $v_rel fall]
        set fall [ring::first_crossing $times $dump $rise $end $half fall]
        if {$back eq "" || $fall eq ""} {
            error "blocks: no release after the droop ramp of phase $index"
        }
        dict lappend result release_steps  $back
        dict lappend result release_delays [expr {max(10e-12, $fall - $back)}]
    }

    # Release delay of a phase that never set
    set measured [lsort -real [lsearch -all -inline -not -exact [dict get $result release_delays] ""]]
    if {[llength $measured] == 0} {
        error "blocks: no droop ramp gave a release delay"
    }
    set median [lindex $measured [expr {[llength $measured] / 2}]]
    dict set result release_delays [lmap delay [dict get $result release_delays] {
        expr {$delay eq "" ? $median : $delay}
    }]
    return $result
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

# A 2 ns decision on a quiet rail, and the return from a full flip with the
# halves at mid-rail. Returns the link current at the start of the dump,
# DUMP to the link at half current for both edges, each half's refill
# current and the half's capacitance from its refill slope.
proc blocks::array_run {} {
    set parts [file join $model::root benches array_parts.sp]
    set lines [list "* array dump and refill" [filter_lines] ".include $parts"]
    lappend lines "XNETA VDDA supply_network"
    lappend lines "VINA  INA 0 PWL(0 0 5n 0 5.1n {vdd} 7.1n {vdd} 7.2n 0)"
    lappend lines "XDRA  INA DUMPA SWA VDDA decision"
    lappend lines "XBSA  IBAA bias_sink"
    lappend lines "XA    SWA DUMPA IBAA VDDA 0 andecap_array"
    lappend lines "XNETC VDDC supply_network"
    lappend lines "VINC  INC 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)"
    lappend lines "XDRC  INC DUMPC SWC VDDC decision"
    lappend lines "XBSC  IBAC bias_sink"
    lappend lines "XC    SWC DUMPC IBAC VDDC 0 andecap_array"
    lappend lines ".ic v(xc.b1)={vdd/2} v(xc.t2)={vdd/2}"

    set fingers [macro::link_saves xa]
    set sink   "@m.xc.xks.msky130_fd_pr__nfet_01v8\[id\]"
    set source "@m.xc.xhs.msky130_fd_pr__pfet_01v8\[id\]"
    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(dumpa) v(vdda) v(dumpc) v(xc.t2) v(xc.b1) $sink $source [join $fingers]"
    lappend lines "tran 10p 50n 0 20p"
    lappend lines "let link = [macro::link_current xa]"
    lappend lines "let half = v(vdda)\[0\] / 2"
    lappend lines "meas tran t_set when v(dumpa)=\$&half rise=1"
    lappend lines "meas tran t_clear when v(dumpa)=\$&half fall=1"
    lappend lines "let t_start = t_set + 1n"
    lappend lines "meas tran i_start max link from=\$&t_set to=\$&t_start"
    lappend lines "let i_half = i_start / 2"
    lappend lines "meas tran t_on when link=\$&i_half rise=1 from=\$&t_set"
    lappend lines "meas tran i_release find link at=\$&t_clear"
    lappend lines "let i_release_half = i_release / 2"
    lappend lines "meas tran t_off when link=\$&i_release_half fall=1 from=\$&t_clear"
    lappend lines "let actuation_set = t_on - t_set"
    lappend lines "let actuation_clear = t_off - t_clear"
    lappend lines "echo \"i_link = \$&i_start\""
    lappend lines "echo \"actuation_set = \$&actuation_set\""
    lappend lines "echo \"actuation_clear = \$&actuation_clear\""

    # Refill: both currents and slopes over the middle of each half's climb
    lappend lines "let top = v(vdda)\[0\]"
    lappend lines "let t2_from = 0.55 * top" "let t2_to = 0.7 * top"
    lappend lines "let b1_from = 0.45 * top" "let b1_to = 0.3 * top"
    lappend lines "meas tran t2_a when v(xc.t2)=\$&t2_from rise=1 from=3n"
    lappend lines "meas tran t2_b when v(xc.t2)=\$&t2_to rise=1 from=3n"
    lappend lines "meas tran b1_a when v(xc.b1)=\$&b1_from fall=1 from=3n"
    lappend lines "meas tran b1_b when v(xc.b1)=\$&b1_to fall=1 from=3n"
    lappend lines "meas tran i_source avg $source from=\$&t2_a to=\$&t2_b"
    lappend lines "meas tran i_sink avg $sink from=\$&b1_a to=\$&b1_b"
    lappend lines "let i_refill_1 = abs(i_sink)"
    lappend lines "let i_refill_2 = abs(i_source)"
    lappend lines "let c_half_1 = i_refill_1 * (b1_b - b1_a) / (0.15 * top)"
    lappend lines "let c_half_2 = i_refill_2 * (t2_b - t2_a) / (0.15 * top)"
    foreach name {i_refill_1 i_refill_2 c_half_1 c_half_2} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    set results [ngspice::run [file join $macro::dir array] array [join $lines \n]\n]
    set figures [dict create]
    foreach name {i_link actuation_set actuation_clear i_refill_1 i_refill_2 c_half_1 c_half_2} {
        set value [model::result $results $name "array run"]
        if {$value <= 0} {
            error "blocks: array figure $name is $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# Every block run at the trimmed code, and the model's parameters from
# them. Returns {ring {..} law {..} fits {..}}: the ring's parameters, the
# threshold law over the codes and the block reads.
proc blocks::parameters {code vsw27_mv} {
    set hysteresis [hysteresis $code $vsw27_mv]
    set drop_mv    [dict get $hysteresis drop_mv]
    set vsw_mv     [dict get $hysteresis vsw_mv]
    set h_mv       [expr {$vsw_mv - [dict get $hysteresis release_mv]}]
    set resistance [filter_law $drop_mv]
    set tau        [filter_tau $code]
    set steps      [steps $code $drop_mv $vsw_mv $h_mv]
    set array      [array_run]

    # Threshold law: the drop scales with R(code), the rest is offset
    set r_trim [dict get $resistance r $code]
    set current [expr {$drop_mv / 1000.0 / $r_trim}]
    set filter_h [expr {$current * ($r_trim - [dict get $resistance r_hyst $code])}]
    set law [dict merge $resistance [dict create r_trim $r_trim drop [expr {$drop_mv / 1000.0}] \
        offset [expr {($vsw_mv - $drop_mv) / 1000.0}] \
        h_comparator [expr {$h_mv / 1000.0 - $filter_h}] \
        c_filter [expr {$tau / $r_trim}]]]

    # Threshold crossing to DUMP over the clock period, set and release
    set period  [macro::value $macro::clock_t]
    set setting [model::delay_table [dict get $steps set_steps] [dict get $steps set_delays] $period]
    set release [model::delay_table [dict get $steps release_steps] [dict get $steps release_delays] $period]

    set ring [dict create \
        v_reg           $macro::vdd \
        r_package       $macro::package_r \
        l_package       [macro::value $macro::package_l] \
        c_other         [macro::value $macro::other_c] \
        i_step          [expr {$macro::step_ma / 1000.0}] \
        t_edge          [macro::value $macro::step_edge] \
        c_half          [expr {([dict get $array c_half_1] + [dict get $array c_half_2]) / 2}] \
        v_sw            [expr {$vsw_mv / 1000.0}] \
        v_hyst          [expr {$h_mv / 1000.0}] \
        tau_filter      $tau \
        period          $period \
        delays          [llength $setting] \
        i_link          [dict get $array i_link] \
        v_knee          $model::v_knee \
        actuation_set   [dict get $array actuation_set] \
        actuation_clear [dict get $array actuation_clear] \
        i_refill_1      [dict get $array i_refill_1] \
        i_refill_2      [dict get $array i_refill_2]]
    set index 0
    foreach entry $setting back $release {
        dict set ring delay_phase_$index   [lindex $entry 0]
        dict set ring delay_set_$index     [lindex $entry 1]
        dict set ring release_phase_$index [lindex $back 0]
        dict set ring delay_release_$index [lindex $back 1]
        incr index
    }
    model::check_parameters $ring 0
    return [dict create ring $ring law $law fits [dict create \
        edges [dict get $steps edges] read $hysteresis]]
}

# The trim at 27 C, then every block run at the trimmed code. Returns
# {code blocks}.
proc blocks::trimmed {} {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"
    set blocks [parameters $code [dict get $trimmed vsw_mv]]
    show $blocks
    return [list $code $blocks]
}

# The parameters and block reads, one line each
proc blocks::show {blocks} {
    set ring [dict get $blocks ring]
    set fits [dict get $blocks fits]
    set law  [dict get $blocks law]
    set units {
        v_sw       {1e3 mV}  v_hyst          {1e3 mV}  tau_filter      {1e9 ns}
        i_link     {1e3 mA}  actuation_set   {1e9 ns}  actuation_clear {1e9 ns}
        i_refill_1 {1e3 mA}  i_refill_2      {1e3 mA}  c_half          {1e12 pF}
        period     {1e9 ns}  l_package       {1e9 nH}  c_other         {1e12 pF}
        i_step     {1e3 mA}  t_edge          {1e9 ns}
    }
    foreach name [dict keys $ring] {
        set value [dict get $ring $name]
        if {[string match delay_* $name] || [string match release_phase_* $name]} {
            continue
        }
        if {[dict exists $units $name]} {
            lassign [dict get $units $name] factor unit
            puts [format "parameter %-16s %.4g %s" $name [expr {$value * $factor}] $unit]
        } else {
            puts [format "parameter %-16s %.6g" $name $value]
        }
    }
    for {set index 0} {$index < [dict get $ring delays]} {incr index} {
        puts [format "V_SW crossed at %.3f ns of the period: DUMP set %.3f ns later;\
            release threshold crossed at %.3f ns: DUMP cleared %.3f ns later" \
            [expr {1e9 * [dict get $ring delay_phase_$index]}] \
            [expr {1e9 * [dict get $ring delay_set_$index]}] \
            [expr {1e9 * [dict get $ring release_phase_$index]}] \
            [expr {1e9 * [dict get $ring delay_release_$index]}]]
    }
    set read [dict get $fits read]
    puts [format "test mode read: set %.1f mV, release %.1f mV, held through a step from %s, drop %.2f mV" \
        [dict get $read vsw_mv] [dict get $read release_mv] \
        [expr {[dict get $read hold_mv] eq "" ? "no step" : "[dict get $read hold_mv] mV"}] \
        [dict get $read drop_mv]]
    puts [format "doubled clock edges at rest: %s ns" \
        [join [lmap edge [dict get $fits edges] {format %.3f [expr {$edge * 1e9}]}] ", "]]
    puts [format "law: drop %.2f mV at R %.1f ohm, offset %.2f mV, comparator hysteresis %.2f mV, filter %.1f pF" \
        [expr {[dict get $law drop] * 1e3}] [dict get $law r_trim] [expr {[dict get $law offset] * 1e3}] \
        [expr {[dict get $law h_comparator] * 1e3}] [expr {[dict get $law c_filter] * 1e12}]]
}
