if {![info exists ::top_cell]} {set ::top_cell unit_sources}
source layout/draw.tcl

# PLAN
# Thirteen columns from west to east. The sources stand in one row at the top, every one the
# same two-finger device in the same place in its column, and the cascodes stand under them, each
# in its own well. Each unit's steering pair sits under its cascode with the driver to the west,
# and the sensor and dump buses run west over the pairs between vss shields. The cascode bias
# sits under the east columns, and the iref, vcas and vdd risers run up the east edge.
namespace eval unit {
    variable columns {dummy unit bias unit bias unit bias unit bias unit bias ref dummy}
    variable pitch 17.5
    variable west 1.0
    variable width 233.6
    variable pair_gates {steerb steerbuf} ;# gates of XMtosensor and XMtodump
    variable ports {vdd vss iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump}

    # SIZES
    variable source {16 8 2}       ;# finger width, length, fingers: 32u/8u
    variable cascode {26.665 4 3}  ;# 80u/4u

    # HEIGHTS
    variable rail 0.95         ;# driver vdd, Metal2
    variable row 5.5           ;# centre line of the small devices
    variable low {steer 1.8 steerb 2.4 steerbuf 3.0 iref 1.8 biasn 2.4}
    variable high {steerb 6.8 steerbuf 7.4 biasn 6.8 vcas 7.4}
    variable buses {shield 8.25 sensor 9.0 dump 9.6 top_shield 10.35}
    variable strap_vss {7.8 10.8}
    variable collect {ibias 11.3 iref 11.9}  ;# cascode drains, Metal2
    variable join 12.4
    variable cascode_well 12.6
    variable source_well 45.8
    variable strap_vdd {64.0 65.6}

    # east risers on Metal3
    variable riser {vcas 229.6 iref 230.6 vdd 231.6}
}

proc unit::gate_down {group net g ytrack} {
    set y [expr {[dict get $g y] - [dict get $g gate]}]
    draw::drop [list $group $net] [dict get $g x] $y $ytrack
}

