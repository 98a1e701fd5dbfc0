namespace eval draw {
    variable park
    if {![info exists park]} {set park 0.0}
}

# numbers and rectangles

proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::um {value} {
    return "[snap $value]um"
}

# a rectangle of one layer, corners in either order
proc draw::rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# a wire along x or along y, half its width either side of its center line
proc draw::hwire {layer x0 x1 y {half 0.15}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc draw::vwire {layer x y0 y1 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias

# one cut centred at x y with the least landing on both layers that passes
# the enclosure rules in every direction
proc draw::mcon {x y} {
    square li $x $y 0.25
    square mcon $x $y 0.17
    square metal1 $x $y 0.29
}

proc draw::via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

# via1 with the least landings for metal1 that leaves along x and metal2
# that leaves along y. A cut on a gate contact row needs it, because a
# square metal1 landing there comes within 0.14 um of the strip's end.
proc draw::via1x {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw::via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc draw::via3 {x y} {
    square metal3 $x $y 0.44
    square metal4 $x $y 0.44
    square via3 $x $y 0.32
}

# a via over a whole rectangle with its landings on both metals; the wider
# enclosure goes along x on the lower metal and along y on the upper one
proc draw::via {type x0 y0 x1 y1} {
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
        default {error "draw::via: no via $type"}
    }
    rect $type $x0 $y0 $x1 $y1
}

# point vias from one metal up to another
proc draw::stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        via$k $x $y
    }
}

# generated devices

# a device from the kit's generator, e.g. device nfet_01v8, with its box's
# lower left corner at x y; returns the box
proc draw::device {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    return [moveto $name $x $y]
}

# the same, generated out of the way until its place is known, because two
# equal cells can't be generated on one spot
proc draw::aside {device name args} {
    variable park
    set park [expr {$park + 100.0}]
    return [device $device $name [expr {-2000.0 - $park}] -2000.0 {*}$args]
}

# moves a placed cell so that its box's lower left corner is at x y
proc draw::moveto {name x y} {
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# mirrors a placed cell east to west or north to south in its own box
proc draw::flip {name {axis x}} {
    select cell $name
    lassign [box values] x0 y0
    if {$axis eq "x"} {sideways} else {upsidedown}
    move to [um $x0] [um $y0]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

proc draw::bbox {name} {
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# boxes

proc draw::width {bb} {return [expr {[lindex $bb 2] - [lindex $bb 0]}]}
proc draw::height {bb} {return [expr {[lindex $bb 3] - [lindex $bb 1]}]}
proc draw::cx {bb} {return [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]}
proc draw::cy {bb} {return [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]}

proc draw::edge {bb side} {
    return [lindex $bb [lsearch {w s e n} $side]]
}

# a generated MOSFET's terminals

# geometry of a MOSFET placed with the generator's guard ring, read from its
# box: diffusion strips one pitch apart, each 0.23 um wide in metal1, gate
# contact rows gpc beyond the diffusion ends. The box is 1.67 um wider than
# the fingers. Below L = 0.19 um a device of two or more fingers has a pitch
# of 0.48 um rather than l + 0.29, so the pitch is read from the box, and
# below L = 0.26 um its gate contacts alternate between the two rows.
proc draw::mos {bb w l nf type} {
    set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
    return [dict create bb $bb w $w l $l nf $nf type $type gpc $gpc \
        pitch [expr {([width $bb] - 1.67) / $nf}] x [cx $bb] y [cy $bb] \
        alternate [expr {$nf > 1 && $l < 0.26}]]
}

# the same MOSFET after its cell is moved to x y
proc draw::place {name m x y} {
    set bb [moveto $name $x $y]
    return [mos $bb [dict get $m w] [dict get $m l] [dict get $m nf] [dict get $m type]]
}

# x of diffusion strip k (0 to nf) and of gate j (1 to nf)
proc draw::strip {m k} {
    dict with m {}
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc draw::gate {m j} {
    dict with m {}
    return [expr {$x + ($j - ($nf + 1) / 2.0) * $pitch}]
}

# diffusion ends and the y of both gate contact rows
proc draw::bottom {m} {dict with m {}; return [expr {$y - $w / 2.0}]}
proc draw::top {m} {dict with m {}; return [expr {$y + $w / 2.0}]}
proc draw::padtop {m} {dict with m {}; return [expr {$y + $w / 2.0 + $gpc}]}
proc draw::padbottom {m} {dict with m {}; return [expr {$y - $w / 2.0 - $gpc}]}

# the guard ring's metal1 on side w or e runs 0.15 to 0.38 um inside the box
proc draw::ring {bb side} {
    lassign $bb x0 y0 x1 y1
    switch $side {
        w {return [list [expr {$x0 + 0.15}] $y0 [expr {$x0 + 0.38}] $y1]}
        e {return [list [expr {$x1 - 0.38}] $y0 [expr {$x1 - 0.15}] $y1]}
    }
}

# centre line of the guard ring's li bar on side w, s, e or n
proc draw::guard {bb side type} {
    set inset [expr {$type eq "pfet" ? 0.265 : 0.21}]
    switch $side {
        w {return [expr {[lindex $bb 0] + $inset}]}
        s {return [expr {[lindex $bb 1] + $inset}]}
        e {return [expr {[lindex $bb 2] - $inset}]}
        n {return [expr {[lindex $bb 3] - $inset}]}
    }
}

# a generated resistor's terminals

# x of segment k (0 to nx - 1), the segments 0.48 um apart
proc draw::segment {bb w nx k} {
    return [expr {[cx $bb] + ($k - ($nx - 1) / 2.0) * ($w + 0.48)}]
}

# y0 y1 of the metal1 contact head at end n or s of a segment of length l,
# which runs from 0.055 um inside the end of the body to 2.05 um beyond it
proc draw::head {bb l side} {
    set y [cy $bb]
    set inner [expr {$l / 2.0 - 0.055}]
    set outer [expr {$l / 2.0 + 2.05}]
    if {$side eq "n"} {
        return [list [expr {$y + $inner}] [expr {$y + $outer}]]
    }
    return [list [expr {$y - $outer}] [expr {$y - $inner}]]
}

# cells and pins

# starts a cell from nothing, also where an older .mag of it is on disk
proc draw::begin {cell} {
    units microns
    magic::snap internal
    load $cell -silent
    select top cell
    select area
    delete
}

# a labelled port on a rectangle of metal; index gives the port's order
proc draw::pin {name layer x0 y0 x1 y1 {index ""}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.4 0 0 0 c $layer
    if {$index eq ""} {port make} else {port make $index}
}

# where each named label of the cell in hand lies, and the cell's box
proc draw::pins {cell names} {
    if {[cellname list self] ne $cell} {
        error "draw::pins: $cell is not the cell in hand"
    }
    set spans {}
    foreach name $names {
        box 0 0 0 0
        findlabel $name
        set bb [box values]
        if {[lindex $bb 2] <= [lindex $bb 0]} {
            error "draw::pins: $cell has no pin $name"
        }
        dict set spans $name $bb
    }
    select top cell
    dict set spans bbox [box values]
    return $spans
}

# places a drawn cell with its box's lower left corner at x y
proc draw::instance {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    return [moveto $name $x $y]
}
