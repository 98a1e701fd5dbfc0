namespace eval cmfb_first {

    # device sizes, W is the total width and nf the finger count as in cells/
    variable sizes {
        XMTA {device nfet_01v8     W 64   L 1    nf 8}
        XMTB {device nfet_01v8     W 64   L 1    nf 8}
        XMA1 {device nfet_01v8_lvt W 64   L 1    nf 8}
        XMA2 {device nfet_01v8_lvt W 64   L 1    nf 8}
        XMB1 {device nfet_01v8_lvt W 64   L 1    nf 8}
        XMB2 {device nfet_01v8_lvt W 64   L 1    nf 8}
        XMDS {device pfet_01v8     W 36   L 0.25 nf 4}
        XMDR {device pfet_01v8     W 36   L 0.25 nf 4}
        XMOS {device pfet_01v8     W 36   L 0.25 nf 4}
        XMOR {device pfet_01v8     W 36   L 0.25 nf 4}
        XMND {device nfet_01v8     W 8    L 2    nf 2}
        XMNO {device nfet_01v8     W 8    L 2    nf 2}
        XRC  {device res_high_po   W 0.69 L 8    segments 2}
        XCC  {device cap_mim_m3_1  W 28.7 L 28.7 units 12 rows 3}
        XCMP {device cap_mim_m3_1  W 6.9  L 6.9}
        XCMN {device cap_mim_m3_1  W 6.9  L 6.9}
    }

    # resistor ends, the first on segment one
    variable ends {XRC {CTL1 COMP}}

    # pins in the subcircuit's port order, horizontal trunks lowest first,
    # and the vertical tracks between the transistors and the passives
    variable ports {VDD VSS IBIAS VO1P VO1N REF1 CTL1}
    variable trunks {IBIAS REF1 VO1P VO1N CTL1 COMP VDD VSS}
    variable tracks {TAILA TAILB SENSE REFSIDE NMIR CTL1 VO1P VO1N REF1 IBIAS VDD}

    # the kit's generators put the gate contact row this far beyond the
    # diffusion, and the guard ring's center line this far inside the cell
    variable gate_reach {n 0.275 p 0.32}
    variable ring_inset {n 0.21 p 0.265 r 0.21}
}

