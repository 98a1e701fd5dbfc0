namespace eval cmfb_second {

    # device sizes, as in cells/cmfb_second.spice
    # MOS w is the total width over nf fingers, a resistor is drawn as nx
    # equal segments in series, a capacitor as one plate of w by l
    variable sizes {
        XMTA {type nfet_01v8     w 32   l 1    nf 4}
        XMTB {type nfet_01v8     w 32   l 1    nf 4}
        XMA1 {type nfet_01v8_lvt w 64   l 1    nf 8}
        XMA2 {type nfet_01v8_lvt w 64   l 1    nf 8}
        XMB1 {type nfet_01v8_lvt w 64   l 1    nf 8}
        XMB2 {type nfet_01v8_lvt w 64   l 1    nf 8}
        XMND {type nfet_01v8     w 32   l 4    nf 8}
        XMNO {type nfet_01v8     w 32   l 4    nf 8}
        XMDS {type pfet_01v8     w 144  l 1    nf 16}
        XMOS {type pfet_01v8     w 144  l 1    nf 16}
        XMDR {type pfet_01v8     w 144  l 1    nf 16}
        XMOR {type pfet_01v8     w 144  l 1    nf 16}
        XRD1 {type res_high_po   w 1.41 l 172  nx 6}
        XRD2 {type res_high_po   w 1.41 l 172  nx 6}
        XRTP {type res_high_po   w 0.35 l 270  nx 10}
        XRTM {type res_high_po   w 0.35 l 108  nx 4}
        XRTN {type res_high_po   w 0.35 l 270  nx 10}
        XRA1 {type res_high_po   w 0.35 l 20   nx 2}
        XRA2 {type res_high_po   w 0.35 l 20   nx 2}
        XRB1 {type res_high_po   w 0.35 l 20   nx 2}
        XRB2 {type res_high_po   w 0.35 l 20   nx 2}
        XRMP {type res_high_po   w 0.35 l 5    nx 1}
        XRMN {type res_high_po   w 0.35 l 5    nx 1}
        XCTP {type cap_mim_m3_1  w 15.7 l 15.7}
        XCTM {type cap_mim_m3_1  w 24.9 l 24.9}
        XCTN {type cap_mim_m3_1  w 15.7 l 15.7}
        XCD  {type cap_mim_m3_1  w 9.8  l 9.8}
        XCMP {type cap_mim_m3_1  w 30   l 30}
        XCMN {type cap_mim_m3_1  w 30   l 30}
    }

    # MOS drain gate source, resistor ends, capacitor c0 (top plate) and c1
    variable nets {
        XMTA {TAILA IBIAS VSS}
        XMTB {TAILB IBIAS VSS}
        XMA1 {SENSE TAPP SA1}
        XMA2 {REFSIDE REF2 SA2}
        XMB1 {SENSE TAPN SB1}
        XMB2 {REFSIDE REF2 SB2}
        XMND {NMIR NMIR VSS}
        XMNO {CTL2 NMIR VSS}
        XMDS {SENSE SENSE VDD}
        XMOS {CTL2 SENSE VDD}
        XMDR {REFSIDE REFSIDE VDD}
        XMOR {NMIR REFSIDE VDD}
        XRD1 {VDD REF2}
        XRD2 {REF2 VSS}
        XRTP {OUTP TAPP}
        XRTM {TAPP TAPN}
        XRTN {TAPN OUTN}
        XRA1 {SA1 TAILA}
        XRA2 {TAILA SA2}
        XRB2 {SB2 TAILB}
        XRB1 {TAILB SB1}
        XRMP {MILP CTL2}
        XRMN {CTL2 MILN}
        XCTP {OUTP TAPP}
        XCTM {TAPP TAPN}
        XCTN {OUTN TAPN}
        XCD  {CTL2 VSS}
        XCMP {MILP OUTP}
        XCMN {MILN OUTN}
    }

    # West to east the block holds a channel of trunks, a column of resistor
    # strings and a column of transistor rows, all split by one band of
    # tracks across the whole width. The strings end on the band from both
    # sides, and the capacitors lie over the rows with their plates dropped
    # into it.

    # transistor rows under and over the band, from the south edge up. A
    # device named in several pieces has its fingers shared among them, so
    # the split pairs form a cross quad over two rows, and so do the tails
    # east of them. A beside entry stacks its rows east of its resistor row,
    # whose tracks stay in a band below it.
    variable lower {
        {mos {XMDS XMOS}}
        {mos {XMDR XMOR}}
        {mos {XMND XMNO}}
        {mos {XMND XMNO}}
    }
    variable upper {
        {beside
            {passive {XRA1 XRA2 XRB2 XRB1}}
            {mos {XMA1 XMB1} {XMA2 XMB2} {XMTA XMTB}}
            {mos {XMA2 XMB2} {XMA1 XMB1} {XMTB XMTA}}}
    }

    # resistor pieces under and over the band, west to east
    variable under {{XRD1 XRD2}}
    variable over {{XRTP XRTM XRTN} {XRMP XRMN}}

    # band tracks from the south up: those reached from below first, so
    # that no two ends meet on their way in
    variable band {VDD REF2 VSS OUTP OUTN TAPP TAPN CTL2 MILP MILN}
    variable pairs {{OUTP OUTN} {TAPP TAPN}}

    # capacitors under and over the band, west to east; a mirrored one has
    # its plates' drops swapped, so that each row is symmetric
    variable roof_under {XCTP XCTM {XCTN mirror}}
    variable roof_over {XCMP XCD {XCMN mirror}}

    # trunk columns in the channel, west to east. Nets in one column must
    # not overlap in y: those under the band share with those over it.
    variable trunks {
        VSS SENSE IBIAS REFSIDE CTL2 SA1 {VDD TAILB} SA2 {OUTP TAPP} REF2 {OUTN TAPN} {NMIR TAILA} SB1 SB2
    }
    variable ports {VDD VSS IBIAS OUTP OUTN CTL2}

    variable res_codes {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # a horizontal met2 track from the net's trunk to x
    proc track {net y x} {
        variable trunk_x
        variable trunk_taps
        draw::rect metal2 [expr {[dict get $trunk_x $net] - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
        dict lappend trunk_taps $net $y
    }

    # every transistor row, those of beside entries included
    proc all_rows {} {
        variable lower
        variable upper
        set result {}
        foreach row [concat $lower $upper] {
            if {[lindex $row 0] eq "beside"} {
                lappend result {*}[lrange $row 1 end]
            } else {
                lappend result $row
            }
        }
        return $result
    }

    # fingers of a device in each piece that names it
    proc fingers {device} {
        variable sizes
        set pieces 0
        foreach row [all_rows] {
            foreach piece [lrange $row 1 end] {
                if {$device in $piece} {incr pieces}
            }
        }
        set nf [dict get $sizes $device nf]
        if {$nf % $pieces} {
            error "cmfb_second: $device can't share $nf fingers among $pieces pieces"
        }
        return [expr {$nf / $pieces}]
    }

    # finger order of a piece, common centroid in units of two fingers
    proc arrange {devices} {
        if {[llength $devices] == 1} {
            set device [lindex $devices 0]
            return [lrepeat [fingers $device] $device]
        }
        lassign $devices first second
        set count_first [fingers $first]
        set count_second [fingers $second]
        set unit 1
        if {$count_first % 2 == 0 && $count_second % 2 == 0} {
            set unit 2
        }
        set units_first [expr {$count_first / $unit}]
        set units_second [expr {$count_second / $unit}]
        set half_first [expr {$units_first / 2}]
        set half_second [expr {$units_second / 2}]
        set left {}
        while {$half_first > 0 || $half_second > 0} {
            if {$half_first > 0} {lappend left $first; incr half_first -1}
            if {$half_second > 0} {lappend left $second; incr half_second -1}
        }
        set middle {}
        if {$units_first % 2} {lappend middle $first}
        if {$units_second % 2} {lappend middle $second}
        set fingers {}
        foreach device [concat $left $middle [lreverse $left]] {
            lappend fingers {*}[lrepeat $unit $device]
        }
        return $fingers
    }

    # nets of the nf+1 diffusion strips under a finger order
    proc strips {fingers} {
        variable nets
        foreach start {source drain} {
            lassign [dict get $nets [lindex $fingers 0]] drain gate source
            set result [list [set $start]]
            foreach device $fingers {
                lassign [dict get $nets $device] drain gate source
                set left [lindex $result end]
                if {$left eq $source} {
                    lappend result $drain
                } elseif {$left eq $drain} {
                    lappend result $source
                } else {
                    set result {}
                    break
                }
            }
            if {[llength $result]} {
                return $result
            }
        }
        error "cmfb_second: fingers $fingers share no diffusion"
    }

    proc mos_row {pieces x0 y0} {
        variable sizes
        variable nets
        variable serial

        # fingers, strips and gate nets of each piece
        set row {}
        set gate_order {}
        foreach piece $pieces {
            set fingers [arrange $piece]
            set first [dict get $sizes [lindex $piece 0]]
            set device [dict get $first type]
            set length [dict get $first l]
            set finger_width [expr {[dict get $first w] / [dict get $first nf]}]
            foreach name $piece {
                set size [dict get $sizes $name]
                if {[dict get $size type] ne $device || [dict get $size l] != $length
                        || abs([dict get $size w] / [dict get $size nf] - $finger_width) > 0.001} {
                    error "cmfb_second: $piece differ in device or finger size"
                }
            }
            set diffusion [strips $fingers]
            set diffusion [list [lindex $diffusion 0] {*}$diffusion [lindex $diffusion end]]
            set fingers [list dummy {*}$fingers dummy]
            foreach name $fingers {
                if {$name ne "dummy"} {
                    set gate [lindex [dict get $nets $name] 1]
                    if {$gate ni $gate_order} {lappend gate_order $gate}
                }
            }
            lappend row [dict create device $device l $length w $finger_width \
                fingers $fingers diffusion $diffusion \
                alternate [expr {$length < 0.26 && [llength $fingers] > 1}]]
        }
        foreach piece $row {
            if {[string match pfet* [dict get $piece device]] != [string match pfet* $device]} {
                error "cmfb_second: $pieces mix nfet and pfet"
            }
        }
        if {[string match pfet* $device]} {
            set supply VDD
            set type pfet
        } else {
            set supply VSS
            set type nfet
        }

        # gate sides, alternating by finger below 0.26 um as the generator
        # draws them, else by net
        set side_of {}
        set side top
        foreach gate $gate_order {
            dict set side_of $gate $side
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }

        # room for the south straps
        set south {}
        foreach piece $row {
            set alternate [dict get $piece alternate]
            set index 0
            foreach name [dict get $piece fingers] {
                if {$name ne "dummy"} {
                    set gate [lindex [dict get $nets $name] 1]
                    if {$alternate ? $index % 2 == 0 : [dict get $side_of $gate] eq "bottom"} {
                        if {$gate ni $south} {lappend south $gate}
                    }
                }
                incr index
            }
        }
        set y0 [expr {$y0 + 0.9 + [llength $south] * 0.8}]

        # place pieces side by side, centres aligned
        set x $x0
        set index 0
        set boxes {}
        foreach piece $row {
            set params [list w [dict get $piece w] l [dict get $piece l] \
                nf [llength [dict get $piece fingers]] guard 1]
            incr index
            set name [lindex $pieces [expr {$index - 1}] 0]_[incr serial]
            lappend boxes [draw::device [dict get $piece device] $name $x $y0 {*}$params]
            dict set piece name $name
            lset row [expr {$index - 1}] $piece
            set x [lindex $boxes end 2]
        }
        set height 0
        foreach bbox $boxes {
            set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        }
        set index 0
        foreach bbox $boxes {
            set lift [expr {($height - ([lindex $bbox 3] - [lindex $bbox 1])) / 2.0}]
            if {$lift > 0.001} {
                lset boxes $index [draw::moveto [dict get [lindex $row $index] name] \
                    [lindex $bbox 0] [expr {[lindex $bbox 1] + $lift}]]
            }
            incr index
        }
        set y_center [expr {$y0 + $height / 2.0}]

        # strip tracks inside the active area
        set strip_nets {}
        set narrowest 1e9
        foreach piece $row {
            foreach net [dict get $piece diffusion] {
                if {$net ni $strip_nets} {lappend strip_nets $net}
            }
            set narrowest [expr {min($narrowest, [dict get $piece w])}]
        }
        if {$supply ni $strip_nets} {lappend strip_nets $supply}
        set span [expr {$narrowest - 0.6}]
        set pitch [expr {$span / [llength $strip_nets]}]
        if {$pitch < 0.6} {
            error "cmfb_second: $pieces are too narrow for [llength $strip_nets] tracks"
        }
        set track_y {}
        set reach {}
        set index 0
        foreach net $strip_nets {
            dict set track_y $net [draw::snap [expr {$y_center - $span / 2.0 + ($index + 0.5) * $pitch}]]
            dict set reach $net $x0
            incr index
        }

        set pads {top {} bottom {}}
        foreach piece $row bbox $boxes {
            set fingers [dict get $piece fingers]
            set alternate [dict get $piece alternate]
            set count [llength $fingers]
            set m [draw::mos $bbox [dict get $piece w] [dict get $piece l] $count $type]
            set bar_west [draw::guard $bbox w $type]

            # strips to their tracks
            set index 0
            foreach net [dict get $piece diffusion] {
                set x [draw::strip $m $index]
                draw::via1 $x [dict get $track_y $net]
                dict set reach $net [expr {max([dict get $reach $net], $x)}]
                incr index
            }

            # ring to the supply track
            draw::mcon $bar_west [dict get $track_y $supply]
            draw::via1 $bar_west [dict get $track_y $supply]
            dict set reach $supply [expr {max([dict get $reach $supply], $bar_west)}]

            # gate pads, each widened because the generator's poly contact pad
            # alone is under the met1 area rule. Each dummy gate is tied in li
            # to its outer strip, so that the dummy is shorted on all three
            # terminals and LVS drops it.
            set index 0
            foreach name $fingers {
                set x [draw::gate $m [expr {$index + 1}]]
                if {$alternate} {
                    set side [expr {$index % 2 ? "top" : "bottom"}]
                } elseif {$name eq "dummy"} {
                    set side top
                } else {
                    set side [dict get $side_of [lindex [dict get $nets $name] 1]]
                }
                set sign [expr {$side eq "top" ? 1 : -1}]
                set pad_y [expr {$side eq "top" ? [draw::padtop $m] : [draw::padbottom $m]}]
                foreach py [expr {$alternate ? $pad_y : [list [draw::padtop $m] [draw::padbottom $m]]}] {
                    draw::rect metal1 [expr {$x - 0.145}] [expr {$py - 0.16}] [expr {$x + 0.145}] [expr {$py + 0.16}]
                }
                if {$name eq "dummy"} {
                    set outer [draw::strip $m [expr {$index == 0 ? 0 : $count}]]
                    set strip_end [expr {$side eq "top" ? [draw::top $m] - 0.3 : [draw::bottom $m] + 0.3}]
                    draw::rect locali [expr {$outer - 0.085}] $strip_end $x [expr {$pad_y + $sign * 0.085}]
                } else {
                    dict lappend pads $side [list [lindex [dict get $nets $name] 1] $x $pad_y]
                }
                incr index
            }
        }
        foreach net $strip_nets {
            track $net [dict get $track_y $net] [dict get $reach $net]
        }

        # gate straps in met1 beyond the ring, innermost ends first
        set y_north 0
        set y_south 1e9
        foreach bbox $boxes {
            set y_north [expr {max($y_north, [lindex $bbox 3])}]
            set y_south [expr {min($y_south, [lindex $bbox 1])}]
        }
        set row_top $y_north
        foreach side {top bottom} {
            set east {}
            foreach pad [dict get $pads $side] {
                lassign $pad net x
                if {![dict exists $east $net] || [dict get $east $net] < $x} {
                    dict set east $net $x
                }
            }
            set order [lsort -real -stride 2 -index 1 $east]
            set inner {}
            set index 0
            foreach {net x_end} $order {
                if {$side eq "top"} {
                    set y [expr {$y_north + 0.5 + $index * 0.8}]
                    set row_top [expr {$y + 0.4}]
                } else {
                    set y [expr {$y_south - 0.5 - $index * 0.8}]
                }
                foreach pad [dict get $pads $side] {
                    lassign $pad pad_net x pad_y
                    if {$pad_net ne $net} continue
                    foreach inner_end $inner {
                        if {$x < $inner_end + 0.6} {
                            error "cmfb_second: gate $net crosses an inner strap in $pieces"
                        }
                    }
                    draw::rect metal1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $y
                }
                draw::rect metal1 [expr {$x0 - 0.76}] [expr {$y - 0.15}] [expr {$x_end + 0.13}] [expr {$y + 0.15}]
                draw::via1 [expr {$x0 - 0.6}] $y
                track $net $y [expr {$x0 - 0.6}]
                lappend inner $x_end
                incr index
            }
        }
        return $row_top
    }

    # segment length of a resistor as drawn
    proc segment_length {name} {
        variable sizes
        return [draw::snap [expr {[dict get $sizes $name l] / double([dict get $sizes $name nx])}]]
    }

    # width and height of a row of resistor pieces, each one generated cell
    proc passive_size {pieces} {
        variable sizes
        set width 0.0
        set height 0.0
        foreach piece $pieces {
            set segments 0
            foreach name $piece {incr segments [dict get $sizes $name nx]}
            set w [dict get $sizes [lindex $piece 0] w]
            set width [expr {$width + $segments * ($w + 0.48) + 1.07}]
            set height [expr {max($height, [segment_length [lindex $piece 0]] + 5.71)}]
        }
        return [list $width $height]
    }

    # resistor strings from x0 with their cells' south edge at y0, every end
    # on a head facing the band on side south or north. An end on the far
    # side is kept for a track over the whole block. With local_var the row
    # gets a band of its own under it and the name is set to the band's top
    # and the x where rows beside it start.
    proc passive_row {pieces x0 y0 side {local_var {}}} {
        variable sizes
        variable nets
        variable res_codes
        variable band_y
        variable far_ends

        set sign [expr {$side eq "south" ? -1 : 1}]
        set local [expr {$local_var ne ""}]

        # strings and their ends; a new string starts where a resistor does
        # not go on from the last
        set ends {}
        set starts {}
        set count 0
        set last {}
        foreach name [concat {*}$pieces] {
            lassign [dict get $nets $name] from to
            if {$from ne $last} {
                if {$count % 2} {
                    error "cmfb_second: $name would start a string away from the band"
                }
                lappend starts $count
                lappend ends [list $from $count band]
            }
            incr count [dict get $sizes $name nx]
            set end [expr {$count - 1}]
            lappend ends [list $to $end [expr {$end % 2 ? "band" : "far"}]]
            set last $to
        }

        # a band of its own under the row
        set track_y {}
        if {$local} {
            set index 0
            foreach end $ends {
                set net [lindex $end 0]
                if {[lindex $end 2] eq "far"} {
                    error "cmfb_second: $net would end away from the band under $pieces"
                }
                if {![dict exists $track_y $net]} {
                    dict set track_y $net [expr {$y0 + 0.5 + $index * 0.8}]
                    incr index
                }
            }
            if {![dict exists $track_y VSS]} {
                dict set track_y VSS [expr {$y0 + 0.5 + $index * 0.8}]
                incr index
            }
            set band_top [expr {$y0 + 0.5 + ($index - 1) * 0.8}]
            set y0 [expr {$band_top + 0.9}]
        } else {
            set track_y $band_y
        }
        set reach {}

        # cells side by side, centres aligned
        set boxes {}
        set x $x0
        foreach piece $pieces {
            set first [lindex $piece 0]
            set width [dict get $sizes $first w]
            set segment [segment_length $first]
            set segments 0
            foreach name $piece {
                if {[dict get $sizes $name w] != $width || [segment_length $name] != $segment} {
                    error "cmfb_second: $piece differ in segment size"
                }
                incr segments [dict get $sizes $name nx]
            }
            set params [list w $width l $segment nx $segments guard 1]
            lappend boxes [draw::device res_high_po_[dict get $res_codes $width] $first $x $y0 {*}$params]
            set x [lindex $boxes end 2]
        }
        set x_east $x
        set height 0
        foreach bbox $boxes {
            set height [expr {max($height, [draw::height $bbox])}]
        }
        set index 0
        foreach bbox $boxes piece $pieces {
            set lift [expr {($height - [draw::height $bbox]) / 2.0}]
            if {$lift > 0.001} {
                lset boxes $index [draw::moveto [lindex $piece 0] [lindex $bbox 0] [expr {[lindex $bbox 1] + $lift}]]
            }
            incr index
        }
        set y_center [expr {$y0 + $height / 2.0}]

        # every segment, west to east
        set chain {}
        foreach piece $pieces bbox $boxes {
            set first [lindex $piece 0]
            set width [dict get $sizes $first w]
            set body [expr {([segment_length $first] - 0.16) / 2.0}]
            set segments 0
            foreach name $piece {incr segments [dict get $sizes $name nx]}
            for {set k 0} {$k < $segments} {incr k} {
                lappend chain [list [draw::segment $bbox $width $segments $k] [expr {$width / 2.0 - 0.05}] $body]
            }
        }

        # the rings share the substrate, so only the westmost is tied to
        # VSS. A tie on an inner side would cross the link between two cells.
        foreach bbox [lrange $boxes 0 0] {
            set x_tie [draw::guard $bbox w res]
            set y_tie [expr {$sign > 0 ? [draw::edge $bbox n] - 0.8 : [draw::edge $bbox s] + 0.8}]
            set y [dict get $track_y VSS]
            draw::mcon $x_tie $y_tie
            draw::rect metal1 [expr {$x_tie - 0.16}] [expr {$y + $sign * 0.16}] [expr {$x_tie + 0.16}] [expr {$y_tie - $sign * 0.16}]
            draw::via1 $x_tie $y
            dict lappend reach VSS $x_tie
        }

        # links between heads in met1, spanning both heads where two
        # resistors of different segment length meet; the first link of a
        # string is on the far side
        for {set index 0} {$index < [llength $chain] - 1} {incr index} {
            if {$index + 1 in $starts} continue
            lassign [lindex $chain $index] x_west half_west body_west
            lassign [lindex $chain [expr {$index + 1}]] x_east half_east body_east
            set near [expr {min($body_west, $body_east) + 1.6}]
            set far [expr {max($body_west, $body_east) + 2.13}]
            set way [expr {$index % 2 ? $sign : -$sign}]
            draw::rect metal1 [expr {$x_west - $half_west}] [expr {$y_center + $way * $near}] \
                [expr {$x_east + $half_east}] [expr {$y_center + $way * $far}]
        }

        # string ends to the band, far ends kept for later
        foreach end $ends {
            lassign $end net index where
            lassign [lindex $chain $index] x half body
            set way [expr {$where eq "band" ? $sign : -$sign}]
            set y_head [expr {$y_center + $way * ($body + 1.6)}]
            if {$where eq "far"} {
                lappend far_ends [list $net $x $half $y_head]
                continue
            }
            set y [dict get $track_y $net]
            draw::rect metal1 [expr {$x - $half}] $y_head [expr {$x + $half}] $y
            draw::via1 $x $y
            dict lappend reach $net $x
        }

        if {$local} {
            dict for {net xs} $reach {
                track $net [dict get $track_y $net] [tcl::mathfunc::max {*}$xs]
            }
            upvar 1 $local_var extent
            set extent [list [expr {$band_top + 0.4}] [expr {$x_east + 1.1}]]
        } else {
            dict for {net xs} $reach {
                foreach x_tap $xs {band_tap $net $x_tap}
            }
        }
        return [expr {$y0 + $height}]
    }

    # a point on the common band that a track must reach
    proc band_tap {net x} {
        variable band_x
        dict lappend band_x $net $x
    }

    # capacitors in a row centred on x_center on side south or north of the
    # band, each plate dropped into it: the top plate in met4 to a via stack
    # 1.34 um clear of capm, the bottom plate in met3
    proc roof {caps side x_center} {
        variable sizes
        variable nets
        variable band_y
        variable drops

        set total -1.5
        foreach entry $caps {
            set total [expr {$total + [dict get $sizes [lindex $entry 0] w] + 1.86 + 1.5}]
        }
        set ys [lsort -real [dict values $band_y]]
        set x [expr {$x_center - $total / 2.0}]
        foreach entry $caps {
            lassign $entry name mirror
            lassign [dict get $nets $name] top_net bottom_net
            set w [dict get $sizes $name w]
            set l [dict get $sizes $name l]
            if {$side eq "south"} {
                set y [expr {[lindex $ys 0] - 2.6 - ($l + 0.4)}]
                if {$y < 2.5} {
                    error "cmfb_second: $name would come within reach of the pins"
                }
            } else {
                set y [expr {[lindex $ys end] + 2.6}]
            }
            set bbox [draw::device cap_mim_m3_1 $name $x $y w $w l $l]
            if {$mirror eq "mirror"} {
                set bbox [draw::flip $name x]
            }
            lassign $bbox left bottom right top

            set x_top [expr {$mirror eq "mirror" ? $right - 0.9 : $left + 0.9}]
            set x_bottom [expr {$mirror eq "mirror" ? $left + 0.9 : $right - 0.9}]
            set y_top [dict get $band_y $top_net]
            set y_bottom [dict get $band_y $bottom_net]
            if {$side eq "south"} {
                set stack [expr {$top - 0.2 + 1.44 + 0.22}]
                draw::rect metal4 [expr {$x_top - 0.3}] [expr {$top - 0.8}] [expr {$x_top + 0.3}] [expr {$stack + 0.22}]
                set plate [expr {$top - 0.1}]
            } else {
                set stack [expr {$bottom + 0.2 - 1.44 - 0.22}]
                draw::rect metal4 [expr {$x_top - 0.3}] [expr {$bottom + 0.8}] [expr {$x_top + 0.3}] [expr {$stack - 0.22}]
                set plate [expr {$bottom + 0.1}]
            }
            draw::via3 $x_top $stack
            set landing [expr {$side eq "south" ? -0.22 : 0.22}]
            set beyond [expr {$y_top > $stack ? 0.2 : -0.2}]
            draw::rect metal3 [expr {$x_top - 0.3}] [expr {$stack + $landing}] [expr {$x_top + 0.3}] [expr {$y_top + $beyond}]
            draw::via2 $x_top $y_top
            lappend drops [list $top_net $x_top $stack $y_top]
            band_tap $top_net $x_top

            set beyond [expr {$y_bottom > $plate ? 0.2 : -0.2}]
            draw::rect metal3 [expr {$x_bottom - 0.3}] $plate [expr {$x_bottom + 0.3}] [expr {$y_bottom + $beyond}]
            draw::via2 $x_bottom $y_bottom
            lappend drops [list $bottom_net $x_bottom $plate $y_bottom]
            band_tap $bottom_net $x_bottom

            set x [expr {$right + 1.5}]
        }
    }

    # a stack of row entries from y up at x0; returns the top
    proc stack {entries x0 y} {
        foreach row $entries {
            set pieces [lassign $row kind]
            if {$kind eq "mos"} {
                set y [mos_row $pieces $x0 $y]
                continue
            }
            set stacked [lassign $pieces passive]
            set top [passive_row [lrange $passive 1 end] $x0 $y south extent]
            lassign $extent band x_beside
            set y $band
            foreach inner $stacked {
                set y [mos_row [lrange $inner 1 end] $x_beside $y]
            }
            set y [expr {max($y, $top + 0.4)}]
        }
        return $y
    }
}

proc draw_cmfb_second {} {
    namespace upvar cmfb_second lower lower upper upper under under over over band band pairs pairs \
        roof_under roof_under roof_over roof_over trunks trunks ports ports \
        trunk_x trunk_x trunk_taps trunk_taps band_y band_y band_x band_x far_ends far_ends \
        drops drops serial serial

    draw::begin cmfb_second
    set trunk_x {}
    set trunk_taps {}
    set band_y {}
    set band_x {}
    set far_ends {}
    set drops {}
    set serial 0

    # trunk columns 0.6 um apart, pins 0.6 um wide and as far apart
    set column {}
    set x 0.05
    set last_port -1e9
    foreach nets $trunks {
        set width [expr {"VDD" in $nets || "VSS" in $nets ? 0.5 : 0.34}]
        set x [expr {$x + $width / 2.0}]
        foreach net $nets {
            if {$net in $ports} {
                set x [expr {max($x, $last_port + 1.2)}]
                set last_port $x
            }
        }
        foreach net $nets {
            dict set trunk_x $net $x
            dict set column $net $nets
        }
        set x [expr {$x + $width / 2.0 + 0.26}]
    }
    set x_passive [expr {$x - 0.06}]

    # transistor rows under the band, east of the resistor column
    lassign [cmfb_second::passive_size $under] width_under height_under
    lassign [cmfb_second::passive_size $over] width_over height_over
    set x_rows [expr {$x_passive + max($width_under, $width_over) + 1.0}]
    set y_base 1.5
    set top_lower [cmfb_second::stack $lower $x_rows $y_base]

    # the band, then the strings on both sides of it
    set y [expr {max($top_lower + 0.4, $y_base + $height_under + 0.9)}]
    foreach net $band {
        dict set band_y $net $y
        set y [expr {$y + 0.8}]
    }
    set band_top [expr {$y - 0.8}]
    cmfb_second::passive_row $under $x_passive [expr {[dict get $band_y [lindex $band 0]] - 0.9 - $height_under}] north
    set top_over [cmfb_second::passive_row $over $x_passive [expr {$band_top + 0.9}] south]

    # transistor rows over the band
    set top_upper [cmfb_second::stack $upper $x_rows [expr {$band_top + 0.4}]]

    # far ends of strings on tracks over everything
    set y [expr {max($top_over, $top_upper) + 0.5}]
    foreach far $far_ends {
        lassign $far net x half y_head
        draw::rect metal1 [expr {$x - $half}] $y_head [expr {$x + $half}] $y
        draw::via1 $x $y
        cmfb_second::track $net $y $x
        set y [expr {$y + 0.8}]
    }

    # capacitors over the rows on both sides of the band
    select top cell
    set x_east [lindex [box values] 2]
    cmfb_second::roof $roof_under south [expr {$x_east / 2.0}]
    cmfb_second::roof $roof_over north [expr {$x_east / 2.0}]

    # band tracks, a pair's two drawn alike
    set span {}
    dict for {net xs} $band_x {
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach pair $pairs {
        lassign $pair first second
        lassign [dict get $span $first] west_first east_first
        lassign [dict get $span $second] west_second east_second
        set both [list [expr {min($west_first, $west_second)}] [expr {max($east_first, $east_second)}]]
        dict set span $first $both
        dict set span $second $both
    }
    dict for {net ends} $span {
        lassign $ends west east
        set y [dict get $band_y $net]
        draw::rect metal2 [expr {$west - 0.2}] [expr {$y - 0.2}] [expr {$east + 0.2}] [expr {$y + 0.2}]
        if {[dict exists $trunk_x $net]} {
            dict lappend trunk_taps $net $y
        }
    }

    # drops of different nets must not meet in met3
    foreach first $drops {
        foreach second $drops {
            lassign $first net_a x_a from_a to_a
            lassign $second net_b x_b from_b to_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= 0.9} continue
            if {max(min($from_a, $to_a), min($from_b, $to_b)) < min(max($from_a, $to_a), max($from_b, $to_b)) + 0.6} {
                error "cmfb_second: the drops of $net_a and $net_b meet at x $x_a"
            }
        }
    }

    # trunks, pins and labels
    set spans {}
    dict for {net ys} $trunk_taps {
        set ys [lsort -real $ys]
        set y_low [expr {$net in $ports ? 0.9 : [lindex $ys 0]}]
        dict set spans $net [list $y_low [lindex $ys end]]
    }
    foreach net $ports {
        if {![dict exists $spans $net]} {
            error "cmfb_second: port $net reaches no trunk"
        }
    }
    dict for {net range} $spans {
        lassign $range y_low y_high
        foreach other [dict get $column $net] {
            if {$other eq $net || ![dict exists $spans $other]} continue
            lassign [dict get $spans $other] other_low other_high
            if {$y_low < $other_high + 1.0 && $other_low < $y_high + 1.0} {
                error "cmfb_second: trunks $net and $other overlap"
            }
        }
        set x [dict get $trunk_x $net]
        set half [expr {$net in {VDD VSS} ? 0.25 : 0.17}]
        draw::rect metal1 [expr {$x - $half}] [expr {$y_low - 0.2}] [expr {$x + $half}] [expr {$y_high + 0.2}]
        foreach tap [dict get $trunk_taps $net] {
            draw::via1 $x $tap
        }
        if {$net in $ports} {
            draw::via1 $x 0.9
            draw::pin $net metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.4 [expr {[lsearch $ports $net] + 1}]
        } else {
            draw::rect metal1 [expr {$x - 0.17}] [expr {$y_high - 0.2}] [expr {$x + 0.17}] [expr {$y_high + 0.2}]
            label $net FreeSans 0.2 0 0 0 c metal1
        }
    }

    select top cell
    save cmfb_second
    writeall force
}
