set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here ota.tcl]
source [file join $here cmfb_first.tcl]
source [file join $here cmfb_second.tcl]

namespace eval herdcm_core {

    # ports in the order of the subcircuit
    variable ports {VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE WIDE}

    # blocks west to east, each joined by its own south-edge pins
    variable blocks {ota cmfb_first cmfb_second}

    # channel tracks on metal3 from the blocks down, with their widths.
    # IBIAS and REF1 keep the outputs apart and off the first-stage lines.
    # CTL1 and CTL2 run only under the loops, so they leave gaps around VO1P.
    variable tracks {
        VDD 4.0 VSS 4.0 OUTP 1.0 IBIAS 1.0 OUTN 1.0 REF1 1.0 CTL1 1.0 VO1P 0.6
        CTL2 1.0 VO1N 0.6 PGATE 1.0 NGATE 1.0 INP 1.0 INN 1.0 WIDE 1.0
    }
    variable gap 6.0
    variable spacing 1.2
}

proc draw_herdcm_core {} {
    namespace upvar herdcm_core blocks blocks tracks tracks gap gap spacing spacing ports ports

    foreach block $blocks {
        draw_$block
        set pins($block) [set ${block}::ports]
        set spans($block) [draw::pins $block $pins($block)]
    }

    # channel height from the track widths
    set channel $spacing
    foreach {net width} $tracks {
        set channel [expr {$channel + $width + $spacing}]
    }

    draw::begin herdcm_core

    # blocks side by side above the channel
    set x 0.0
    foreach block $blocks {
        lassign [dict get $spans($block) bbox] bx0 by0 bx1 by1
        set origin($block) [list [expr {$x - $bx0}] [expr {$channel - $by0}]]
        draw::instance $block $block $x $channel
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }

    # track y positions, the first net nearest the blocks
    set y [expr {$channel - $spacing}]
    foreach {net width} $tracks {
        set top($net) $y
        set bottom($net) [expr {$y - $width}]
        set y [expr {$bottom($net) - $spacing}]
    }

    # stubs down from every pin, one via2 where a stub meets its track
    foreach block $blocks {
        lassign $origin($block) ox oy
        foreach name $pins($block) {
            lassign [dict get $spans($block) $name] px0 - px1 -
            set net $name
            set x0 [expr {$ox + $px0}]
            set x1 [expr {$ox + $px1}]
            draw::rect metal2 $x0 $bottom($net) $x1 [expr {$oy + 0.5}]
            draw::rect via2 [expr {$x0 + 0.1}] [expr {$bottom($net) + 0.1}] [expr {$x1 - 0.1}] [expr {$top($net) - 0.1}]
            lappend reach($net) $x0 $x1
        }
    }

    # tracks from the westmost to the eastmost stub of each net
    foreach {net width} $tracks {
        set xs [lsort -real $reach($net)]
        draw::rect metal3 [lindex $xs 0] $bottom($net) [lindex $xs end] $top($net)
    }

    # core ports labelled on their tracks
    set index 0
    foreach name $ports {
        set xs [lsort -real $reach($name)]
        set x0 [lindex $xs 0]
        draw::pin $name metal3 $x0 $bottom($name) [expr {$x0 + 1.0}] $top($name) [incr index]
    }

    select top cell
    puts "herdcm_core: [box values]"
    save herdcm_core
}

draw_herdcm_core
gds write herdcm_core.gds
quit -noprompt
