# ----------------------------------------------------------------------------
# macro.test  Which detector view a macro deck simulates
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

set work [makeDirectory macro_work]

proc write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# A netlist as signoff writes it, with the detector flat or as its schematic
set flat "* drawn\n.subckt andecap_detector VDD VSS\nC1 VDD VSS 1f\n.ends andecap_detector\n.subckt andecap_array SW DUMP IBA VDD VSS\n.ends\n"
set blocks "* schematic\n.subckt andecap_comparator CKP CKN\n.ends\n.SUBCKT ANDECAP_DETECTOR VDD VSS\nXCOMP a b andecap_comparator\n.ends\n.subckt andecap_array SW DUMP IBA VDD VSS\n.ends\n"
set bare "* no detector\n.subckt andecap_array SW DUMP IBA VDD VSS\n.ends\n"

proc setup_with {netlist view} {
    global work
    set ::env(SIGNOFF_HEADER)  [write [file join $work header.spice] "* header\n"]
    set ::env(SIGNOFF_NETLIST) [write [file join $work cells.spice] $netlist]
    set ::env(SIGNOFF_DIR)     $work
    set ::env(SIGNOFF_VDD)     1.8
    set ::env(SIGNOFF_TEMP)    27
    set ::env(SIGNOFF_CORNER)  tt
    set macro::view $view
    macro::setup
    return [list $macro::drawn $macro::wired]
}

test macro-1.1 {drop_subckts removes the named subcircuits only, in any case} -body {
    set text [macro::drop_subckts $blocks {andecap_detector andecap_comparator}]
    list [regexp -nocase {andecap_detector|andecap_comparator} $text] \
        [regexp {subckt andecap_array} $text]
} -result {0 1}

test macro-2.1 {a flat detector is simulated as drawn} -body {
    setup_with $flat ""
} -result {1 0}

test macro-2.2 {"schematic" replaces the drawn detector by the wired schematic} -body {
    set result [setup_with $flat schematic]
    set copy [slurp $macro::source]
    list {*}$result [regexp -nocase {subckt andecap_detector} $copy] \
        [regexp {subckt andecap_array} $copy]
} -result {0 1 0 1}

test macro-2.3 {a netlist with the blocks' schematics gets the wire loads too} -body {
    setup_with $blocks ""
} -result {0 1}

test macro-2.4 {a netlist with no detector takes the wiring alone} -body {
    setup_with $bare ""
} -result {0 0}

test macro-2.5 {"schematic" with no detector in the netlist is an error} -body {
    setup_with $bare schematic
} -returnCodes error -match glob -result {*holds no detector*}

test macro-3.1 {every row of the wire-load table becomes one capacitor inside the detector} -body {
    set rows 0
    foreach line [split [slurp [file join $macro::root $macro::wires]] \n] {
        if {![regexp {^\s*(#|$)} $line]} {
            incr rows
        }
    }
    set text [macro::wired_detector]
    set inside [lindex [regexp -inline {(?s)\.subckt andecap_detector .*?\.ends andecap_detector} $text] 0]
    expr {$rows > 0 && [regexp -all -line {^CWIRE\d+ \S+ VSS \S+f$} $inside] == $rows}
} -result 1

test macro-3.2 {an unread row of the wire-load table stops the bench} -setup {
    set saved $macro::wires
    set macro::wires [write [file join $work bad.wires] "# net fF\nvfilt 2 fF\n"]
} -body {
    macro::wired_detector
} -cleanup {
    set macro::wires $saved
} -returnCodes error -match glob -result {*unread line*}

set macro::view ""
cleanupTests