# On thin strips the pad grows inwards to reach the Metal1 area rule.
proc unit::drain_up {group net g ytrack {shift 0}} {
    set x [dict get $g drain]
    set y [expr {[dict get $g y] + $shift}]
    if {[dict get $g strip] < 0.15} {
        set inward [expr {-[dict get $g side]}]
        draw::rect m1 [expr {min($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y - 0.11}] \
            [expr {max($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y + 0.11}]
    }
    draw::drop [list $group $net] $x $y $ytrack
}

# Ring corner on the west side, up to a Metal3 track or down to the Metal2 rail
proc unit::ring_up {group net g ytrack} {
    set x [expr {[dict get $g x] - [dict get $g ringx]}]
    draw::drop [list $group $net] $x [expr {[dict get $g y] + [dict get $g ringy]}] $ytrack
}

proc unit::ring_to_rail {g} {
    variable rail
    set x [expr {[dict get $g x] - [dict get $g ringx]}]
    set y [expr {[dict get $g y] - [dict get $g ringy]}]
    draw::via1 $x $y
    draw::vertical m2 $x $y $rail
}

# Tap strip of Metal1 over contacts, nSD diffusion
proc unit::tap {x1 x2 y} {
    draw::rect nsd $x1 $y $x2 [expr {$y + 0.34}]
    draw::rect nsc [expr {$x1 + 0.09}] [expr {$y + 0.09}] [expr {$x2 - 0.09}] [expr {$y + 0.25}]
    draw::rect m1 [expr {$x1 + 0.04}] [expr {$y + 0.04}] [expr {$x2 - 0.04}] [expr {$y + 0.30}]
}

proc unit::centre {column} {
    variable west
    variable pitch
    expr {$west + ($column + 0.5) * $pitch}
}

# SOURCE ROW
# Every source is vdd | iref | x | iref | vdd. Dummies tie all to vdd, and their middle strip
# also feeds the dummy cascode's well below.
proc unit::draw_sources {} {
    variable columns
    variable source
    variable source_well
    variable strap_vdd
    lassign $source w l fingers
    set yb [expr {$source_well + 0.4}]
    set half [expr {[draw::island_width $w $l $fingers] / 2.0}]
    set ygate [expr {$yb + $w + 0.7}]
    set ytap [expr {$ygate + 0.5}]
    set cascode_tap [unit::cascode_tap_y]
    set k 0
    foreach kind $columns {
        set cx [centre $k]
        set x0 [expr {$cx - $half}]
        set gate [expr {$kind eq "dummy" ? "vdd" : "iref"}]
        set drain [expr {$kind eq "dummy" ? "vdd" : "x"}]
        set sd [list vdd $drain vdd]
        draw::island p $x0 $yb $w $l $sd [list $gate $gate]
        set i 0
        foreach term [draw::island_terms $x0 $w $l $sd [list $gate $gate]] {
            lassign $term net x type
            incr i
            if {$type eq "gate"} {
                set top [expr {$net eq "vdd" ? $ytap + 0.3 : $ygate + 0.15}]
                draw::rect m1 [expr {$x - 0.13}] [draw::gate_bottom $yb $w $l] [expr {$x + 0.13}] $top
                if {$net eq "iref"} {draw::rect via1 [expr {$x - 0.1}] [expr {$ygate - 0.1}] [expr {$x + 0.1}] [expr {$ygate + 0.1}]}
            } elseif {$i != 3} {
                draw::rect m1 [expr {$x - 0.13}] [expr {$yb + 0.02}] [expr {$x + 0.13}] [expr {$ytap + 0.3}]
            } else {
                # middle strip down to the cascode's top tap
                set top [expr {$kind eq "dummy" ? $ytap + 0.3 : [draw::sd_top $yb $w]}]
                draw::rect m1 [expr {$x - 0.13}] [expr {$cascode_tap + 0.04}] [expr {$x + 0.13}] $top
            }
        }
        incr k
    }

    # gate line, tap rail and well
    set x1 [expr {[centre 0] - $half}]
    set x2 [expr {[centre [expr {[llength $columns] - 1}]] + $half}]
    draw::rect m2 [expr {$x1 + 1.0}] [expr {$ygate - 0.15}] [dict get $::unit::riser iref] [expr {$ygate + 0.15}]
    lassign $strap_vdd y1 y2
    set ystrap [expr {($y1 + $y2) / 2.0}]
    tap $x1 $x2 $ytap
    draw::rect m1 [expr {$x1 + 0.04}] [expr {$ytap + 0.04}] [expr {$x2 - 0.04}] [expr {$ystrap + 0.3}]
    draw::rect nwell [expr {$x1 - 0.4}] $source_well [expr {$x2 + 0.4}] [expr {$ytap + 0.74}]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        draw::stack [centre $k] $ystrap 4
    }
    return $ygate
}

proc unit::cascode_tap_y {} {
    variable cascode
    variable cascode_well
    lassign $cascode w l fingers
    expr {$cascode_well + 0.4 + 0.34 + 0.6 + $w + 0.6 + 0.5}
}

# CASCODE ROW
# Each cascode is x | vcas | c | vcas | x | vcas | c in a well on its own x, with taps above and
# below so that no part of the diffusion lies more than 20 um from a tie. The drain strips leave
# downwards over the lower tap and join under it.
proc unit::draw_cascodes {} {
    variable columns
    variable cascode
    variable cascode_well
    variable join
    variable riser
    lassign $cascode w l fingers
    set ybottom [expr {$cascode_well + 0.4}]
    set yb [expr {$ybottom + 0.34 + 0.6}]
    set yvcas [expr {$yb + $w + 0.6}]
    set ytop [cascode_tap_y]
    set half [expr {[draw::island_width $w $l $fingers] / 2.0}]
    set biasx [expr {($ytop + 0.74 + $::unit::source_well) / 2.0}]
    set biasx_x {}
    set k 0
    set drains {}
    foreach kind $columns {
        set cx [centre $k]
        set x0 [expr {$cx - $half}]
        set dummy [expr {$kind eq "dummy"}]
        set gate [expr {$dummy ? "vdd" : "vcas"}]
        set sd [expr {$dummy ? {vdd vdd vdd vdd} : {x c x c}}]
        set gates [list $gate $gate $gate]
        draw::island p $x0 $yb $w $l $sd $gates
        set cstrips {}
        set i 0
        foreach term [draw::island_terms $x0 $w $l $sd $gates] {
            lassign $term net x type
            if {$type eq "gate"} {
                set top [expr {$dummy ? $ytop + 0.3 : $yvcas + 0.15}]
                draw::rect m1 [expr {$x - 0.13}] [draw::gate_bottom $yb $w $l] [expr {$x + 0.13}] $top
                if {!$dummy} {draw::rect via1 [expr {$x - 0.1}] [expr {$yvcas - 0.1}] [expr {$x + 0.1}] [expr {$yvcas + 0.1}]}
            } elseif {$i % 4 == 0} {
                # x strip, from tap to tap
                draw::rect m1 [expr {$x - 0.13}] [expr {$ybottom + 0.04}] [expr {$x + 0.13}] [expr {$ytop + 0.3}]
                draw::rect nsc [expr {$x - 0.08}] [expr {$ybottom + 0.09}] [expr {$x + 0.08}] [expr {$ybottom + 0.25}]
            } elseif {$dummy} {
                draw::rect m1 [expr {$x - 0.13}] [expr {$yb + 0.02}] [expr {$x + 0.13}] [expr {$ytop + 0.3}]
            } else {
                draw::rect m1 [expr {$x - 0.13}] [expr {$join - 0.15}] [expr {$x + 0.13}] [draw::sd_top $yb $w]
                lappend cstrips $x
            }
            incr i
        }
        draw::rect nsd $x0 $ybottom [expr {$x0 + 2 * $half}] [expr {$ybottom + 0.34}]
        tap $x0 [expr {$x0 + 2 * $half}] $ytop
        draw::rect nwell [expr {$x0 - 0.4}] $cascode_well [expr {$x0 + 2 * $half + 0.4}] [expr {$ytop + 0.74}]
        if {$kind eq "bias"} {
            draw::rect via1 [expr {$cx - 0.1}] [expr {$biasx - 0.1}] [expr {$cx + 0.1}] [expr {$biasx + 0.1}]
            lappend biasx_x $cx
        }
        if {[llength $cstrips]} {
            lassign $cstrips xa xb
            draw::rect m1 [expr {$xa - 0.13}] [expr {$join - 0.15}] [expr {$xb + 0.13}] [expr {$join + 0.15}]
            lappend drains $kind $xa
        }
        incr k
    }

    # The five bias-output sources share their drain, as the schematic's m=5 pair does. The line
    # starts west of the first unit, so that it crosses every unit's x alike.
    draw::rect m2 [expr {[centre 1] - $::unit::pitch / 2.0}] [expr {$biasx - 0.15}] [expr {[lindex $biasx_x end] + 0.15}] [expr {$biasx + 0.15}]

    # vcas line to its riser
    set x1 [expr {[centre 0] - $half + 1.0}]
    draw::rect m2 $x1 [expr {$yvcas - 0.15}] [expr {[dict get $riser vcas] + 0.14}] [expr {$yvcas + 0.15}]
    draw::via2 [dict get $riser vcas] $yvcas
    return [list $drains $yvcas]
}

# STEERED UNIT
# Driver to the west of the pair, all gates down to the low tracks and all drains up. The pair's
# drains reach the buses through the same Metal2 stub in every unit.
proc unit::draw_steering {index xp} {
    variable pair_gates
    variable row
    variable low
    variable high
    variable buses
    variable join
    variable rail
    set group "unit$index"

    set n1 [draw::mos nmos 0.5 0.13 [expr {$xp - 12.13}] $row 0]
    set n2 [draw::mos nmos 0.5 0.13 [expr {$xp - 10.6}] $row 1]
    set p1 [draw::mos pmos 1 0.13 [expr {$xp - 8.03}] $row 0]
    set p2 [draw::mos pmos 1 0.13 [expr {$xp - 6.5}] $row 1]
    set tosensor [draw::mos pmos 2 0.13 [expr {$xp - 0.765}] $row 0]
    set todump [draw::mos pmos 2 0.13 [expr {$xp + 0.765}] $row 1]

    foreach g [list $n1 $n2 $p1 $p2 $tosensor $todump] {
        draw::strap_to_ring $g source
    }

    # cascode drain down to the pair's shared ring
    set ring [expr {$row + [dict get $tosensor ringy] - 0.04}]
    draw::rect m1 [expr {$xp - 0.13}] $ring [expr {$xp + 0.13}] $join
    ring_up shield vss $n1 [dict get $buses shield]
    ring_to_rail $p1

    # driver
    # The drain vias sit high on the short NMOS strips, clear of the gate vias below.
    foreach {g drain gate shift} [list $n1 steerb steer 0.07 $p1 steerb steer 0 $n2 steerbuf steerb 0.07 $p2 steerbuf steerb 0] {
        drain_up $group $drain $g [dict get $high $drain] $shift
        gate_down $group $gate $g [dict get $low $gate]
    }
    draw::jump [list $group steerb] [expr {$xp - 4.6}] [dict get $high steerb] [dict get $low steerb]
    draw::jump [list $group steerbuf] [expr {$xp - 3.4}] [dict get $high steerbuf] [dict get $low steerbuf]

    # steering pair
    foreach g [list $tosensor $todump] gate $pair_gates {
        gate_down $group $gate $g [dict get $low $gate]
    }
    drain_up bus sensor $tosensor [dict get $buses sensor]
    drain_up bus dump $todump [dict get $buses dump]

    # steer pin under the first inverter
    set x [dict get $n1 x]
    draw::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [dict get $low steer]
    draw::labelled steer$index m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8

    # steer reaches only gates, so the kit's diode sits west of the driver on the steer track, its
    # ring tied down to the vdd rail
    set x [expr {$x - 3.0}]
    draw::reach [list $group steer] [dict get $low steer] $x
    draw::antenna_diode steer$index $x [dict get $low steer] 3 [list $x $rail 2]
    return $x
}

# CASCODE BIAS
# Copy of the reference into the n diode, mirrored into the PMOS diode that sets vcas.
proc unit::draw_bias {} {
    variable row
    variable low
    variable high
    variable buses
    variable riser
    set ndiode [draw::mos nmos 1 4 171.5 $row 0]
    set nmirror [draw::mos nmos 1 4 176.9 $row 1]
    set casdiode [draw::mos pmos 0.4 10 186.4 $row 0]
    set copy [draw::mos pmos 3 8 198.5 $row 0]
    foreach g [list $ndiode $nmirror $casdiode $copy] {
        draw::strap_to_ring $g source
    }
    draw::diode $ndiode
    draw::diode $casdiode
    ring_up shield vss $ndiode [dict get $buses shield]
    ring_to_rail $casdiode
    ring_to_rail $copy

    drain_up bias biasn $ndiode [dict get $high biasn]
    drain_up bias biasn $copy [dict get $high biasn]
    drain_up bias vcas $nmirror [dict get $high vcas]
    drain_up bias vcas $casdiode [dict get $high vcas]
    gate_down bias biasn $nmirror [dict get $low biasn]
    gate_down bias iref $copy [dict get $low iref]
    draw::jump {bias biasn} 174.2 [dict get $high biasn] [dict get $low biasn]
    draw::reach {bias vcas} [dict get $high vcas] [dict get $riser vcas]
    draw::reach {bias iref} [dict get $low iref] [dict get $riser iref]
}

proc draw_unit_sources {} {
    namespace eval unit {
        variable columns
        variable width
        variable ports
        variable buses
        variable collect
        variable join
        variable riser
        variable rail
        variable high
        variable strap_vss
        variable strap_vdd
        draw::new_tracks

        load unit_sources -silent
        box values 0 0 0 0

        # ROWS
        set ygate [draw_sources]
        lassign [draw_cascodes] drains yvcas

        # CASCODE DRAINS
        # Each unit drops on Metal1 to its own pair. The bias outputs join on ibias and the
        # reference on iref, both running east under the cascodes.
        set index 0
        set diodes {}
        foreach {kind x} $drains {
            switch $kind {
                unit {
                    lappend diodes [draw_steering $index $x]
                    incr index
                }
                bias {
                    draw::rect m1 [expr {$x - 0.13}] [expr {[dict get $collect ibias] - 0.15}] [expr {$x + 0.13}] $join
                    draw::via1 $x [dict get $collect ibias]
                }
                ref {
                    draw::rect m1 [expr {$x - 0.13}] [expr {[dict get $collect iref] - 0.15}] [expr {$x + 0.13}] $join
                    draw::via1 $x [dict get $collect iref]
                    set iref_x $x
                }
            }
        }
        set y [dict get $collect ibias]
        draw::rect m2 [expr {[lindex $drains 1] - 1.0}] [expr {$y - 0.15}] [expr {$width - 0.4}] [expr {$y + 0.15}]
        draw::via2 [expr {$width - 0.4}] $y
        draw::labelled ibias m3 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        set y [dict get $collect iref]
        draw::rect m2 [expr {$iref_x - 0.15}] [expr {$y - 0.15}] [dict get $riser iref] [expr {$y + 0.15}]
        draw::via2 [dict get $riser iref] $y

        draw_bias
        draw::paint_tracks

        # SENSOR AND DUMP BUSES
        # Each bus runs on Metal3 from the west edge to its last stub, between vss shields that
        # are strapped to the vss strap above.
        foreach net {sensor dump} {
            set y [dict get $buses $net]
            lassign [draw::track_span [list bus $net] $y] x1 x2
            draw::rect m3 0 [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
            draw::labelled $net m3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
        }
        lassign [draw::track_span {shield vss} [dict get $buses shield]] x1 shield_east
        set shield_east [expr {$shield_east + 0.15}]
        foreach name {shield top_shield} {
            set y [dict get $buses $name]
            draw::rect m3 0 [expr {$y - 0.25}] $shield_east [expr {$y + 0.25}]
            for {set x [expr {[lindex $drains 1] - 17.5}]} {$x < $shield_east - 0.5} {set x [expr {$x + 8.75}]} {
                draw::via3 $x $y
            }
        }

        # SUPPLIES AND RISERS
        lassign $strap_vss y1 y2
        draw::labelled vss m4 0 $y1 $width $y2
        lassign $strap_vdd y1 y2
        draw::labelled vdd m4 0 $y1 $width $y2
        set x [dict get $riser vdd]
        draw::rect m3 [expr {$x - 0.3}] [expr {$rail - 0.25}] [expr {$x + 0.3}] [expr {($y1 + $y2) / 2.0 + 0.3}]
        draw::via3 $x [expr {($y1 + $y2) / 2.0}]
        draw::via2 $x $rail
        draw::rect m2 [expr {[lindex $diodes 0] - 0.3}] [expr {$rail - 0.25}] [expr {$x + 0.3}] [expr {$rail + 0.25}]
        set x [dict get $riser vcas]
        draw::rect m3 [expr {$x - 0.15}] [expr {[dict get $high vcas] - 0.15}] [expr {$x + 0.15}] [expr {$yvcas + 0.15}]
        set x [dict get $riser iref]
        draw::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$ygate + 0.15}]
        draw::via2 $x $ygate
        draw::labelled iref m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.8

        draw::number_ports $ports
        select top cell
        return [box values]
    }
}

# STANDALONE BUILD
build_alone unit_sources