proc cmfb_first::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc cmfb_first::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cmfb_first::hwire {layer x1 x2 y {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc cmfb_first::vwire {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via1 needs its wider enclosure on two opposite sides, so the metal1 pad
# runs along x and the metal2 pad along y
proc cmfb_first::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc cmfb_first::size {name key} {
    variable sizes
    return [dict get $sizes $name $key]
}

# generated far from the cell and moved into place later, because two equal
# cells can't be generated on the same spot
proc cmfb_first::generate {name kind device args} {
    variable park
    set park [expr {[info exists park] ? $park + 500 : 0}]
    box [um -$park] -1000um [um -$park] -1000um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [box values] x1 y1 x2 y2
    return [dict create name $name kind $kind width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
}

proc cmfb_first::place {devvar x y} {
    upvar $devvar dev
    select cell [dict get $dev name]
    move to [um $x] [um $y]
    dict set dev bbox [select bbox]
    select clear
}

proc cmfb_first::edge {dev side} {
    return [lindex [dict get $dev bbox] [lsearch {left bottom right top} $side]]
}

proc cmfb_first::center {dev axis} {
    lassign [dict get $dev bbox] x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

proc cmfb_first::ring_y {dev side} {
    variable ring_inset
    set inset [dict get $ring_inset [dict get $dev kind]]
    return [expr {$side eq "top" ? [edge $dev top] - $inset : [edge $dev bottom] + $inset}]
}

proc cmfb_first::mos {name key nf args} {
    variable gate_reach
    set device [size $key device]
    set w [expr {double([size $key W]) / [size $key nf]}]
    set l [size $key L]
    set dev [generate $name [string index $device 0] $device w $w l $l nf $nf guard 1 {*}$args]
    dict set dev nf $nf
    dict set dev w $w
    dict set dev pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    dict set dev reach [expr {$w / 2.0 + [dict get $gate_reach [dict get $dev kind]]}]
    # below 0.26 um the generator alternates the gate contacts between the rows
    dict set dev alternate [expr {$nf > 1 && $l < 0.26}]
    return $dev
}

proc cmfb_first::stripe_x {dev k} {
    return [expr {[center $dev x] + ($k - [dict get $dev nf] / 2.0) * [dict get $dev pitch]}]
}

proc cmfb_first::finger_x {dev f} {
    return [expr {[stripe_x $dev $f] + [dict get $dev pitch] / 2.0}]
}

proc cmfb_first::gate_y {dev side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[center $dev y] + $sign * [dict get $dev reach]}]
}

proc cmfb_first::gate_rows {dev} {
    set rows [list [gate_y $dev top]]
    if {[dict get $dev alternate]} {lappend rows [gate_y $dev bottom]}
    return $rows
}

proc cmfb_first::alternating {source drain nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

# every stripe goes up to metal2 at its center and runs to each level given for its net
proc cmfb_first::stripes {dev nets levels} {
    set y0 [center $dev y]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set x [stripe_x $dev $k]
        set ys [dict get $levels [lindex $nets $k]]
        via1 $x $y0
        foreach y $ys {via1 $x $y}
        set all [concat $y0 $ys]
        vwire metal2 $x [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    }
}

# bars over both rows of gate contacts; where the generator alternates the
# contacts, a jumper beside the last stripe joins the two bars
proc cmfb_first::gate_bars {dev} {
    set nf [dict get $dev nf]
    set x1 [expr {[finger_x $dev 0] - 0.1}]
    set x2 [expr {[finger_x $dev [expr {$nf - 1}]] + 0.1}]
    if {[dict get $dev alternate]} {
        set x2 [expr {[stripe_x $dev $nf] + 0.5}]
        foreach side {top bottom} {via1 $x2 [gate_y $dev $side]}
        vwire metal2 $x2 [gate_y $dev bottom] [gate_y $dev top]
    }
    foreach side {top bottom} {hwire metal1 $x1 $x2 [gate_y $dev $side] 0.115}
}

# a split pair in one generated row with a dummy at each end; fingers that
# share a drain come in twos, so an even count puts the sources at both
# ends and an odd count uses units of 1, 2, ..., 2, 1 with drains at the ends
proc cmfb_first::pair_row {n source} {
    if {$n % 2 == 0} {
        set units [lrepeat $n 2]
        set pattern {x y y x}
        set parity 1
    } else {
        set units [concat 1 [lrepeat [expr {$n - 1}] 2] 1]
        set pattern {x y}
        set parity 0
    }
    set fingers dummy
    set i 0
    foreach unit $units {
        lappend fingers {*}[lrepeat $unit [lindex $pattern [expr {$i % [llength $pattern]}]]]
        incr i
    }
    lappend fingers dummy
    set nf [llength $fingers]
    set nets {}
    for {set k 1} {$k < $nf} {incr k} {
        if {$k % 2 == $parity} {
            lappend nets $source
        } else {
            set label [lindex $fingers [expr {$k < $nf - 1 ? $k : $k - 1}]]
            lappend nets [expr {$label eq "x" ? "SENSE" : "REFSIDE"}]
        }
    }
    return [list $fingers [concat [lindex $nets 0] $nets [lindex $nets end]]]
}

proc cmfb_first::res {name} {
    set w [size $name W]
    set nx [size $name segments]
    if {$nx % 2} {error "$name needs an even number of segments to end at the bottom"}
    set variant [string map {. p} [format %.2f $w]]
    set dev [generate $name r res_high_po_$variant w $w l [expr {double([size $name L]) / $nx}] \
        nx $nx guard 1 viagb 100]
    dict set dev w $w
    dict set dev nx $nx
    dict set dev pitch [expr {$w + 0.48}]
    return $dev
}

proc cmfb_first::segment_x {dev k} {
    return [expr {[center $dev x] + ($k - ([dict get $dev nx] - 1) / 2.0) * [dict get $dev pitch]}]
}

# end contact of a segment, read back from the generated metal1
proc cmfb_first::end_pad {dev k side} {
    set x [segment_x $dev $k]
    if {$side eq "bottom"} {
        set y1 [expr {[edge $dev bottom] + 0.5}]
        set y2 [center $dev y]
    } else {
        set y1 [center $dev y]
        set y2 [expr {[edge $dev top] - 0.5}]
    }
    box [um [expr {$x - 0.05}]] [um $y1] [um [expr {$x + 0.05}]] [um $y2]
    select area metal1
    lassign [select bbox] px1 py1 px2 py2
    select clear
    return [list $x $py1 $py2]
}

# segments joined in series, so that both ends are at the bottom
proc cmfb_first::snake {dev} {
    set nx [dict get $dev nx]
    set half [expr {[dict get $dev w] / 2.0 - 0.05}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set side [expr {$k % 2 ? "bottom" : "top"}]
        lassign [end_pad $dev $k $side] xa ya1 ya2
        lassign [end_pad $dev [expr {$k + 1}] $side] xb
        rect metal1 [expr {$xa - $half}] $ya1 [expr {$xb + $half}] $ya2
    }
    set points {}
    foreach k [list 0 [expr {$nx - 1}]] {
        lassign [end_pad $dev $k bottom] x y1 y2
        lappend points $x [expr {($y1 + $y2) / 2.0}]
    }
    return $points
}

proc cmfb_first::mim {name key rows} {
    return [generate $name c cap_mim_m3_1 w [size $key W] l [size $key L] nx 1 ny $rows]
}

# metal4 down from a plate to a landing under the cap, then via3, metal3, via2 and metal2
proc cmfb_first::plate_stack {x half y_plate y_land} {
    rect metal4 [expr {$x - $half}] $y_land [expr {$x + $half}] $y_plate
    rect metal4 [expr {$x - 0.5}] $y_land [expr {$x + 0.5}] [expr {$y_land + 2.6}]
    rect metal3 [expr {$x - 0.5}] $y_land [expr {$x + 0.5}] [expr {$y_land + 2.6}]
    rect via3 [expr {$x - 0.4}] [expr {$y_land + 1.7}] [expr {$x + 0.4}] [expr {$y_land + 2.5}]
    rect via2 [expr {$x - 0.4}] [expr {$y_land + 0.1}] [expr {$x + 0.4}] [expr {$y_land + 0.9}]
    rect metal2 [expr {$x - 0.5}] $y_land [expr {$x + 0.5}] [expr {$y_land + 1.0}]
}

# the top plate lands near the cap's left edge, the bottom plate under the
# generator's metal4 strip on its right edge
proc cmfb_first::cap_stacks {dev y_land} {
    set top [expr {[edge $dev left] + 1.5}]
    set bottom [expr {[edge $dev right] - 0.26}]
    plate_stack $top 0.5 [expr {[edge $dev bottom] + 1.0}] $y_land
    plate_stack $bottom 0.26 [expr {[edge $dev bottom] + 0.5}] $y_land
    return [list $top $bottom]
}

proc cmfb_first::draw {} {
    variable sizes
    variable ends
    variable ports
    variable trunks
    variable tracks
    variable ring_inset

    cellname create cmfb_first
    load cmfb_first
    units microns
    snap internal

    # generated devices
    foreach name {XMND XMNO XMTA XMTB} {
        set dev($name) [mos $name $name [size $name nf] viagb 100]
    }
    foreach name {XMOS XMDS XMDR XMOR} {
        set dev($name) [mos $name $name [size $name nf] viagt 100]
    }
    foreach name {XMA2 XMB1 XMB2} {
        if {[dict get $sizes $name] ne [dict get $sizes XMA1]} {
            error "split pair devices differ: $name"
        }
    }
    set half [size XMA1 nf]
    foreach {name key} {XMA XMA1 XMB XMB1} {
        set dev($name) [mos $name $key [expr {2 * $half + 2}]]
    }
    set dev(XRC) [res XRC]
    set units [size XCC units]
    set rows [size XCC rows]
    set columns {}
    for {set c 0} {$c * $rows < $units} {incr c} {
        set dev(XCC$c) [mim XCC$c XCC [expr {min($rows, $units - $c * $rows)}]]
        lappend columns XCC$c
    }
    foreach name {XCMP XCMN} {
        set dev($name) [mim $name $name 1]
    }

    # trunks and pins along the south edge
    foreach net $trunks {
        set trunk_y($net) [expr {1.0 + 0.9 * [lsearch $trunks $net]}]
        set reach($net) {}
    }
    foreach net $ports {
        set pin_x($net) [expr {1.5 + 4.0 * [lsearch $ports $net]}]
        lappend reach($net) [expr {$pin_x($net) + 0.5}]
    }
    set y_dev [expr {$trunk_y([lindex $trunks end]) + 1.2}]

    # row one, output mirror nfets and tails, top aligned
    set row {XMND XMNO XMTA XMTB}
    set r1_top [expr {$y_dev + [tcl::mathfunc::max {*}[lmap name $row {dict get $dev($name) height}]]}]
    set x 0.0
    foreach name $row {
        place dev($name) $x [expr {$r1_top - [dict get $dev($name) height]}]
        set x [expr {$x + [dict get $dev($name) width] + 0.5}]
    }

    # each row drops to its own bus levels, so that stripes from above and
    # below never overlap, and nets shared by two rows meet on a track
    set y [expr {$r1_top + 0.3}]
    foreach bus {NMIR.1 CTL1.1 TAILA.1 TAILB.1 TAILA.2 TAILB.2} {
        set level($bus) $y
        set y [expr {$y + 0.8}]
    }

    # row two, the split pairs, their guard rings sharing the middle bar
    set r2_bottom [expr {$y - 0.4}]
    place dev(XMA) 0.0 $r2_bottom
    set inset [dict get $ring_inset n]
    place dev(XMB) [expr {[edge $dev(XMA) right] - 2 * $inset}] $r2_bottom
    set y [expr {[edge $dev(XMA) top] + 0.5}]
    foreach bus {VO1P.2 SENSE.2 REFSIDE.2 SENSE.3 REFSIDE.3 CTL1.3 NMIR.3} {
        set level($bus) $y
        set y [expr {$y + 0.8}]
    }

    # row three, the pfet mirrors, top aligned and abutted so that their wells merge
    set row {XMOS XMDS XMDR XMOR}
    set r3_top [expr {$y - 0.3 + [tcl::mathfunc::max {*}[lmap name $row {dict get $dev($name) height}]]}]
    set x 0.0
    foreach name $row {
        place dev($name) $x [expr {$r3_top - [dict get $dev($name) height]}]
        set x [expr {$x + [dict get $dev($name) width]}]
    }

    # channel
    set right [expr {$pin_x([lindex $ports end]) + 1.0}]
    foreach name {XMTB XMB XMOR} {
        set right [expr {max($right, [edge $dev($name) right])}]
    }
    set x [expr {$right + 1.0}]
    foreach net $tracks {
        set track_x($net) $x
        set track_y($net) {}
        set x [expr {$x + 0.8}]
    }
    foreach net {TAILA TAILB} {lappend track_y($net) $level($net.1) $level($net.2)}
    foreach net {SENSE REFSIDE} {lappend track_y($net) $level($net.2) $level($net.3)}
    foreach net {NMIR CTL1} {lappend track_y($net) $level($net.1) $level($net.3)}
    foreach bus {TAILA.1 TAILB.1 TAILA.2 TAILB.2 SENSE.2 REFSIDE.2 SENSE.3 REFSIDE.3
                 NMIR.1 CTL1.1 NMIR.3 CTL1.3} {
        lappend bus_x($bus) $track_x([lindex [split $bus .] 0])
    }
    lappend track_y(VO1P) $level(VO1P.2)
    lappend track_y(VO1N) [ring_y $dev(XMA) top]
    lappend track_y(REF1) [ring_y $dev(XMA) bottom]
    lappend track_y(IBIAS) [gate_y $dev(XMTA) top]
    lappend track_y(VDD) [ring_y $dev(XMDS) top]

    # row one wiring
    foreach {name drain} {XMND NMIR XMNO CTL1 XMTA TAILA XMTB TAILB} {
        set d $dev($name)
        set levels [list VSS [list [ring_y $d bottom] $trunk_y(VSS)] $drain $level($drain.1)]
        if {$name eq "XMND"} {dict lappend levels NMIR {*}[gate_rows $d]}
        set nets [alternating VSS $drain [dict get $d nf]]
        stripes $d $nets $levels
        gate_bars $d
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $nets $k] eq "VSS"} {
                lappend reach(VSS) [stripe_x $d $k]
            } else {
                lappend bus_x($drain.1) [stripe_x $d $k]
            }
        }
    }
    # top gate bars joined across each mirror and across the tails
    foreach {first last} {XMND XMNO XMTA XMTB} {
        hwire metal1 [finger_x $dev($first) 0] \
            [finger_x $dev($last) [expr {[dict get $dev($last) nf] - 1}]] \
            [gate_y $dev($first) top] 0.115
    }
    hwire metal1 [finger_x $dev(XMTA) 0] $track_x(IBIAS) [gate_y $dev(XMTA) top] 0.115

    # row two wiring
    set stub 0.15
    set ref_x {}
    foreach {name source gate} {XMA TAILA VO1P XMB TAILB VO1N} {
        set d $dev($name)
        lassign [pair_row $half $source] fingers nets
        set nf [llength $fingers]
        stripes $d $nets [list SENSE $level(SENSE.2) REFSIDE $level(REFSIDE.2) \
            $source $level($source.2)]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend bus_x([lindex $nets $k].2) [stripe_x $d $k]
        }

        set top [gate_y $d top]
        set bottom [gate_y $d bottom]
        set ring_top [ring_y $d top]
        set ring_bottom [ring_y $d bottom]
        set bar [expr {$gate eq "VO1P" ? $level(VO1P.2) : $ring_top}]
        set stripe_top [expr {[center $d y] + [dict get $d w] / 2.0 - 0.3}]
        set gate_x {}
        for {set f 0} {$f < $nf} {incr f} {
            set x [finger_x $d $f]
            switch [lindex $fingers $f] {
                dummy {
                    # a dummy's gate joins its outer stripe, so that LVS drops it
                    set outer [expr {$f == 0 ? -1 : 1}]
                    set xs [stripe_x $d [expr {$f == 0 ? 0 : $nf}]]
                    rect metal1 [expr {$xs + 0.115 * $outer}] $stripe_top $x [expr {$top + 0.115}]
                }
                x {
                    rect metal1 [expr {$x - $stub}] $top [expr {$x + $stub}] $bar
                    lappend gate_x $x
                }
                y {
                    rect metal1 [expr {$x - $stub}] $bottom [expr {$x + $stub}] $ring_bottom
                    lappend ref_x $x
                }
            }
        }
        hwire metal1 [lindex $gate_x 0] $track_x($gate) $bar [expr {$gate eq "VO1P" ? 0.2 : 0.15}]
    }
    hwire metal1 [lindex $ref_x 0] $track_x(REF1) [ring_y $dev(XMA) bottom] 0.15

    # the pair's guard ring joins row one's in local interconnect
    set x [expr {[edge $dev(XMND) left] + 0.6}]
    rect locali [expr {$x - 0.2}] [ring_y $dev(XMND) top] \
        [expr {$x + 0.2}] [ring_y $dev(XMA) bottom]

    # row three wiring
    foreach {name drain} {XMOS CTL1 XMDS SENSE XMDR REFSIDE XMOR NMIR} {
        set d $dev($name)
        set levels [list VDD [ring_y $d top] $drain $level($drain.3)]
        if {$name in {XMDS XMDR}} {dict lappend levels $drain {*}[gate_rows $d]}
        set nets [alternating VDD $drain [dict get $d nf]]
        stripes $d $nets $levels
        gate_bars $d
        for {set k 1} {$k < [llength $nets]} {incr k 2} {
            lappend bus_x($drain.3) [stripe_x $d $k]
        }
    }
    # top gate bars joined across each mirror group
    foreach {first last} {XMOS XMDS XMDR XMOR} {
        hwire metal1 [finger_x $dev($first) 0] \
            [finger_x $dev($last) [expr {[dict get $dev($last) nf] - 1}]] \
            [gate_y $dev($first) top] 0.115
    }
    hwire metal1 [expr {[edge $dev(XMOS) left] + 0.3}] $track_x(VDD) \
        [ring_y $dev(XMOS) top] 0.115

    # buses in the gaps between the rows
    foreach bus [array names bus_x] {
        hwire metal1 [tcl::mathfunc::min {*}$bus_x($bus)] [tcl::mathfunc::max {*}$bus_x($bus)] \
            $level($bus)
    }

    # miller caps over the transistors, with jogs to the tracks under them
    set jog(VO1P) [expr {$r3_top + 0.6}]
    set jog(VO1N) [expr {$r3_top + 1.4}]
    set jog(CTL1) [expr {$r3_top + 2.2}]
    set x 1.0
    foreach {name net} {XCMP VO1P XCMN VO1N} {
        place dev($name) $x [expr {$jog(CTL1) + 2.6}]
        set y_land [expr {$jog($net) - 0.5}]
        foreach xs [cap_stacks $dev($name) $y_land] n [list $net CTL1] {
            rect metal2 [expr {$xs - 0.5}] $y_land [expr {$xs + 0.5}] $jog($n)
            via1 $xs $jog($n)
            lappend jog_x($n) $xs
        }
        set x [expr {[edge $dev($name) right] + 2.0}]
    }
    if {$x - 2.0 > $track_x([lindex $tracks 0]) - 1.0} {
        error "the miller caps are wider than the transistor rows under them"
    }
    foreach net {VO1P VO1N CTL1} {
        hwire metal1 [tcl::mathfunc::min {*}$jog_x($net)] $track_x($net) $jog($net)
        lappend track_y($net) $jog($net)
    }

    # tracks, down to their trunks
    foreach net $tracks {
        set x $track_x($net)
        set ys $track_y($net)
        foreach y $ys {via1 $x $y}
        if {[info exists trunk_y($net)]} {
            lappend ys $trunk_y($net)
            lappend reach($net) $x
        }
        vwire metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # series resistor
    place dev(XRC) [expr {$track_x([lindex $tracks end]) + 1.5}] $y_dev
    foreach {xe ye} [snake $dev(XRC)] net [dict get $ends XRC] {
        via1 $xe $ye
        vwire metal2 $xe $ye $trunk_y($net)
        lappend reach($net) $xe
    }
    set xr [center $dev(XRC) x]
    set yr [ring_y $dev(XRC) bottom]
    via1 $xr $yr
    vwire metal2 $xr $yr $trunk_y(VSS)
    lappend reach(VSS) $xr
    set x [expr {[edge $dev(XRC) right] + 1.0}]

    # loop capacitor array, one generated column each
    set x [expr {$x + 1.0}]
    foreach name $columns {
        place dev($name) $x [expr {$y_dev + 4.0}]
        foreach xs [cap_stacks $dev($name) $y_dev] net {COMP VDD} {
            vwire metal2 $xs $y_dev $trunk_y($net)
            lappend reach($net) $xs
        }
        set x [expr {[edge $dev($name) right] + 1.5}]
    }

    # trunks, with a via where each wire lands; a wire that lands beside
    # its own pin is merged with it in metal2 to leave no narrow gap
    foreach net $trunks {
        set xs $reach($net)
        set y $trunk_y($net)
        hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.25
        foreach xv $xs {
            if {[info exists pin_x($net)]} {
                set xp [expr {$pin_x($net) + 0.5}]
                if {$xv == $xp} continue
                if {abs($xv - $xp) < 1.5} {hwire metal2 $xv $xp $y 0.25}
            }
            via1 $xv $y
        }
    }

    # pins on the south edge
    foreach net $ports {
        set x1 $pin_x($net)
        set x2 [expr {$x1 + 1.0}]
        set y $trunk_y($net)
        rect metal2 $x1 0 $x2 [expr {$y + 0.25}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
        box [um $x1] 0um [um $x2] 1um
        label $net FreeSans 0.4 0 0 0 c metal2
        port make
    }

    select top cell
    save cmfb_first
    writeall force {*}[cellname list children cmfb_first]
}

proc draw_cmfb_first {} {
    cmfb_first::draw
}
