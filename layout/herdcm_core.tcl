set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here ota.tcl]
source [file join $here cmfb_first.tcl]
source [file join $here cmfb_second.tcl]

namespace eval herdcm_core {

    # ports in the order of the subcircuit
    variable ports {VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE WIDE}

    # the OTA over the channel, both loops under it turned upside down, so
    # that every block's pins face the channel
    variable north {ota}
    variable south {cmfb_second cmfb_first}

    # channel tracks on metal3 from the north row down, with their widths,
    # a dash for an empty slot. Each loop's control line runs beside its
    # joint partner, a supply, WIDE or REF1, never beside the first-stage or
    # output lines that the loops sense, and IBIAS keeps the outputs apart.
    # The supplies carry 2 mA at a tenth of the 6.8 mA/um that the kit's
    # technology LEF allows in met3 at 90 C, for margin at 125 C.
    variable tracks {
        VDD 3.0 OUTP 0.8 IBIAS 0.5 OUTN 0.8 VSS 3.0 CTL2 0.5 NGATE 0.5 REF1 0.5
        CTL1 0.5 PGATE 0.5 WIDE 0.5 VO1P 0.5 VO1N 0.5 - 0.5 INP 0.5 INN 0.5
    }

    # ports that the macro takes at its west edge, where their tracks start;
    # every other track spans only its own stubs
    variable edge {VDD VSS INP INN OUTP OUTN IBIAS WIDE}

    # blocks also turned east to west, to bring their pins near their partners
    variable turned {cmfb_first cmfb_second}

    variable gap 2.0
    variable spacing 0.6

    # the channel's west end is kept free of stubs for the port labels
    variable inlet 2.0

    # room at the east end of the south row, under the channel, for the test
    # mux, which the top level places there and joins to these tracks, run
    # through to the east edge
    variable room {42.0 43.0}
    variable through {VDD VSS CTL1 REF1 CTL2}
}

proc draw_herdcm_core {} {
    namespace upvar herdcm_core north north south south tracks tracks gap gap spacing spacing ports ports \
        inlet inlet room room through through edge edge turned turned

    foreach block [concat $north $south] {
        draw_$block
        set pins($block) [set ${block}::ports]
        set spans($block) [draw::pins $block $pins($block)]
    }

    # channel height from the track widths
    set channel $spacing
    foreach {net width} $tracks {
        set channel [expr {$channel + $width + $spacing}]
    }
    set slot 0

    # south row height
    set low [lindex $room 1]
    foreach block $south {
        set low [expr {max($low, [draw::height [dict get $spans($block) bbox]])}]
    }

    draw::begin herdcm_core

    # rows, each block's pin edge on the channel
    set x $inlet
    foreach block $north {
        set bb [dict get $spans($block) bbox]
        draw::instance $block $block $x [expr {$low + $channel}]
        if {$block in $turned} {draw::flip $block x}
        set origin($block) [list $x $bb [expr {$block in $turned}] [expr {$low + $channel + 0.5}]]
        set x [expr {$x + [draw::width $bb] + $gap}]
    }
    set east $x
    set x $inlet
    foreach block $south {
        set bb [dict get $spans($block) bbox]
        set y [expr {$low - [draw::height $bb]}]
        draw::instance $block $block $x $y
        draw::flip $block y
        if {$block in $turned} {draw::flip $block x}
        set origin($block) [list $x $bb [expr {$block in $turned}] [expr {$low - 0.5}]]
        set x [expr {$x + [draw::width $bb] + $gap}]
    }

    set east [expr {max($east - $gap, $x + [lindex $room 0])}]

    # track y positions, the first net nearest the north row
    set y [expr {$low + $channel - $spacing}]
    foreach {net width} $tracks {
        if {$net eq "-"} {set net "-[incr slot]"}
        set top($net) $y
        set bottom($net) [expr {$y - $width}]
        set y [expr {$bottom($net) - $spacing}]
    }

    # stubs from every pin to its track: metal2 from the north row, metal4
    # from the south row, so that stubs from both sides may share an x
    foreach block [concat $north $south] {
        lassign $origin($block) ox bb mirrored side
        lassign $bb bx0 - bx1 -
        foreach name $pins($block) {
            lassign [dict get $spans($block) $name] px0 - px1 -
            if {$mirrored} {
                set x0 [expr {$ox + $bx1 - $px1}]
                set x1 [expr {$ox + $bx1 - $px0}]
            } else {
                set x0 [expr {$ox + $px0 - $bx0}]
                set x1 [expr {$ox + $px1 - $bx0}]
            }
            if {$side > $top($name)} {
                draw::rect metal2 $x0 $bottom($name) $x1 $side
                draw::rect via2 [expr {$x0 + 0.1}] [expr {$bottom($name) + 0.1}] [expr {$x1 - 0.1}] [expr {$top($name) - 0.1}]
            } else {
                set xc [expr {($x0 + $x1) / 2.0}]
                set half [expr {max(0.22, ($x1 - $x0) / 2.0)}]
                set yc [expr {($top($name) + $bottom($name)) / 2.0}]
                draw::via2 $xc $side
                draw::via3 $xc $side
                draw::square metal3 $xc $side 0.5
                draw::rect metal4 [expr {$xc - $half}] [expr {$side - 0.22}] [expr {$xc + $half}] [expr {$yc + 0.22}]
                draw::via3 $xc $yc
            }
            lappend reach($name) $x0 $x1
        }
    }

    # tracks over their stubs, the macro's ports from the west edge, and
    # those of the mux through to the east edge
    foreach {net width} $tracks {
        if {$net eq "-"} continue
        set xs [lsort -real $reach($net)]
        set start($net) [expr {$net in $edge ? 0.0 : [lindex $xs 0]}]
        set end [expr {$net in $through ? $east : [lindex $xs end]}]
        draw::rect metal3 $start($net) $bottom($net) $end $top($net)
    }

    # core ports labelled at the west ends of their tracks
    set index 0
    foreach name $ports {
        draw::pin $name metal3 $start($name) $bottom($name) [expr {$start($name) + 1.0}] $top($name) [incr index]
    }

    select top cell
    puts "herdcm_core: [box values]"
    save herdcm_core
}

draw_herdcm_core
gds write herdcm_core.gds
quit -noprompt
