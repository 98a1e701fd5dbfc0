source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval herdcm {

    # ports in subcircuit order, LEF direction and use
    variable ports {
        VDD   {inout power}
        VSS   {inout ground}
        INP   {input analog}
        INN   {input analog}
        OUTP  {output analog}
        OUTN  {output analog}
        IBIAS {input analog}
        WIDE  {input signal}
        TEST1 {input signal}
        TEST0 {input signal}
        ATB   {inout analog}
    }

    # the core's ports, each labelled at the west end of its channel track
    variable core {VDD VSS INP INN OUTP OUTN IBIAS CTL1 REF1 CTL2 PGATE NGATE WIDE}
    variable west {VDD VSS INP INN OUTP OUTN IBIAS WIDE}

    # the mux sits in the room at the core's south east corner, its code and
    # bus pins on the macro's south edge and its node pins facing the channel
    variable mux {VDD VSS TEST1 TEST0 CTL1 REF1 CTL2 ATB}
    variable room {42.0 43.0}

    # joints on metal4 just east of each gate line's stub, where its
    # control track runs beside it
    variable joints {CTL1 PGATE CTL2 NGATE}

    proc shift {bb dx dy} {
        lassign $bb x0 y0 x1 y1
        return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }

    proc middle {bb axis} {
        return [expr {$axis eq "x" ? [draw::cx $bb] : [draw::cy $bb]}]
    }

    # metal4 from a pin's via3 to a track's, straight up
    proc drop {x y0 y1 {half 0.3}} {
        draw::via3 $x $y0
        draw::via3 $x $y1
        draw::rect metal4 [expr {$x - $half}] [expr {$y0 - 0.22}] [expr {$x + $half}] [expr {$y1 + 0.22}]
    }
}

proc draw_herdcm {} {
    namespace upvar herdcm ports ports core core west west mux mux room room joints joints

    # test_mux.tcl saves no .mag of its devices, so the mux comes from its GDS
    units microns
    magic::snap internal
    gds read test_mux.gds
    load test_mux
    set muxPins [draw::pins test_mux $mux]
    select clear
    load herdcm_core
    set corePins [draw::pins herdcm_core $core]
    select clear

    draw::begin herdcm

    # core at the origin, mux in its room
    set coreBox [draw::instance herdcm_core core 0 0]
    set muxBox [dict get $muxPins bbox]
    if {[draw::width $muxBox] > [lindex $room 0] - 2.0 || [draw::height $muxBox] > [lindex $room 1] - 2.0} {
        error "herdcm: the mux ($muxBox) no longer fits the room the core leaves"
    }
    set xMux [expr {[lindex $coreBox 2] - [lindex $room 0] + 1.0}]
    set placed [draw::instance test_mux mux $xMux 0]
    set dx [expr {[lindex $placed 0] - [lindex $muxBox 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $muxBox 1]}]
    foreach name $mux {
        set at($name) [herdcm::shift [dict get $muxPins $name] $dx $dy]
    }
    foreach name $core {
        set track($name) [dict get $corePins $name]
    }

    # mux to the channel
    set used {}
    foreach name {CTL1 REF1 CTL2 VDD VSS} {
        set x [herdcm::middle $at($name) x]
        foreach other $used {
            if {abs($x - $other) < 1.0} {
                error "herdcm: the mux's $name drop comes within 1.0 um of another"
            }
        }
        lappend used $x
        herdcm::drop $x [herdcm::middle $at($name) y] [herdcm::middle $track($name) y]
    }

    # the core's control joints
    foreach {a b} $joints {
        lassign $track($b) x0 y0 x1 y1
        set x [expr {$x1 + 0.8}]
        draw::rect metal3 $x0 $y0 [expr {$x + 0.3}] $y1
        herdcm::drop $x [herdcm::middle $track($b) y] [herdcm::middle $track($a) y]
    }

    # ports, west and south
    set index 0
    dict for {name kind} $ports {
        lassign $kind direction use
        set bb [expr {$name in $west ? $track($name) : $at($name)}]
        draw::pin $name metal3 {*}$bb [incr index]
        port class $direction
        port use $use
    }

    select top cell
    puts "herdcm: [box values]"
    save herdcm

    # the abstract is written from the .mag files, so the mux's devices are
    # saved beside them
    set missing {}
    foreach child [cellname list children test_mux] {
        if {![file exists $child.mag]} {
            lappend missing $child
        }
    }
    if {[llength $missing]} {
        writeall force {*}$missing
    }
}

draw_herdcm
gds write herdcm.gds
quit -noprompt
