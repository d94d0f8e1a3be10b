# ----------------------------------------------------------------------------
# andecap_detector.tcl  Andecap detector core, drawn in Magic
# ----------------------------------------------------------------------------
# Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/andecap_detector.tcl
# Writes andecap_detector.mag here and ../gds/andecap_detector.gds.
#
# Every device comes from the kit's generators (magic::gencell), one finger
# each, so that a wide device is several instances in a row and its gate
# contact always sits on top. Devices stand in rows; below each row runs a
# channel of metal2 tracks for sources, drains and taps, above it a channel
# for gates. Each net has one track in a channel, and straight metal1 stubs
# drop from each terminal to it. A net in several channels gets one metal3
# trunk, at the middle of its terminals or at the x written in the trunk
# table, that joins its tracks. No path is searched: the rows, their order
# and the trunks below are the layout.
#
# Coordinates are in um. The .mag files the generators write are read back
# for each device's metal1 outline, which places the stubs.

set grid 0.005
set pitch 0.48
set track_w 0.32
set stub_w 0.26
set dev_gap 0.6
set well_gap 2.0
set trunk_pitch 0.8
set channel_gap 0.7

proc U {v} {
    return [format "%.3fum" [expr {round($v / $::grid) * $::grid}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [U $x0] [U $y0] [U $x1] [U $y1]
    paint $layer
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Reads a generated cell's outline and its metal1 outline, in um, once for
# each cell (the generator hands equal devices the same cell).
array set outlines {}

proc outline {def} {
    global outlines
    if {[info exists outlines($def)]} { return $outlines($def) }
    writeall force $def
    set fh [open $def.mag]
    set layer ""
    set all {1e9 1e9 -1e9 -1e9}
    set m1 {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { continue }
        if {$layer eq "checkpaint"} { continue }
        set r [list [expr {$a*$::grid}] [expr {$b*$::grid}] [expr {$c*$::grid}] [expr {$d*$::grid}]]
        set all [grow_bbox $all $r]
        if {$layer eq "metal1"} { set m1 [grow_bbox $m1 $r] }
    }
    close $fh
    set outlines($def) [list $all $m1]
    return $outlines($def)
}

proc grow_bbox {b r} {
    lassign $b x0 y0 x1 y1
    lassign $r a c e f
    return [list [expr {min($x0,$a)}] [expr {min($y0,$c)}] [expr {max($x1,$e)}] [expr {max($y1,$f)}]]
}

array set model {
    nfet   sky130_fd_pr__nfet_01v8
    pfet   sky130_fd_pr__pfet_01v8
    plvt   sky130_fd_pr__pfet_01v8_lvt
    r0p35  sky130_fd_pr__res_high_po_0p35
    r2p85  sky130_fd_pr__res_high_po_2p85
    mim    sky130_fd_pr__cap_mim_m3_1
}

# Generates one device away from the layout and returns its record:
# kind, def, outline, and its terminals as {net side dx dy layer} relative to
# the outline's lower left. side is down (to the channel below) or up.
proc make_device {spec} {
    global model
    set name [lindex $spec 0]
    set type [lindex $spec 1]
    box -500um -500um -500um -500um
    switch $type {
        nfet - pfet - plvt {
            lassign $spec name type w l d g s
            magic::gencell sky130::$model($type) $name w $w l $l nf 1 guard 0 \
                topc 1 botc 0 full_metal 1
        }
        r0p35 - r2p85 {
            lassign $spec name type l a b
            magic::gencell sky130::$model($type) $name l $l guard 1 full_metal 0
        }
        mim {
            lassign $spec name type w l nx ny top bot
            magic::gencell sky130::$model($type) $name w $w l $l nx $nx ny $ny
        }
        default { error "unknown device type $type in $spec" }
    }
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    lassign [outline $def] all m1
    lassign $all x0 y0 x1 y1
    lassign $m1 m0 n0 m2 n2
    set r [dict create name $name type $type def $def x0 $x0 y0 $y0 \
               width [expr {$x1-$x0}] height [expr {$y1-$y0}] base [expr {$n0-$y0}]]
    switch $type {
        nfet - pfet - plvt {
            dict set r pins [list \
                [list $s down [expr {$m0-$x0+0.115}] [expr {$n0-$y0}] m1] \
                [list $d down [expr {$m2-$x0-0.115}] [expr {$n0-$y0}] m1] \
                [list $g up   [expr {($m0+$m2)/2-$x0}] [expr {$n2-$y0}] m1]]
        }
        r0p35 - r2p85 {
            dict set r pins [list \
                [list $b down [expr {($m0+$m2)/2-$x0}] [expr {$n0-$y0}] m1] \
                [list $a up   [expr {($m0+$m2)/2-$x0}] [expr {$n2-$y0}] m1]]
        }
        mim {
            # Both plates of each column on metal4 at the lower edge: the
            # bottom plate on the generator's via strip at the right of the
            # unit, the top plate at its middle. The generator joins the
            # units of a column only. A metal3 tab on the bottom plate would
            # pass within 1.34 um of the capacitor (capm.11), and the tracks
            # stand 1.7 um below the capacitors for the same rule.
            dict set r base -1.0
            set pins {}
            for {set k 0} {$k < $nx} {incr k} {
                set ux [expr {$k*($w+3.06)}]
                lappend pins [list $bot down [expr {$ux+$w+1.86-0.26}] 1.0 m4s] \
                             [list $top down [expr {$ux+$w/2}] 2.0 m4]
            }
            dict set r pins $pins
        }
    }
    return $r
}

# A substrate or well tap, drawn by hand: tap type psd or nsd.
proc make_tap {net tap} {
    return [dict create name tap type $tap def "" width 0.6 height 0.74 base 0.12 \
                pins [list [list $net down 0.3 0.12 m1]]]
}

proc draw_tap {tap x y} {
    # x y: lower left of the tap outline (0.6 x 0.74)
    set cx [expr {$x+0.3}]
    set cy [expr {$y+0.37}]
    if {$tap eq "psd"} { set cont psc } else { set cont nsc }
    paint_box $tap  [expr {$cx-0.25}] [expr {$cy-0.37}] [expr {$cx+0.25}] [expr {$cy+0.37}]
    paint_box $cont [expr {$cx-0.085}] [expr {$cy-0.17}] [expr {$cx+0.085}] [expr {$cy+0.17}]
    paint_box li    [expr {$cx-0.085}] [expr {$cy-0.25}] [expr {$cx+0.085}] [expr {$cy+0.25}]
    paint_box mcon  [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
    paint_box m1    [expr {$cx-0.115}] [expr {$cy-0.25}] [expr {$cx+0.115}] [expr {$cy+0.25}]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row is a list of groups; a group is {body device ...}. A group of PMOS
# stands in one n-well, tapped to body; a group of NMOS has substrate taps
# (body VSS); a group of resistors or capacitors has body "-" and no tap.
# Rows stack upwards in the order written.

set rows {}
set pins {}          ;# {net channel x height-over-baseline layer}

proc row {name groups} {
    global rows
    lappend rows [list $name $groups]
}

# Devices and their x in each row
proc make_rows {} {
    global rows pins placed extent width dev_gap well_gap
    foreach r $rows {
        lassign $r name groups
        set list {}
        set x 0.0
        set last_body ""
        set g 0
        foreach group $groups {
            incr g
            # {SKIP w}: w um of empty row
            if {[lindex $group 0] eq "SKIP"} {
                set x [expr {$x + [lindex $group 1]}]
                continue
            }
            set body [lindex $group 0]
            set devs {}
            set kind ""
            set own_taps [expr {[lsearch -glob $group TAP*] >= 0}]
            foreach spec [lrange $group 1 end] {
                if {[string match TAP* $spec]} { lappend devs $spec; continue }
                set d [make_device $spec]
                lappend devs $d
                set kind [dict get $d type]
            }
            if {$kind eq "nfet"} { set tap psd } else { set tap nsd }
            if {$own_taps} {
                # Taps where the group says
                # TAP:NAME names the tap, for the trunk table
                set devs [lmap d $devs {
                    if {[string match TAP* $d]} {
                        set t [make_tap $body $tap]
                        if {[string match TAP:* $d]} { dict set t name [string range $d 4 end] }
                        set d $t
                    }
                    set d
                }]
            } elseif {$kind in {pfet plvt nfet}} {
                # A tap after every 10 um of devices and at the group's end,
                # so that no diffusion lies 15 um from its tap (LU.3)
                set tapped {}
                set run 0.0
                foreach d $devs {
                    lappend tapped $d
                    set run [expr {$run + [dict get $d width] + $dev_gap}]
                    if {$run > 10.0 && $d ne [lindex $devs end]} {
                        lappend tapped [make_tap $body $tap]
                        set run 0.0
                    }
                }
                set devs [linsert $tapped end [make_tap $body $tap]]
            }
            if {$kind eq "nfet" && $body ne "VSS"} { error "NMOS group with body $body in row $name" }
            if {$last_body ne ""} {
                set x [expr {$x + ($body eq $last_body ? $dev_gap : $well_gap)}]
            }
            # Capacitors stand 2 um apart (capm.11 to a neighbour's plate)
            set gap [expr {$kind eq "mim" ? 2.0 : $dev_gap}]
            foreach d $devs {
                lappend list [list $d $x $kind $body $g]
                set x [expr {$x + [dict get $d width] + $gap}]
            }
            set x [expr {$x - $gap}]
            set last_body $body
        }
        set below 0.0
        set above 0.0
        foreach p $list {
            lassign $p d px
            set above [expr {max($above, [dict get $d height] - [dict get $d base])}]
            set below [expr {max($below, [dict get $d base])}]
            foreach pin [dict get $d pins] {
                lassign $pin net side dx dy layer
                lappend pins [list $net $name.$side [expr {$px+$dx}] \
                                  [expr {$dy - [dict get $d base]}] $layer [dict get $d name]]
            }
        }
        set placed($name) $list
        set extent($name) [list $below $above]
        set width($name) $x
    }
}

# ----------------------------------------------------------------------------
# Wiring plan: trunks and tracks
# ----------------------------------------------------------------------------
# Channels are numbered upwards: row k has 2k below it and 2k+1 above it. A
# net in several channels gets a metal3 trunk at the middle terminal's x
# (or at trunk_at), moved by whole trunk pitches off another trunk. In each
# channel the nets take tracks from the devices outwards, the leftmost
# first, and share a track where their spans leave 0.8 um between them.

# The trunks that reach the filter capacitor's channel pass the smaller
# capacitors at their left, 1.34 um or more from any capacitor (capm.11).
# No trunk of another net crosses the half-lines, except each line's own
# supply at the same place in each, so the supplies, the bias and the
# doubled clock rise at the left of every row.
array set trunk_at {CLKD -0.8 VBP -1.6 VDD -2.4 VSS -3.2 VFILT -4.0
                    C_VL C_TAPr+1.4 V_VL V_TAPr+1.4}

# The half-lines' own nets and outputs rise at the same terminal of each
# half-line, so that the lines are drawn alike
foreach which {C V} {
    foreach {net device} {NR XPIR NF XPIF SR XSPR SF XSPF PR XPCR PF XPCF} {
        set trunk_at(${which}_$net) ${which}_$device
    }
}
array set trunk_at {CKP C_XOPR INP V_XOPR CKN C_XOPF INN V_XOPF}

proc plan_wiring {} {
    global rows pins trunk_at trunk tracks ntracks chan_index trunk_pitch
    set i 0
    foreach r $rows {
        set chan_index([lindex $r 0].down) $i
        set chan_index([lindex $r 0].up) [expr {$i + 1}]
        incr i 2
    }
    set chans [dict create]
    set xs [dict create]
    foreach p $pins {
        lassign $p net ch x
        dict set chans $net $ch 1
        dict lappend xs "$net $ch" $x
    }
    # Written trunks first, then the others around them and around the
    # capacitors' via stacks
    set used {}
    foreach p $pins {
        lassign $p net ch x rel layer
        if {$layer in {m4 m4s}} {
            lappend used [list $x $chan_index($ch) $chan_index($ch)]
        }
    }
    set nets [lsort [dict keys $chans]]
    set nets [concat [lmap n $nets {expr {[info exists trunk_at($n)] ? $n : [continue]}}] \
                     [lmap n $nets {expr {[info exists trunk_at($n)] ? [continue] : $n}}]]
    foreach net $nets {
        set chs [dict keys [dict get $chans $net]]
        if {[llength $chs] < 2} { continue }
        set idx {}
        set all {}
        foreach ch $chs {
            lappend idx $chan_index($ch)
            lappend all {*}[dict get $xs "$net $ch"]
        }
        set lo [tcl::mathfunc::min {*}$idx]
        set hi [tcl::mathfunc::max {*}$idx]
        if {[info exists trunk_at($net)] && [string is double $trunk_at($net)]} {
            set tx $trunk_at($net)
        } elseif {[info exists trunk_at($net)]} {
            # At the net's terminal on the device named, or dx beyond it
            # (NAME+dx)
            lassign [split $trunk_at($net) +] device dx
            if {$dx eq ""} { set dx 0.0 }
            set tx ""
            foreach p $pins {
                if {[lindex $p 0] eq $net && [lindex $p 5] eq $device} {
                    set tx [expr {[lindex $p 2] + $dx}]
                    break
                }
            }
            if {$tx eq ""} { error "trunk_at: $net has no terminal on $trunk_at($net)" }
        } else {
            set all [lsort -real $all]
            set tx [expr {round([lindex $all [expr {[llength $all]/2}]]/$trunk_pitch)*$trunk_pitch}]
            set k 0
            while {[trunk_busy $used $tx $lo $hi]} {
                incr k
                set tx [expr {$tx + ($k % 2 ? $k : -$k)*$trunk_pitch}]
            }
        }
        if {[trunk_busy $used $tx $lo $hi]} { error "trunk of $net at $tx meets another" }
        lappend used [list $tx $lo $hi]
        set trunk($net) $tx
        foreach ch $chs { dict lappend xs "$net $ch" $tx }
    }
    # Nets of equal_span take the span of both of the pair in that channel
    global equal_span
    foreach {ch pair} [array get equal_span] {
        foreach {a b} $pair {
            if {![dict exists $xs "$a $ch"] || ![dict exists $xs "$b $ch"]} {
                error "equal_span: $a and $b are not both in $ch"
            }
            set both [concat [dict get $xs "$a $ch"] [dict get $xs "$b $ch"]]
            foreach net [list $a $b] {
                dict set xs "$net $ch" [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
                if {[info exists trunk($net)]} { dict lappend xs "$net $ch" $trunk($net) }
            }
        }
    }
    set spans [dict create]
    dict for {key list} $xs {
        lassign $key net ch
        dict lappend spans $ch [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $net]
    }
    dict for {ch list} $spans {
        # Tracks written in track_at first, then the rest
        set used {}
        set rest {}
        foreach span [lsort -real -index 0 $list] {
            set k [written_track $ch [lindex $span 2]]
            if {$k eq ""} { lappend rest $span; continue }
            set used [take_track $used $k $span]
            set tracks([lindex $span 2],$ch) $k
            # An isolated net keeps the tracks beside it empty over its span
            if {[lindex $span 2] in $::isolated} {
                foreach j [list [expr {$k-1}] [expr {$k+1}]] {
                    if {$j >= 0} { set used [take_track $used $j [lreplace $span 2 2 -]] }
                }
            }
        }
        foreach span $rest {
            set k 0
            while {![track_free $used $k $span]} { incr k }
            set used [take_track $used $k $span]
            set tracks([lindex $span 2],$ch) $k
        }
        set ntracks($ch) [llength $used]
    }
    return $xs
}

# track_at(ROW.SIDE,NET or ROLE): the track of a net, or of every net ROLE
# or L_ROLE of a line; equal_span(ROW.SIDE): pairs of nets drawn at equal
# length; isolated: nets whose neighbouring tracks stay empty. Track 0 is
# the nearest to the devices. The line outputs, which the comparator races,
# are drawn at equal length with no neighbour on the next track, and the two
# of each race four tracks apart; so are the two lines' starved nodes.
array set track_at {
    line_half.down,NR 0   line_half.down,NF 0   line_half.down,PR 1   line_half.down,PF 1
    line_half.down,SR 2   line_half.down,SF 2
    line_half.up,NR 0     line_half.up,NF 0     line_half.up,SR 1     line_half.up,SF 1
    line_half.up,CLKD 2   line_half.up,C_INB 3  line_half.up,V_INB 4
}
set isolated {CKP INP CKN INN C_PR V_PR C_PF V_PF RD1 RD2}
foreach ch {comp_n1.up comp_n1.down comp_p1.up} {
    array set track_at [list $ch,CKP 1 $ch,CKN 3 $ch,INP 5 $ch,INN 7]
}
array set track_at {dbl_res.down,RD1 0 dbl_res.down,RD2 2
                    line_starve.down,C_PR 0 line_starve.down,C_PF 0
                    line_starve.down,V_PR 3 line_starve.down,V_PF 3}
array set track_at {line_half.down,CKP 4 line_half.down,INP 4 line_half.down,CKN 4 line_half.down,INN 4}
array set equal_span {
    line_starve.down {C_PR V_PR C_PF V_PF}
    comp_n1.up       {CKP INP CKN INN}
    comp_n1.down     {CKP INP CKN INN}
    comp_p1.up       {CKP INP CKN INN}
}

proc written_track {ch net} {
    global track_at
    regsub {^[CV]_} $net {} role
    foreach key [list $ch,$net $ch,$role] {
        if {[info exists track_at($key)]} { return $track_at($key) }
    }
    return ""
}

proc track_free {used k span {clear 0.8}} {
    if {$k >= [llength $used]} { return 1 }
    lassign $span a b
    foreach s [lindex $used $k] {
        lassign $s c d
        if {$a < $d + $clear && $b > $c - $clear} { return 0 }
    }
    return 1
}

# A kept-clear span ("-") may overlap another kept-clear span
proc take_track {used k span} {
    if {[lindex $span 2] ne "-" && ![track_free $used $k $span]} {
        error "track $k taken twice: $span"
    }
    while {[llength $used] <= $k} { lappend used {} }
    lset used $k [linsert [lindex $used $k] end $span]
    return $used
}

proc trunk_busy {used tx lo hi} {
    foreach u $used {
        lassign $u ux ulo uhi
        if {abs($ux-$tx) < $::trunk_pitch - 1e-6 && $lo <= $uhi + 1 && $hi >= $ulo - 1} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------

proc n_tracks {ch} {
    global ntracks
    return [expr {[info exists ntracks($ch)] ? $ntracks($ch) : 0}]
}

proc place_rows {} {
    global rows placed extent pitch channel_gap chan_edge base_y
    set ytop 0.0
    foreach r $rows {
        set name [lindex $r 0]
        lassign $extent($name) below above
        set nd [n_tracks $name.down]
        set base [expr {$ytop + 2*$channel_gap + $nd*$pitch + max(0.0, $below - $channel_gap)}]
        set top [expr {$base + $above}]
        set chan_edge($name.down) $base
        set chan_edge($name.up) $top
        set base_y($name) $base
        set wells [dict create]
        foreach p $placed($name) {
            lassign $p d px kind body g
            set ly [expr {$base - [dict get $d base]}]
            if {[dict get $d def] ne ""} {
                getcell [dict get $d def] child 0 0 parent \
                    [U [expr {$px - [dict get $d x0]}]] [U [expr {$ly - [dict get $d y0]}]]
                identify [dict get $d name]
            } else {
                draw_tap [dict get $d type] $px $ly
            }
            # One n-well over each PMOS group, devices and taps
            if {$kind in {pfet plvt}} {
                set wb [list $px $ly [expr {$px+[dict get $d width]}] [expr {$ly+[dict get $d height]}]]
                if {[dict exists $wells $g]} { set wb [grow_bbox [dict get $wells $g] $wb] }
                dict set wells $g $wb
            }
        }
        foreach g [dict keys $wells] {
            lassign [dict get $wells $g] x0 y0 x1 y1
            paint_box nwell [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]
        }
        set ytop [expr {$top + $channel_gap + [n_tracks $name.up]*$pitch}]
    }
}

proc track_y {ch net} {
    global chan_edge tracks pitch channel_gap
    set k $tracks($net,$ch)
    if {[string match *.down $ch]} {
        return [expr {$chan_edge($ch) - $channel_gap - $k*$pitch}]
    }
    return [expr {$chan_edge($ch) + $channel_gap + $k*$pitch}]
}

# Vias with the metal around them that the kit's rules ask for
proc via1_pad {x y} {
    paint_box m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    paint_box m2   [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2_pad {x y} {
    paint_box m2   [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    paint_box m3   [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    paint_box via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via3_pad {x y} {
    paint_box m3   [expr {$x-0.265}] [expr {$y-0.265}] [expr {$x+0.265}] [expr {$y+0.265}]
    paint_box m4   [expr {$x-0.265}] [expr {$y-0.265}] [expr {$x+0.265}] [expr {$y+0.265}]
    paint_box via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc wire_all {xs} {
    global pins stub_w track_w trunk base_y wire_len
    # Stubs from each terminal to its track
    foreach p $pins {
        lassign $p net ch x rel layer
        set y [expr {$base_y([lindex [split $ch .] 0]) + $rel}]
        set ty [track_y $ch $net]
        set h [expr {$stub_w/2}]
        switch $layer {
            m1 {
                if {$ty < $y} {
                    paint_box m1 [expr {$x-$h}] [expr {$ty-0.16}] [expr {$x+$h}] [expr {$y+0.1}]
                } else {
                    paint_box m1 [expr {$x-$h}] [expr {$y-0.1}] [expr {$x+$h}] [expr {$ty+0.16}]
                }
                set wire_len($net,m1) [expr {[get_len $net m1] + abs($ty-$y)}]
                via1_pad $x $ty
            }
            m4 - m4s {
                set h [expr {$layer eq "m4" ? 0.5 : 0.2}]
                paint_box m4 [expr {$x-$h}] [expr {$ty-0.25}] [expr {$x+$h}] [expr {$y+0.5}]
                via3_pad $x $ty
                paint_box m3 [expr {$x-0.25}] [expr {$ty-0.25}] [expr {$x+0.25}] [expr {$ty+0.25}]
                via2_pad $x $ty
            }
        }
    }
    # Tracks, and trunks with a via onto each of their tracks
    set reach [dict create]
    dict for {key list} $xs {
        lassign $key net ch
        set ty [track_y $ch $net]
        set x0 [tcl::mathfunc::min {*}$list]
        set x1 [tcl::mathfunc::max {*}$list]
        paint_box m2 [expr {$x0-0.2}] [expr {$ty-$track_w/2}] [expr {$x1+0.2}] [expr {$ty+$track_w/2}]
        set wire_len($net,m2) [expr {[get_len $net m2] + $x1 - $x0 + 0.4}]
        if {[info exists trunk($net)]} {
            via2_pad $trunk($net) $ty
            dict lappend reach $net $ty
        }
    }
    dict for {net ys} $reach {
        set tx $trunk($net)
        paint_box m3 [expr {$tx-0.15}] [expr {[tcl::mathfunc::min {*}$ys]-0.16}] \
                     [expr {$tx+0.15}] [expr {[tcl::mathfunc::max {*}$ys]+0.16}]
        set wire_len($net,m3) [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    }
}

proc get_len {net layer} {
    global wire_len
    return [expr {[info exists wire_len($net,$layer)] ? $wire_len($net,$layer) : 0.0}]
}

# Port labels on the first pad of each port's track
proc label_ports {ports} {
    global pins
    foreach port $ports {
        set found 0
        foreach p $pins {
            lassign $p net ch x
            if {$net ne $port} { continue }
            set ty [track_y $ch $net]
            box [U [expr {$x-0.1}]] [U [expr {$ty-0.08}]] [U [expr {$x+0.1}]] [U [expr {$ty+0.08}]]
            label $port c metal2
            port make
            set found 1
            break
        }
        if {!$found} { error "port $port has no terminal" }
    }
}

# ----------------------------------------------------------------------------
# Doubler: inverters, XNOR and two poly RC delays (cells/andecap_doubler.spice)
# ----------------------------------------------------------------------------

proc doubler_rows {} {
    row dbl_n {
        {VSS {XNI nfet 1.68 0.15 CKA CLK VSS} {XNT nfet 1.68 0.15 CKT CKA VSS}
             {XNG nfet 1.26 0.15 CKB VDD CKA} {XND1 nfet 0.84 0.15 D1 RD1 VSS}
             {XND2 nfet 0.84 0.15 DLT RD2 VSS} {XNE nfet 0.84 0.15 DLB DLT VSS}
             {XEN1 nfet 1.68 0.15 X CKT SA} {XEN2 nfet 1.68 0.15 SA DLB VSS}
             {XEN3 nfet 1.68 0.15 X CKB SB} {XEN4 nfet 1.68 0.15 SB DLT VSS}
             {XNO nfet 1.89 0.15 CLKD X VSS}}
    }
    row dbl_p {
        {VDD {XPI pfet 3.36 0.15 CKA CLK VDD} {XPT pfet 2.52 0.15 CKT CKA VDD}
             {XPG pfet 1.68 0.15 CKB VSS CKA} {XPD1 pfet 1.68 0.15 D1 RD1 VDD}
             {XPD2 pfet 1.68 0.15 DLT RD2 VDD} {XPE pfet 1.68 0.15 DLB DLT VDD}
             {XEP1 pfet 3.36 0.15 PX CKT VDD} {XEP2 pfet 3.36 0.15 PX DLB VDD}
             {XEP3 pfet 3.36 0.15 X CKB PX} {XEP4 pfet 3.36 0.15 X DLT PX}
             {XPO pfet 3.78 0.15 CLKD X VDD}}
    }
}

# ----------------------------------------------------------------------------
# Delay lines (cells/andecap_delay_line.spice), both in the same rows
# ----------------------------------------------------------------------------
# C is the constant line on VFILT, V the variable line on VDD or FORCE. Each
# stage of the two lines stands side by side, and the four starving devices
# (two halves each) stand in the common-centroid order C V V C.

array set line_port {
    C {IN CLKD OUTP CKP OUTN CKN VA VFILT VB VFILT SEL VSS}
    V {IN CLKD OUTP INP OUTN INN VA VDD VB FORCE SEL TEST}
}

# One device of line which: its name and its inner nets take the line's
# letter, its ports the detector's nets.
proc L {which spec} {
    global line_port
    set ports [dict create {*}$line_port($which)]
    set out [list ${which}_[lindex $spec 0] [lindex $spec 1]]
    foreach f [lrange $spec 2 end] {
        if {[dict exists $ports $f]} {
            lappend out [dict get $ports $f]
        } elseif {[string is double $f] || $f in {VDD VSS VBP}} {
            lappend out $f
        } else {
            lappend out ${which}_$f
        }
    }
    return $out
}

proc line_rows {} {
    # Clock inverter and supply select of both lines
    set n [list VSS]
    set p [list VDD]
    foreach which {C V} {
        lappend n [L $which {XINN nfet 1.5 0.15 INB IN VSS}] [L $which {XSELN nfet 0.42 0.15 SELB SEL VSS}]
        lappend p [L $which {XINP pfet 3 0.15 INB IN VDD}] [L $which {XSELP pfet 0.42 0.15 SELB SEL VDD}]
    }
    row line_aux [list $n $p]

    # Each half-line's ramp, sense and output stages in one row, NMOS
    # beside PMOS with their taps at the far ends, so that the ramp node
    # spans only the well gap. The halves stand C V C V, so that each line
    # is the other moved by one half, and each role of a line keeps one
    # track in every channel of this row (track_at).
    set rn {{XONR nfet 2 0.15 OUTP SR VSS} {XSNR nfet 0.84 0.15 SR NR VSS} {XNIR nfet 1 0.15 NR INB VSS}}
    set rp {{XPIR pfet 2 0.15 NR INB PR} {XSPR pfet 1.68 0.15 SR NR VL}
            {XPCR pfet 1 0.15 PR IN VL} {XOPR pfet 4 0.15 OUTP SR VL}}
    set fn {{XONF nfet 2 0.15 OUTN SF VSS} {XSNF nfet 0.84 0.15 SF NF VSS} {XNIF nfet 1 0.15 NF IN VSS}}
    set fp {{XPIF pfet 2 0.15 NF IN PF} {XSPF pfet 1.68 0.15 SF NF VL}
            {XPCF pfet 1 0.15 PF INB VL} {XOPF pfet 4 0.15 OUTN SF VL}}
    set groups {}
    foreach {which half} {C r V r C f V f} {
        set ng [list VSS TAP]
        set pg [list ${which}_VL]
        foreach spec [set ${half}n] { lappend ng [L $which $spec] }
        foreach spec [set ${half}p] { lappend pg [L $which $spec] }
        lappend pg TAP:${which}_TAP$half
        lappend groups $ng $pg
    }
    row line_half $groups

    # Starving devices, 16 um each as two 8 um halves, in common-centroid
    # order for each decision: C V V C rising, V C C V falling, each under
    # its two half-lines
    set r {XPSR plvt 8 1 PR VBP VL}
    set f {XPSF plvt 8 1 PF VBP VL}
    row line_starve [list \
        [list C_VL [L C $r]] [list V_VL [L V $r] [L V $r]] [list C_VL [L C $r]] \
        {SKIP 19} \
        [list V_VL [L V $f]] [list C_VL [L C $f] [L C $f]] [list V_VL [L V $f]]]

    # Supply switches, 60 um each as four 15 um fingers, interleaved
    set sw [list VDD]
    foreach k {1 2 3 4} {
        foreach which {C V} {
            lappend sw [L $which [list XSWA$k pfet 15 0.15 VL SEL VA]]
            lappend sw [L $which [list XSWB$k pfet 15 0.15 VL SELB VB]]
        }
    }
    row line_switch [list $sw]
}

# ----------------------------------------------------------------------------
# Comparator (cells/andecap_comparator.spice)
# ----------------------------------------------------------------------------
# The two decision halves, A on CKP and INP, B on CKN and INN, stand as
# mirror images about the middle of the first two rows, the pump that
# watches the clock between them.

proc comparator_rows {} {
    # Every device that meets a line output stands in the first two rows,
    # so that the four outputs reach two rows only
    row comp_n1 {
        {VSS {XHCS nfet 0.42 0.15 CKP VSS DUMMY_A} {XHAS nfet 0.42 0.15 INP SW HYS_A}
             {XAF nfet 3 0.15 FOOT_A OK VSS} {XAT nfet 3 0.15 TAIL_A CKP FOOT_A}
             {XAIS nfet 3 0.15 DRAIN_AS CKP TAIL_A} {XAIR nfet 3 0.15 DRAIN_AR INP TAIL_A}
             {XANS nfet 3 0.15 SET_A_N RESET_A_N DRAIN_AS} {XANR nfet 3 0.15 RESET_A_N SET_A_N DRAIN_AR}
             {XATD nfet 3 0.15 VSS INP VSS}
             {XBTD nfet 3 0.15 VSS INN VSS}
             {XBNR nfet 3 0.15 RESET_B_N SET_B_N DRAIN_BR} {XBNS nfet 3 0.15 SET_B_N RESET_B_N DRAIN_BS}
             {XBIR nfet 3 0.15 DRAIN_BR INN TAIL_B} {XBIS nfet 3 0.15 DRAIN_BS CKN TAIL_B}
             {XBT nfet 3 0.15 TAIL_B CKN FOOT_B} {XBF nfet 3 0.15 FOOT_B OK VSS}
             {XHBS nfet 0.42 0.15 INN SW HYS_B} {XHDS nfet 0.42 0.15 CKN VSS DUMMY_B}}
    }
    row comp_p1 {
        {VDD {XHCC pfet 0.45 0.3 VDD DUMMY_A VDD} {XHAC pfet 0.45 0.3 VDD HYS_A VDD}
             {XAKS pfet 0.42 0.15 SET_A_N OK VDD} {XAQS pfet 2 0.15 SET_A_N CKP VDD}
             {XAPS pfet 2 0.15 SET_A_N RESET_A_N VDD} {XAPR pfet 2 0.15 RESET_A_N SET_A_N VDD}
             {XAQR pfet 2 0.15 RESET_A_N CKP VDD} {XAKR pfet 0.42 0.15 RESET_A_N OK VDD}
             {XADS pfet 0.84 0.15 DRAIN_AS CKP VDD} {XADR pfet 0.84 0.15 DRAIN_AR CKP VDD}
             {XAQD pfet 4 0.15 VDD INP VDD} {XADD pfet 1.68 0.15 VDD INP VDD}
             {XKD2 pfet 0.75 0.15 VDD INP VDD}
             {XKP3 pfet 0.42 0.15 PUMP_N CKP VDD} {XKP4 pfet 0.42 0.15 KEEP CKN PUMP_N}
             {XKP2 pfet 0.42 0.15 KEEP CKP PUMP_P} {XKP1 pfet 0.42 0.15 PUMP_P CKN VDD}
             {XKD4 pfet 0.75 0.15 VDD INN VDD}
             {XBDD pfet 1.68 0.15 VDD INN VDD} {XBQD pfet 4 0.15 VDD INN VDD}
             {XBDR pfet 0.84 0.15 DRAIN_BR CKN VDD} {XBDS pfet 0.84 0.15 DRAIN_BS CKN VDD}
             {XBKR pfet 0.42 0.15 RESET_B_N OK VDD} {XBQR pfet 2 0.15 RESET_B_N CKN VDD}
             {XBPR pfet 2 0.15 RESET_B_N SET_B_N VDD} {XBPS pfet 2 0.15 SET_B_N RESET_B_N VDD}
             {XBQS pfet 2 0.15 SET_B_N CKN VDD} {XBKS pfet 0.42 0.15 SET_B_N OK VDD}
             {XHBC pfet 0.45 0.3 VDD HYS_B VDD} {XHDC pfet 0.45 0.3 VDD DUMMY_B VDD}}
    }
    row comp_n2 {
        {VSS {XSAN nfet 1.6 0.15 SET_A SET_A_N VSS} {XWSA nfet 6 0.15 STATE_N SET_A VSS}
             {XKSN nfet 0.42 0.15 STATE STATE_N VSS} {XKFN nfet 0.42 1 STATE_N STATE VSS}
             {XCLN nfet 0.84 0.15 STATE OK_N VSS} {XKIN nfet 0.42 0.15 OK_N KEEP VSS}
             {XKON nfet 0.5 0.15 OK OK_N VSS} {XDN nfet 2.5 0.15 DUMP STATE_N VSS}
             {XWN nfet 3 0.15 SW STATE_N VSS} {XWCN nfet 0.42 0.15 SWB SW VSS}
             {XKC1 nfet 1 0.6 VSS PUMP_P VSS} {XKC2 nfet 1 0.6 VSS PUMP_N VSS}
             {XKC3 nfet 1 0.6 VSS KEEP VSS} {XKL nfet 0.42 10 KEEP VDD VSS}
             {XWSB nfet 6 0.15 STATE_N SET_B VSS} {XSBN nfet 1.6 0.15 SET_B SET_B_N VSS}}
    }
    row comp_p2 {
        {VDD {XSAP pfet 3.2 0.15 SET_A SET_A_N VDD} {XSDA pfet 3.4 0.15 VDD SET_A_N VDD}
             {XWRA pfet 8 0.15 STATE_N RESET_A_N VDD}
             {XKSP pfet 0.42 0.15 STATE STATE_N VDD} {XKFP pfet 0.42 1 STATE_N STATE VDD}
             {XCLP pfet 0.84 0.15 STATE_N OK VDD} {XKIP pfet 0.42 0.15 OK_N KEEP VDD}
             {XKOP pfet 1 0.15 OK OK_N VDD} {XDP pfet 4 0.15 DUMP STATE_N VDD}
             {XWP pfet 5 0.15 SW STATE_N VDD} {XWCP pfet 0.84 0.15 SWB SW VDD}
             {XWRB pfet 8 0.15 STATE_N RESET_B_N VDD}
             {XSDB pfet 3.4 0.15 VDD SET_B_N VDD} {XSBP pfet 3.2 0.15 SET_B SET_B_N VDD}}
    }
}

# ----------------------------------------------------------------------------
# Filter, bias and start-up (cells/andecap_filter.spice)
# ----------------------------------------------------------------------------

proc filter_rows {} {
    row filt_n {
        {VSS {XTIN nfet 1 0.15 STARTB TIMER VSS} {XSTN nfet 0.42 0.15 START STARTB VSS}
             {XSV nfet 2 0.15 VBP START VSS} {XND nfet 1 1 IBIAS IBIAS VSS}
             {XNS1 nfet 1 1 VBP VBN VSS} {XNS3 nfet 1 1 VFILT VBN VSS}
             {XNA1 nfet 1 1 IBA VBN VSS} {XNA2 nfet 1 1 IBA VBN VSS}}
    }
    # Bank: 4.2 um units at one length, binary weighted, in one row with a
    # dummy unit (all terminals on VDD) at each end
    set unit {pfet 4.2 0.38}
    set bank [list VDD [list XDUM1 {*}$unit VDD VDD VDD]]
    foreach {bit units} {0 1 1 2 2 4 3 8 4 16} {
        for {set k 1} {$k <= $units} {incr k} {
            lappend bank [list XR${bit}_$k {*}$unit VFILT CODE$bit VDD]
        }
    }
    lappend bank [list XRH pfet 4.2 0.625 VFILT SWB VDD] [list XDUM2 {*}$unit VDD VDD VDD]
    row filt_bank [list $bank]
    row filt_p {
        {VDD {XTIP pfet 2 0.15 STARTB TIMER VDD} {XSTP pfet 0.84 0.15 START STARTB VDD}
             {XSB pfet 1 0.5 IBIAS STARTB VDD}
             {XST1 pfet 15 0.15 VFILT STARTB VDD} {XST2 pfet 15 0.15 VFILT STARTB VDD}}
        {VFILT {XPR plvt 12 1 VBP VBP VFILT}}
    }
}

# Poly resistors of the doubler and the filter, and every capacitor
proc passive_rows {} {
    # The doubler's resistors just above the doubler, so that their lower
    # ends, the delay nodes, reach the inverters that read them at once
    row dbl_res {
        {- {XRD1 r0p35 8 CKT RD1} {XRD2 r0p35 8 D1 RD2}}
    }
    row res {
        {- {XRT r0p35 43 TIMER VSS} {XRBN r0p35 21 IBIAS VBN} {XRB r2p85 1.41 VDD VFILT}}
    }
    row caps_small {
        {- {XCBP mim 27.6 27.6 2 1 VBP VFILT} {XCT mim 22 22 1 1 TIMER VDD}
           {XCBN mim 15 15 1 1 VBN VSS}
           {C_XCL mim 26 26 1 1 C_VL VSS} {V_XCL mim 26 26 1 1 V_VL VSS}}
    }
    row caps {
        {- {XCF mim 28.8 28.8 6 4 VFILT VSS}}
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {![info exists blocks]} { set blocks {filter doubler line comparator passive} }
if {![info exists top]} { set top andecap_detector }
if {![info exists ports]} {
    set ports {VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA}
}
cellname rename (UNNAMED) $top
load $top
foreach b $blocks { ${b}_rows }
# Bottom to top. The comparator stands just below the half-lines, whose
# outputs it reads, and the doubler with its resistors below it. The
# filter's resistors stand by the filter, so that no bias net passes the
# doubler's delay nodes.
set order {filt_n filt_bank filt_p res dbl_n dbl_p dbl_res comp_n2 comp_p2 comp_p1 comp_n1
           line_half line_starve line_aux line_switch caps_small caps}
set rows [lmap name $order {
    set i [lsearch -exact -index 0 $rows $name]
    if {$i < 0} { continue }
    lindex $rows $i
}]
make_rows
if {[info exists debug]} { foreach r $rows { puts "ROW [lindex $r 0] $width([lindex $r 0])" } }
set spans [plan_wiring]
place_rows
wire_all $spans
if {[info exists debug]} {
    foreach net {CKP INP CKN INN CLKD C_INB V_INB C_NR V_NR XCOMP_STATE_N STATE_N SET_A_N X D1 CKT} {
        puts "WIRE $net m1 [format %.1f [get_len $net m1]] m2 [format %.1f [get_len $net m2]] m3 [format %.1f [get_len $net m3]]"
    }
}
label_ports $ports
select top cell
writeall force $top
gds write $top.gds
quit -noprompt
