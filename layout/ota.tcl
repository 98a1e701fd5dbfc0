namespace eval ota {

    # device sizes, W is the total width as in cells/
    variable sizes {
        XMB  {w 64   l 1    nf 8}
        XMT  {w 192  l 1    nf 24}
        XMRS {w 192  l 1    nf 24}
        XM1  {w 20   l 1    nf 4}
        XM2  {w 20   l 1    nf 4}
        XM3  {w 20   l 1    nf 2}
        XM4  {w 20   l 1    nf 2}
        XM5  {w 800  l 0.25 nf 80}
        XM6  {w 800  l 0.25 nf 80}
        XMR  {w 220  l 0.25 nf 22}
        XM9  {w 44   l 1    nf 4}
        XM10 {w 44   l 1    nf 4}
        XMDP {w 8    l 0.25 nf 2}
        XMDN {w 8    l 0.25 nf 2}
        XMXP {w 12   l 0.25 nf 3}
        XMXN {w 12   l 0.25 nf 3}
        XCC1 {w 20   l 20}
        XCC2 {w 20   l 20}
        XRZ1 {w 1.41 l 2.5}
        XRZ2 {w 1.41 l 2.5}
        XRSDP {w 0.35 l 26 nx 3}
        XRSXP {w 0.35 l 26 nx 3}
        XRSXN {w 0.35 l 26 nx 3}
        XRSDN {w 0.35 l 26 nx 3}
    }

    # common-mode load fingers west to east, with drain, gate and source.
    # P and N fingers alternate, as do the generator's gate contacts.
    variable load {XMDP XMDN XMXP XMXN XMXP XMXN XMXP XMXN XMDP XMDN}
    variable loadNets {
        XMDP {VO1P VO1P SDP}
        XMDN {VO1N VO1N SDN}
        XMXP {VO1P VO1N SXP}
        XMXN {VO1N VO1P SXN}
    }

    # source resistors west to east, each its segments in series
    variable degeneration {XRSDP SDP XRSXP SXP XRSXN SXN XRSDN SDN}

    # pins on the south edge, in the order of the subcircuit
    variable ports {VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE REF1}

    proc size {name key} {
        variable sizes
        return [dict get $sizes $name $key]
    }

    proc finger {name} {
        return [expr {double([size $name w]) / [size $name nf]}]
    }

    # matched devices are drawn from one entry, so both must agree
    proc same {a b} {
        variable sizes
        if {[dict get $sizes $a] ne [dict get $sizes $b]} {
            error "ota: $a and $b must have the same size"
        }
    }

    proc snap5 {v} {
        return [expr {round($v * 200.0) / 200.0}]
    }

    proc rect {layer x0 y0 x1 y1} {
        box [snap5 $x0]um [snap5 $y0]um [snap5 $x1]um [snap5 $y1]um
        paint $layer
    }

    # a via with its own landing on both metals
    proc via {type x0 y0 x1 y1} {
        switch $type {
            via1 {
                rect metal1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
                rect metal2 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
            }
            via2 {
                rect metal2 $x0 [expr {$y0 - 0.045}] $x1 [expr {$y1 + 0.045}]
                rect metal3 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
            }
            via3 {
                rect metal3 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
                rect metal4 [expr {$x0 - 0.01}] [expr {$y0 - 0.01}] [expr {$x1 + 0.01}] [expr {$y1 + 0.01}]
            }
        }
        rect $type $x0 $y0 $x1 $y1
    }

    # places a generated device with its bounding box at x, y and returns the box
    proc place {name device x y args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name {*}$args
        select cell $name
        move to [snap5 $x]um [snap5 $y]um
        select cell $name
        set bb [box values]
        select clear
        return $bb
    }

    proc moveto {name x y} {
        select cell $name
        move to [snap5 $x]um [snap5 $y]um
        select cell $name
        set bb [box values]
        select clear
        return $bb
    }

    proc flip {name} {
        select cell $name
        set bb [box values]
        sideways
        move to [lindex $bb 0]um [lindex $bb 1]um
        select cell $name
        set bb [box values]
        select clear
        return $bb
    }

    proc width {bb} {return [expr {[lindex $bb 2] - [lindex $bb 0]}]}
    proc cx {bb} {return [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]}
    proc cy {bb} {return [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]}

    # geometry of a generated MOSFET with both gate contacts, read from its box.
    # The generator puts diffusion strips one pitch apart, each 0.23 wide in
    # metal1, and the gate contacts gpc beyond the diffusion ends.
    proc mos {bb w l nf type} {
        set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
        return [dict create bb $bb w $w l $l nf $nf gpc $gpc \
            pitch [expr {$l + 0.29}] x [cx $bb] y [cy $bb] \
            pad [expr {max($l / 2.0 - 0.02, 0.145)}]]
    }

    proc strip {m k} {
        dict with m {}
        return [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }

    proc gate {m j} {
        dict with m {}
        return [expr {$x + ($j - ($nf + 1) / 2.0) * $pitch}]
    }

    # diffusion ends and gate contact rows
    proc bottom {m} {dict with m {}; return [expr {$y - $w / 2.0}]}
    proc top {m} {dict with m {}; return [expr {$y + $w / 2.0}]}
    proc padtop {m} {dict with m {}; return [expr {$y + $w / 2.0 + $gpc}]}
    proc padbottom {m} {dict with m {}; return [expr {$y - $w / 2.0 - $gpc}]}

    # the guard ring's side metal1 runs 0.15 to 0.38 inside the device box
    proc ring {bb side} {
        lassign $bb x0 y0 x1 y1
        switch $side {
            w {return [list [expr {$x0 + 0.15}] $y0 [expr {$x0 + 0.38}] $y1]}
            e {return [list [expr {$x1 - 0.38}] $y0 [expr {$x1 - 0.15}] $y1]}
        }
    }

    # horizontal tracks that share the diffusion height, from the bottom up
    proc tracks {m count {gap 0.5}} {
        set lo [expr {[bottom $m] + 0.3}]
        set h [expr {([dict get $m w] - 0.6 - $gap * ($count - 1)) / $count}]
        set spans {}
        for {set i 0} {$i < $count} {incr i} {
            set y0 [expr {$lo + $i * ($h + $gap)}]
            lappend spans [list $y0 [expr {$y0 + $h}]]
        }
        return $spans
    }

    # via1 from a strip to the track over it
    proc tap {x span} {
        lassign $span y0 y1
        set x0 [expr {$x - 0.13}]
        set x1 [expr {$x + 0.13}]
        rect metal1 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        rect via1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
    }

    proc track {x0 x1 span} {
        lassign $span y0 y1
        rect metal2 $x0 $y0 $x1 $y1
    }

    # metal1 from a strip or gate contact at x, y to a line, via1 onto the line
    proc stub {x y span} {
        set ly [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        rect metal1 [expr {$x - 0.145}] [expr {min($y, $ly - 0.18)}] [expr {$x + 0.145}] [expr {max($y, $ly + 0.18)}]
        rect via1 [expr {$x - 0.13}] [expr {$ly - 0.13}] [expr {$x + 0.13}] [expr {$ly + 0.13}]
    }

    # via1 from a track onto the guard ring's metal1 where the track crosses it
    proc tie {bb side span} {
        lassign [ring $bb $side] x0 - x1 -
        lassign $span y0 y1
        if {$side eq "w"} {set x0 [expr {$x0 - 0.03}]} else {set x1 [expr {$x1 + 0.03}]}
        rect metal1 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        rect via1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
    }

    # two devices interleaved in one gencell: even strips alternate A and B, odd
    # strips are the common source on the supply track, tied to the ring at both ends
    proc interleave {m} {
        set bb [dict get $m bb]
        set nf [dict get $m nf]
        lassign [tracks $m 3] trackA trackB supply
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [strip $m $k]
            if {$k % 2} {
                tap $xs $supply
            } elseif {($k / 2) % 2 == 0} {
                tap $xs $trackA
            } else {
                tap $xs $trackB
            }
        }
        track [lindex $bb 0] [lindex $bb 2] $supply
        tie $bb w $supply
        tie $bb e $supply
        return [list $trackA $trackB $supply]
    }

    # a vertical metal3 line with via2 onto each metal2 span it names
    proc column {x0 x1 y0 y1 spans} {
        foreach span $spans {
            set y0 [expr {min($y0, [lindex $span 0])}]
            set y1 [expr {max($y1, [lindex $span 1])}]
        }
        rect metal3 $x0 $y0 $x1 $y1
        foreach span $spans {
            lassign $span s0 s1
            set c [expr {($s0 + $s1) / 2.0}]
            set h [expr {max(min(($s1 - $s0) / 2.0 - 0.05, 0.6), 0.14)}]
            via via2 [expr {$x0 + 0.05}] [expr {$c - $h}] [expr {$x1 - 0.05}] [expr {$c + $h}]
        }
    }

    # gate contacts of one row joined in metal1 over the whole strip range,
    # widened upwards to land a via1 row on it
    proc padline {m} {
        set py [padtop $m]
        set x0 [expr {[strip $m 0] - 0.115}]
        set x1 [expr {[strip $m [dict get $m nf]] + 0.115}]
        rect metal1 $x0 [expr {$py - 0.115}] $x1 [expr {$py + 0.145}]
        rect via1 [expr {$x0 + 0.05}] [expr {$py - 0.115}] [expr {$x1 - 0.05}] [expr {$py + 0.145}]
        return [list $x0 $x1 $py]
    }

    proc pin {name x0 x1 y1} {
        rect metal2 $x0 0 $x1 $y1
        box [snap5 $x0]um 0um [snap5 $x1]um 1um
        label $name FreeSans 0.4 0 0 0 c metal2
        port make
    }
}

proc draw_ota {} {
    foreach {a b} {XM1 XM2 XM3 XM4 XM5 XM6 XM9 XM10 XCC1 XCC2 XRZ1 XRZ2 XMDP XMDN XMXP XMXN
            XRSDP XRSDN XRSDP XRSXP XRSXP XRSXN} {ota::same $a $b}
    if {[ota::finger XMB] != [ota::finger XMT] || [ota::finger XMRS] != [ota::finger XMT]} {
        error "ota: the mirror group needs one finger width"
    }
    if {[ota::finger XMDP] != [ota::finger XMXP] || [ota::size XMDP l] != [ota::size XMXP l]} {
        error "ota: the common-mode load needs one finger size"
    }

    units microns
    snap internal
    # start from an empty cell, also where an older ota.mag is on disk
    load ota -silent
    select top cell
    select area
    delete

    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set ring {guard 1 viagb 0 viagt 0 viagl 100 viagr 100}

    set pinTop 6.0
    set rowN 7.0

    # mirror group, replica source, bias diode and tail
    set x 0.0
    foreach name {XMRS XMB XMT} {
        set w [ota::finger $name]
        set l [ota::size $name l]
        set nf [ota::size $name nf]
        set bb [ota::place $name $nfet $x $rowN w $w l $l nf $nf {*}$ring]
        set dev($name) [ota::mos $bb $w $l $nf nfet]
        set x [expr {[lindex $bb 2] + 0.6}]
    }

    # input pair, rows of dummy ABBA dummy over dummy BAAB dummy
    set w [ota::finger XM1]
    set l [ota::size XM1 l]
    set n [ota::size XM1 nf]
    set nfPair [expr {$n + 2}]
    set colTail [expr {[lindex [dict get $dev(XMT) bb] 2] + 1.0}]
    set colInp [expr {$colTail + 1.4}]
    set colVo1p [expr {$colInp + 4.0}]
    set pairX [expr {$colVo1p + 1.6}]
    set bbPair [ota::place XPAIR $lvt $pairX $rowN w $w l $l nf $nfPair m 2 doverlap 0 {*}$ring]
    set colVo1n [expr {[lindex $bbPair 2] + 1.0}]
    set colInn [expr {$colVo1n + 4.0}]

    # output sinks, interdigitated, with the output lines above them
    set colOutp [expr {$colInn + 4.0}]
    set colOutn [expr {$colOutp + 2.0 + 3.2}]
    set colNgate [expr {$colOutn + 2.0 + 3.4}]
    set w [ota::finger XM9]
    set l [ota::size XM9 l]
    set nf [expr {2 * [ota::size XM9 nf]}]
    set bb [ota::place XM9 $nfet [expr {$colInn + 2.0}] $rowN w $w l $l nf $nf {*}$ring]
    set dev(XM9) [ota::mos $bb $w $l $nf nfet]

    set rowNTop 0.0
    foreach bb [list $bbPair [dict get $dev(XM9) bb] [dict get $dev(XMT) bb]] {
        set rowNTop [expr {max($rowNTop, [lindex $bb 3])}]
    }
    set rowNRight [expr {max([lindex [dict get $dev(XM9) bb] 2], $colNgate + 1.6)}]

    # channel lines, which are also the lower gate lines of stage two
    set rowP [expr {$rowNTop + 2.3}]
    set lineVo1pLow [list [expr {$rowP - 0.8}] [expr {$rowP - 0.3}]]
    set lineVo1nLow [list [expr {$rowP - 1.8}] [expr {$rowP - 1.3}]]

    # stage two row, replica, interleaved XM5 and XM6, loads XM3 and XM4
    set w [ota::finger XMR]
    set l [ota::size XMR l]
    set nf [ota::size XMR nf]
    set bb [ota::place XMR $pfet 0 $rowP w $w l $l nf $nf {*}$ring]
    set dev(XMR) [ota::mos $bb $w $l $nf pfet]

    set w [ota::finger XM5]
    set l [ota::size XM5 l]
    set nf [expr {2 * [ota::size XM5 nf]}]
    set bb [ota::place XM5 $pfet [expr {[lindex $bb 2] + 1.6}] $rowP w $w l $l nf $nf {*}$ring]
    set dev(XM5) [ota::mos $bb $w $l $nf pfet]

    set w [ota::finger XM3]
    set l [ota::size XM3 l]
    set nf [expr {2 * [ota::size XM3 nf]}]
    set bb [ota::place XM3 $pfet [expr {[lindex $bb 2] + 1.6}] $rowP w $w l $l nf $nf {*}$ring]
    set dev(XM3) [ota::mos $bb $w $l $nf pfet]

    # shift the pfet row right where the nfet row is wider, so that the
    # output columns still cross stage two
    set shift [expr {$colOutn + 3.0 - ([lindex [dict get $dev(XM5) bb] 2] - 0.8)}]
    if {$shift > 0} {
        foreach name {XMR XM5 XM3} {
            set m $dev($name)
            lassign [dict get $m bb] x0 y0
            set bb [ota::moveto $name [expr {$x0 + $shift}] $y0]
            set dev($name) [ota::mos $bb [dict get $m w] [dict get $m l] [dict get $m nf] pfet]
        }
    }
    # common-mode load east of the loads, then its source resistors.
    # doverlap 0 gives every finger its own diffusion, so that each device keeps its own source.
    set w [ota::finger XMXP]
    set l [ota::size XMXP l]
    set nf [expr {[llength $ota::load] + 2}]
    set x [expr {[lindex [dict get $dev(XM3) bb] 2] + 1.6}]
    set bb [ota::place XCML $pfet $x $rowP w $w l $l nf $nf doverlap 0 {*}$ring]
    set dev(XCML) [ota::mos $bb $w $l $nf pfet]

    set resW [ota::size XRSDP w]
    set segments [ota::size XRSDP nx]
    set segmentL [ota::snap5 [expr {double([ota::size XRSDP l]) / $segments}]]
    set resDev sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $resW]]
    set bbS [ota::place XRS $resDev [expr {[lindex $bb 2] + 1.6}] $rowP w $resW l $segmentL \
        nx [expr {[llength $ota::degeneration] / 2 * $segments}] viagl 100]

    set rowPTop [lindex $bbS 3]
    foreach name {XMR XM5 XM3 XCML} {
        set rowPTop [expr {max($rowPTop, [lindex [dict get $dev($name) bb] 3])}]
    }
    set lineVo1nHigh [list [expr {$rowPTop + 0.3}] [expr {$rowPTop + 0.8}]]
    set lineVo1pHigh [list [expr {$rowPTop + 1.3}] [expr {$rowPTop + 1.8}]]
    set rail [list [expr {$rowPTop + 2.3}] [expr {$rowPTop + 4.3}]]

    set bb3 [dict get $dev(XM3) bb]
    set colLoadP [expr {[lindex $bb3 0] + 1.7}]
    set colLoadN [expr {$colLoadP + 1.0}]
    set colPgate [expr {max([ota::cx $bb3] + 1.5, $colNgate + 4.0)}]
    set colVdd [expr {max([lindex $bb3 2] + 1.0, $colPgate + 4.6)}]
    set right [expr {max($colVdd + 2.0 + 0.5, $rowNRight, [lindex $bbS 2])}]

    # VSS rail under the nfet row, strapped to the side of every ring.
    # Ring vias on two adjacent sides break mcon rules at the corner,
    # so the rings carry metal1 on their sides only.
    ota::rect metal1 0 [expr {$pinTop + 0.3}] [expr {[lindex $bbS 0] + 0.5}] [expr {$rowN + 0.1}]
    foreach bb [list [dict get $dev(XMRS) bb] [dict get $dev(XMB) bb] [dict get $dev(XMT) bb] \
            $bbPair [dict get $dev(XM9) bb]] {
        foreach side {w e} {
            lassign [ota::ring $bb $side] x0 - x1 -
            ota::rect metal1 $x0 [expr {$rowN + 0.05}] $x1 [expr {[ota::cy $bb] + 1.0}]
        }
    }
    lassign [ota::ring $bbS w] x0 - x1 -
    ota::rect metal1 $x0 [expr {$rowN + 0.05}] $x1 [ota::cy $bbS]

    # nfet mirror group
    set ibias {}
    foreach name {XMRS XMB XMT} {
        set m $dev($name)
        set bb [dict get $m bb]
        set nf [dict get $m nf]
        lassign [ota::tracks $m 2] drain vss
        lassign [ota::padline $m] px0 px1 py
        for {set k 1} {$k <= $nf} {incr k 2} {ota::tap [ota::strip $m $k] $vss}
        ota::track [lindex $bb 0] [lindex $bb 2] $vss
        ota::tie $bb w $vss
        ota::tie $bb e $vss
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xs [ota::strip $m $k]
            if {$name eq "XMB"} {
                # diode, drain strips run up into the gate line
                ota::rect metal1 [expr {$xs - 0.115}] [ota::top $m] [expr {$xs + 0.115}] $py
            } else {
                ota::tap $xs $drain
            }
        }
        lappend ibias $px0 $px1
        set spanDrain($name) $drain
    }
    set py [ota::padtop $dev(XMB)]
    set ibiasLine [list [expr {$py - 0.165}] [expr {$py + 0.195}]]
    ota::track [lindex $ibias 0] [lindex $ibias end] $ibiasLine

    set mrs $dev(XMRS)
    ota::track [expr {[ota::strip $mrs 0] - 0.2}] [expr {[ota::strip $mrs [dict get $mrs nf]] + 0.2}] $spanDrain(XMRS)
    set mt $dev(XMT)
    ota::track [expr {[ota::strip $mt 0] - 0.2}] [expr {$colTail + 0.9}] $spanDrain(XMT)

    # input pair fingers, dummies at both ends of each row
    set w [ota::finger XM1]
    set l [ota::size XM1 l]
    set fpitch [expr {$l + 0.86}]
    set rpitch [expr {$w + 1.09}]
    set half [expr {$l / 2.0 + 0.145}]
    set padHalf [expr {max($l / 2.0 - 0.02, 0.145)}]
    set pcx [ota::cx $bbPair]
    set pcy [ota::cy $bbPair]
    for {set r 0} {$r < 2} {incr r} {
        set yr [expr {$pcy + ($r - 0.5) * $rpitch}]
        set row [dict create w $w y $yr]
        lassign [ota::tracks $row 3] low mid high
        if {$r == 0} {
            set span(VO1P,$r) $low
            set span(VO1N,$r) $high
        } else {
            set span(VO1N,$r) $low
            set span(VO1P,$r) $high
        }
        set span(TAIL,$r) $mid
        set top [expr {$yr + $w / 2.0 + 0.275}]
        set bot [expr {$yr - $w / 2.0 - 0.275}]
        set span(INP,$r) [list [expr {$top - 0.15}] [expr {$top + 0.15}]]
        set span(INN,$r) [list [expr {$bot - 0.15}] [expr {$bot + 0.15}]]
        for {set j 1} {$j <= $n} {incr j} {
            set fc [expr {$pcx + ($j - ($nfPair - 1) / 2.0) * $fpitch}]
            set i [expr {$j - 1}]
            set isA [expr {($i % 4 == 0 || $i % 4 == 3) == ($r == 0)}]
            set xl [expr {$fc - $half}]
            set xr [expr {$fc + $half}]
            if {$j % 2 == 0} {
                set xd $xl
                set xs $xr
            } else {
                set xd $xr
                set xs $xl
            }
            ota::tap $xs $span(TAIL,$r)
            if {$isA} {
                ota::tap $xd $span(VO1P,$r)
                set py $top
            } else {
                ota::tap $xd $span(VO1N,$r)
                set py $bot
            }
            ota::rect metal1 [expr {$fc - $padHalf}] [expr {$py - 0.13}] [expr {$fc + $padHalf}] [expr {$py + 0.13}]
            ota::rect via1 [expr {$fc - 0.13}] [expr {$py - 0.13}] [expr {$fc + 0.13}] [expr {$py + 0.13}]
        }
    }
    lassign $bbPair bx0 by0 bx1 by1
    set fc0 [expr {$pcx - ($nfPair - 1) / 2.0 * $fpitch}]
    set fcN [expr {$pcx + ($nfPair - 1) / 2.0 * $fpitch}]
    ota::rect metal1 [expr {$bx0 + 0.15}] [expr {$by0 + 0.05}] [expr {$fc0 + $half + 0.115}] [expr {$by1 - 0.15}]
    ota::rect metal1 [expr {$fcN - $half - 0.115}] [expr {$by0 + 0.05}] [expr {$bx1 - 0.15}] [expr {$by1 - 0.15}]

    set inner0 [expr {$fc0 + $half}]
    set innerN [expr {$fcN - $half}]
    for {set r 0} {$r < 2} {incr r} {
        ota::track [expr {$colTail - 0.3}] $innerN $span(TAIL,$r)
        ota::track [expr {$colVo1p - 0.3}] $innerN $span(VO1P,$r)
        ota::track $inner0 [expr {$colVo1n + 0.9}] $span(VO1N,$r)
        ota::track [expr {$colInp - 0.3}] $innerN $span(INP,$r)
        ota::track $inner0 [expr {$colInn + 0.9}] $span(INN,$r)
    }

    # columns beside the pair
    set y5 [expr {$pinTop - 0.8}]
    ota::column $colTail [expr {$colTail + 0.6}] [lindex $span(TAIL,0) 0] [lindex $span(TAIL,1) 1] \
        [list $span(TAIL,0) $span(TAIL,1) $spanDrain(XMT)]
    ota::column $colInp [expr {$colInp + 0.6}] $y5 [lindex $span(INP,1) 1] \
        [list $span(INP,0) $span(INP,1)]
    ota::column $colInn [expr {$colInn + 0.6}] $y5 [lindex $span(INN,1) 1] \
        [list $span(INN,0) $span(INN,1)]
    ota::column $colVo1p [expr {$colVo1p + 0.6}] $y5 [lindex $lineVo1pLow 1] \
        [list $span(VO1P,0) $span(VO1P,1) $lineVo1pLow]
    ota::column $colVo1n [expr {$colVo1n + 0.6}] $y5 [lindex $lineVo1nLow 1] \
        [list $span(VO1N,0) $span(VO1N,1) $lineVo1nLow]

    # output sinks, drain strips alternate XM9 and XM10
    set m $dev(XM9)
    set bb [dict get $m bb]
    set nf [dict get $m nf]
    lassign [ota::interleave $m] sinkP sinkN sinkS
    set trackEnd [expr {max([lindex $bb 2], $colNgate + 1.0)}]
    ota::track [expr {[ota::strip $m 0] - 0.2}] $trackEnd $sinkP
    ota::track [expr {[ota::strip $m 0] - 0.2}] $trackEnd $sinkN
    lassign [ota::padline $m] px0 px1 py
    set ngateLine [list [expr {$py - 0.165}] [expr {$py + 0.195}]]
    ota::track $px0 [expr {max($px1, $colNgate + 0.9)}] $ngateLine

    # replica, gate lines at both ends joined to the drain strips
    set m $dev(XMR)
    set bb [dict get $m bb]
    set nf [dict get $m nf]
    lassign [ota::tracks $m 2] replica supply
    set x0 [expr {[ota::strip $m 0] - 0.115}]
    set x1 [expr {[ota::strip $m $nf] + 0.115}]
    foreach py [list [ota::padtop $m] [ota::padbottom $m]] {
        ota::rect metal1 $x0 [expr {$py - 0.115}] $x1 [expr {$py + 0.115}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [ota::strip $m $k]
        if {$k % 2} {
            ota::tap $xs $supply
        } else {
            ota::tap $xs $replica
            ota::rect metal1 [expr {$xs - 0.115}] [ota::padbottom $m] [expr {$xs + 0.115}] [ota::padtop $m]
        }
    }
    ota::track [expr {[ota::strip $m 0] - 0.2}] [expr {[ota::strip $m $nf] + 0.2}] $replica
    ota::track [lindex $bb 0] [lindex $bb 2] $supply
    ota::tie $bb w $supply
    ota::tie $bb e $supply
    set spanRef1 $replica

    # stage two, drain strips alternate XM5 and XM6 so that each gets nf fingers
    set m $dev(XM5)
    set nf [dict get $m nf]
    set pad [dict get $m pad]
    lassign [ota::interleave $m] outP outN supply
    ota::track [expr {[ota::strip $m 0] - 0.2}] [expr {[ota::strip $m $nf] + 0.2}] $outP
    ota::track [expr {[ota::strip $m 0] - 0.2}] [expr {[ota::strip $m $nf] + 0.2}] $outN

    # L = 0.25 puts the gate contacts on alternate ends, odd fingers at the bottom.
    # Each contact runs out in metal1 over the ring's li to its gate line.
    for {set j 1} {$j <= $nf} {incr j} {
        set fc [ota::gate $m $j]
        set drain [expr {$j % 2 ? $j - 1 : $j}]
        set toP [expr {($drain / 2) % 2 == 0}]
        if {$j % 2} {
            set py [ota::padbottom $m]
            set line [expr {$toP ? $lineVo1pLow : $lineVo1nLow}]
            set ly [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
            ota::rect metal1 [expr {$fc - $pad}] [expr {$ly - 0.18}] [expr {$fc + $pad}] $py
        } else {
            set py [ota::padtop $m]
            set line [expr {$toP ? $lineVo1pHigh : $lineVo1nHigh}]
            set ly [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
            ota::rect metal1 [expr {$fc - $pad}] $py [expr {$fc + $pad}] [expr {$ly + 0.18}]
        }
        ota::rect via1 [expr {$fc - 0.13}] [expr {$ly - 0.13}] [expr {$fc + 0.13}] [expr {$ly + 0.13}]
    }

    # loads XM3 and XM4, drain strips A B A from the left
    set m $dev(XM3)
    set nf [dict get $m nf]
    lassign [ota::interleave $m] loadP loadN supply
    ota::track [expr {min([ota::strip $m 0] - 0.2, $colLoadP - 0.3)}] [expr {[ota::strip $m $nf] + 0.2}] $loadP
    ota::track [expr {min([ota::strip $m 0] - 0.2, $colLoadP - 0.3)}] [expr {[ota::strip $m $nf] + 0.2}] $loadN
    lassign [ota::padline $m] px0 px1 py
    set pgateLine [list [expr {$py - 0.165}] [expr {$py + 0.195}]]
    ota::track $px0 [expr {max($px1, $colPgate + 0.9)}] $pgateLine

    # common-mode load, the source on the west strip of every finger and the
    # drain on the east one, drain and gate leave on opposite sides
    set m $dev(XCML)
    set l [dict get $m l]
    set fpitch [expr {$l + 0.86}]
    set half [expr {$l / 2.0 + 0.145}]
    set nf [llength $ota::load]
    lassign [ota::tracks $m 4 0.2] t0 t1 t2 t3
    set spanSource [dict create SDP $t0 SXP $t1 SXN $t2 SDN $t3]
    set line [dict create VO1P,low $lineVo1pLow VO1N,low $lineVo1nLow \
        VO1P,high $lineVo1pHigh VO1N,high $lineVo1nHigh]
    set j 0
    foreach name $ota::load {
        incr j
        lassign [dict get $ota::loadNets $name] drain gate source
        set fc [expr {[dict get $m x] + ($j - ($nf + 1) / 2.0) * $fpitch}]
        ota::tap [expr {$fc - $half}] [dict get $spanSource $source]
        if {![info exists reachSource($source)]} {set reachSource($source) [expr {$fc - $half}]}
        if {$j % 2} {
            ota::stub [expr {$fc + $half}] [expr {[ota::bottom $m] + 0.3}] [dict get $line $drain,low]
            ota::stub $fc [ota::padtop $m] [dict get $line $gate,high]
        } else {
            ota::stub [expr {$fc + $half}] [expr {[ota::top $m] - 0.3}] [dict get $line $drain,high]
            ota::stub $fc [ota::padbottom $m] [dict get $line $gate,low]
        }
    }

    # dummies shorted to the ring
    lassign [dict get $m bb] bx0 by0 bx1 by1
    set fc0 [expr {[dict get $m x] - ($nf + 1) / 2.0 * $fpitch}]
    set fcN [expr {[dict get $m x] + ($nf + 1) / 2.0 * $fpitch}]
    ota::rect metal1 [expr {$bx0 + 0.15}] [expr {$by0 + 0.05}] [expr {$fc0 + $half + 0.115}] [expr {$by1 - 0.15}]
    ota::rect metal1 [expr {$fcN - $half - 0.115}] [expr {$by0 + 0.05}] [expr {$bx1 - 0.15}] [expr {$by1 - 0.15}]

    # source resistors, the first segment's lower end to its source track
    # and the last segment's upper end to the rail
    set count [expr {[llength $ota::degeneration] / 2 * $segments}]
    set head [expr {$segmentL / 2.0 + 1.0}]
    set k 0
    foreach {name source} $ota::degeneration {
        for {set i 0} {$i < $segments} {incr i} {
            set x [expr {[ota::cx $bbS] + ($k - ($count - 1) / 2.0) * ($resW + 0.48)}]
            if {$i == 0} {
                ota::stub $x [expr {[ota::cy $bbS] - $head}] [dict get $spanSource $source]
                ota::track [expr {$reachSource($source) - 0.3}] [expr {$x + 0.3}] [dict get $spanSource $source]
            }
            if {$i == $segments - 1} {
                ota::stub $x [expr {[ota::cy $bbS] + $head}] $rail
            } else {
                set y [expr {[ota::cy $bbS] + ($i % 2 ? -$head : $head)}]
                ota::rect metal1 [expr {$x - 0.125}] [expr {$y - 1.0}] [expr {$x + $resW + 0.48 + 0.125}] [expr {$y + 1.0}]
            }
            incr k
        }
    }

    # first-stage output lines under and over stage two
    set bb5 [dict get $dev(XM5) bb]
    set joinLeft [expr {[lindex $bb5 0] - 1.2}]
    set joinRight [expr {[lindex $bb5 2] + 0.6}]
    set lowStart [expr {min($colVo1p, $joinLeft) - 0.3}]
    set lineEnd [expr {$fcN + 0.3}]
    ota::track $lowStart $lineEnd $lineVo1pLow
    ota::track $lowStart $lineEnd $lineVo1nLow
    ota::track [expr {$joinLeft - 0.3}] $lineEnd $lineVo1pHigh
    ota::track [expr {$joinLeft - 0.3}] $lineEnd $lineVo1nHigh
    foreach x [list $joinLeft $joinRight] {
        ota::column $x [expr {$x + 0.6}] [lindex $lineVo1pLow 0] [lindex $lineVo1pHigh 1] \
            [list $lineVo1pLow $lineVo1pHigh]
        set x [expr {$x + 1.3}]
        ota::column $x [expr {$x + 0.6}] [lindex $lineVo1nLow 0] [lindex $lineVo1nHigh 1] \
            [list $lineVo1nLow $lineVo1nHigh]
    }
    ota::column $colLoadP [expr {$colLoadP + 0.6}] [lindex $lineVo1pLow 0] [lindex $loadP 1] \
        [list $lineVo1pLow $loadP]
    ota::column $colLoadN [expr {$colLoadN + 0.6}] [lindex $lineVo1nLow 0] [lindex $loadN 1] \
        [list $lineVo1nLow $loadN]

    # VDD rail over the pfet row, with metal1 straps from every ring side
    lassign $rail railLow railHigh
    ota::track 0 $right $rail
    set bbR [dict get $dev(XMR) bb]
    set bb3 [dict get $dev(XM3) bb]
    set bbL [dict get $dev(XCML) bb]
    set straps [list [list [lindex $bbR 0] [expr {[lindex $bbR 0] + 0.38}]] \
        [list [expr {[lindex $bbR 2] - 0.38}] [expr {[lindex $bb5 0] + 0.38}]] \
        [list [expr {[lindex $bb5 2] - 0.38}] [expr {[lindex $bb3 0] + 0.38}]] \
        [list [expr {[lindex $bb3 2] - 0.38}] [expr {[lindex $bbL 0] + 0.38}]] \
        [list [expr {[lindex $bbL 2] - 0.38}] [lindex $bbL 2]]]
    foreach strap $straps {
        lassign $strap x0 x1
        ota::rect metal1 $x0 [expr {$rowP + 0.15}] $x1 [expr {$railHigh - 0.1}]
        ota::rect via1 [expr {$x0 + 0.05}] [expr {$railLow + 0.2}] [expr {$x1 - 0.05}] [expr {$railHigh - 0.2}]
    }

    # compensation row, XRZ1 and XCC1 left of the output columns, mirrored on the right
    set rowC [expr {$railHigh + 0.8}]
    set capW [ota::size XCC1 w]
    set capL [ota::size XCC1 l]
    set bbC1 [ota::place XCC1 sky130_fd_pr__cap_mim_m3_1 0 [expr {$rowC + 1.6}] w $capW l $capL]
    set bbC1 [ota::moveto XCC1 [expr {$colOutp + 2.0 - [ota::width $bbC1]}] [expr {$rowC + 1.6}]]
    set bbC2 [ota::place XCC2 sky130_fd_pr__cap_mim_m3_1 $colOutn [expr {$rowC + 1.6}] w $capW l $capL]
    set bbC2 [ota::flip XCC2]
    set resW [ota::size XRZ1 w]
    set resL [ota::size XRZ1 l]
    set resDev sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $resW]]
    set bbZ1 [ota::place XRZ1 $resDev 0 [expr {$rowC - 0.15}] w $resW l $resL viagb 100]
    set bbZ1 [ota::moveto XRZ1 [expr {[lindex $bbC1 0] - 1.0 - [ota::width $bbZ1]}] [expr {$rowC - 0.15}]]
    set bbZ2 [ota::place XRZ2 $resDev [expr {[lindex $bbC2 2] + 1.0}] [expr {$rowC - 0.15}] w $resW l $resL viagb 100]

    # VSS under the resistors, fed from the pin by a column over the pair
    set vssLine [list [expr {$rowC - 0.5}] [expr {$rowC + 0.3}]]
    ota::rect metal1 [lindex $bbZ1 0] [lindex $vssLine 0] [lindex $bbZ2 2] [lindex $vssLine 1]
    set colVss [expr {[ota::cx $bbPair] - 0.5}]
    ota::rect metal2 [expr {$colVss - 1.2}] [lindex $vssLine 0] [expr {$colVss + 1.0}] [lindex $vssLine 1]
    ota::via via1 [expr {$colVss - 1.1}] [expr {$rowC - 0.4}] [expr {$colVss - 0.3}] [expr {$rowC + 0.2}]
    ota::column $colVss [expr {$colVss + 1.0}] $y5 [lindex $vssLine 1] [list $vssLine]

    # resistor ends, the lower one drops to its output line, the upper one rises to the top plate
    foreach z {1 2} bbZ [list $bbZ1 $bbZ2] bbC [list $bbC1 $bbC2] line [list $lineVo1pHigh $lineVo1nHigh] {
        set zx [ota::cx $bbZ]
        set zy [ota::cy $bbZ]
        ota::track [expr {min($zx - 0.5, $joinLeft - 0.3)}] [expr {max($zx + 0.5, $joinRight + 1.9)}] $line
        set low [expr {$zy - 1.195 - 0.2}]
        set high [expr {$zy + 1.195 + 0.2}]
        ota::via via1 [expr {$zx - 0.4}] [expr {$low - 0.6}] [expr {$zx + 0.4}] $low
        ota::rect metal2 [expr {$zx - 0.4}] [expr {$low - 1.9}] [expr {$zx + 0.4}] $low
        ota::via via2 [expr {$zx - 0.35}] [expr {$low - 1.8}] [expr {$zx + 0.35}] [expr {$low - 1.2}]
        ota::column [expr {$zx - 0.4}] [expr {$zx + 0.4}] [lindex $line 0] [expr {$low - 1.15}] [list $line]
        ota::via via1 [expr {$zx - 0.4}] $high [expr {$zx + 0.4}] [expr {$high + 0.6}]
        ota::rect metal2 [expr {$zx - 0.4}] $high [expr {$zx + 0.4}] [expr {$high + 2.0}]
        ota::via via2 [expr {$zx - 0.4}] [expr {$high + 1.2}] [expr {$zx + 0.4}] [expr {$high + 1.8}]
        ota::rect metal3 [expr {$zx - 0.45}] [expr {$high + 1.1}] [expr {$zx + 0.45}] [expr {$high + 3.4}]
        ota::via via3 [expr {$zx - 0.4}] [expr {$high + 2.6}] [expr {$zx + 0.4}] [expr {$high + 3.3}]
        set plate [expr {$z == 1 ? [lindex $bbC 0] + 1.5 : [lindex $bbC 2] - 1.5}]
        ota::rect metal4 [expr {min($zx - 0.45, $plate)}] [expr {$high + 2.5}] [expr {max($zx + 0.45, $plate)}] [expr {$high + 3.4}]
    }

    # trunks from the south edge
    set y5 [expr {$pinTop - 0.8}]
    ota::column $colOutp [expr {$colOutp + 2.0}] $y5 [expr {[lindex $bbC1 1] + 1.0}] [list $sinkP $outP]
    ota::column $colOutn [expr {$colOutn + 2.0}] $y5 [expr {[lindex $bbC2 1] + 1.0}] [list $sinkN $outN]
    ota::column $colNgate [expr {$colNgate + 0.6}] $y5 [lindex $ngateLine 1] [list $ngateLine]
    ota::column $colPgate [expr {$colPgate + 0.6}] $y5 [lindex $pgateLine 1] [list $pgateLine]
    ota::column $colVdd [expr {$colVdd + 2.0}] $y5 $railHigh [list $rail]
    set colRef1 [expr {min([ota::cx [dict get $dev(XMRS) bb]], [ota::cx [dict get $dev(XMR) bb]]) - 0.3}]
    ota::column $colRef1 [expr {$colRef1 + 0.6}] $y5 [lindex $spanRef1 1] [list $spanDrain(XMRS) $spanRef1]
    set colIbias [expr {[ota::cx [dict get $dev(XMB) bb]] - 0.3}]
    ota::column $colIbias [expr {$colIbias + 0.6}] $y5 [lindex $ibiasLine 1] [list $ibiasLine]

    # south-edge pins, each column's via2 sits on the top of its pin
    set at [dict create VDD [list $colVdd 2.0] VSS [list $colVss 1.0] INP [list $colInp 0.6] \
        INN [list $colInn 0.6] OUTP [list $colOutp 2.0] OUTN [list $colOutn 2.0] \
        IBIAS [list $colIbias 0.6] VO1P [list $colVo1p 0.6] VO1N [list $colVo1n 0.6] \
        PGATE [list $colPgate 0.6] NGATE [list $colNgate 0.6] REF1 [list $colRef1 0.6]]
    foreach name $ota::ports {
        lassign [dict get $at $name] x colw
        set pw [expr {max($colw, 1.0)}]
        set x0 [expr {$x + $colw / 2.0 - $pw / 2.0}]
        set x1 [expr {$x0 + $pw}]
        set y1 $pinTop
        if {$name eq "VSS"} {
            set y1 [expr {$rowN + 0.3}]
            ota::via via1 [expr {$x0 + 0.1}] [expr {$pinTop + 0.4}] [expr {$x1 - 0.1}] [expr {$rowN + 0.2}]
        }
        ota::via via2 [expr {$x + 0.05}] [expr {$y5 + 0.1}] [expr {$x + $colw - 0.05}] [expr {$pinTop - 0.1}]
        ota::pin $name $x0 $x1 $y1
    }

    select top cell
    puts "ota: [box values]"
    save ota
    writeall force {*}[cellname list children ota]
}
