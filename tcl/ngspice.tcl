# ----------------------------------------------------------------------------
# ngspice.tcl  Batch ngspice runs and result readers
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval ngspice {
    namespace import ::check::number
    variable error_patterns {
        {(?i)^\s*\S*error\s*:}
        {^\s*(Error|ERROR)\y}
        {(?i)timestep too small}
        {(?i)doAnalyses}
        {(?i)\yfatal\y}
        {(?i)no such vector}
        {(?i)is not available or has zero length}
        {(?i)\ymeas(ure)?\y.*\yfailed}
        {(?i)failed!}
        {(?i)out of interval}
        {(?i)simulation\(s\) aborted}
        {(?i)simulation interrupted}
    }
}

# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

# With stops set, a transient ended by the deck's own "stop when" is a
# good run: ngspice then reports the pause as an interruption.
proc ngspice::run {dir name deck {timeout_s 1800} {stops 0}} {
    variable error_patterns

    # Arguments
    if {$dir eq ""} {
        error "ngspice::run: empty run folder"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "ngspice::run: bad deck name \"$name\""
    }
    if {[string trim $deck] eq ""} {
        error "ngspice::run: empty deck for $name"
    }
    number "ngspice::run timeout" $timeout_s
    if {$stops ni {0 1}} {
        error "ngspice::run: bad stops flag \"$stops\""
    }
    if {$timeout_s <= 0} {
        error "ngspice::run: timeout must be positive, got $timeout_s"
    }

    # Run folder
    file mkdir $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set file [open [file join $dir $name.sp] w]
    puts -nonewline $file $deck
    close $file

    # A log left by an earlier run would be read as this one's, so drop it.
    set log [file join $dir $name.log]
    file delete -- $log

    # Simulation
    set status   0
    set previous [pwd]
    cd $dir
    try {
        if {[catch {
            exec timeout --kill-after=10 $timeout_s \
                ngspice -b $name.sp -o $name.log 2>@1
        } output options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status "exit [lindex $code 2]" }
                CHILDKILLED { set status "killed by [lindex $code 2]" }
                default     { set status $output }
            }
            if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
                set status "timed out after $timeout_s s"
            }
        }
    } finally {
        cd $previous
    }

    # Log scan
    if {![file exists $log]} {
        error "ngspice $name: no log in $dir ($status)"
    }
    set file [open $log r]
    set lines [split [read $file] \n]
    close $file
    # The pause is reported by the next doAnalyses line, which at times
    # names the Newton iteration that it cut short instead.
    set pause_lines {}
    if {$stops} {
        set index [lsearch -regexp $lines {^\s*\d+\s*:\s*condition met: stop\y}]
        if {$index >= 0} {
            foreach pattern {{^\s*doAnalyses:} {^\s*tran simulation interrupted\s*$}} {
                incr index
                while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
                    incr index
                }
                if {[regexp -- $pattern [lindex $lines $index]]} {
                    lappend pause_lines $index
                }
            }
        }
    }
    set offending {}
    set number -1
    foreach line $lines {
        incr number
        if {$number in $pause_lines} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                lappend offending "  [string trim $line]"
                break
            }
        }
    }
    if {$status ne "0" || [llength $offending] > 0} {
        set message "ngspice $name failed in $dir"
        if {$status ne "0"} {
            append message " ($status)"
        }
        append message "\n" [join [lrange $offending 0 19] \n]
        error [string trimright $message]
    }

    # Results
    set results [dict create]
    set result_pattern {^\s*([A-Za-z][^\s=]*)\s*=\s*(\S+)((\s+(targ|trig|at|from|to)\s*=\s*\S+)*)\s*$}
    foreach line $lines {
        if {![regexp -- $result_pattern $line -> key value]} {
            continue
        }
        set key [string tolower $key]
        number "ngspice $name result $key" $value
        if {[dict exists $results $key] && [dict get $results $key] != $value} {
            error "ngspice $name: $key reported twice ([dict get $results $key], $value)"
        }
        dict set results $key $value
    }
    return $results
}

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

proc ngspice::read_wrdata {path {ncols ""}} {
    if {![file isfile $path]} {
        error "wrdata $path: no such file"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    # Header
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "wrdata $path: no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach vector $names {
        if {[string is double -strict $vector]} {
            error "wrdata $path: first line holds no names (set wr_vecnames)"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "wrdata $path: repeated names $names (set wr_singlescale)"
    }
    if {$ncols ne ""} {
        if {![string is integer -strict $ncols] || $ncols < 2} {
            error "wrdata $path: bad column count \"$ncols\""
        }
        if {[llength $names] != $ncols} {
            error "wrdata $path: [llength $names] columns, expected $ncols"
        }
    }

    # Rows
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wrdata $path line $row: [llength $fields] fields, expected [llength $names]"
        }
        set index 0
        foreach field $fields {
            number "wrdata $path line $row" $field
            lset columns $index end+1 $field
            incr index
        }
    }

    set result [dict create]
    foreach vector $names column $columns {
        dict set result $vector $column
    }
    return $result
}
