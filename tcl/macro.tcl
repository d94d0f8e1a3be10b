# ----------------------------------------------------------------------------
# macro.tcl  Andecap decks on the supply bench network
# ----------------------------------------------------------------------------

namespace eval macro {
    namespace import ::check::number
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Bench network
    variable package_r   0.82
    variable package_l   10n
    variable other_c     400p
    variable step_ma     30
    variable step_edge   1n
    variable clock_t     2e-9
    variable clock_edge  100p
    variable clock_r     200
    variable force_r     10
    variable pin_r       1k
    variable ibias       10u

    # The top: the macro, or the detector with the array's input stage
    variable wrapper     cells/andecap.spice

    # The folder that holds the detector's wiring when it is not drawn
    variable wiring      cells

    # "schematic" simulates the detector's schematic even where the netlist
    # holds the drawn detector
    variable view        ""

    # The detector's blocks, and the schematic's estimated wire loads
    variable blocks      {andecap_filter andecap_doubler andecap_delay_line andecap_comparator}
    variable wires       cells/andecap_detector.wires

    # Series link current, read on the limiter fingers of the array
    variable link_fingers {a b c d e f g h i j k l}
    variable link_model   sky130_fd_pr__nfet_01v8_lvt
}

# ----------------------------------------------------------------------------
# Sign-off environment
# ----------------------------------------------------------------------------

proc macro::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "macro: $name is not set (run under signoff)"
    }
    return $::env($name)
}

proc macro::setup {} {
    variable header  [env SIGNOFF_HEADER]
    variable netlist [env SIGNOFF_NETLIST]
    variable dir     [env SIGNOFF_DIR]
    variable vdd     [env SIGNOFF_VDD]
    variable temp    [env SIGNOFF_TEMP]
    variable corner  [env SIGNOFF_CORNER]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "macro: cannot read $file"
        }
    }
    # Read once a run: whether the netlist holds the drawn detector (flat,
    # with no block of its schematic) or the schematic's. The schematic is
    # simulated with its estimated wire loads, from a copy of the netlist
    # without the detector and its blocks, which come from cells/ with the
    # loads added to the detector's wiring.
    variable view
    variable blocks
    variable drawn
    variable wired
    variable source $netlist
    set text [read_file $netlist]
    set detector [regexp -nocase -line {^\.subckt\s+andecap_detector\s} $text]
    set schematic [regexp -nocase -line {^\.subckt\s+andecap_comparator\s} $text]
    set drawn [expr {$detector && !$schematic && $view ne "schematic"}]
    set wired [expr {$detector && !$drawn}]
    if {$view eq "schematic" && !$detector} {
        error "macro: the netlist holds no detector, so there is no drawn one to replace"
    }
    if {$wired} {
        set source [file join $dir netlist.spice]
        write_file $source [drop_subckts $text [list andecap_detector {*}$blocks]]
        write_file [file join $dir andecap_detector.wired.spice] [wired_detector]
    }
    ngspice::number "SIGNOFF_VDD" $vdd
    ngspice::number "SIGNOFF_TEMP" $temp
}

# A bench run as "tclsh BENCH alone" trims or reads the detector with the
# array's input stage in place of the array (signoff/andecap_detector.toml).
# "revision" takes the detector's wiring from revision/cells, where its next
# revision stands on the schematic (revision/revision.toml).
# "schematic" simulates the detector's schematic with its estimated wire
# loads where the netlist holds the drawn detector.
proc macro::arguments {argv bench} {
    variable wrapper
    variable wiring
    variable view
    foreach word $argv {
        switch -- $word {
            alone     {set wrapper benches/detector_alone.spice}
            revision  {set wiring revision/cells}
            schematic {set view schematic}
            default {
                puts stderr "usage: tclsh benches/$bench ?alone? ?revision|schematic?"
                exit 1
            }
        }
    }
    if {$view eq "schematic" && $wiring ne "cells"} {
        puts stderr "usage: tclsh benches/$bench: revision and schematic exclude each other"
        exit 1
    }
}

proc macro::read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc macro::write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# A netlist's text without the named subcircuits
proc macro::drop_subckts {text names} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name]
            && [string tolower $name] in $names} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    return [join $kept \n]
}

