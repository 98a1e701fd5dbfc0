namespace eval ota {

    # device sizes, W is the total width as in cells/
    variable sizes {
        XMB    {w 64    l 1     nf 8}
        XMT    {w 192   l 1     nf 24}
        XMTW   {w 88    l 1     nf 11}
        XMRS   {w 192   l 1     nf 24}
        XMRSW  {w 192   l 1     nf 24}
        XM1    {w 20    l 1     nf 4}
        XM2    {w 20    l 1     nf 4}
        XM3    {w 20    l 1     nf 2}
        XM4    {w 20    l 1     nf 2}
        XM5    {w 800   l 0.25  nf 80}
        XM6    {w 800   l 0.25  nf 80}
        XM5W   {w 800   l 0.25  nf 80}
        XM6W   {w 800   l 0.25  nf 80}
        XMR    {w 220   l 0.25  nf 22}
        XMRW   {w 220   l 0.25  nf 22}
        XM9    {w 44    l 1     nf 4}
        XM10   {w 44    l 1     nf 4}
        XM9W   {w 44    l 1     nf 4}
        XM10W  {w 44    l 1     nf 4}
        XMDP   {w 8     l 0.25  nf 2}
        XMDN   {w 8     l 0.25  nf 2}
        XMXP   {w 12    l 0.25  nf 3}
        XMXN   {w 12    l 0.25  nf 3}
        XCC1   {w 19    l 19}
        XCC2   {w 19    l 19}
        XCS1   {w 7     l 7}
        XCS2   {w 7     l 7}
        XRZ1   {w 1.41  l 2.5}
        XRZ2   {w 1.41  l 2.5}
        XRZS1  {w 1.41  l 5}
        XRZS2  {w 1.41  l 5}
        XRSDP  {w 0.35  l 26    nx 3}
        XRSXP  {w 0.35  l 26    nx 3}
        XRSXN  {w 0.35  l 26    nx 3}
        XRSDN  {w 0.35  l 26    nx 3}
        XMPD1  {w 0.42  l 6     nf 1}
        XMPD2  {w 0.42  l 6     nf 1}
        XMI1P  {w 0.84  l 0.15  nf 1}
        XMI1N  {w 0.42  l 0.15  nf 1}
        XMI2P  {w 1.68  l 0.15  nf 2}
        XMI2N  {w 0.84  l 0.15  nf 2}
        XMS5NP {w 20    l 0.15  nf 4}
        XMS5PP {w 60    l 0.25  nf 8}
        XMS5NN {w 20    l 0.15  nf 4}
        XMS5PN {w 60    l 0.25  nf 8}
        XMU5P  {w 1     l 0.15  nf 1}
        XMU5N  {w 1     l 0.15  nf 1}
        XMS9N  {w 4     l 0.15  nf 1}
        XMS9P  {w 4     l 0.15  nf 1}
        XMD9   {w 1     l 0.15  nf 1}
        XMSTN  {w 2     l 0.15  nf 1}
        XMSTP  {w 2     l 0.15  nf 1}
        XMDT   {w 1     l 0.15  nf 1}
        XMSRN  {w 2     l 0.15  nf 1}
        XMSRP  {w 2     l 0.15  nf 1}
        XMDRS  {w 1     l 0.15  nf 1}
        XMSPN  {w 4     l 0.15  nf 1}
        XMSPP  {w 4     l 0.15  nf 1}
        XMURP  {w 1     l 0.15  nf 1}
        XMSZNP {w 10    l 0.15  nf 2}
        XMSZPP {w 20    l 0.15  nf 4}
        XMSZNN {w 10    l 0.15  nf 2}
        XMSZPN {w 20    l 0.15  nf 4}
        XMSCNP {w 10    l 0.15  nf 2}
        XMSCPP {w 20    l 0.15  nf 4}
        XMSCNN {w 10    l 0.15  nf 2}
        XMSCPN {w 20    l 0.15  nf 4}
    }

    # switched fingers drawn in the gencell of their fixed device
    variable switched {XMRS XMRSW XMT XMTW XM9 XM9W XMR XMRW XM5 XM5W}

    # setting switches by the gate line each drives: its transmission gate
    # nfet and pfet, and the pull device that holds the line in the specified setting
    variable switches {
        GRS {XMSRN XMSRP XMDRS nfet}
        GRP {XMSPN XMSPP XMURP pfet}
        GTW {XMSTN XMSTP XMDT nfet}
        G5P {XMS5NP XMS5PP XMU5P pfet}
        G5N {XMS5NN XMS5PN XMU5N pfet}
        G9 {XMS9N XMS9P XMD9 nfet}
    }

    # miller switches by the net on their far side from the zero resistor
    variable miller {
        ZP {XMSZNP XMSZPP}
        ZN {XMSZNN XMSZPN}
        CSP {XMSCNP XMSCPP}
        CSN {XMSCNN XMSCPN}
    }

    # gate of every switch
    variable gates {
        XMSRN WON XMSRP WOFF XMDRS WOFF
        XMSPN WON XMSPP WOFF XMURP WON
        XMSTN WON XMSTP WOFF XMDT WOFF
        XMS5NP WON XMS5PP WOFF XMU5P WON
        XMS5NN WON XMS5PN WOFF XMU5N WON
        XMS9N WON XMS9P WOFF XMD9 WOFF
        XMSZNP WOFF XMSZPP WON XMSZNN WOFF XMSZPN WON
        XMSCNP WOFF XMSCPP WON XMSCNN WOFF XMSCPN WON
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
    variable ports {VDD VSS INP INN OUTP OUTN IBIAS VO1P VO1N PGATE NGATE WIDE REF1}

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

    # horizontal tracks that share the diffusion height, from the bottom up
    proc tracks {m count {gap 0.5}} {
        set lo [expr {[draw::bottom $m] + 0.3}]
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
        draw::rect metal1 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        draw::rect via1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
    }

    # the same onto a strip that has li only, with its own mcon below the via1
    proc litap {x span} {
        lassign $span y0 y1
        set c [expr {($y0 + $y1) / 2.0}]
        draw::rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
        draw::rect viali [expr {$x - 0.085}] [expr {$y0 + 0.16}] [expr {$x + 0.085}] [expr {$c - 0.05}]
        draw::rect via1 [expr {$x - 0.13}] [expr {$c + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.15}]
    }

    proc track {x0 x1 span} {
        lassign $span y0 y1
        draw::rect metal2 $x0 $y0 $x1 $y1
    }

    # metal1 from a strip or gate contact at x, y to a line, via1 onto the line
    proc stub {x y span} {
        set ly [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        draw::rect metal1 [expr {$x - 0.145}] [expr {min($y, $ly - 0.18)}] [expr {$x + 0.145}] [expr {max($y, $ly + 0.18)}]
        draw::rect via1 [expr {$x - 0.13}] [expr {$ly - 0.13}] [expr {$x + 0.13}] [expr {$ly + 0.13}]
    }

    # via1 from a track onto the guard ring's metal1 where the track crosses it
    proc tie {bb side span} {
        lassign [draw::ring $bb $side] x0 - x1 -
        lassign $span y0 y1
        if {$side eq "w"} {set x0 [expr {$x0 - 0.03}]} else {set x1 [expr {$x1 + 0.03}]}
        draw::rect metal1 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        draw::rect via1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
    }

    # two devices interleaved in one gencell drawn with li strips: even strips
    # alternate A and B, odd strips are the common source on the supply track,
    # tied to the ring at both ends
    proc interleave {m} {
        set bb [dict get $m bb]
        set nf [dict get $m nf]
        lassign [tracks $m 3] trackA trackB supply
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [draw::strip $m $k]
            if {$k % 2} {
                litap $xs $supply
            } elseif {($k / 2) % 2 == 0} {
                litap $xs $trackA
            } else {
                litap $xs $trackB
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
        draw::rect metal3 $x0 $y0 $x1 $y1
        foreach span $spans {
            lassign $span s0 s1
            set c [expr {($s0 + $s1) / 2.0}]
            set h [expr {max(min(($s1 - $s0) / 2.0 - 0.05, 0.6), 0.14)}]
            draw::via via2 [expr {$x0 + 0.05}] [expr {$c - $h}] [expr {$x1 - 0.05}] [expr {$c + $h}]
        }
    }

    # gate contacts of one row joined in metal1 over the whole strip range,
    # widened upwards to land a via1 row on it
    proc padline {m} {
        set py [draw::padtop $m]
        set x0 [expr {[draw::strip $m 0] - 0.115}]
        set x1 [expr {[draw::strip $m [dict get $m nf]] + 0.115}]
        draw::rect metal1 $x0 [expr {$py - 0.115}] $x1 [expr {$py + 0.145}]
        draw::rect via1 [expr {$x0 + 0.05}] [expr {$py - 0.115}] [expr {$x1 - 0.05}] [expr {$py + 0.145}]
        return [list $x0 $x1 $py]
    }

    # k of n fingers, spread so that both sets share their centroid
    proc spread {n k} {
        set picks {}
        for {set i 1} {$i <= $k} {incr i} {
            lappend picks [expr {int(round(double($i) * ($n + 1) / ($k + 1)))}]
        }
        return $picks
    }

    # via1 onto one gate contact of a long-channel finger
    proc contact {x y} {
        draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.18}] [expr {$x + 0.145}] [expr {$y + 0.18}]
        draw::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # metal2 from a tap's track at x to a metal1 rail, via1 onto the rail
    proc drop {x span rail} {
        set c [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        draw::rect metal2 [expr {$x - 0.15}] [expr {min([lindex $span 0], $c - 0.15)}] \
            [expr {$x + 0.15}] [expr {max([lindex $span 1], $c + 0.15)}]
        draw::via via1 [expr {$x - 0.13}] [expr {$c - 0.13}] [expr {$x + 0.13}] [expr {$c + 0.13}]
    }

    # a switch device from the sizes table, generated aside until its place is known.
    # Its ring has metal1 on the supply side only, so that gate bars can leave sideways.
    proc small {name type} {
        set side [expr {$type eq "pfet" ? {viagt 100 viagb 0} : {viagb 100 viagt 0}}]
        return [draw::aside ${type}_01v8 $name w [finger $name] l [size $name l] \
            nf [size $name nf] guard 1 viagl 0 viagr 0 {*}$side]
    }

    # moves a switch device into its row, an nfet onto the row's base and a
    # pfet under its top, and returns its geometry
    proc settle {name type x row} {
        set bb [draw::bbox $name]
        set y [expr {$type eq "pfet" ? [dict get $row top] - [draw::height $bb] : [dict get $row base]}]
        set bb [draw::moveto $name $x $y]
        return [draw::mos $bb [finger $name] [size $name l] [size $name nf] $type]
    }

    # gate contacts of a switch joined and taken to the line of the row that
    # drives them. Below L = 0.26 the contacts alternate between the ends, so
    # both bars are joined by a jumper outside the ring on the west side.
    proc switch_gate {m type line} {
        set bb [dict get $m bb]
        set nf [dict get $m nf]
        set near [expr {$type eq "pfet" ? [draw::padbottom $m] : [draw::padtop $m]}]
        set far [expr {$type eq "pfet" ? [draw::padtop $m] : [draw::padbottom $m]}]
        if {$nf == 1} {
            # the unused contact is widened to the least metal1 area
            set x [dict get $m x]
            stub $x $near $line
            draw::rect metal1 [expr {$x - 0.25}] [expr {$far - 0.115}] [expr {$x + 0.25}] [expr {$far + 0.115}]
            return
        }
        set jx [expr {[lindex $bb 0] - 0.55}]
        foreach py [list $near $far] first {2 1} {
            if {$type eq "pfet"} {set first [expr {3 - $first}]}
            set last [expr {$nf - ($nf - $first) % 2}]
            draw::rect metal1 $jx [expr {$py - 0.115}] [expr {[draw::gate $m $last] + 0.145}] [expr {$py + 0.115}]
        }
        draw::rect metal1 $jx [expr {min($near, $far) - 0.115}] [expr {$jx + 0.3}] [expr {max($near, $far) + 0.115}]
        set j [expr {$type eq "pfet" ? $nf - 1 : 2}]
        stub [draw::gate $m $j] $near $line
    }

    # source and drain of a switch onto metal2: a single finger sends its west
    # strip west and its east strip east, wider ones tap alternate strips
    # onto two tracks that run out to both sides. Returns the west and east spans.
    proc switch_taps {m xw xe} {
        set nf [dict get $m nf]
        if {$nf == 1} {
            set y [dict get $m y]
            set span [list [expr {$y - 0.28}] [expr {$y + 0.28}]]
            tap [draw::strip $m 0] $span
            tap [draw::strip $m 1] $span
            track $xw [expr {[draw::strip $m 0] + 0.13}] $span
            track [expr {[draw::strip $m 1] - 0.13}] $xe $span
            return [list $span $span]
        }
        lassign [tracks $m 2] west east
        for {set k 0} {$k <= $nf} {incr k} {
            tap [draw::strip $m $k] [expr {$k % 2 ? $east : $west}]
        }
        track $xw [expr {[draw::strip $m $nf] + 0.2}] $west
        track [expr {[draw::strip $m 1] - 0.2}] $xe $east
        return [list $west $east]
    }

    # one switch group in a row of switches: the transmission gate between
    # column a on the west and column b on the east, the pfet a finger east of
    # the nfet so that their gate stubs never meet, and the pull device east
    # of column b. With anchor east, x is column b. Returns both columns, the
    # spans each must reach and the group's east edge.
    proc group {row names x {anchor west}} {
        variable gates
        lassign $names nName pName pull pullType
        set bbN [small $nName nfet]
        set bbP [small $pName pfet]
        set reach [expr {1.6 + max([draw::width $bbN], 1.0 + [draw::width $bbP]) + 0.4}]
        if {$anchor eq "west"} {
            set xa $x
            set xb [expr {$x + $reach}]
        } else {
            set xb $x
            set xa [expr {$x - $reach}]
        }
        set lines [dict get $row lines]
        set spansA {}
        set spansB {}
        set xn [expr {$xa + 1.6}]
        foreach name [list $nName $pName] type {nfet pfet} dx {0.0 1.0} {
            set m [settle $name $type [expr {$xn + $dx}] $row]
            lassign [switch_taps $m $xa [expr {$xb + 0.6}]] a b
            lappend spansA $a
            lappend spansB $b
            switch_gate $m $type [dict get $lines [dict get $gates $name]]
        }
        set east [expr {$xb + 0.6}]
        if {$pull ne ""} {
            small $pull $pullType
            set m [settle $pull $pullType [expr {$xb + 1.0}] $row]
            set y [dict get $m y]
            set span [list [expr {$y - 0.28}] [expr {$y + 0.28}]]
            set s0 [draw::strip $m 0]
            set s1 [draw::strip $m 1]
            set edge [expr {[lindex [dict get $m bb] 2] + 0.35}]
            tap $s0 $span
            tap $s1 $span
            track $xb [expr {$s0 + 0.13}] $span
            track [expr {$s1 - 0.13}] [expr {$edge + 0.15}] $span
            drop $edge $span [dict get $row [expr {$pullType eq "pfet" ? "vdd" : "vss"}]]
            switch_gate $m $pullType [dict get $lines [dict get $gates $pull]]
            lappend spansB $span
            set east [expr {$edge + 0.15}]
        }
        return [dict create a $xa b $xb spansA $spansA spansB $spansB east $east]
    }
}

proc draw_ota {} {
    foreach {a b} {XM1 XM2 XM3 XM4 XM5 XM6 XM9 XM10 XCC1 XCC2 XRZ1 XRZ2 XMDP XMDN XMXP XMXN
            XRSDP XRSDN XRSDP XRSXP XRSXP XRSXN XM5W XM6W XM9W XM10W XCS1 XCS2 XRZS1 XRZS2
            XMPD1 XMPD2 XMS5NP XMS5NN XMS5PP XMS5PN XMU5P XMU5N} {ota::same $a $b}
    foreach {fixed switched} $ota::switched {
        if {[ota::finger $fixed] != [ota::finger $switched] || [ota::size $fixed l] != [ota::size $switched l]} {
            error "ota: $switched needs the fingers of $fixed"
        }
    }
    if {[ota::finger XMB] != [ota::finger XMT] || [ota::finger XMRS] != [ota::finger XMT]} {
        error "ota: the mirror group needs one finger width"
    }
    if {[ota::finger XMDP] != [ota::finger XMXP] || [ota::size XMDP l] != [ota::size XMXP l]} {
        error "ota: the common-mode load needs one finger size"
    }
    if {[ota::size XM5 nf] != [ota::size XM5W nf] || [ota::size XMR nf] != [ota::size XMRW nf]} {
        error "ota: stage two and the replica pfet need as many switched fingers as fixed ones"
    }

    draw::begin ota

    set nfet nfet_01v8
    set lvt nfet_01v8_lvt
    set pfet pfet_01v8
    set ring {guard 1 viagb 0 viagt 0 viagl 100 viagr 100}

    set pinTop 2.0
    set rowN 3.0

    # mirror group, replica source, bias diode and tail
    set x 0.0
    foreach {name extra} {XMRS XMRSW XMB {} XMT XMTW} {
        set w [ota::finger $name]
        set l [ota::size $name l]
        set nf [ota::size $name nf]
        if {$extra ne ""} {set nf [expr {$nf + [ota::size $extra nf]}]}
        set bb [draw::device $nfet $name $x $rowN w $w l $l nf $nf {*}$ring]
        set dev($name) [draw::mos $bb $w $l $nf nfet]
        if {$extra ne ""} {
            set picks($name) [ota::spread $nf [ota::size $extra nf]]
        }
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
    set bbPair [draw::device $lvt XPAIR $pairX $rowN w $w l $l nf $nfPair m 2 doverlap 0 {*}$ring]
    set colVo1n [expr {[lindex $bbPair 2] + 1.0}]
    set colInn [expr {$colVo1n + 4.0}]

    # output columns, each 0.5 um past the tap strip of its Miller capacitor,
    # the west capacitors 1.34 um clear of the VO1P column
    set cap cap_mim_m3_1
    foreach name {XCC1 XCS1 XCC2 XCS2} {
        set bbCap($name) [draw::aside $cap $name w [ota::size $name w] l [ota::size $name l]]
    }
    set capEast [expr {max($colInn + 5.5,
        $colVo1p + 2.0 + [draw::width $bbCap(XCS1)] + 0.6 + [draw::width $bbCap(XCC1)])}]
    set colOutp [expr {$capEast - 1.5}]
    set colOutn [expr {$colOutp + 2.0 + 2.2}]

    # output sinks, interdigitated
    set w [ota::finger XM9]
    set l [ota::size XM9 l]
    set nf [expr {2 * ([ota::size XM9 nf] + [ota::size XM9W nf])}]
    set bb [draw::device $nfet XM9 [expr {$colInn + 2.0}] $rowN w $w l $l nf $nf {*}$ring \
        viasrc 0 viadrn 0]
    set dev(XM9) [draw::mos $bb $w $l $nf nfet]

    set rowNTop 0.0
    foreach bb [list $bbPair [dict get $dev(XM9) bb] [dict get $dev(XMT) bb] [dict get $dev(XMRS) bb]] {
        set rowNTop [expr {max($rowNTop, [lindex $bb 3])}]
    }

    # setting row between the nfet row and stage two. Generated devices
    # are 2.1 (nfet) and 2.19 (pfet) taller than their fingers.
    set widest(nfet) 0.0
    set widest(pfet) 0.0
    dict for {group names} $ota::switches {
        lassign $names nName pName pull pullType
        foreach name [list $nName $pName $pull] type [list nfet pfet $pullType] {
            if {$name eq ""} continue
            set widest($type) [expr {max($widest($type), [ota::finger $name])}]
        }
    }
    set rowS [expr {$rowNTop + 0.6}]
    set topN [expr {$rowS + $widest(nfet) + 2.1}]
    set topS [expr {$topN + 3.5 + $widest(pfet) + 2.19}]
    set setting [dict create base $rowS top $topS \
        vss [list $rowS [expr {$rowS + 0.4}]] vdd [list [expr {$topS - 0.4}] $topS] \
        lines [dict create WIDE [list [expr {$topN + 0.5}] [expr {$topN + 1.0}]] \
            WON [list [expr {$topN + 1.5}] [expr {$topN + 2.0}]] \
            WOFF [list [expr {$topN + 2.5}] [expr {$topN + 3.0}]]]]

    # sink switches between the output columns, NGATE on their west column
    set groups(G9) [ota::group $setting [dict get $ota::switches G9] \
        [expr {($colOutp + 2.0 + $colOutn) / 2.0 - 0.3}] east]
    set colNgate [dict get $groups(G9) a]
    set rowNRight [expr {max([lindex [dict get $dev(XM9) bb] 2], $colNgate + 1.6)}]

    # channel lines under the pfet row. VO1P low runs east of stage two only,
    # so G5P takes its height under stage two, and VO1P reaches the west zero
    # resistor on a line of its own.
    set rowP [expr {$topS + 4.3}]
    set lineVo1pLow [list [expr {$rowP - 0.7}] [expr {$rowP - 0.3}]]
    set lineVo1nLow [list [expr {$rowP - 1.8}] [expr {$rowP - 1.4}]]
    set lineVo1pMid [list [expr {$rowP - 2.9}] [expr {$rowP - 2.5}]]
    set lineG5p [list [expr {$rowP - 0.7}] [expr {$rowP - 0.3}]]
    set lineG5n [list [expr {$rowP - 3.8}] [expr {$rowP - 3.4}]]

    # stage two row, replica, interleaved XM5 and XM6, loads XM3 and XM4
    set w [ota::finger XMR]
    set l [ota::size XMR l]
    set nf [expr {[ota::size XMR nf] + [ota::size XMRW nf]}]
    set bb [draw::device $pfet XMR 0 $rowP w $w l $l nf $nf {*}$ring]
    set dev(XMR) [draw::mos $bb $w $l $nf pfet]

    set w [ota::finger XM5]
    set l [ota::size XM5 l]
    set nf [expr {2 * ([ota::size XM5 nf] + [ota::size XM5W nf])}]
    # strips without metal1, each taking it only under its own track, so that
    # no output strip runs beside a supply strip in metal1
    set bb [draw::device $pfet XM5 [expr {[lindex $bb 2] + 1.6}] $rowP w $w l $l nf $nf {*}$ring \
        viasrc 0 viadrn 0]
    set dev(XM5) [draw::mos $bb $w $l $nf pfet]

    set w [ota::finger XM3]
    set l [ota::size XM3 l]
    set nf [expr {2 * [ota::size XM3 nf]}]
    set bb [draw::device $pfet XM3 [expr {[lindex $bb 2] + 1.6}] $rowP w $w l $l nf $nf {*}$ring \
        viasrc 0 viadrn 0]
    set dev(XM3) [draw::mos $bb $w $l $nf pfet]

    # shift the pfet row right where the nfet row is wider, so that the
    # output columns still cross stage two
    set shift [expr {$colOutn + 3.0 - ([lindex [dict get $dev(XM5) bb] 2] - 0.8)}]
    if {$shift > 0} {
        foreach name {XMR XM5 XM3} {
            set m $dev($name)
            lassign [dict get $m bb] x0 y0
            set dev($name) [draw::place $name $m [expr {$x0 + $shift}] $y0]
        }
    }
    # common-mode load east of the loads, then its source resistors.
    # doverlap 0 gives every finger its own diffusion, so that each device keeps its own source.
    set w [ota::finger XMXP]
    set l [ota::size XMXP l]
    set nf [expr {[llength $ota::load] + 2}]
    set x [expr {[lindex [dict get $dev(XM3) bb] 2] + 1.6}]
    set bb [draw::device $pfet XCML $x $rowP w $w l $l nf $nf doverlap 0 {*}$ring]
    set dev(XCML) [draw::mos $bb $w $l $nf pfet]

    set resW [ota::size XRSDP w]
    set segments [ota::size XRSDP nx]
    set segmentL [draw::snap [expr {double([ota::size XRSDP l]) / $segments}]]
    set resDev res_high_po_[string map {. p} [format %.2f $resW]]
    set bbS [draw::device $resDev XRS [expr {[lindex $bb 2] + 1.6}] $rowP w $resW l $segmentL \
        nx [expr {[llength $ota::degeneration] / 2 * $segments}] viagl 100]
    set bbS [draw::moveto XRS [lindex $bbS 0] [expr {[lindex [dict get $dev(XM5) bb] 3] - [draw::height $bbS]}]]

    set rowPTop [lindex $bbS 3]
    foreach name {XMR XM5 XM3 XCML} {
        set rowPTop [expr {max($rowPTop, [lindex [dict get $dev($name) bb] 3])}]
    }
    set lineVo1nHigh [list [expr {$rowPTop + 0.3}] [expr {$rowPTop + 0.7}]]
    set lineVo1pHigh [list [expr {$rowPTop + 1.8}] [expr {$rowPTop + 2.2}]]
    set rail [list [expr {$rowPTop + 3.8}] [expr {$rowPTop + 5.8}]]

    set bb3 [dict get $dev(XM3) bb]
    set colLoadP [expr {[lindex $bb3 0] + 1.7}]
    set colLoadN [expr {$colLoadP + 1.0}]
    set colPgate [expr {max([draw::cx $bb3] + 1.5, $colNgate + 4.0)}]
    set colVdd [expr {max([lindex $bb3 2] + 1.0, $colPgate + 4.6)}]
    set right [expr {max($colVdd + 2.0 + 0.5, $rowNRight, [lindex $bbS 2])}]

    # VSS rail under the nfet row, strapped to the side of every ring.
    # Ring vias on two adjacent sides break mcon rules at the corner,
    # so the rings carry metal1 on their sides only.
    draw::rect metal1 0 [expr {$pinTop + 0.3}] [expr {[lindex $bbS 0] + 0.5}] [expr {$rowN + 0.1}]
    foreach bb [list [dict get $dev(XMRS) bb] [dict get $dev(XMB) bb] [dict get $dev(XMT) bb] \
            $bbPair [dict get $dev(XM9) bb]] {
        foreach side {w e} {
            lassign [draw::ring $bb $side] x0 - x1 -
            draw::rect metal1 $x0 [expr {$rowN + 0.05}] $x1 [expr {[draw::cy $bb] + 1.0}]
        }
    }
    lassign [draw::ring $bbS w] x0 - x1 -
    draw::rect metal1 $x0 [expr {$rowN + 0.05}] $x1 [draw::cy $bbS]

    # setting row rails
    set settingEnd [expr {[lindex [dict get $dev(XM5) bb] 2] - 1.0}]
    draw::rect metal1 0 [lindex [dict get $setting vss] 0] $settingEnd [lindex [dict get $setting vss] 1]
    draw::rect metal1 0 [lindex [dict get $setting vdd] 0] $settingEnd [lindex [dict get $setting vdd] 1]
    foreach bb [list [dict get $dev(XMRS) bb] [dict get $dev(XMB) bb] [dict get $dev(XMT) bb] \
            $bbPair [dict get $dev(XM9) bb]] {
        foreach side {w e} {
            lassign [draw::ring $bb $side] x0 - x1 -
            draw::rect metal1 $x0 [expr {[lindex $bb 3] - 0.5}] $x1 [expr {$rowS + 0.3}]
        }
    }
    foreach bb [list [dict get $dev(XMR) bb] [dict get $dev(XM5) bb]] {
        foreach side {w e} {
            lassign [draw::ring $bb $side] x0 - x1 -
            if {$x1 > $settingEnd} continue
            draw::rect metal1 $x0 [expr {$topS - 0.3}] $x1 [expr {$rowP + 0.5}]
        }
    }

    # nfet mirror group, switched gates on the lower contacts
    set ibias {}
    foreach {name gate} {XMRS GRS XMB {} XMT GTW} {
        set m $dev($name)
        set bb [dict get $m bb]
        set nf [dict get $m nf]
        lassign [ota::tracks $m 2] drain vss
        for {set k 1} {$k <= $nf} {incr k 2} {ota::tap [draw::strip $m $k] $vss}
        ota::track [lindex $bb 0] [lindex $bb 2] $vss
        ota::tie $bb w $vss
        ota::tie $bb e $vss
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xs [draw::strip $m $k]
            if {$name eq "XMB"} {
                # diode, drain strips run up into the gate line
                draw::rect metal1 [expr {$xs - 0.115}] [draw::top $m] [expr {$xs + 0.115}] [draw::padtop $m]
            } else {
                ota::tap $xs $drain
            }
        }
        if {$name eq "XMB"} {
            lassign [ota::padline $m] px0 px1 py
            lappend ibias $px0 $px1
        } else {
            set switchedPads($gate) {}
            for {set j 1} {$j <= $nf} {incr j} {
                set fc [draw::gate $m $j]
                if {$j in $picks($name)} {
                    ota::contact $fc [draw::padbottom $m]
                    lappend switchedPads($gate) [expr {$fc - 0.3}] [expr {$fc + 0.3}]
                } else {
                    ota::contact $fc [draw::padtop $m]
                    lappend ibias [expr {$fc - 0.3}] [expr {$fc + 0.3}]
                }
            }
            set py [draw::padbottom $m]
            set switchedLine($gate) [list [expr {$py - 0.195}] [expr {$py + 0.165}]]
        }
        set spanDrain($name) $drain
    }
    set py [draw::padtop $dev(XMB)]
    set ibiasLine [list [expr {$py - 0.165}] [expr {$py + 0.195}]]

    set mrs $dev(XMRS)
    ota::track [expr {[draw::strip $mrs 0] - 0.2}] [expr {[draw::strip $mrs [dict get $mrs nf]] + 0.2}] $spanDrain(XMRS)
    set mt $dev(XMT)
    ota::track [expr {[draw::strip $mt 0] - 0.2}] [expr {$colTail + 0.9}] $spanDrain(XMT)

    # input pair fingers, dummies at both ends of each row
    set w [ota::finger XM1]
    set l [ota::size XM1 l]
    set fpitch [expr {$l + 0.86}]
    set rpitch [expr {$w + 1.09}]
    set half [expr {$l / 2.0 + 0.145}]
    set padHalf [expr {max($l / 2.0 - 0.02, 0.145)}]
    set pcx [draw::cx $bbPair]
    set pcy [draw::cy $bbPair]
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
            draw::rect metal1 [expr {$fc - $padHalf}] [expr {$py - 0.13}] [expr {$fc + $padHalf}] [expr {$py + 0.13}]
            draw::rect via1 [expr {$fc - 0.13}] [expr {$py - 0.13}] [expr {$fc + 0.13}] [expr {$py + 0.13}]
        }
    }
    lassign $bbPair bx0 by0 bx1 by1
    set fc0 [expr {$pcx - ($nfPair - 1) / 2.0 * $fpitch}]
    set fcN [expr {$pcx + ($nfPair - 1) / 2.0 * $fpitch}]
    draw::rect metal1 [expr {$bx0 + 0.15}] [expr {$by0 + 0.05}] [expr {$fc0 + $half + 0.115}] [expr {$by1 - 0.15}]
    draw::rect metal1 [expr {$fcN - $half - 0.115}] [expr {$by0 + 0.05}] [expr {$bx1 - 0.15}] [expr {$by1 - 0.15}]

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
    ota::column $colVo1p [expr {$colVo1p + 0.6}] $y5 [lindex $lineVo1pHigh 1] \
        [list $span(VO1P,0) $span(VO1P,1) $lineVo1pMid $lineVo1pHigh]
    ota::column $colVo1n [expr {$colVo1n + 0.6}] $y5 [lindex $lineVo1nLow 1] \
        [list $span(VO1N,0) $span(VO1N,1) $lineVo1nLow]

    # output sinks, drain strips alternate the two sides. The switched
    # fingers are spread over each side, their gates on the lower contacts.
    set m $dev(XM9)
    set bb [dict get $m bb]
    set nf [dict get $m nf]
    lassign [ota::interleave $m] sinkP sinkN sinkS
    set trackEnd [expr {max([lindex $bb 2], $colNgate + 1.0)}]
    ota::track [expr {[draw::strip $m 0] - 0.2}] $trackEnd $sinkP
    ota::track [expr {[draw::strip $m 0] - 0.2}] $trackEnd $sinkN
    set fingers(P) {}
    set fingers(N) {}
    for {set j 1} {$j <= $nf} {incr j} {
        set drain [expr {$j % 2 ? $j - 1 : $j}]
        lappend fingers([expr {($drain / 2) % 2 ? "N" : "P"}]) $j
    }
    set sinkSwitched {}
    foreach side {P N} {
        foreach i [ota::spread [llength $fingers($side)] [ota::size XM9W nf]] {
            lappend sinkSwitched [lindex $fingers($side) [expr {$i - 1}]]
        }
    }
    set switchedPads(G9) {}
    set ngate {}
    for {set j 1} {$j <= $nf} {incr j} {
        set fc [draw::gate $m $j]
        if {$j in $sinkSwitched} {
            ota::contact $fc [draw::padbottom $m]
            lappend switchedPads(G9) [expr {$fc - 0.3}] [expr {$fc + 0.3}]
        } else {
            ota::contact $fc [draw::padtop $m]
            lappend ngate [expr {$fc - 0.3}] [expr {$fc + 0.3}]
        }
    }
    set py [draw::padtop $m]
    set ngateLine [list [expr {$py - 0.165}] [expr {$py + 0.195}]]
    ota::track [expr {min([tcl::mathfunc::min {*}$ngate], $colNgate - 0.3)}] \
        [expr {max([tcl::mathfunc::max {*}$ngate], $colNgate + 0.9)}] $ngateLine
    set py [draw::padbottom $m]
    set switchedLine(G9) [list [expr {$py - 0.195}] [expr {$py + 0.165}]]

    # replica, the fixed fingers diode-connected on the upper contacts and
    # the switched ones on the lower. L = 0.25 alternates the contacts finger by finger.
    set m $dev(XMR)
    set bb [dict get $m bb]
    set nf [dict get $m nf]
    lassign [ota::tracks $m 2] replica supply
    set pt [draw::padtop $m]
    set pb [draw::padbottom $m]
    draw::rect metal1 [expr {[draw::strip $m 0] - 0.115}] [expr {$pt - 0.115}] \
        [expr {[draw::strip $m $nf] + 0.115}] [expr {$pt + 0.115}]
    draw::rect metal1 [expr {[draw::gate $m 1] - 0.145}] [expr {$pb - 0.115}] \
        [expr {[draw::gate $m [expr {$nf - 1}]] + 0.145}] [expr {$pb + 0.115}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [draw::strip $m $k]
        if {$k % 2} {
            ota::tap $xs $supply
        } else {
            ota::tap $xs $replica
            draw::rect metal1 [expr {$xs - 0.115}] [draw::top $m] [expr {$xs + 0.115}] $pt
        }
    }
    ota::track [expr {[draw::strip $m 0] - 0.2}] [expr {[draw::strip $m $nf] + 0.2}] $replica
    ota::track [lindex $bb 0] [lindex $bb 2] $supply
    ota::tie $bb w $supply
    ota::tie $bb e $supply
    set spanRef1 $replica

    # stage two, sources on the even strips and drains on the odd ones in the
    # order P N N P, so that both sides share the centroid, fixed and switched
    # alike. Even fingers are the fixed ones with their contacts at the top,
    # odd fingers the switched ones with theirs at the bottom. Each contact
    # runs out in metal1 over the ring's li to its gate line.
    set m $dev(XM5)
    set bb [dict get $m bb]
    set nf [dict get $m nf]
    set pad [expr {max([dict get $m l] / 2.0 - 0.02, 0.145)}]
    # narrow output tracks apart, the supply at the top
    set y0 [expr {[draw::bottom $m] + 0.3}]
    set outP [list $y0 [expr {$y0 + 1.0}]]
    set outN [list [expr {$y0 + 4.0}] [expr {$y0 + 5.0}]]
    set supply [list [expr {[draw::top $m] - 1.9}] [expr {[draw::top $m] - 0.3}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [draw::strip $m $k]
        if {$k % 2 == 0} {
            ota::litap $xs $supply
        } elseif {(($k - 1) / 2) % 4 in {0 3}} {
            ota::litap $xs $outP
        } else {
            ota::litap $xs $outN
        }
    }
    ota::track [lindex $bb 0] [lindex $bb 2] $supply
    ota::tie $bb w $supply
    ota::tie $bb e $supply
    ota::track [expr {[draw::strip $m 1] - 0.2}] [expr {[draw::strip $m [expr {$nf - 1}]] + 0.2}] $outP
    ota::track [expr {[draw::strip $m 1] - 0.2}] [expr {[draw::strip $m [expr {$nf - 1}]] + 0.2}] $outN
    for {set j 1} {$j <= $nf} {incr j} {
        set fc [draw::gate $m $j]
        set drain [expr {$j % 2 ? $j : $j - 1}]
        set toP [expr {(($drain - 1) / 2) % 4 in {0 3}}]
        if {$j % 2} {
            set py [draw::padbottom $m]
            set line [expr {$toP ? $lineG5p : $lineG5n}]
            set ly [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
            draw::rect metal1 [expr {$fc - $pad}] [expr {$ly - 0.18}] [expr {$fc + $pad}] $py
        } else {
            set py [draw::padtop $m]
            set line [expr {$toP ? $lineVo1pHigh : $lineVo1nHigh}]
            set ly [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
            draw::rect metal1 [expr {$fc - $pad}] $py [expr {$fc + $pad}] [expr {$ly + 0.18}]
        }
        draw::rect via1 [expr {$fc - 0.13}] [expr {$ly - 0.13}] [expr {$fc + 0.13}] [expr {$ly + 0.13}]
    }
    ota::track [expr {[draw::strip $m 0] - 0.2}] [expr {[draw::strip $m $nf] + 0.2}] $lineG5p
    ota::track [expr {[draw::strip $m 0] - 0.2}] [expr {[draw::strip $m $nf] + 0.2}] $lineG5n

    # loads XM3 and XM4, drain strips A B A from the left
    set m $dev(XM3)
    set nf [dict get $m nf]
    lassign [ota::interleave $m] loadP loadN supply
    ota::track [expr {min([draw::strip $m 0] - 0.2, $colLoadP - 0.3)}] [expr {[draw::strip $m $nf] + 0.2}] $loadP
    ota::track [expr {min([draw::strip $m 0] - 0.2, $colLoadP - 0.3)}] [expr {[draw::strip $m $nf] + 0.2}] $loadN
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
            ota::stub [expr {$fc + $half}] [expr {[draw::bottom $m] + 0.3}] [dict get $line $drain,low]
            ota::stub $fc [draw::padtop $m] [dict get $line $gate,high]
        } else {
            ota::stub [expr {$fc + $half}] [expr {[draw::top $m] - 0.3}] [dict get $line $drain,high]
            ota::stub $fc [draw::padbottom $m] [dict get $line $gate,low]
        }
    }

    # dummies shorted to the ring
    lassign [dict get $m bb] bx0 by0 bx1 by1
    set fc0 [expr {[dict get $m x] - ($nf + 1) / 2.0 * $fpitch}]
    set fcN [expr {[dict get $m x] + ($nf + 1) / 2.0 * $fpitch}]
    draw::rect metal1 [expr {$bx0 + 0.15}] [expr {$by0 + 0.05}] [expr {$fc0 + $half + 0.115}] [expr {$by1 - 0.15}]
    draw::rect metal1 [expr {$fcN - $half - 0.115}] [expr {$by0 + 0.05}] [expr {$bx1 - 0.15}] [expr {$by1 - 0.15}]

    # source resistors, the first segment's lower end to its source track
    # and the last segment's upper end to the rail
    set count [expr {[llength $ota::degeneration] / 2 * $segments}]
    set head [expr {$segmentL / 2.0 + 1.0}]
    set k 0
    foreach {name source} $ota::degeneration {
        for {set i 0} {$i < $segments} {incr i} {
            set x [draw::segment $bbS $resW $count $k]
            if {$i == 0} {
                ota::stub $x [expr {[draw::cy $bbS] - $head}] [dict get $spanSource $source]
                ota::track [expr {$reachSource($source) - 0.3}] [expr {$x + 0.3}] [dict get $spanSource $source]
            }
            if {$i == $segments - 1} {
                ota::stub $x [expr {[draw::cy $bbS] + $head}] $rail
            } else {
                set y [expr {[draw::cy $bbS] + ($i % 2 ? -$head : $head)}]
                draw::rect metal1 [expr {$x - 0.125}] [expr {$y - 1.0}] [expr {$x + $resW + 0.48 + 0.125}] [expr {$y + 1.0}]
            }
            incr k
        }
    }

    # first-stage output lines over stage two, and under the loads east of it
    set bb5 [dict get $dev(XM5) bb]
    set joinLeft [expr {[lindex $bb5 0] - 1.2}]
    set joinRight [expr {[lindex $bb5 2] + 0.6}]
    set lineEnd [expr {$fcN + 0.3}]
    ota::track [expr {$joinRight - 0.3}] $lineEnd $lineVo1pLow
    ota::track [expr {$colVo1n - 0.3}] $lineEnd $lineVo1nLow
    ota::track [expr {$joinLeft - 0.3}] $lineEnd $lineVo1pHigh
    ota::track [expr {$joinLeft - 0.3}] $lineEnd $lineVo1nHigh
    ota::column $joinRight [expr {$joinRight + 0.6}] [lindex $lineVo1pLow 0] [lindex $lineVo1pHigh 1] \
        [list $lineVo1pLow $lineVo1pHigh]
    set x [expr {$joinRight + 1.3}]
    ota::column $x [expr {$x + 0.6}] [lindex $lineVo1nLow 0] [lindex $lineVo1nHigh 1] \
        [list $lineVo1nLow $lineVo1nHigh]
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
        draw::rect metal1 $x0 [expr {$rowP + 0.15}] $x1 [expr {$railHigh - 0.1}]
        draw::rect via1 [expr {$x0 + 0.05}] [expr {$railLow + 0.2}] [expr {$x1 - 0.05}] [expr {$railHigh - 0.2}]
    }

    # setting switches beside what they drive
    set y5 [expr {$pinTop - 0.8}]
    set colRef1 [expr {min([draw::cx [dict get $dev(XMRS) bb]], [draw::cx [dict get $dev(XMR) bb]]) - 0.3}]
    set colIbias [expr {[draw::cx [dict get $dev(XMB) bb]] - 0.3}]
    set lines [dict get $setting lines]
    set groups(GRS) [ota::group $setting [dict get $ota::switches GRS] 0.5]
    set groups(GRP) [ota::group $setting [dict get $ota::switches GRP] $colRef1]
    set xLogic [expr {[dict get $groups(GRP) east] + 1.4}]

    # WIDE decode. XMPD1 and XMPD2 are the two fingers of one gencell, PD the strip between them.
    set w [ota::size XMPD1 w]
    set l [ota::size XMPD1 l]
    set bb [draw::device $nfet XMPD $xLogic [dict get $setting base] w $w l $l nf 2 \
        guard 1 viagl 0 viagr 0 viagb 100 viagt 0]
    set m [draw::mos $bb $w $l 2 nfet]
    set y [dict get $m y]
    set tapSpan [list [expr {$y - 0.28}] [expr {$y + 0.28}]]
    set colWide [expr {[lindex $bb 2] + 0.4}]
    ota::tap [draw::strip $m 0] $tapSpan
    ota::tap [draw::strip $m 2] $tapSpan
    ota::track [expr {[lindex $bb 0] - 0.5}] [expr {[draw::strip $m 0] + 0.13}] $tapSpan
    ota::drop [expr {[lindex $bb 0] - 0.35}] $tapSpan [dict get $setting vss]
    ota::track [expr {[draw::strip $m 2] - 0.13}] [expr {$colWide + 0.6}] $tapSpan
    set spansWide [list $tapSpan [dict get $lines WIDE]]
    set py [draw::padtop $m]
    set g1 [draw::gate $m 1]
    draw::rect metal1 $g1 [expr {$py - 0.115}] [draw::gate $m 2] [expr {$py + 0.115}]
    draw::rect metal1 [expr {$g1 - 0.15}] $py [expr {$g1 + 0.15}] [expr {$topS - 0.1}]

    set x [expr {$colWide + 1.6}]
    set inverter {}
    foreach name {XMI1N XMI1P} type {nfet pfet} {
        ota::small $name $type
        set m [ota::settle $name $type $x $setting]
        set bb [dict get $m bb]
        set y [dict get $m y]
        set tapSpan [list [expr {$y - 0.28}] [expr {$y + 0.28}]]
        set colWoff [expr {[lindex $bb 2] + 0.4}]
        ota::tap [draw::strip $m 0] $tapSpan
        ota::tap [draw::strip $m 1] $tapSpan
        ota::track [expr {[lindex $bb 0] - 0.5}] [expr {[draw::strip $m 0] + 0.13}] $tapSpan
        ota::drop [expr {[lindex $bb 0] - 0.35}] $tapSpan [dict get $setting [expr {$type eq "pfet" ? "vdd" : "vss"}]]
        ota::track [expr {[draw::strip $m 1] - 0.13}] [expr {$colWoff + 0.6}] $tapSpan
        ota::switch_gate $m $type [dict get $lines WIDE]
        lappend inverter $tapSpan
        set wideEnd [expr {[dict get $m x] + 0.3}]
    }
    ota::track $colWide $wideEnd [dict get $lines WIDE]
    ota::column $colWoff [expr {$colWoff + 0.6}] [lindex $inverter 0 0] [lindex $inverter 1 1] \
        [concat $inverter [list [dict get $lines WOFF]]]

    # second inverter, its drain the middle strip
    set x [expr {$colWoff + 1.6}]
    set inverter {}
    foreach name {XMI2N XMI2P} type {nfet pfet} {
        ota::small $name $type
        set m [ota::settle $name $type $x $setting]
        set bb [dict get $m bb]
        set y [dict get $m y]
        set tapSpan [list [expr {$y - 0.28}] [expr {$y + 0.28}]]
        set supplyRail [dict get $setting [expr {$type eq "pfet" ? "vdd" : "vss"}]]
        foreach k {0 1 2} {ota::tap [draw::strip $m $k] $tapSpan}
        ota::track [expr {[lindex $bb 0] - 0.5}] [expr {[draw::strip $m 0] + 0.13}] $tapSpan
        ota::drop [expr {[lindex $bb 0] - 0.35}] $tapSpan $supplyRail
        ota::track [expr {[draw::strip $m 2] - 0.13}] [expr {[lindex $bb 2] + 0.5}] $tapSpan
        ota::drop [expr {[lindex $bb 2] + 0.35}] $tapSpan $supplyRail
        set xd [draw::strip $m 1]
        if {$type eq "pfet"} {
            set out [list [expr {[lindex $bb 1] - 0.55}] [expr {[lindex $bb 1] - 0.05}]]
        } else {
            set out [list [expr {[lindex $bb 3] + 0.05}] [expr {[lindex $bb 3] + 0.55}]]
        }
        draw::rect metal2 [expr {$xd - 0.16}] [expr {min($y - 0.16, [lindex $out 0])}] \
            [expr {$xd + 0.16}] [expr {max($y + 0.16, [lindex $out 1])}]
        ota::switch_gate $m $type [dict get $lines WOFF]
        lappend inverter $out
    }
    set colWon [expr {$xd - 0.3}]
    ota::column $colWon [expr {$colWon + 0.6}] [lindex $inverter 0 0] [lindex $inverter 1 1] \
        [concat $inverter [list [dict get $lines WON]]]
    set xGtw [expr {max([lindex $bb 2] + 2.0, [lindex [dict get $dev(XMT) bb] 0] - 1.0)}]

    set groups(GTW) [ota::group $setting [dict get $ota::switches GTW] $xGtw]
    set groups(G5P) [ota::group $setting [dict get $ota::switches G5P] \
        [expr {[dict get $groups(GTW) east] + 1.4}]]
    set groups(G5N) [ota::group $setting [dict get $ota::switches G5N] \
        [expr {[dict get $groups(G5P) east] + 1.4}]]

    # switch inputs
    foreach group {GRS GTW} {
        set xa [dict get $groups($group) a]
        ota::column $xa [expr {$xa + 0.6}] [lindex $ibiasLine 0] [lindex $ibiasLine 1] \
            [concat [list $ibiasLine] [dict get $groups($group) spansA]]
        lappend ibias $xa [expr {$xa + 0.6}]
    }
    ota::track [tcl::mathfunc::min {*}$ibias] [tcl::mathfunc::max {*}$ibias] $ibiasLine
    foreach group {G5P G5N} source [list $lineVo1pHigh $lineVo1nHigh] out [list $lineG5p $lineG5n] {
        set xa [dict get $groups($group) a]
        ota::column $xa [expr {$xa + 0.6}] [lindex $source 0] [lindex $source 1] \
            [concat [list $source] [dict get $groups($group) spansA]]
        set xb [dict get $groups($group) b]
        ota::column $xb [expr {$xb + 0.6}] [lindex $out 0] [lindex $out 1] \
            [concat [list $out] [dict get $groups($group) spansB]]
    }

    # switched gate lines
    foreach group {GRS GTW G9} {
        set xb [dict get $groups($group) b]
        lappend switchedPads($group) $xb [expr {$xb + 0.6}]
        ota::track [tcl::mathfunc::min {*}$switchedPads($group)] [tcl::mathfunc::max {*}$switchedPads($group)] $switchedLine($group)
        ota::column $xb [expr {$xb + 0.6}] [lindex $switchedLine($group) 0] [lindex $switchedLine($group) 1] \
            [concat [list $switchedLine($group)] [dict get $groups($group) spansB]]
    }

    # replica pfet's switched gates
    set m $dev(XMR)
    set bbR [dict get $m bb]
    set xb [dict get $groups(GRP) b]
    set xg [expr {$xb + 0.3}]
    set pb [draw::padbottom $m]
    draw::via via1 [expr {$xg - 0.3}] [expr {$pb - 0.13}] [expr {$xg + 0.3}] [expr {$pb + 0.13}]
    set grp [list [expr {[lindex $bbR 1] - 0.6}] [expr {[lindex $bbR 1] - 0.1}]]
    draw::rect metal2 [expr {$xg - 0.33}] [lindex $grp 0] [expr {$xg + 0.33}] [expr {$pb + 0.13}]
    ota::column $xb [expr {$xb + 0.6}] [lindex $grp 0] [lindex $grp 1] \
        [concat [list $grp] [dict get $groups(GRP) spansB]]

    # WON and WOFF along the row
    set lineEast [expr {$settingEnd - 0.5}]
    ota::track 0.5 $lineEast [dict get $lines WON]
    ota::track 0.5 $lineEast [dict get $lines WOFF]

    # Miller capacitors over stage two, each XCC next to its output column and
    # its XCS further out. The output column overlaps the tap strip to carry
    # the bottom plate, its via2 on stage two's track 0.2 um clear of capm (capm.8).
    set bbC1 [draw::moveto XCC1 [expr {$capEast - [draw::width $bbCap(XCC1)]}] $rowP]
    set bbS1 [draw::moveto XCS1 [expr {[lindex $bbC1 0] - 0.6 - [draw::width $bbCap(XCS1)]}] $rowP]
    draw::moveto XCC2 [expr {$colOutn + 0.5}] $rowP
    set bbC2 [draw::flip XCC2]
    draw::moveto XCS2 [expr {[lindex $bbC2 2] + 0.6}] $rowP
    set bbS2 [draw::flip XCS2]
    draw::rect metal3 [expr {[lindex $bbS1 2] - 0.1}] $rowP [expr {[lindex $bbC1 0] + 0.1}] [lindex $bbS1 3]
    draw::rect metal3 [expr {[lindex $bbC2 2] - 0.1}] $rowP [expr {[lindex $bbS2 0] + 0.1}] [lindex $bbS2 3]

    # zero resistors and Miller switches in the setting row, mirrored about the
    # middle of the output columns, the sink switches between them
    set axis [expr {($colOutp + 2.0 + $colOutn) / 2.0}]
    set reach [expr {max($axis - [dict get $groups(G9) a] + 1.6, [dict get $groups(G9) east] + 1.0 - $axis)}]
    set resW [ota::size XRZ1 w]
    set resDev res_high_po_[string map {. p} [format %.2f $resW]]
    foreach name {XRZ1 XRZS1 XRZ2 XRZS2} {
        set bbZ($name) [draw::aside $resDev $name w $resW l [ota::size $name l] viagb 100]
    }
    set bbZ(XRZ1) [draw::moveto XRZ1 [expr {$axis - $reach - [draw::width $bbZ(XRZ1)]}] $rowS]
    set bbZ(XRZS1) [draw::moveto XRZS1 [expr {[lindex $bbZ(XRZ1) 0] - 0.8 - [draw::width $bbZ(XRZS1)]}] $rowS]
    set bbZ(XRZ2) [draw::moveto XRZ2 [expr {$axis + $reach}] $rowS]
    set bbZ(XRZS2) [draw::moveto XRZS2 [expr {[lindex $bbZ(XRZ2) 2] + 0.8}] $rowS]
    set groups(ZP) [ota::group $setting [dict get $ota::miller ZP] [expr {[lindex $bbZ(XRZS1) 0] - 1.4}] east]
    set groups(CSP) [ota::group $setting [dict get $ota::miller CSP] [dict get $groups(ZP) a] east]
    set groups(ZN) [ota::group $setting [dict get $ota::miller ZN] [expr {[lindex $bbZ(XRZS2) 2] + 0.8}]]
    set groups(CSN) [ota::group $setting [dict get $ota::miller CSN] [dict get $groups(ZN) b]]

    # plate bars under the capacitors, metal3 kept 1.34 um below capm (capm.11).
    # The outer bar is the higher one, so that no riser crosses the other bar.
    set barInner [expr {$rowP - 2.9}]
    set barOuter [expr {$rowP - 1.7}]
    set woffTop [lindex [dict get $lines WOFF] 1]
    set yJoin [expr {$rowS + 1.9}]
    set join [list [expr {$yJoin - 0.3}] [expr {$yJoin + 0.3}]]
    foreach fixed {XRZ1 XRZ2} switched {XRZS1 XRZS2} zm {ZP ZN} cs {CSP CSN} \
            bbC [list $bbC1 $bbC2] bbS [list $bbS1 $bbS2] line [list $lineVo1pMid $lineVo1nLow] \
            mid {b a} inner {a b} outer {a b} from [list $colVo1p $colVo1n] {
        set zx [draw::cx $bbZ($fixed)]
        set sx [draw::cx $bbZ($switched)]

        # lower ends joined to the switch between them
        set xm [dict get $groups($zm) $mid]
        foreach x [list $zx $sx] {
            draw::via via1 [expr {$x - 0.4}] [lindex $join 0] [expr {$x + 0.4}] [lindex $join 1]
        }
        draw::rect metal2 [expr {min($xm, $zx - 0.43, $sx - 0.43)}] [lindex $join 0] \
            [expr {max($xm + 0.6, $zx + 0.43, $sx + 0.43)}] [lindex $join 1]
        ota::column $xm [expr {$xm + 0.6}] [lindex $join 0] [lindex $join 1] \
            [concat [dict get $groups($zm) [expr {$mid eq "a" ? "spansA" : "spansB"}]] [list $join]]

        # fixed part up to its first-stage line
        set y [expr {[lindex [draw::head $bbZ($fixed) [ota::size $fixed l] n] 0] + 0.6}]
        draw::via via1 [expr {$zx - 0.4}] [expr {$y - 0.3}] [expr {$zx + 0.4}] [expr {$y + 0.3}]
        draw::rect metal2 [expr {$zx - 0.4}] [expr {$y - 0.3}] [expr {$zx + 0.4}] [expr {$y + 1.4}]
        draw::via via2 [expr {$zx - 0.35}] [expr {$y + 0.6}] [expr {$zx + 0.35}] [expr {$y + 1.2}]
        ota::column [expr {$zx - 0.4}] [expr {$zx + 0.4}] [expr {$y + 0.55}] [lindex $line 1] [list $line]
        ota::track [expr {min($from - 0.3, $zx - 0.7)}] [expr {max($from + 0.9, $zx + 0.7)}] $line

        # switched part to the XCC plate, its via1 above the gate lines
        set head [draw::head $bbZ($switched) [ota::size $switched l] n]
        set y [expr {$woffTop + 0.5}]
        draw::rect metal1 [expr {$sx - 0.4}] [expr {[lindex $head 1] - 0.5}] [expr {$sx + 0.4}] [expr {$y + 0.3}]
        draw::via via1 [expr {$sx - 0.4}] [expr {$y - 0.2}] [expr {$sx + 0.4}] [expr {$y + 0.2}]
        draw::rect metal2 [expr {$sx - 0.4}] [expr {$y - 0.2}] [expr {$sx + 0.4}] [expr {$y + 1.2}]
        draw::via via2 [expr {$sx - 0.35}] [expr {$y + 0.5}] [expr {$sx + 0.35}] [expr {$y + 1.1}]
        draw::rect metal3 [expr {$sx - 0.4}] [expr {$y + 0.45}] [expr {$sx + 0.4}] [expr {$barInner + 0.38}]
        draw::via via3 [expr {$sx - 0.35}] [expr {$barInner - 0.35}] [expr {$sx + 0.35}] [expr {$barInner + 0.35}]

        # switch columns to the plates
        set xz [dict get $groups($zm) $inner]
        set xc [dict get $groups($cs) $outer]
        if {$zm eq "ZP"} {
            set spansZ [concat [dict get $groups(ZP) spansA] [dict get $groups(CSP) spansB]]
            set spansC [dict get $groups(CSP) spansA]
        } else {
            set spansZ [concat [dict get $groups(ZN) spansB] [dict get $groups(CSN) spansA]]
            set spansC [dict get $groups(CSN) spansB]
        }
        foreach x [list $xz $xc] spans [list $spansZ $spansC] bar [list $barInner $barOuter] {
            ota::column $x [expr {$x + 0.6}] $bar [expr {$bar + 0.38}] $spans
            draw::via via3 [expr {$x + 0.05}] [expr {$bar - 0.35}] [expr {$x + 0.55}] [expr {$bar + 0.35}]
        }
        foreach bb [list $bbC $bbS] bar [list $barInner $barOuter] xs [list [list $xz $sx] [list $xc]] {
            set tx [draw::cx $bb]
            set x0 [expr {$tx - 0.4}]
            set x1 [expr {$tx + 0.4}]
            foreach x $xs {
                set x0 [expr {min($x0, $x - 0.4)}]
                set x1 [expr {max($x1, $x + 0.6)}]
            }
            draw::rect metal4 $x0 [expr {$bar - 0.4}] $x1 [expr {$bar + 0.4}]
            draw::rect metal4 [expr {$tx - 0.4}] [expr {$bar - 0.4}] [expr {$tx + 0.4}] [expr {$rowP + 1.5}]
        }
    }

    # trunks from the south edge
    ota::column $colOutp [expr {$colOutp + 2.0}] $y5 [expr {$rowP + 1.0}] [list $sinkP $outP]
    ota::column $colOutn [expr {$colOutn + 2.0}] $y5 [expr {$rowP + 1.0}] [list $sinkN $outN]
    ota::column $colNgate [expr {$colNgate + 0.6}] $y5 [lindex $ngateLine 1] \
        [concat [list $ngateLine] [dict get $groups(G9) spansA]]
    ota::column $colPgate [expr {$colPgate + 0.6}] $y5 [lindex $pgateLine 1] [list $pgateLine]
    ota::column $colVdd [expr {$colVdd + 2.0}] $y5 $railHigh [list $rail]
    ota::column $colRef1 [expr {$colRef1 + 0.6}] $y5 [lindex $spanRef1 1] \
        [concat [list $spanDrain(XMRS) $spanRef1] [dict get $groups(GRP) spansA]]
    ota::column $colIbias [expr {$colIbias + 0.6}] $y5 [lindex $ibiasLine 1] [list $ibiasLine]
    ota::column $colWide [expr {$colWide + 0.6}] $y5 [lindex $spansWide end 1] $spansWide

    # south-edge pins, each column's via2 sits on the top of its pin. VSS
    # has no column, its pin lands on the rail under the nfet row.
    set colVss [expr {[draw::cx $bbPair] - 0.5}]
    set at [dict create VDD [list $colVdd 2.0] VSS [list $colVss 1.0] INP [list $colInp 0.6] \
        INN [list $colInn 0.6] OUTP [list $colOutp 2.0] OUTN [list $colOutn 2.0] \
        IBIAS [list $colIbias 0.6] VO1P [list $colVo1p 0.6] VO1N [list $colVo1n 0.6] \
        PGATE [list $colPgate 0.6] NGATE [list $colNgate 0.6] WIDE [list $colWide 0.6] \
        REF1 [list $colRef1 0.6]]
    foreach name $ota::ports {
        lassign [dict get $at $name] x colw
        set pw [expr {max($colw, 1.0)}]
        set x0 [expr {$x + $colw / 2.0 - $pw / 2.0}]
        set x1 [expr {$x0 + $pw}]
        set y1 $pinTop
        if {$name eq "VSS"} {
            set y1 [expr {$rowN + 0.3}]
            draw::via via1 [expr {$x0 + 0.1}] [expr {$pinTop + 0.4}] [expr {$x1 - 0.1}] [expr {$rowN + 0.2}]
        } else {
            draw::via via2 [expr {$x + 0.05}] [expr {$y5 + 0.1}] [expr {$x + $colw - 0.05}] [expr {$pinTop - 0.1}]
        }
        draw::rect metal2 $x0 0 $x1 $y1
        draw::pin $name metal2 $x0 0 $x1 1
    }

    select top cell
    puts "ota: [box values]"
    save ota
    writeall force {*}[cellname list children ota]
}
