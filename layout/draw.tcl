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

# Via stack from x,y on metal1 up to the given metal (2 to 5)
proc draw::stack {x y top} {
    set pads {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i 0} {$i < $top - 1} {incr i} {
        rect [lindex $pads $i] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect [lindex $pads [expr {$i + 1}]] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect [lindex $vias $i] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Via from metal level to level + 1 (2 to 4), with square pads; a 0.3 um pad fits a 0.3 um line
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
    area $x1 $y1 $x2 $y2
    label $net c $layer
    if {$port} {port make}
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
