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
        XCC  {device cap_mim_m3_1  W 28.7 L 28.7 units 12 columns 4}
        XCMP {device cap_mim_m3_1  W 6.9  L 6.9}
        XCMN {device cap_mim_m3_1  W 6.9  L 6.9}
    }

    # resistor ends, the first on segment one
    variable ends {XRC {CTL1 COMP}}

    # pins in the subcircuit's port order and outward from the capacitor
    # array, horizontal trunks lowest first, and the vertical tracks between
    # the transistors and the resistor
    variable ports {VDD VSS IBIAS VO1P VO1N REF1 CTL1}
    variable pin_order {VSS VO1P IBIAS REF1 VDD VO1N CTL1}
    variable trunks {IBIAS REF1 VO1P VO1N CTL1 VDD VSS}
    variable tracks {TAILA TAILB SENSE REFSIDE NMIR CTL1 VO1P VO1N REF1 IBIAS VDD}

    # MIM spacing (capm.2a), MIM to other metal3 (capm.11) and metal4 beside
    # a wide plate (met4.5b)
    variable mim_space 0.84
    variable mim_clear 1.34
    variable wide_space 0.4
}

proc cmfb_first::size {name key} {
    variable sizes
    return [dict get $sizes $name $key]
}

proc cmfb_first::mos {name key nf args} {
    set device [size $key device]
    set w [expr {double([size $key W]) / [size $key nf]}]
    set l [size $key L]
    set bb [draw::aside $device $name w $w l $l nf $nf guard 1 {*}$args]
    return [draw::mos $bb $w $l $nf [string range $device 0 3]]
}

proc cmfb_first::gate_rows {dev} {
    set rows [list [draw::padtop $dev]]
    if {[dict get $dev alternate]} {lappend rows [draw::padbottom $dev]}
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
    set y0 [dict get $dev y]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set x [draw::strip $dev $k]
        set ys [dict get $levels [lindex $nets $k]]
        draw::via1x $x $y0
        foreach y $ys {draw::via1x $x $y}
        set all [concat $y0 $ys]
        draw::vwire metal2 $x [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] 0.13
    }
}

# bars over both rows of gate contacts; where the generator alternates the
# contacts, a jumper beside the last stripe joins the two bars
proc cmfb_first::gate_bars {dev} {
    set nf [dict get $dev nf]
    set x1 [expr {[draw::gate $dev 1] - 0.1}]
    set x2 [expr {[draw::gate $dev $nf] + 0.1}]
    if {[dict get $dev alternate]} {
        set x2 [expr {[draw::strip $dev $nf] + 0.5}]
        foreach y [list [draw::padtop $dev] [draw::padbottom $dev]] {draw::via1x $x2 $y}
        draw::vwire metal2 $x2 [draw::padbottom $dev] [draw::padtop $dev] 0.13
    }
    foreach y [list [draw::padtop $dev] [draw::padbottom $dev]] {draw::hwire metal1 $x1 $x2 $y 0.115}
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
    return [draw::aside res_high_po_$variant $name w $w l [expr {double([size $name L]) / $nx}] \
        nx $nx guard 1 viagb 100]
}

# segments joined in series, so that both ends are at the bottom
proc cmfb_first::snake {name bb} {
    set w [size $name W]
    set nx [size $name segments]
    set l [expr {double([size $name L]) / $nx}]
    set half [expr {$w / 2.0 - 0.05}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        lassign [draw::head $bb $l [expr {$k % 2 ? "s" : "n"}]] y1 y2
        draw::rect metal1 [expr {[draw::segment $bb $w $nx $k] - $half}] $y1 \
            [expr {[draw::segment $bb $w $nx [expr {$k + 1}]] + $half}] $y2
    }
    lassign [draw::head $bb $l s] y1 y2
    set points {}
    foreach k [list 0 [expr {$nx - 1}]] {
        lappend points [draw::segment $bb $w $nx $k] [expr {($y1 + $y2) / 2.0}]
    }
    return $points
}

proc cmfb_first::mim {name key} {
    return [draw::aside cap_mim_m3_1 $name w [size $key W] l [size $key L]]
}

