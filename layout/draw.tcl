source layout/pcells.tcl

# SHARED DRAWING HELPERS
# Coordinates in um, snapped to the 5 nm grid. Every cell script sources this file.
namespace eval draw {}

proc draw::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc draw::area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
}

proc draw::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Via from metal level to level + 1 (1 to 4), with square pads; a 0.3 um pad fits a 0.3 um line
proc draw::via {level x y {pad 0.6}} {
    set half [expr {$pad / 2.0}]
    set cut [expr {$pad > 0.5 ? 0.15 : 0.1}]
    rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m[expr {$level + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc draw::via3 {x y} {
    via 3 $x $y
}

# Via stack from x,y on the bottom metal (metal1 unless given) up to the given metal (2 to 5)
proc draw::stack {x y top {bottom 1}} {
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x $y
    }
}

# Vias along a wide stub, one per micron
proc draw::via3_row {x1 x2 y} {
    set count [expr {max(1, int(($x2 - $x1 - 0.6) / 1.0) + 1)}]
    set step [expr {$count > 1 ? ($x2 - $x1 - 0.6) / ($count - 1) : 0}]
    for {set i 0} {$i < $count} {incr i} {
        via3 [expr {$count > 1 ? $x1 + 0.3 + $i * $step : ($x1 + $x2) / 2.0}] $y
    }
}

proc draw::labelled {net layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$port} {port make}
}

# DEFERRED CUTS
# Contacts and cuts are painted after all metal, so that no later metal lands on them.
namespace eval draw {
    variable cuts {}
}

proc draw::cut_later {layer x1 y1 x2 y2} {
    variable cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc draw::paint_cuts {} {
    variable cuts
    foreach cut $cuts {
        rect {*}$cut
    }
    set cuts {}
}

# Port numbers in the schematic's order
proc draw::number_ports {ports} {
    set n 1
    foreach port $ports {
        port $port index $n
        incr n
    }
}

# PLACEMENT
# Pin rectangle of a sub-cell, in the sub-cell's own coordinates
proc draw::pin {cell net} {
    load $cell -silent
    goto $net
    return [box values]
}

proc draw::place {parent cell x y} {
    load $parent -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# A Metal3 stub of the pin's width from the pin edge at y_from down or up to y_to, with vias at y_via
proc draw::stub {pin dx y_from y_to {y_via ""}} {
    lassign $pin x1 y1 x2 y2
    set x1 [expr {$x1 + $dx}]
    set x2 [expr {$x2 + $dx}]
    rect m3 $x1 $y_from $x2 $y_to
    if {$y_via ne ""} {via3_row $x1 $x2 $y_via}
    return [list $x1 $x2]
}

# Horizontal Metal3 stub from a side pin to x_to, with a via there
proc draw::side_stub {pin dx dy x_to} {
    lassign $pin x1 y1 x2 y2
    set y1 [expr {$y1 + $dy}]
    set y2 [expr {$y2 + $dy}]
    set xp [expr {$x_to > $x1 + $dx ? $x2 + $dx - 0.3 : $x1 + $dx + 0.3}]
    rect m3 $xp $y1 [expr {$x_to + ($x_to > $xp ? 0.3 : -0.3)}] $y2
    via3 $x_to [expr {($y1 + $y2) / 2.0}]
    return [expr {($y1 + $y2) / 2.0}]
}

# MOS ISLANDS
# An island is one diffusion strip with gates across it: sd lists the source and drain nets from
# left to right, gates the gate nets between them.
proc draw::gate_gap {w} {
    expr {$w < 0.3 ? 0.22 : 0.19}
}

proc draw::island_width {w l ngates} {
    expr {0.30 + $ngates * ($l + 2 * [gate_gap $w])}
}

# Two-finger pieces sharing their outer source
proc draw::pieces {source pieces} {
    set sd [list $source]
    set gates {}
    foreach piece $pieces {
        lassign $piece drain gate
        lappend sd $drain $source
        lappend gates $gate $gate
    }
    return [list $sd $gates]
}

# Terminal x positions of an island at x0: {net x kind}
proc draw::island_terms {x0 w l sd gates} {
    set gd [gate_gap $w]
    set terms {}
    set xc [expr {$x0 + 0.15}]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend terms [list [lindex $sd $i] $xc sd]
        set xg [expr {$xc + $gd + $l / 2.0}]
        lappend terms [list [lindex $gates $i] $xg gate]
        set xc [expr {$xc + $l + 2 * $gd}]
    }
    lappend terms [list [lindex $sd end] $xc sd]
    return $terms
}

# Island with its diffusion bottom at yb; gate contacts above the diffusion
proc draw::island {type x0 yb w l sd gates} {
    set gd [gate_gap $w]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set width [island_width $w $l [llength $gates]]
    set gpc [expr {$l < 0.3 ? 0.32 : 0.22}]
    rect $diff $x0 $yb [expr {$x0 + $width}] [expr {$yb + $w}]
    set ym [expr {$yb + $w / 2.0}]
    foreach term [island_terms $x0 $w $l $sd $gates] {
        lassign $term net x kind
        if {$kind eq "sd"} {
            if {$w < 0.3} {
                rect $diff [expr {$x - 0.15}] [expr {$ym - 0.15}] [expr {$x + 0.15}] [expr {$ym + 0.15}]
                rect $cont [expr {$x - 0.08}] [expr {$ym - 0.08}] [expr {$x + 0.08}] [expr {$ym + 0.08}]
            } else {
                rect $cont [expr {$x - 0.08}] [expr {$yb + 0.07}] [expr {$x + 0.08}] [expr {$yb + $w - 0.07}]
            }
        } else {
            set yp [expr {$yb + $w + $gpc}]
            set hp [expr {$l < 0.3 ? 0.15 : $l / 2.0}]
            rect poly [expr {$x - $l / 2.0}] [expr {$yb - 0.18}] [expr {$x + $l / 2.0}] $yp
            rect poly [expr {$x - $hp}] [expr {$yp - 0.15}] [expr {$x + $hp}] [expr {$yp + 0.15}]
            rect pc [expr {$x - 0.08}] [expr {$yp - 0.08}] [expr {$x + 0.08}] [expr {$yp + 0.08}]
        }
    }
}

# Top of the contact metal of an SD terminal, bottom of the gate contact metal
proc draw::sd_top {yb w} {
    if {$w < 0.3} {
        return [expr {$yb + $w / 2.0 + 0.13}]
    }
    return [expr {$yb + $w - 0.02}]
}

proc draw::gate_bottom {yb w l} {
    set gpc [expr {$l < 0.3 ? 0.32 : 0.22}]
    return [expr {$yb + $w + $gpc - 0.13}]
}

# SMALL VIAS
# The Metal1 pad is kept low so that it fits on the thin strips of 0.3 um wide devices.
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::vertical {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

# TRACKS
# A track is a Metal3 line, named by a key (a net, or a group and a net) and its height, that grows to
# cover every point that reaches it. A cell starts its own set and paints it once every point is in.
namespace eval draw {
    variable tracks [dict create]
    variable definitions [dict create]
}

proc draw::new_tracks {} {
    variable tracks [dict create]
}

proc draw::reach {key y x} {
    variable tracks
    set name [list $key $y]
    if {[dict exists $tracks $name]} {
        lassign [dict get $tracks $name] low high
        dict set tracks $name [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $name [list $x $x]
    }
}

proc draw::track_span {key y} {
    variable tracks
    return [dict get $tracks [list $key $y]]
}

proc draw::paint_tracks {} {
    variable tracks
    dict for {name span} $tracks {
        set y [lindex $name 1]
        lassign $span low high
        rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }
}

# Metal1 point up or down to a track
proc draw::drop {key x y ytrack} {
    via1 $x $y
    vertical m2 $x $y $ytrack
    via2 $x $ytrack
    reach $key $ytrack $x
}

# Metal2 jumper between tracks of one key
proc draw::jump {key x args} {
    vertical m2 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach ytrack $args {
        via2 $x $ytrack
        reach $key $ytrack $x
    }
}

# GENERATOR TRANSISTORS
# A transistor from Magic's generator in its own tap ring, one cell definition for each size. The
# geometry about the device origin: source and drain strips at +-(l/2 + 0.19), gate contacts at
# +-(w/2 + 0.22), tap ring centre lines at x +-(l/2 + 0.70) and y +-(w/2 + 0.59). With flip 1 the
# drain is on the right.
proc draw::mos {type w l x y {flip 0}} {
    variable definitions
    set key "$type $w $l"
    if {![dict exists $definitions $key]} {
        box values -200 -200 -200 -200
        magic::gencell sg13g2::sg13_lv_$type generated w $w l $l nf 1 m 1 guard 1 viagate 0 viasrc 0 viadrn 0
        dict set definitions $key [instance list celldef generated]
        select cell generated
        delete
    }
    if {$flip} {
        getcell [dict get $definitions $key] child 0 0 parent $x $y h
    } else {
        getcell [dict get $definitions $key] child 0 0 parent $x $y
    }
    set sd [expr {$l / 2.0 + 0.19}]
    set gate [expr {$w / 2.0 + 0.22}]

    # Short gates leave contact pads under the Metal1 area rule, so both are widened.
    if {$l < 0.6} {
        foreach edge {1 -1} {
            set yg [expr {$y + $edge * $gate}]
            rect m1 [expr {$x - 0.22}] [expr {$yg - 0.11}] [expr {$x + 0.22}] [expr {$yg + 0.11}]
        }
    }
    set side [expr {$flip ? 1 : -1}]
    return [dict create x $x y $y gate $gate sd $sd side $side \
        ringx [expr {$l / 2.0 + 0.70}] ringy [expr {$w / 2.0 + 0.59}] \
        strip [expr {max($w / 2.0 - 0.07, 0.105)}] \
        drain [expr {$x + $side * $sd}] source [expr {$x - $side * $sd}]]
}

# Source or drain strip to the nearest ring side
proc draw::strap_to_ring {g which} {
    set x [dict get $g $which]
    set edge [expr {$x > [dict get $g x] ? 1 : -1}]
    set ring [expr {[dict get $g x] + $edge * [dict get $g ringx]}]
    set half [expr {min(0.15, [dict get $g strip])}]
    set y [dict get $g y]
    rect m1 [expr {min($x, $ring)}] [expr {$y - $half}] [expr {max($x, $ring)}] [expr {$y + $half}]
}

# Gate to drain at the lower contact
proc draw::diode {g} {
    set x [dict get $g x]
    set y [dict get $g y]
    set side [dict get $g side]
    set outer [expr {[dict get $g drain] + $side * 0.15}]
    set inner [expr {$x + $side * ([dict get $g sd] - 0.31)}]
    rect m1 [expr {min($outer, $inner)}] [expr {$y - [dict get $g gate] - 0.08}] \
        [expr {max($outer, $inner)}] [expr {$y - [dict get $g strip] + 0.1}]
}

# ANTENNA DIODES
# The kit's dpantenna at its smallest size (0.45 x 0.45 um), p+ in an n-well inside its own n-tap
# ring, centred at x, y and named for its net, with the anode carried up to the given metal by
# stacked vias. Its 0.20 um2 of diffusion is above the 0.16 um2 at which the antenna deck counts a
# diode on a net. tie is a point {x y level} beside or below the ring, where a via stack takes the
# ring up to vdd on that metal. The n+ dantenna is not used, because its ngspice model stalls a
# transient whenever its net dips slightly under vss.
namespace eval draw {
    variable diode {}
}

proc draw::antenna_diode {net x y top tie} {
    variable diode
    if {$diode eq ""} {
        box values -200 -200 -200 -200
        magic::gencell sg13g2::dpantenna generated w 0.45 l 0.45
        set definition [instance list celldef generated]
        select cell generated
        delete
        getcell $definition child 0 0 parent 0 0
        lassign [box values] x1 y1 x2 y2
        set diode [list $definition [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        delete
    }
    lassign $diode definition cx cy
    getcell $definition child ${cx}um ${cy}um parent [snap $x]um [snap $y]um
    identify antenna_$net
    stack $x $y $top 2

    # The ring's Metal1 strap is as wide as the via pads, to avoid notches under M1.b.
    lassign $tie tx ty level
    set ring 0.585
    if {abs($tx - $x) > abs($ty - $y)} {
        set side [expr {$tx > $x ? 1 : -1}]
        rect m1 [expr {$x + $side * $ring}] [expr {$ty - 0.3}] $tx [expr {$ty + 0.3}]
    } else {
        set side [expr {$ty > $y ? 1 : -1}]
        rect m1 [expr {$tx - 0.3}] [expr {$y + $side * $ring}] [expr {$tx + 0.3}] $ty
    }
    stack $tx $ty $level
}