# The detector's schematic with one capacitor to VSS for each net of the
# wire-load table, placed inside the detector, where a block's net is
# reached as xcomp.set_a_n
proc macro::wired_detector {} {
    variable root
    variable wires
    set table [read_file [file join $root $wires]]
    set loads {}
    set index 0
    foreach line [split $table \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "macro: unread line in $wires: $line"
        }
        lassign $line net ff
        lappend loads [format "CWIRE%d %s VSS %.4gf" [incr index] $net $ff]
    }
    if {$index == 0} {
        error "macro: no wire load in $wires"
    }
    set text [read_file [file join $root cells andecap_detector.spice]]
    set count [regsub -nocase -line {^\.ends\s+andecap_detector\s*$} $text \
        "* Estimated wire loads ($wires)\n[join $loads \n]\n&" text]
    if {$count != 1} {
        error "macro: no end of andecap_detector in cells/andecap_detector.spice"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

proc macro::include_lines {temp} {
    variable root
    variable header
    variable netlist
    variable wrapper
    variable wiring
    variable source
    variable wired
    variable blocks
    variable dir
    set lines [list ".include $header" ".include $source"]
    # The detector's schematic with its wire loads, or its wiring alone
    # where the netlist holds its blocks and no detector
    if {$wired} {
        foreach block $blocks {
            lappend lines ".include [file join $root cells $block.spice]"
        }
        lappend lines ".include [file join $dir andecap_detector.wired.spice]"
    } elseif {![drawn]} {
        lappend lines ".include [file join $root $wiring andecap_detector.spice]"
    }
    lappend lines ".include [file join $root $wrapper]"

    # The trim procedure fixes its own temperature.
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    return [join $lines \n]
}

# Whether the netlist holds the drawn detector (macro::setup reads it once),
# whose inner nets are flat: xcomp/set_a_n is xcomp_set_a_n there.
proc macro::drawn {} {
    variable drawn
    return $drawn
}

# A net inside the detector, by its path in the schematic
proc macro::detector_node {path} {
    if {[drawn]} {
        return "xmac.xdet.[string map {. _} $path]"
    }
    return "xmac.xdet.$path"
}

# Package, other on-chip capacitance and load step. With t_step empty
# the load stays off, and a list of times adds one step at each. A ripple of {amplitude frequency delay} rides on the
# regulator, or the regulator follows the PWL points of regulator.
proc macro::supply {t_step {ripple ""} {regulator ""}} {
    variable package_r
    variable package_l
    variable other_c
    variable step_ma
    variable step_edge
    set lines {}
    if {$regulator ne ""} {
        lappend lines "VREG  REG  0 PWL([join $regulator])"
    } elseif {$ripple eq ""} {
        lappend lines "VREG  REG  0 {vdd}"
    } else {
        lassign $ripple amplitude frequency delay
        lappend lines "VREG  REG  0 SIN({vdd} $amplitude $frequency $delay)"
    }
    lappend lines "RPKG  REG  PK $package_r"
    lappend lines "LPKG  PK   VDD $package_l"
    lappend lines "CSOC  VDD  0 $other_c"
    set index 0
    foreach time $t_step {
        set t_top [expr {$time + [value $step_edge]}]
        set name [expr {$index ? "ILOAD$index" : "ILOAD"}]
        lappend lines [format "%-5s VDD  0 PWL(0 0 %s 0 %s %sm)" $name $time $t_top $step_ma]
        incr index
    }
    return [join $lines \n]
}

# Clock, bias, code, test and force pins through source impedances
proc macro::pins {code test force_pwl level_mv} {
    variable clock_t
    variable clock_edge
    variable clock_r
    variable force_r
    variable pin_r
    variable ibias
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "macro: bad code \"$code\""
    }
    if {$test ni {0 1}} {
        error "macro: bad test level \"$test\""
    }
    set high [expr {[value $clock_t] / 2 - [value $clock_edge]}]

    set lines {}
    lappend lines "VCLK  CLKS 0 PULSE(0 {vdd} 0 $clock_edge $clock_edge $high $clock_t)"
    lappend lines "RCLK  CLKS CLK $clock_r"
    lappend lines "IBIAS REG  IBIAS $ibias"
    lappend lines "CBIAS IBIAS 0 0.5p"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1}]
        lappend lines "VCODE$bit C${bit}S 0 {$level*vdd}"
        lappend lines "RCODE$bit C${bit}S CODE$bit $pin_r"
    }
    lappend lines "VTEST TESTS 0 {$test*vdd}"
    lappend lines "RTEST TESTS TEST $pin_r"
    if {$force_pwl eq ""} {
        lappend lines "VFORCE FORCES 0 {vdd}"
    } else {
        lappend lines "VFORCE FORCES 0 PWL($force_pwl)"
    }
    lappend lines "RFORCE FORCES FORCE $force_r"
    lappend lines "CSW   SW 0 20f"
    lappend lines "XMAC  VDD 0 CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW andecap"

    # The operating point is found with the clock still, where the filter
    # carries only its static current and the threshold sits near zero, so
    # the first decisions would set SW and start a dump and a 100 ns refill.
    # VFILT starts at level_mv below VDD, its running level with the clock
    # (as after a long run) or the level that the last code left.
    number "macro start level" $level_mv
    lappend lines ".ic v(xmac.xdet.vfilt)=\{vdd-[expr {$level_mv / 1000.0}]\}"

    return [join $lines \n]
}

# Two 100 pF MIM halves wired straight across the rail
proc macro::passive {} {
    set lines {}
    foreach half {1 2} {
        foreach part {1 2 3 4} {
            lappend lines "XCP$half$part VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8"
        }
    }
    return [join $lines \n]
}

# Current through the array's series link, as an expression of the saved
# device currents of the array instance at path
proc macro::link_saves {{path xmac.xarr}} {
    variable link_fingers
    variable link_model
    set saves {}
    foreach finger $link_fingers {
        lappend saves "@m.$path.xl$finger.m$link_model\[id\]"
    }
    return $saves
}

proc macro::link_current {{path xmac.xarr}} {
    return [join [link_saves $path] " + "]
}

proc macro::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "macro: bad value \"$text\""
}

# ----------------------------------------------------------------------------
# Whole deck
# ----------------------------------------------------------------------------

# circuit is the body between the includes and .control; control holds the
# commands after the transient, and setup those before it.
proc macro::deck {title temp circuit t_stop t_max saves control {setup ""}} {
    set deck "* $title\n"
    append deck [include_lines $temp] \n\n
    append deck $circuit \n\n
    append deck ".control\n"
    append deck "set num_threads=1\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "save [join $saves]\n"
    if {$setup ne ""} {
        append deck $setup \n
    }
    append deck "tran 2p $t_stop 0 $t_max\n"
    append deck $control \n
    append deck ".endc\n.end\n"
    return $deck
}

# ----------------------------------------------------------------------------
# Bench entry
# ----------------------------------------------------------------------------

# Runs a bench body at global level. Any error ends the bench with a
# non-zero exit, so that a failed simulation never prints a figure.
proc macro::main {body} {
    if {[catch {
        setup
        uplevel #0 $body
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}

proc macro::figure {name value {format %.3f}} {
    ngspice::number $name $value
    puts "$name = [format $format $value]"
}
