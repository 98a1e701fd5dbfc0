namespace eval cmfb_second {

    # device sizes, as in cells/cmfb_second.spice
    # MOS w is the total width over nf fingers, a resistor is drawn as nx
    # equal segments in series, a capacitor as units of w by l in parallel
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
        XRD1 {type res_high_po   w 1.41 l 172  nx 8}
        XRD2 {type res_high_po   w 1.41 l 172  nx 8}
        XRTP {type res_high_po   w 0.35 l 270  nx 10}
        XRTM {type res_high_po   w 0.35 l 108  nx 4}
        XRTN {type res_high_po   w 0.35 l 270  nx 10}
        XRA1 {type res_high_po   w 0.35 l 20   nx 2}
        XRA2 {type res_high_po   w 0.35 l 20   nx 2}
        XRB1 {type res_high_po   w 0.35 l 20   nx 2}
        XRB2 {type res_high_po   w 0.35 l 20   nx 2}
        XRMP {type res_high_po   w 0.35 l 5    nx 1}
        XRMN {type res_high_po   w 0.35 l 5    nx 1}
        XCTP {type cap_mim_m3_1  w 15.7 l 15.7 units 1}
        XCTM {type cap_mim_m3_1  w 24.9 l 24.9 units 1}
        XCTN {type cap_mim_m3_1  w 15.7 l 15.7 units 1}
        XCD  {type cap_mim_m3_1  w 9.8  l 9.8  units 1}
        XCMP {type cap_mim_m3_1  w 30   l 30   units 1}
        XCMN {type cap_mim_m3_1  w 30   l 30   units 1}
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

    # rows from the south edge up, each a list of generated pieces. A device
    # named in several pieces has its fingers shared among them, so the split
    # pairs form a cross quad over two rows. A beside entry stacks its rows
    # east of its passive row, whose tracks all stay in the band below it.
    variable rows {
        {mos {XMTA XMTB} {XMND XMNO}}
        {beside
            {passive {XRA1 XRA2 XRB2 XRB1}}
            {mos {XMA1 XMB1} {XMA2 XMB2}}
            {mos {XMA2 XMB2} {XMA1 XMB1}}}
        {mos {XMDS XMOS} {XMDR XMOR}}
        {passive XRD1 XRD2 XCTP XCTM XCTN XCD}
        {passive XRTP XRTM XRTN {XRMP XRMN} XCMP XCMN}
    }

    # vertical met1 trunks in the west channel, west to east
    variable trunks {VSS TAILA TAILB SA1 SA2 SB1 SB2 IBIAS REF2 TAPP OUTP TAPN SENSE OUTN REFSIDE NMIR
        CTL2 MILP MILN VDD}
    variable ports {VDD VSS IBIAS OUTP OUTN CTL2}

    variable res_codes {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # a horizontal met2 track from the net's trunk east to x
    proc track {net y x} {
        variable trunk_x
        variable trunk_taps
        draw::rect metal2 [expr {[dict get $trunk_x $net] - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
        dict lappend trunk_taps $net $y
    }

    # every row, those of beside entries included
    proc all_rows {} {
        variable rows
        set result {}
        foreach row $rows {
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
            set name [lindex $pieces $index 0]_[incr index]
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

    # resistor strings west, capacitors east, all tracks in one band below.
    # Given extent_var, the row is drawn for rows beside it: the rings tie
    # down into the band, and extent_var is set to the band top and the x
    # where those rows start.
    proc passive_row {pieces x0 y0 {extent_var {}}} {
        variable sizes
        variable nets
        variable res_codes

        set resistors {}
        set capacitors {}
        foreach piece $pieces {
            if {[dict get $sizes [lindex $piece 0] type] eq "res_high_po"} {
                lappend resistors $piece
            } else {
                lappend capacitors $piece
            }
        }

        # south tracks: string ends at the south heads, then every plate.
        # A new string starts where a resistor does not go on from the last.
        set south {}
        set count 0
        set last {}
        foreach name [concat {*}$resistors] {
            lassign [dict get $nets $name] from to
            if {$from ne $last} {
                if {$count % 2} {
                    error "cmfb_second: $name would start a string at a north head"
                }
                if {$from ni $south} {lappend south $from}
            }
            incr count [dict get $sizes $name nx]
            if {$count % 2 == 0 && $to ni $south} {lappend south $to}
            set last $to
        }
        foreach name $capacitors {
            foreach net [dict get $nets $name] {
                if {$net ni $south} {lappend south $net}
            }
        }
        set beside [expr {$extent_var ne ""}]
        if {$beside && "VSS" ni $south} {
            lappend south VSS
        }
        set track_y {}
        set reach {}
        set index 0
        foreach net $south {
            dict set track_y bottom,$net [expr {$y0 + 0.5 + $index * 0.8}]
            dict set reach bottom,$net $x0
            incr index
        }
        set band_top [expr {$y0 + 0.5 + ([llength $south] - 1) * 0.8}]

        # resistors side by side, centres aligned, each piece in one
        # generated cell of equal segments
        set boxes {}
        set x $x0
        foreach piece $resistors {
            set first [lindex $piece 0]
            set width [dict get $sizes $first w]
            set segment [draw::snap [expr {[dict get $sizes $first l] / double([dict get $sizes $first nx])}]]
            set segments 0
            foreach name $piece {
                if {[dict get $sizes $name w] != $width
                        || [draw::snap [expr {[dict get $sizes $name l] / double([dict get $sizes $name nx])}]] != $segment} {
                    error "cmfb_second: $piece differ in segment size"
                }
                incr segments [dict get $sizes $name nx]
            }
            set params [list w $width l $segment nx $segments guard 1]
            lappend boxes [draw::device res_high_po_[dict get $res_codes $width] $first $x [expr {$band_top + 0.9}] {*}$params]
            set x [lindex $boxes end 2]
        }
        set height 0
        foreach bbox $boxes {
            set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        }
        set index 0
        foreach bbox $boxes piece $resistors {
            set lift [expr {($height - ([lindex $bbox 3] - [lindex $bbox 1])) / 2.0}]
            if {$lift > 0.001} {
                lset boxes $index [draw::moveto [lindex $piece 0] [lindex $bbox 0] [expr {[lindex $bbox 1] + $lift}]]
            }
            incr index
        }
        set y_center [expr {$band_top + 0.9 + $height / 2.0}]
        set y_north [expr {$band_top + 0.9 + $height}]
        set row_top $y_north

        # every segment of the strings, west to east
        set chain {}
        set ends {}
        set starts {}
        set last {}
        foreach piece $resistors bbox $boxes {
            set first [lindex $piece 0]
            set width [dict get $sizes $first w]
            set body [expr {([draw::snap [expr {[dict get $sizes $first l] / double([dict get $sizes $first nx])}]] - 0.16) / 2.0}]
            set segments 0
            foreach name $piece {incr segments [dict get $sizes $name nx]}
            set index 0
            foreach name $piece {
                lassign [dict get $nets $name] from to
                if {$from ne $last} {
                    lappend starts [llength $chain]
                    lappend ends [list $from [llength $chain] bottom]
                }
                for {set k 0} {$k < [dict get $sizes $name nx]} {incr k} {
                    lappend chain [list [draw::segment $bbox $width $segments $index] \
                        [expr {$width / 2.0 - 0.05}] $body]
                    incr index
                }
                set end [expr {[llength $chain] - 1}]
                lappend ends [list $to $end [expr {$end % 2 ? "bottom" : "top"}]]
                set last $to
            }
            if {$beside} {
                set x_tie [draw::guard $bbox w res]
                set y_tie [expr {[draw::edge $bbox s] + 0.8}]
                set y [dict get $track_y bottom,VSS]
                draw::mcon $x_tie $y_tie
                draw::rect metal1 [expr {$x_tie - 0.16}] [expr {$y - 0.16}] [expr {$x_tie + 0.16}] [expr {$y_tie + 0.16}]
                draw::via1 $x_tie $y
                dict set reach bottom,VSS [expr {max([dict get $reach bottom,VSS], $x_tie)}]
            } else {
                draw::mcon [draw::guard $bbox w res] $y_center
                draw::via1 [draw::guard $bbox w res] $y_center
            }
        }
        if {[llength $resistors] && !$beside} {
            track VSS $y_center [draw::guard [lindex $boxes end] w res]
        }

        # links between heads in met1, spanning both heads where two
        # resistors of different segment length meet
        for {set index 0} {$index < [llength $chain] - 1} {incr index} {
            if {$index + 1 in $starts} continue
            lassign [lindex $chain $index] x_west half_west body_west
            lassign [lindex $chain [expr {$index + 1}]] x_east half_east body_east
            set near [expr {min($body_west, $body_east) + 1.6}]
            set far [expr {max($body_west, $body_east) + 2.13}]
            set sign [expr {$index % 2 ? -1 : 1}]
            draw::rect metal1 [expr {$x_west - $half_west}] [expr {$y_center + $sign * $near}] \
                [expr {$x_east + $half_east}] [expr {$y_center + $sign * $far}]
        }

        # string ends to their tracks, north ones above the row
        set north 0
        foreach end $ends {
            lassign $end net index side
            lassign [lindex $chain $index] x half body
            set key $side,$net
            if {$beside && $side eq "top"} {
                error "cmfb_second: $net would end north of a row with rows beside it"
            }
            if {![dict exists $track_y $key]} {
                dict set track_y $key [expr {$y_north + 0.5 + $north * 0.8}]
                dict set reach $key $x
                set row_top [expr {max($row_top, [dict get $track_y $key] + 0.4)}]
                incr north
            }
            set y [dict get $track_y $key]
            set sign [expr {$side eq "top" ? 1 : -1}]
            draw::rect metal1 [expr {$x - $half}] [expr {$y_center + $sign * ($body + 1.6)}] [expr {$x + $half}] $y
            draw::via1 $x $y
            dict set reach $key [expr {max([dict get $reach $key], $x)}]
        }

        # the top plate leaves in met4 for a via stack 1.34 um clear of
        # capm, the bottom plate leaves in met3 from its south edge
        set plate_south [expr {$band_top + 2.6}]
        if {[llength $resistors]} {
            set x [expr {$x + 1.5}]
        }
        foreach name $capacitors {
            lassign [dict get $nets $name] top_net bottom_net
            for {set unit 1} {$unit <= [dict get $sizes $name units]} {incr unit} {
                set params [list w [dict get $sizes $name w] l [dict get $sizes $name l]]
                lassign [draw::device cap_mim_m3_1 ${name}_$unit $x $plate_south {*}$params] left bottom right top
                set row_top [expr {max($row_top, $top)}]

                set x_top [expr {$left + 0.9}]
                set stack [expr {$bottom + 0.2 - 1.44 - 0.22}]
                set y [dict get $track_y bottom,$top_net]
                draw::rect metal4 [expr {$x_top - 0.3}] [expr {$bottom + 0.8}] [expr {$x_top + 0.3}] [expr {$stack - 0.22}]
                draw::via3 $x_top $stack
                draw::rect metal3 [expr {$x_top - 0.3}] [expr {$stack + 0.22}] [expr {$x_top + 0.3}] [expr {$y - 0.2}]
                draw::via2 $x_top $y
                dict set reach bottom,$top_net [expr {max([dict get $reach bottom,$top_net], $x_top)}]

                set x_bottom [expr {$right - 0.9}]
                set y [dict get $track_y bottom,$bottom_net]
                draw::rect metal3 [expr {$x_bottom - 0.3}] [expr {$bottom + 0.1}] [expr {$x_bottom + 0.3}] [expr {$y - 0.2}]
                draw::via2 $x_bottom $y
                dict set reach bottom,$bottom_net [expr {max([dict get $reach bottom,$bottom_net], $x_bottom)}]

                set x [expr {$right + 1.5}]
            }
        }

        dict for {key y} $track_y {
            track [lindex [split $key ,] 1] $y [dict get $reach $key]
        }
        if {$beside} {
            upvar 1 $extent_var extent
            set extent [list [expr {$band_top + 0.4}] $x]
        }
        return $row_top
    }
}

proc draw_cmfb_second {} {
    namespace upvar cmfb_second rows rows trunks trunks ports ports \
        trunk_x trunk_x trunk_taps trunk_taps

    draw::begin cmfb_second

    # trunk positions, pins 1.2 um wide and 3 um apart
    set trunk_x {}
    set trunk_taps {}
    set x 0.0
    set last_port -1e9
    foreach net $trunks {
        set width [expr {$net in {VDD VSS} ? 1.2 : 0.4}]
        set x [expr {$x + $width / 2.0}]
        if {$net in $ports} {
            set x [expr {max($x, $last_port + 4.4)}]
            set last_port $x
        }
        dict set trunk_x $net $x
        set x [expr {$x + $width / 2.0 + 0.6}]
    }
    set x_rows [expr {$x + 1.5}]

    # device rows
    set y 6.0
    foreach row $rows {
        set pieces [lassign $row kind]
        if {$kind ne "beside"} {
            set y [expr {[cmfb_second::${kind}_row $pieces $x_rows $y] + 1.6}]
            continue
        }
        set stacked [lassign $pieces passive]
        set top [cmfb_second::passive_row [lrange $passive 1 end] $x_rows $y extent]
        lassign $extent band x_beside
        set y [expr {$band + 1.6}]
        foreach inner $stacked {
            set inner_pieces [lassign $inner inner_kind]
            set y [expr {[cmfb_second::${inner_kind}_row $inner_pieces $x_beside $y] + 1.6}]
        }
        set y [expr {max($y, $top + 1.6)}]
    }

    # trunks, pins and labels
    foreach net $trunks {
        set x [dict get $trunk_x $net]
        set ys [lsort -real [dict get $trunk_taps $net]]
        set half [expr {$net in {VDD VSS} ? 0.6 : 0.2}]
        set y_low [lindex $ys 0]
        if {$net in $ports} {
            set y_low 0.9
        }
        draw::rect metal1 [expr {$x - $half}] [expr {$y_low - 0.2}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
        foreach tap $ys {
            draw::via1 $x $tap
        }
        if {$net in $ports} {
            draw::via1 $x 0.9
            draw::pin $net metal2 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.4 [expr {[lsearch $ports $net] + 1}]
        } else {
            set y_top [lindex $ys end]
            draw::rect metal1 [expr {$x - 0.2}] [expr {$y_top - 0.2}] [expr {$x + 0.2}] [expr {$y_top + 0.2}]
            label $net FreeSans 0.2 0 0 0 c metal1
        }
    }

    select top cell
    save cmfb_second
    writeall force
}
