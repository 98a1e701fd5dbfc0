source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval test_mux {

    # ports in the order of the subcircuit
    variable ports {VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB}

    # device sizes, w of one finger as the generator takes it and l of the
    # whole resistor. The switch pfet's 16 fingers are drawn as four rows of four.
    variable sizes {
        inverter_n {w 0.42 l 0.15 nf 1}
        inverter_p {w 0.84 l 0.15 nf 1}
        nand_n     {w 0.84 l 0.15 nf 1}
        nand_p     {w 0.84 l 0.15 nf 1}
        switch_n   {w 10   l 0.15 nf 2}
        switch_p   {w 1    l 0.5  nf 4 m 4}
        isolation  {w 0.35 l 95   nx 9}
    }

    # code inverters, west of the switches: pfet, nfet, input, output
    variable inverters {
        {XMp1 XMn1 TEST1 test1_b}
        {XMp2 XMn2 TEST0 test0_b}
    }

    # switches west to east by node. The NAND's input a drives the nfet next
    # to its output, input b the nfet on VSS.
    variable switches {
        CTL1 {a {XMp3 XMn3 test1_b} b {XMp4 XMn4 TEST0} inverter {XMp5 XMn5} gate {XMn12 XMp12} iso XR1}
        REF1 {a {XMp6 XMn6 TEST1} b {XMp7 XMn7 test0_b} inverter {XMp8 XMn8} gate {XMn13 XMp13} iso XR2}
        CTL2 {a {XMp9 XMn9 TEST1} b {XMp10 XMn10 TEST0} inverter {XMp11 XMn11} gate {XMn14 XMp14} iso XR3}
    }

    # decode channel tracks from the nfet row up. enable_b and enable are
    # cut into one piece for each switch.
    variable tracks {TEST1 TEST0 test1_b test0_b enable_b enable}
    variable pitch 0.7
    variable channel 0.0

    # gap between the transmission gate's pfet and nfet, and between switches
    variable gap 0.6
    variable spacing 0.55

    # centre of the resistor's end contacts from the box edge
    variable contact 1.91

    # the resistor is one snake, so it keeps the single end resistance of the
    # schematic's device. Magic extracts it 0.385 um shorter for each bend than
    # nx times the generator's l, so the segments are lengthened by their share.
    variable bend 0.385

    proc size {key name} {
        variable sizes
        return [dict get $sizes $key $name]
    }

    # a decode device with its ring tied on the supply side
    proc logic {name key type} {
        set side [expr {$type eq "pfet" ? {viagt 100} : {viagb 100}}]
        draw::aside ${type}_01v8 $name w [size $key w] l [size $key l] nf 1 guard 1 {*}$side
    }

    proc geometry {bb key type} {
        return [draw::mos $bb [size $key w] [size $key l] [size $key nf] $type]
    }

    # source strip to the ring on the supply side
    proc supply {m} {
        set s [draw::strip $m 0]
        set y0 [draw::bottom $m]
        set y1 [draw::top $m]
        lassign [dict get $m bb] - by0 - by1
        set ring [expr {[dict get $m type] eq "pfet" ? $by1 - 0.15 : $by0 + 0.15}]
        draw::rect metal1 [expr {$s - 0.63}] $y0 $s $y1
        draw::rect metal1 [expr {$s - 0.63}] [expr {min($y0, $ring)}] [expr {$s - 0.37}] [expr {max($y1, $ring)}]
    }

    # drain strip out to a line along the east side of the box, run to y
    proc output {m y} {
        set s [draw::strip $m 1]
        set y0 [draw::bottom $m]
        set y1 [draw::top $m]
        draw::rect metal1 $s $y0 [expr {$s + 0.63}] $y1
        draw::rect metal1 [expr {$s + 0.37}] [expr {min($y0, $y)}] [expr {$s + 0.63}] [expr {max($y1, $y)}]
        return [expr {$s + 0.5}]
    }

    # the gate contact away from the channel is widened to the least metal1 area
    proc spare {m} {
        set x [draw::gate $m 1]
        set y [expr {[dict get $m type] eq "pfet" ? [draw::padtop $m] : [draw::padbottom $m]}]
        draw::rect metal1 [expr {$x - 0.25}] [expr {$y - 0.115}] [expr {$x + 0.25}] [expr {$y + 0.115}]
    }

    # one decode column, the pfet over the nfet, their gates joined across
    # the channel. Returns the gate and output line x and both geometries.
    proc column {pName nName pKey nKey x yn yp} {
        set mp [geometry [draw::moveto $pName $x $yp] $pKey pfet]
        set mn [geometry [draw::moveto $nName $x $yn] $nKey nfet]
        set g [draw::gate $mp 1]
        draw::rect metal1 [expr {$g - 0.145}] [expr {[draw::padtop $mn] - 0.115}] \
            [expr {$g + 0.145}] [expr {[draw::padbottom $mp] + 0.115}]
        spare $mp
        spare $mn
        supply $mp
        return [dict create gate $g out [expr {[draw::strip $mp 1] + 0.5}] p $mp n $mn]
    }

    proc track {name} {
        variable tracks
        variable pitch
        variable channel
        set y [expr {$channel + [lsearch $tracks $name] * $pitch + 0.2}]
        return $y
    }

    # m2 over a net's track from the westmost to the eastmost x, via1 at each x given
    proc run {name xs {vias {}}} {
        set y [track $name]
        set xs [lsort -real $xs]
        draw::hwire metal2 [expr {[lindex $xs 0] - 0.05}] [expr {[lindex $xs end] + 0.05}] $y 0.2
        foreach x $vias {draw::via1 $x $y}
    }

    # rows of a multi-row pfet, centres from the south
    proc rows {bb w m} {
        set single [expr {$w + 2.19}]
        set step [expr {([draw::height $bb] - $single) / ($m - 1)}]
        set ys {}
        for {set r 0} {$r < $m} {incr r} {
            lappend ys [expr {[lindex $bb 1] + $single / 2.0 + $r * $step}]
        }
        return $ys
    }

    # transmission gate: nfet east of the pfet, both on y. Strips at the
    # ends and every second one are ATB, taken down to a bar under the
    # boxes; the rest are the isolated node, taken up to a bar at iso.
    # Each device's gates meet on a spine on its outer side.
    proc gate {nName pName x y atb iso} {
        variable gap
        set wp [size switch_p w]
        set nfp [size switch_p nf]
        set bbP [draw::moveto $pName $x $y]
        set mp [geometry $bbP switch_p pfet]
        set bbN [draw::moveto $nName [expr {[lindex $bbP 2] + $gap}] $y]
        set mn [geometry $bbN switch_n nfet]
        set nfn [size switch_n nf]
        lassign $atb a0 a1
        set i1 [lindex $iso 1]

        # nfet strips
        for {set k 0} {$k <= $nfn} {incr k} {
            set s [draw::strip $mn $k]
            draw::via via1 [expr {$s - 0.13}] [expr {[draw::bottom $mn] + 0.15}] [expr {$s + 0.13}] [expr {[draw::top $mn] - 0.15}]
            if {$k % 2} {
                draw::rect metal2 [expr {$s - 0.16}] [expr {[draw::bottom $mn] + 0.15}] [expr {$s + 0.16}] $i1
                lappend isoXs $s
            } else {
                draw::rect metal2 [expr {$s - 0.16}] $a0 [expr {$s + 0.16}] [expr {[draw::top $mn] - 0.15}]
                lappend atbXs $s
            }
        }

        # nfet gates, the first contact at the bottom, the second at the top
        set spineN [expr {[draw::strip $mn $nfn] + 0.5}]
        foreach j [list 1 $nfn] py [list [draw::padbottom $mn] [draw::padtop $mn]] {
            draw::rect metal1 [expr {[draw::gate $mn $j] - 0.145}] [expr {$py - 0.115}] [expr {$spineN + 0.13}] [expr {$py + 0.115}]
        }
        draw::rect metal1 [expr {$spineN - 0.13}] [expr {[draw::padbottom $mn] - 0.115}] \
            [expr {$spineN + 0.13}] [expr {[draw::padtop $mn] + 0.115}]

        # pfet rows, each strip column joined over the rows in m2
        set centres [rows $bbP $wp [size switch_p m]]
        for {set k 0} {$k <= $nfp} {incr k} {
            set s [draw::strip $mp $k]
            foreach yc $centres {
                draw::via via1 [expr {$s - 0.13}] [expr {$yc - $wp / 2.0 + 0.15}] [expr {$s + 0.13}] [expr {$yc + $wp / 2.0 - 0.15}]
            }
            set low [expr {[lindex $centres 0] - $wp / 2.0 + 0.15}]
            set high [expr {[lindex $centres end] + $wp / 2.0 - 0.15}]
            if {$k % 2} {
                draw::rect metal2 [expr {$s - 0.16}] $low [expr {$s + 0.16}] $i1
                lappend isoXs $s
            } else {
                draw::rect metal2 [expr {$s - 0.16}] $a0 [expr {$s + 0.16}] $high
                lappend atbXs $s
            }
        }

        # pfet gates, contacts at both ends of every finger, bars between rows
        set spineP [expr {[draw::strip $mp 0] - 0.5}]
        set east [expr {[draw::gate $mp $nfp] + 0.23}]
        set gpc 0.32
        set bars {}
        foreach yc $centres {
            lappend bars [expr {$yc - $wp / 2.0 - $gpc}] [expr {$yc + $wp / 2.0 + $gpc}]
        }
        set first [lindex $bars 0]
        set last [lindex $bars end]
        draw::hwire metal1 $spineP $east $first 0.115
        draw::hwire metal1 $spineP $east $last 0.115
        foreach {top bottom} [lrange $bars 1 end-1] {
            draw::rect metal1 [expr {$spineP - 0.13}] [expr {$top - 0.115}] $east [expr {$bottom + 0.115}]
        }
        draw::rect metal1 [expr {$spineP - 0.13}] [expr {$first - 0.115}] [expr {$spineP + 0.13}] [expr {$last + 0.115}]

        # ATB bar under both devices
        set atbXs [lsort -real $atbXs]
        draw::rect metal2 [expr {[lindex $atbXs 0] - 0.16}] $a0 [expr {[lindex $atbXs end] + 0.16}] $a1

        return [dict create pfet $mp nfet $mn bbP $bbP bbN $bbN \
            spineP $spineP spineN $spineN padP $first padN [draw::padbottom $mn] \
            iso [lsort -real $isoXs] atb $atbXs]
    }

    # metal1 over one of the resistor's end contacts, which have li only
    proc terminal {x y} {
        draw::rect li [expr {$x - 0.125}] [expr {$y - 0.95}] [expr {$x + 0.125}] [expr {$y + 0.95}]
        draw::rect metal1 [expr {$x - 0.145}] [expr {$y - 1.0}] [expr {$x + 0.145}] [expr {$y + 1.0}]
        for {set k -2} {$k <= 2} {incr k} {
            draw::mcon $x [expr {$y + 0.4 * $k}]
        }
    }

    # isolation resistor, returns its contacts at the west segment's bottom
    # and the east segment's top
    proc resistor {name x y} {
        variable contact
        set nx [size isolation nx]
        set step [expr {[size isolation w] + 0.48}]
        set bb [draw::moveto $name $x $y]
        set x0 [expr {[draw::cx $bb] - ($nx - 1) / 2.0 * $step}]
        set x1 [expr {$x0 + ($nx - 1) * $step}]
        set low [expr {[lindex $bb 1] + $contact}]
        set high [expr {[lindex $bb 3] - $contact}]
        terminal $x0 $low
        terminal $x1 $high
        return [dict create bb $bb iso [list $x0 $low] node [list $x1 $high]]
    }
}

