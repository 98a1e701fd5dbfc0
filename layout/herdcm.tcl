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

    # floorplan
    variable side west
    variable gap 6.0
    variable spacing 1.2
    variable tracks {REF1 1.0 CTL1 1.0 CTL2 1.0 VDD 1.0 VSS 1.0}
    variable pinLength 1.0
    variable clearance 0.5
    variable inset 0.08

    # supply straps for 2 mA, above the 1.5 mA of the wide setting at ff_hot.
    # The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) allows 6.8 mA/um
    # of average DC current in met3 and met4 at Tj = 90 C. The margin of ten
    # is for the 125 C corners, where the allowed density is lower.
    variable current 2.0
    variable density 6.8
    variable margin 10.0
    variable strap [expr {ceil($current * $margin / $density * 2.0) / 2.0}]

    # block pins to a channel track or to the edge
    variable core {
        VDD edge VSS edge INP edge INN edge OUTP edge OUTN edge IBIAS edge WIDE edge
        REF1 REF1 CTL1 CTL1 PGATE CTL1 CTL2 CTL2 NGATE CTL2
    }
    # CTL1, REF1 and CTL2 leave the mux on its north side and drop over it,
    # which is clear only while the mux draws no metal4
    variable mux {VDD VDD VSS VSS TEST1 edge TEST0 edge ATB edge CTL1 CTL1 REF1 REF1 CTL2 CTL2}

    proc shift {bb dx dy} {
        lassign $bb x0 y0 x1 y1
        return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
}

proc draw_herdcm {} {
    namespace upvar herdcm ports ports side side gap gap spacing spacing tracks tracks \
        pinLength pinLength clearance clearance inset inset strap strap core core mux mux

    # test_mux.tcl saves no .mag of its devices, so the mux comes from its GDS
    units microns
    magic::snap internal
    gds read test_mux.gds
    load test_mux
    set muxPins [draw::pins test_mux [dict keys $mux]]

    # a selection left by draw::pins keeps load from changing cells
    select clear
    load herdcm_core
    set corePins [draw::pins herdcm_core [dict keys $core]]
    select clear

    draw::begin herdcm

    # channel height from the track widths
    set channel $spacing
    foreach {net width} $tracks {
        set channel [expr {$channel + $width + $spacing}]
    }
    set y $channel
    foreach {net width} $tracks {
        set y [expr {$y - $spacing}]
        set top($net) $y
        set y [expr {$y - $width}]
        set bottom($net) $y
    }

    # blocks on the channel
    set muxWidth [draw::width [dict get $muxPins bbox]]
    set coreWidth [draw::width [dict get $corePins bbox]]
    if {$side eq "west"} {
        set xMux 0.0
        set xCore [expr {$muxWidth + $gap}]
    } else {
        set xCore 0.0
        set xMux [expr {$coreWidth + $gap}]
    }
    set placed(test_mux) [draw::instance test_mux mux $xMux $channel]
    set placed(herdcm_core) [draw::instance herdcm_core core $xCore $channel]

    # block pins in the macro's frame
    set drops {}
    foreach {cell spans routes} [list test_mux $muxPins $mux herdcm_core $corePins $core] {
        lassign [dict get $spans bbox] bx by
        lassign $placed($cell) px py
        dict for {name to} $routes {
            set bb [herdcm::shift [dict get $spans $name] [expr {$px - $bx}] [expr {$py - $by}]]
            lappend drops [list $cell $name $to $bb]
        }
    }

    # drops to the tracks and the edge
    set verticals {}
    foreach drop $drops {
        lassign $drop cell name to bb
        lassign $bb x0 y0 x1 y1
        set edge [expr {$to eq "edge"}]
        set net [expr {$edge ? $name : $to}]
        set low [expr {$edge ? 0.0 : $bottom($net)}]

        # the core's supply pins are the west ends of its wide supply
        # tracks, so their straps run east over the track from there
        if {$edge && $net in {VDD VSS}} {
            set x1 [expr {$x0 + $strap}]
        }
        lappend verticals [list $x0 $x1 $net]

        # drop on metal4
        draw::via via3 [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        draw::rect metal4 $x0 $low $x1 [expr {$y1 - $inset}]
        if {[info exists top($net)]} {
            draw::via via3 [expr {$x0 + $inset}] [expr {$bottom($net) + $inset}] [expr {$x1 - $inset}] [expr {$top($net) - $inset}]
            lappend reach($net) $x0 $x1
        }
        if {$edge} {
            set edgePin($net) [list $x0 0.0 $x1 $pinLength]
        }
    }

    # drops too close for metal4 spacing
    set verticals [lsort -real -index 0 $verticals]
    foreach a [lrange $verticals 0 end-1] b [lrange $verticals 1 end] {
        if {[lindex $b 0] - [lindex $a 1] < $clearance} {
            error "herdcm: the drops of [lindex $a 2] and [lindex $b 2] are closer than $clearance um"
        }
    }

    # channel tracks
    foreach {net width} $tracks {
        set xs [lsort -real $reach($net)]
        draw::rect metal3 [lindex $xs 0] $bottom($net) [lindex $xs end] $top($net)
    }

    # ports on the south edge
    set index 0
    dict for {name kind} $ports {
        lassign $kind direction use
        draw::pin $name metal4 {*}$edgePin($name) [incr index]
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
