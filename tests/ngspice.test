# ----------------------------------------------------------------------------
# ngspice.test  Batch runner and waveform reader
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ngspice.tcl]

set cases [file join $here cases]
file mkdir $cases

proc write_case {name text} {
    set path [file join $::cases $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Divider of 1 k and 3 k from 2 V toward 1.5 V. The RC of 3 k || 1 k with
# 1.333 pF is 1 ns, so the node crosses 63.2 % (0.948 V) at 1 ns and
# reaches 1.5 * (1 - exp(-5)) = 1.490 V at 5 ns.
set divider {* divider
V1 IN 0 PWL(0 0 1p 2)
R1 IN MID 1k
R2 MID 0 3k
C1 MID 0 1.3333p
.control
tran 1p 5n
meas tran vmid find v(mid) at=5n
meas tran tau when v(mid)=0.948 rise=1
wrdata RUN_DIR/mid.txt v(mid)
.endc
.end
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

test ngspice-1.1 {results of a divider} -body {
    set dir [file join $cases run_divider]
    set deck [string map [list RUN_DIR $dir] $divider]
    set results [ngspice::run $dir divider $deck]
    list [format %.3f [dict get $results vmid]] [format %.2f [expr {1e9 * [dict get $results tau]}]]
} -result {1.490 1.00}

test ngspice-1.2 {failed measure fails the run} -body {
    set dir [file join $cases run_failed]
    set deck [string map [list RUN_DIR $dir "v(mid)=0.948" "v(mid)=1.9"] $divider]
    ngspice::run $dir failed $deck
} -returnCodes error -match glob -result {*ngspice failed failed*}

test ngspice-1.3 {unknown node fails the run} -body {
    set dir [file join $cases run_node]
    set deck [string map [list RUN_DIR $dir "find v(mid)" "find v(nowhere)"] $divider]
    ngspice::run $dir node $deck
} -returnCodes error -match glob -result {*ngspice node failed*}

test ngspice-1.4 {empty deck fails} -body {
    ngspice::run [file join $cases run_empty] empty {}
} -returnCodes error -match glob -result {*empty deck*}

# The node passes 1.0 V at 1.10 ns (1.5 * (1 - exp(-t / 1 ns))), where the
# deck's own breakpoint ends the transient
set stopped [string map [list "tran 1p 5n" "stop when v(mid) > 1.0\ntran 1p 5n" \
    "meas tran vmid find v(mid) at=5n" "let tend = time\[length(time) - 1\]\necho \"tend = \$&tend\""] \
    $divider]

test ngspice-1.5 {a run ended by its own stop} -body {
    set dir [file join $cases run_stopped]
    set results [ngspice::run $dir stopped [string map [list RUN_DIR $dir] $stopped] 60 1]
    list [format %.2f [expr {1e9 * [dict get $results tau]}]] [format %.2f [expr {1e9 * [dict get $results tend]}]]
} -result {1.00 1.10}

test ngspice-1.6 {a stop not asked for fails} -body {
    set dir [file join $cases run_stopped]
    ngspice::run $dir stopped [string map [list RUN_DIR $dir] $stopped]
} -returnCodes error -match glob -result {*ngspice stopped failed*interrupted*}

test ngspice-1.7 {a run that stops without its breakpoint fails} -body {
    set dir [file join $cases run_unstopped]
    set deck [string map [list RUN_DIR $dir "tran 1p 5n" "tran 1p 5n\necho \"tran simulation interrupted\""] $divider]
    ngspice::run $dir unstopped $deck 60 1
} -returnCodes error -match glob -result {*ngspice unstopped failed*interrupted*}

test ngspice-1.8 {bad stops flag fails} -body {
    ngspice::run [file join $cases run_flag] flag $divider 60 yes
} -returnCodes error -match glob -result {*bad stops flag*}

# ----------------------------------------------------------------------------
# Waveform reader
# ----------------------------------------------------------------------------

test ngspice-2.1 {columns by name} -body {
    set path [write_case wave_good.txt " time v(vdd) v(sw)\n 0 1.8 0\n 1e-9 1.79 1.8\n"]
    set wave [ngspice::read_wrdata $path 3]
    list [dict get $wave v(vdd)] [dict get $wave v(sw)]
} -result {{1.8 1.79} {0 1.8}}

test ngspice-2.2 {garbled field fails} -body {
    set path [write_case wave_garbled.txt " time v(vdd)\n 0 1.8\n 1e-9 1.7x9\n"]
    ngspice::read_wrdata $path
} -returnCodes error -match glob -result {*line 3*not a finite number*}

test ngspice-2.3 {short row fails} -body {
    set path [write_case wave_short.txt " time v(vdd)\n 0 1.8\n 1e-9\n"]
    ngspice::read_wrdata $path
} -returnCodes error -match glob -result {*1 fields, expected 2*}

test ngspice-2.4 {empty file fails} -body {
    ngspice::read_wrdata [write_case wave_empty.txt ""]
} -returnCodes error -match glob -result {*no data*}

test ngspice-2.5 {missing file fails} -body {
    ngspice::read_wrdata [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no such file*}

test ngspice-2.6 {wrong column count fails} -body {
    ngspice::read_wrdata [file join $cases wave_good.txt] 2
} -returnCodes error -match glob -result {*3 columns, expected 2*}

cleanupTests