proc draw_test_mux {} {
    namespace upvar test_mux inverters inverters switches switches tracks tracks \
        pitch pitch gap gap spacing spacing ports ports channel channel
    if {[test_mux::size isolation nx] % 2 == 0} {
        error "test_mux: the isolation resistor needs an odd number of segments to end at both sides"
    }

    draw::begin test_mux

    # every device generated aside first, for its size
    foreach entry $inverters {
        lassign $entry p n
        test_mux::logic $p inverter_p pfet
        test_mux::logic $n inverter_n nfet
    }
    set nx [test_mux::size isolation nx]
    set segment [draw::snap [expr {([test_mux::size isolation l] + ($nx - 1) * $test_mux::bend) / $nx}]]
    set resistor res_high_po_[string map {. p} [format %.2f [test_mux::size isolation w]]]
    dict for {node s} $switches {
        foreach input {a b} {
            lassign [dict get $s $input] p n
            test_mux::logic $p nand_p pfet
            test_mux::logic $n nand_n nfet
        }
        lassign [dict get $s inverter] p n
        test_mux::logic $p inverter_p pfet
        test_mux::logic $n inverter_n nfet
        lassign [dict get $s gate] n p
        draw::aside nfet_01v8 $n {*}[dict get $test_mux::sizes switch_n] guard 1 viagt 100
        draw::aside pfet_01v8 $p {*}[dict get $test_mux::sizes switch_p] guard 1 viagb 100
        draw::aside $resistor [dict get $s iso] w [test_mux::size isolation w] l $segment \
            nx $nx snake 1 guard 1 viagb 100
    }
    set first [dict get $switches CTL1]
    set bbLogicP [draw::bbox XMp1]
    set bbInverterN [draw::bbox XMn1]
    set bbNandN [draw::bbox [lindex [dict get $first a] 1]]
    set bbGateN [draw::bbox [lindex [dict get $first gate] 0]]
    set bbGateP [draw::bbox [lindex [dict get $first gate] 1]]
    set bbIso [draw::bbox [dict get $first iso]]

    # rows from the south: decode nfets, channel, decode pfets, VDD rail
    # with the ATB bar, transmission gates, VSS line, resistors. The VDD rail
    # is 1.4 um wide so that the decode's nwell and the switches' stay apart
    # by their spacing rule without an nwell of the top cell.
    set channel [expr {max([draw::height $bbInverterN], [draw::height $bbNandN]) + 0.35}]
    set yp [expr {$channel + ([llength $tracks] - 1) * $pitch + 0.75}]
    set ys [expr {$yp + [draw::height $bbLogicP] + 1.4}]
    set atb [list [expr {$ys - 0.8}] [expr {$ys - 0.3}]]
    set yr [expr {$ys + [draw::height $bbGateN]}]
    set iso [list [expr {$yr - 0.05}] [expr {$yr + 0.35}]]
    set vdd [list [expr {$yp + [draw::height $bbLogicP] - 0.38}] [expr {$ys + 0.38}]]
    set vss [list [expr {$yr - 0.38}] [expr {$yr + 0.38}]]

    # drops to the south edge on the west: VSS, VDD, TEST1, TEST0, then the
    # code inverters
    set xVss 0.3
    set xVdd 1.5
    set drop [dict create TEST1 2.7 TEST0 3.9]
    set xDecode 4.6
    set column [draw::width $bbLogicP]

    # a switch's NAND starts where its output line meets the pfet's gate spine
    set m [test_mux::geometry $bbLogicP nand_p pfet]
    set outOffset [expr {[draw::strip $m 1] + 0.5 - [lindex $bbLogicP 0]}]
    set m [test_mux::geometry $bbGateP switch_p pfet]
    set spineOffset [expr {[draw::strip $m 0] - 0.5 - [lindex $bbGateP 0]}]
    set slice [expr {max([draw::width $bbIso], [draw::width $bbGateP] + $gap + [draw::width $bbGateN]) + $spacing}]
    if {3 * $column > $slice} {
        error "test_mux: a switch's decode is wider than the switch"
    }
    set x0 [expr {$xDecode + 2 * $column + $outOffset - $spineOffset}]

    # code inverters
    set x $xDecode
    foreach entry $inverters {
        lassign $entry p n input output
        set c [test_mux::column $p $n inverter_p inverter_n $x 0 $yp]
        test_mux::supply [dict get $c n]
        test_mux::output [dict get $c n] [draw::bottom [dict get $c p]]
        test_mux::output [dict get $c p] [draw::top [dict get $c n]]
        lappend reach($input) [dict get $c gate]
        lappend vias($input) [dict get $c gate]
        lappend reach($output) [dict get $c out]
        lappend vias($output) [dict get $c out]
        set x [expr {$x + $column}]
    }
    foreach {name xd} $drop {
        lappend reach($name) $xd
    }

    # switches and their decode
    set index 0
    dict for {node s} $switches {
        set xs [expr {$x0 + $index * $slice}]
        set xb [expr {$xs - $outOffset + $spineOffset}]
        lassign [dict get $s b] pB nB netB
        lassign [dict get $s a] pA nA netA
        lassign [dict get $s inverter] pI nI
        set cB [test_mux::column $pB $nB nand_p nand_n $xb 0 $yp]
        set cA [test_mux::column $pA $nA nand_p nand_n [expr {$xb + $column}] 0 $yp]
        set cI [test_mux::column $pI $nI inverter_p inverter_n [expr {$xb + 2 * $column}] 0 $yp]

        # NAND: the pfets in parallel, the nfets in series
        set mB [dict get $cB n]
        set mA [dict get $cA n]
        test_mux::supply $mB
        draw::rect metal1 [expr {[draw::strip $mB 1] - 0.115}] [draw::bottom $mB] \
            [expr {[draw::strip $mA 0] + 0.115}] [draw::top $mB]
        test_mux::output $mA [draw::bottom [dict get $cA p]]
        test_mux::output [dict get $cA p] [draw::top $mA]
        test_mux::output [dict get $cB p] [expr {[test_mux::track enable_b] - 0.2}]
        lappend reach($netB) [dict get $cB gate]
        lappend vias($netB) [dict get $cB gate]
        lappend reach($netA) [dict get $cA gate]
        lappend vias($netA) [dict get $cA gate]

        # output inverter
        test_mux::supply [dict get $cI n]
        test_mux::output [dict get $cI n] [draw::bottom [dict get $cI p]]
        test_mux::output [dict get $cI p] [draw::top [dict get $cI n]]

        # transmission gate and its enables
        lassign [dict get $s gate] nG pG
        set g [test_mux::gate $nG $pG $xs $ys $atb $iso]
        set enables [list [dict get $cB out] [dict get $cA out] [dict get $cI gate]]
        test_mux::run enable_b $enables $enables
        set spineP [dict get $g spineP]
        set spineN [dict get $g spineN]
        test_mux::run enable [list [dict get $cI out] $spineN] [list [dict get $cI out]]
        foreach {xr name pad} [list $spineP enable_b [dict get $g padP] $spineN enable [dict get $g padN]] {
            draw::vwire metal2 $xr [test_mux::track $name] $pad 0.16
            draw::via1 $xr $pad
        }

        # ATB bar to the ATB line, clear of the risers at both ends
        foreach xa [lrange [dict get $g atb] 1 end-1] {
            draw::via2 $xa [expr {([lindex $atb 0] + [lindex $atb 1]) / 2.0}]
        }
        lappend atbXs {*}[dict get $g atb]

        # isolation resistor over the gate, its free end taken to the north edge
        set r [test_mux::resistor [dict get $s iso] $xs $yr]
        lassign [dict get $r iso] xi yi
        set isoXs [concat [dict get $g iso] $xi]
        draw::rect metal2 [expr {[tcl::mathfunc::min {*}$isoXs] - 0.16}] [lindex $iso 0] \
            [expr {[tcl::mathfunc::max {*}$isoXs] + 0.16}] [lindex $iso 1]
        draw::rect metal2 [expr {$xi - 0.16}] [lindex $iso 0] [expr {$xi + 0.16}] $yi
        draw::via1 $xi $yi
        lassign [dict get $r node] xn yn
        draw::stack $xn $yn 1 3
        set top [lindex [dict get $r bb] 3]
        draw::rect metal3 [expr {$xn - 0.3}] [expr {$yn - 0.2}] [expr {$xn + 0.3}] $top
        set north($node) [list [expr {$xn - 0.3}] [expr {$top - 0.6}] [expr {$xn + 0.3}] $top]

        set east [expr {max([lindex [dict get $g bbN] 2], [lindex [dict get $r bb] 2])}]
        set decodeEast [lindex [dict get [dict get $cI p] bb] 2]
        incr index
    }

    # input and inverted input tracks
    foreach name {TEST1 TEST0 test1_b test0_b} {
        test_mux::run $name $reach($name) $vias($name)
    }

    # supplies
    draw::rect metal1 [expr {$xVss - 0.3}] 0 $decodeEast 0.38
    draw::rect metal1 [expr {$xVdd - 0.3}] [lindex $vdd 0] $east [lindex $vdd 1]
    draw::rect metal1 [expr {$xVss - 0.3}] [lindex $vss 0] $east [lindex $vss 1]
    set yv [expr {([lindex $vdd 0] + [lindex $vdd 1]) / 2.0}]
    draw::stack $xVdd $yv 1 3
    draw::rect metal3 [expr {$xVdd - 0.3}] 0 [expr {$xVdd + 0.3}] [expr {$yv + 0.2}]
    set yg [expr {([lindex $vss 0] + [lindex $vss 1]) / 2.0}]
    draw::stack $xVss 0.2 1 3
    draw::stack $xVss $yg 1 3
    draw::rect metal3 [expr {$xVss - 0.3}] 0 [expr {$xVss + 0.3}] [expr {$yg + 0.2}]

    # code inputs
    foreach {name xd} $drop {
        set y [test_mux::track $name]
        draw::via2 $xd $y
        draw::rect metal3 [expr {$xd - 0.3}] 0 [expr {$xd + 0.3}] [expr {$y + 0.2}]
    }

    # ATB line east past the last switch, then down
    set xAtb [expr {$east + 0.9}]
    set atbXs [lsort -real $atbXs]
    draw::rect metal3 [expr {[lindex $atbXs 0] - 0.2}] [expr {[lindex $atb 0] - 0.05}] [expr {$xAtb + 0.3}] [expr {[lindex $atb 1] + 0.05}]
    draw::rect metal3 [expr {$xAtb - 0.3}] 0 [expr {$xAtb + 0.3}] [lindex $atb 1]

    # ports
    set south [dict create VDD $xVdd VSS $xVss TEST1 [dict get $drop TEST1] TEST0 [dict get $drop TEST0] ATB $xAtb]
    set index 0
    foreach name $ports {
        incr index
        if {[dict exists $south $name]} {
            set xp [dict get $south $name]
            draw::pin $name metal3 [expr {$xp - 0.3}] 0 [expr {$xp + 0.3}] 0.6 $index
        } else {
            draw::pin $name metal3 {*}$north($name) $index
        }
    }

    select top cell
    puts "test_mux: [box values]"
    save test_mux
}

draw_test_mux
gds write test_mux.gds
quit -noprompt