# turns a placed cell clockwise by a multiple of 90 degrees
proc cmfb_first::turn {name degrees} {
    select cell $name
    clockwise $degrees
    select clear
    return [draw::bbox $name]
}

# metal3 under a plate's metal4, via3 at y3 and via2 at y2 on one x
proc cmfb_first::landing {x y2 y3} {
    draw::rect metal3 [expr {$x - 0.3}] [expr {min($y2, $y3) - 0.35}] [expr {$x + 0.3}] [expr {max($y2, $y3) + 0.35}]
    draw::via2 $x $y2
    draw::via3 $x $y3
}

proc cmfb_first::draw {} {
    variable sizes
    variable ends
    variable ports
    variable pin_order
    variable trunks
    variable tracks
    variable mim_space
    variable mim_clear
    variable wide_space

    draw::begin cmfb_first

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
    set bbox(XRC) [res XRC]
    set units [size XCC units]
    for {set k 0} {$k < $units} {incr k} {
        mim XCC$k XCC
    }
    foreach name {XCMP XCMN} {
        mim $name $name
    }

    # loop capacitor array over the whole block, every unit turned so that
    # its bottom plate contact runs along its south edge. The generator's top
    # plate metal4 lies 0.195 um inside the MIM and its contact strip 0.02 um
    # inside the plate's edge, which sets the row pitch by met4.5b. The contact
    # strips of the lowest row keep the MIMs more than 1.34 um from the pin
    # edge, so that the core's channel tracks may run close beyond it.
    set w [size XCC W]
    set columns [size XCC columns]
    set rows [expr {$units / $columns}]
    set unit [turn XCC0 90]
    set unit_w [draw::width $unit]
    set unit_h [draw::height $unit]
    set margin [expr {($unit_w - $w) / 2.0}]
    set pitch_x [expr {$w + $mim_space}]
    set pitch_y [expr {$unit_h - 0.02 + $wide_space - $margin - 0.195}]
    for {set k 0} {$k < $units} {incr k} {
        if {$k > 0} {turn XCC$k 90}
        draw::moveto XCC$k [expr {($k % $columns) * $pitch_x}] [expr {($k / $columns) * $pitch_y}]
    }
    set array_e [expr {($columns - 1) * $pitch_x + $unit_w}]
    set array_n [expr {($rows - 1) * $pitch_y + $unit_h}]

    # strip east of the array, as drawn before the block is turned over, for
    # the small caps, their landings and the pins. The core lands each pin on
    # metal3 just inside the south edge, which must not touch the array's
    # bottom plate, so no pin may sit under it.
    set strip [expr {$array_e + $mim_clear - $margin}]
    set spine [expr {$array_e + 0.55}]

    # trunks and pins along the south edge
    foreach net $trunks {
        set trunk_y($net) [expr {1.0 + 0.9 * [lsearch $trunks $net]}]
        set reach($net) {}
    }
    foreach net $pin_order {
        set pin_x($net) [expr {$strip + 0.5 + 1.0 * [lsearch $pin_order $net]}]
        set pin_top($net) [expr {$trunk_y($net) + 0.25}]
        lappend reach($net) $pin_x($net)
    }
    set y_dev [expr {$trunk_y([lindex $trunks end]) + 1.2}]

    # row one, output mirror nfets and tails, top aligned
    set row {XMND XMNO XMTA XMTB}
    set r1_top [expr {$y_dev + [tcl::mathfunc::max {*}[lmap name $row {draw::height [dict get $dev($name) bb]}]]}]
    set x 0.0
    foreach name $row {
        set bb [dict get $dev($name) bb]
        set dev($name) [draw::place $name $dev($name) $x [expr {$r1_top - [draw::height $bb]}]]
        set x [expr {$x + [draw::width $bb] + 0.5}]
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
    set dev(XMA) [draw::place XMA $dev(XMA) 0.0 $r2_bottom]
    set bar [draw::guard [dict get $dev(XMA) bb] e nfet]
    set bb [dict get $dev(XMB) bb]
    set x [expr {$bar - ([draw::guard $bb w nfet] - [draw::edge $bb w])}]
    set dev(XMB) [draw::place XMB $dev(XMB) $x $r2_bottom]
    set y [expr {[draw::edge [dict get $dev(XMA) bb] n] + 0.5}]
    foreach bus {VO1P.2 SENSE.2 REFSIDE.2 SENSE.3 REFSIDE.3 CTL1.3 NMIR.3} {
        set level($bus) $y
        set y [expr {$y + 0.8}]
    }

    # row three, the pfet mirrors, top aligned and abutted so that their wells merge
    set row {XMOS XMDS XMDR XMOR}
    set r3_top [expr {$y - 0.3 + [tcl::mathfunc::max {*}[lmap name $row {draw::height [dict get $dev($name) bb]}]]}]
    set x 0.0
    foreach name $row {
        set bb [dict get $dev($name) bb]
        set dev($name) [draw::place $name $dev($name) $x [expr {$r3_top - [draw::height $bb]}]]
        set x [expr {$x + [draw::width $bb]}]
    }

    # rows slid east, so that the resistor beyond their tracks ends under
    # the array's east edge, close to the strip
    set right 0.0
    foreach name {XMTB XMB XMOR} {
        set right [expr {max($right, [draw::edge [dict get $dev($name) bb] e])}]
    }
    set shift [expr {$array_e - 1.0 - [draw::width $bbox(XRC)] - 1.5 - 0.8 * ([llength $tracks] - 1) - 1.0 - $right}]
    foreach name [array names dev] {
        lassign [dict get $dev($name) bb] x0 y0
        set dev($name) [draw::place $name $dev($name) [expr {$x0 + $shift}] $y0]
    }
    set right [expr {$right + $shift}]

    # channel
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
    lappend track_y(VO1N) [draw::guard [dict get $dev(XMA) bb] n nfet]
    lappend track_y(REF1) [draw::guard [dict get $dev(XMA) bb] s nfet]
    lappend track_y(IBIAS) [draw::padtop $dev(XMTA)]
    lappend track_y(VDD) [draw::guard [dict get $dev(XMDS) bb] n pfet]

    # row one wiring
    foreach {name drain} {XMND NMIR XMNO CTL1 XMTA TAILA XMTB TAILB} {
        set d $dev($name)
        set levels [list VSS [list [draw::guard [dict get $d bb] s nfet] $trunk_y(VSS)] $drain $level($drain.1)]
        if {$name eq "XMND"} {dict lappend levels NMIR {*}[gate_rows $d]}
        set nets [alternating VSS $drain [dict get $d nf]]
        stripes $d $nets $levels
        gate_bars $d
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $nets $k] eq "VSS"} {
                lappend reach(VSS) [draw::strip $d $k]
            } else {
                lappend bus_x($drain.1) [draw::strip $d $k]
            }
        }
    }
    # top gate bars joined across each mirror and across the tails
    foreach {first last} {XMND XMNO XMTA XMTB} {
        draw::hwire metal1 [draw::gate $dev($first) 1] [draw::gate $dev($last) [dict get $dev($last) nf]] \
            [draw::padtop $dev($first)] 0.115
    }
    draw::hwire metal1 [draw::gate $dev(XMTA) 1] $track_x(IBIAS) [draw::padtop $dev(XMTA)] 0.115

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
            lappend bus_x([lindex $nets $k].2) [draw::strip $d $k]
        }

        set top [draw::padtop $d]
        set bottom [draw::padbottom $d]
        set ring_top [draw::guard [dict get $d bb] n nfet]
        set ring_bottom [draw::guard [dict get $d bb] s nfet]
        set bar [expr {$gate eq "VO1P" ? $level(VO1P.2) : $ring_top}]
        set stripe_top [expr {[draw::top $d] - 0.3}]
        set gate_x {}
        for {set f 0} {$f < $nf} {incr f} {
            set x [draw::gate $d [expr {$f + 1}]]
            switch [lindex $fingers $f] {
                dummy {
                    # a dummy's gate joins its outer stripe, so that LVS drops it
                    set outer [expr {$f == 0 ? -1 : 1}]
                    set xs [draw::strip $d [expr {$f == 0 ? 0 : $nf}]]
                    draw::rect metal1 [expr {$xs + 0.115 * $outer}] $stripe_top $x [expr {$top + 0.115}]
                }
                x {
                    draw::rect metal1 [expr {$x - $stub}] $top [expr {$x + $stub}] $bar
                    lappend gate_x $x
                }
                y {
                    draw::rect metal1 [expr {$x - $stub}] $bottom [expr {$x + $stub}] $ring_bottom
                    lappend ref_x $x
                }
            }
        }
        draw::hwire metal1 [lindex $gate_x 0] $track_x($gate) $bar [expr {$gate eq "VO1P" ? 0.2 : 0.15}]
    }
    draw::hwire metal1 [lindex $ref_x 0] $track_x(REF1) [draw::guard [dict get $dev(XMA) bb] s nfet] 0.15

    # the pair's guard ring joins row one's in local interconnect
    set x [expr {[draw::edge [dict get $dev(XMND) bb] w] + 0.6}]
    draw::rect locali [expr {$x - 0.2}] [draw::guard [dict get $dev(XMND) bb] n nfet] \
        [expr {$x + 0.2}] [draw::guard [dict get $dev(XMA) bb] s nfet]

    # row three wiring
    foreach {name drain} {XMOS CTL1 XMDS SENSE XMDR REFSIDE XMOR NMIR} {
        set d $dev($name)
        set levels [list VDD [draw::guard [dict get $d bb] n pfet] $drain $level($drain.3)]
        if {$name in {XMDS XMDR}} {dict lappend levels $drain {*}[gate_rows $d]}
        set nets [alternating VDD $drain [dict get $d nf]]
        stripes $d $nets $levels
        gate_bars $d
        for {set k 1} {$k < [llength $nets]} {incr k 2} {
            lappend bus_x($drain.3) [draw::strip $d $k]
        }
    }
    # top gate bars joined across each mirror group
    foreach {first last} {XMOS XMDS XMDR XMOR} {
        draw::hwire metal1 [draw::gate $dev($first) 1] [draw::gate $dev($last) [dict get $dev($last) nf]] \
            [draw::padtop $dev($first)] 0.115
    }
    draw::hwire metal1 [expr {[draw::edge [dict get $dev(XMOS) bb] w] + 0.3}] $track_x(VDD) \
        [draw::guard [dict get $dev(XMOS) bb] n pfet] 0.115

    # buses in the gaps between the rows
    foreach bus [array names bus_x] {
        draw::hwire metal1 [tcl::mathfunc::min {*}$bus_x($bus)] [tcl::mathfunc::max {*}$bus_x($bus)] \
            $level($bus) 0.2
    }

    # tracks, down to their trunks
    foreach net $tracks {
        set x $track_x($net)
        set ys $track_y($net)
        foreach y $ys {draw::via1x $x $y}
        if {[info exists trunk_y($net)]} {
            lappend ys $trunk_y($net)
            lappend reach($net) $x
        }
        draw::vwire metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.13
    }

    # series resistor, its COMP end run east on metal2 to the strip
    set bbox(XRC) [draw::moveto XRC [expr {$track_x([lindex $tracks end]) + 1.5}] $y_dev]
    foreach {xe ye} [snake XRC $bbox(XRC)] net [dict get $ends XRC] {
        draw::via1x $xe $ye
        if {$net eq "COMP"} {
            set comp [list $xe $ye]
        } else {
            draw::vwire metal2 $xe $ye $trunk_y($net) 0.13
            lappend reach($net) $xe
        }
    }
    set xr [draw::cx $bbox(XRC)]
    set yr [draw::guard $bbox(XRC) s res]
    draw::via1x $xr $yr
    draw::vwire metal2 $xr $yr $trunk_y(VSS) 0.13
    lappend reach(VSS) $xr

    # the array's top plates joined along each row and up a metal4 spine in
    # the strip, which drops to COMP's landing
    lassign $comp xe ye
    set x_comp [expr {$strip + 0.4}]
    landing $x_comp $ye [expr {$ye + 0.7}]
    draw::hwire metal2 $xe $x_comp $ye 0.15
    draw::hwire metal4 $spine $x_comp [expr {$ye + 0.7}] 0.22
    set y_spine {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y + $unit_h - $margin - $w / 2.0}]
        draw::rect metal4 [expr {$margin + $w / 2.0}] [expr {$y - 1.0}] [expr {$spine + 0.25}] [expr {$y + 1.0}]
        lappend y_spine $y
    }
    draw::vwire metal4 $spine [expr {$ye + 0.7}] [tcl::mathfunc::max {*}$y_spine] 0.25

    # bottom plates merged across the gaps between columns, and taken to VDD
    # through the first gap, west of the transistors
    for {set c 1} {$c < $columns} {incr c} {
        draw::rect metal3 [expr {($c - 1) * $pitch_x + $unit_w}] 0 [expr {$c * $pitch_x}] $array_n
    }
    set x_vdd [expr {($unit_w + $pitch_x) / 2.0}]
    if {$x_vdd + 1.0 > [draw::edge [dict get $dev(XMND) bb] w]} {
        error "the array's supply via is under the transistors"
    }
    draw::vwire metal2 $x_vdd $trunk_y(VDD) [expr {$trunk_y(VDD) + 1.2}] 0.2
    foreach dy {0.7 1.2} {draw::via2 $x_vdd [expr {$trunk_y(VDD) + $dy}]}
    lappend reach(VDD) $x_vdd

    # miller caps in the strip, mirror images about the landings of their
    # top plates, their bottom plate contacts outermost
    set bb [turn XCMP 90]
    set small_w [size XCMP W]
    set small_margin [expr {([draw::width $bb] - $small_w) / 2.0}]
    set extension [expr {[draw::height $bb] - $small_w - $small_margin}]
    set y0 [expr {$ye + 1.05 + $wide_space}]
    set bbox(XCMP) [draw::moveto XCMP $strip $y0]
    set band [expr {$y0 + $extension + $small_w + $mim_clear + 0.05}]
    turn XCMN 270
    set bbox(XCMN) [draw::moveto XCMN $strip [expr {$band + 1.4 + $mim_clear + 0.05 - $small_margin}]]
    set east [draw::edge $bbox(XCMP) e]

    set plate_p [expr {[draw::edge $bbox(XCMP) n] - $small_margin - 0.4}]
    set plate_n [expr {[draw::edge $bbox(XCMN) s] + $small_margin + 0.4}]
    foreach {net y2 y3 plate} [list VO1P [expr {$band + 1.05}] [expr {$band + 0.35}] $plate_p \
                                   VO1N [expr {$band + 0.35}] [expr {$band + 1.05}] $plate_n] {
        landing $pin_x($net) $y2 $y3
        draw::vwire metal4 $pin_x($net) $y3 $plate 0.25
        set pin_top($net) $y2
    }
    set ctl [list [expr {[draw::edge $bbox(XCMP) s] + 1.0}] [expr {[draw::edge $bbox(XCMN) n] - 1.0}]]
    foreach y $ctl {draw::via2 $pin_x(CTL1) $y}
    set pin_top(CTL1) [lindex $ctl 1]

    # trunks, with a via where each wire lands; a wire that lands beside
    # its own pin is merged with it in metal2 to leave no narrow gap
    foreach net $trunks {
        set xs $reach($net)
        set y $trunk_y($net)
        draw::hwire metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.25
        foreach xv $xs {
            set xp $pin_x($net)
            if {$xv != $xp && abs($xv - $xp) < 1.5} {draw::hwire metal2 $xv $xp $y 0.25}
            draw::via1x $xv $y
        }
    }

    # pins on the south edge, those of the miller caps' nets run on up to them
    foreach net $ports {
        set x1 [expr {$pin_x($net) - 0.25}]
        set x2 [expr {$pin_x($net) + 0.25}]
        draw::rect metal2 $x1 0 $x2 $pin_top($net)
        draw::pin $net metal2 $x1 0 $x2 1
    }
    if {$pin_x([lindex $pin_order end]) + 0.25 > $east} {
        error "the pins run past the strip"
    }

    # the block is drawn with its strip east and then turned over, so that
    # its pins come nearest the core's west end, where the CTL1 track starts.
    # Its cells are unexpanded first, because an area selection would
    # otherwise copy their paint into the block.
    select top cell
    lassign [box values] x0 y0
    unexpand
    select area
    sideways
    move to [draw::um $x0] [draw::um $y0]
    select clear

    select top cell
    save cmfb_first
    writeall force {*}[cellname list children cmfb_first]
}

proc draw_cmfb_first {} {
    cmfb_first::draw
}
