source layout/draw.tcl

# SIZES
namespace eval sensor {
    variable rx_length 29.15  ;# um per stripe, the only place Rx's length is set
    variable rx_bends 39
    variable dummy_gap 0.72   ;# poly to poly, to keep the SalBlock and EXTBlock rules between PCells
    variable pitch_x 5.8      ;# npn13G2 cells share their substrate rings
    variable pitch_y 6.21
    variable rows {{s d d s} {d s s d}}  ;# sensor and dump npns, common centroid, from the south
    variable tracks {dump -1.14 vss -0.45 sref 0.45 sensor 1.13}  ;# Metal3, from each row's emitters
    variable ports {sensor dump sref vss}
}

# Cut at a point, painted after all metal
proc sensor::cut {type x y} {
    draw::cut_later $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 vertical with a Metal3 via at each height
proc sensor::riser {x y1 y2 vias} {
    draw::rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach y $vias {
        cut via2 $x $y
    }
}

# Substrate ring 0.5 um wide over the rectangle's edges, with one row of contacts
proc sensor::ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.5}] $y2] [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side sx1 sy1 sx2 sy2
        draw::rect psd {*}$side
        draw::rect m1 {*}$side
        draw::cut_later psc [expr {$sx1 + 0.17}] [expr {$sy1 + 0.17}] [expr {$sx2 - 0.17}] [expr {$sy2 - 0.17}]
    }
}

proc draw_sensor {} {
    sensor::draw
}

proc sensor::draw {} {
    variable rx_length
    variable rx_bends
    variable dummy_gap
    variable pitch_x
    variable pitch_y
    variable rows
    variable tracks
    variable ports

    # KIT CELLS
    # Rx and its dummy strips come from the kit's rppd PCell, the npns from the kit's npn13G2 cell,
    # because Magic's generators give GDS that the DRC deck refuses.
    run_pcell_script layout/sensor_pcells.py build/layout/sensor_pcells.gds build/layout/sensor_pcells.tcl \
        $rx_length $rx_bends
    source build/layout/sensor_pcells.tcl
    gds readonly true
    gds read build/layout/sensor_pcells.gds
    load sensor -silent
    box values 0 0 0 0

    # FLOORPLAN
    # The npn array sits to the south. Dump and vss rise west of it, sref and sensor east of it,
    # and Rx lies above in its own substrate ring with a dummy strip on each side.
    set ax 7.5
    set ay 4.5
    set columns [llength [lindex $rows 0]]
    set width 32.4
    set west(dump) [expr {$ax - 4.9}]
    set west(vss) [expr {$ax - 3.7}]
    set east(sref) [expr {$ax + ($columns - 1) * $pitch_x + 3.7}]
    set east(sensor) [expr {$ax + ($columns - 1) * $pitch_x + 4.9}]
    set jog 15.0
    set ring_low 15.5
    set xr 2.69
    set yr 17.81
    lassign $pcell_bbox(sensor_rx) rx1 ry1 rx2 ry2
    set ring_high [expr {$yr + $ry2 + 1.5}]

    # NPN ARRAY
    # Base and collector are joined on Metal1 beside the emitter. The sensor npns leave from the
    # collector strip, the dump npns from the base strip.
    set r 0
    foreach row $rows {
        set cy [expr {$ay + $r * $pitch_y}]
        set c 0
        foreach kind $row {
            set cx [expr {$ax + $c * $pitch_x}]
            getcell npn13G2 child 0 0 parent ${cx}um ${cy}um
            foreach side {-1 1} {
                draw::rect m1 [expr {$cx + $side * 0.575}] [expr {$cy - 1.26}] [expr {$cx + $side * 0.925}] [expr {$cy + 1.25}]
            }
            sensor::ring [expr {$cx - 3.15}] [expr {$cy - 3.13}] [expr {$cx + 3.15}] [expr {$cy + 3.58}]
            if {$kind eq "s"} {
                set yc [expr {$cy + [dict get $tracks sensor]}]
                set ye [expr {$cy + [dict get $tracks sref]}]
            } else {
                set yc [expr {$cy + [dict get $tracks dump]}]
                set ye [expr {$cy + [dict get $tracks vss]}]
            }
            draw::rect m2 [expr {$cx - 0.4}] [expr {$yc - 0.14}] [expr {$cx + 0.4}] [expr {$yc + 0.14}]
            sensor::cut via1 $cx $yc
            sensor::cut via2 $cx $yc
            foreach dx {-0.5 0 0.5} {
                sensor::cut via2 [expr {$cx + $dx}] $ye
            }
            incr c
        }
        incr r
    }

    # ROW TRACKS
    set last [expr {$ax + ($columns - 1) * $pitch_x}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set cy [expr {$ay + $r * $pitch_y}]
        dict for {net dy} $tracks {
            set y [expr {$cy + $dy}]
            switch $net {
                dump {set span [list [expr {$west(dump) - 0.15}] [expr {$last + 0.6}]]}
                vss {set span [list [expr {$west(vss) - 0.15}] [expr {$last + 3.2}]]}
                sref {set span [list [expr {$ax - 0.6}] [expr {$r == 0 ? $width : $east(sref) + 0.15}]]}
                sensor {set span [list [expr {$ax - 0.6}] [expr {$r == 1 ? $width : $east(sensor) + 0.15}]]}
            }
            draw::rect m3 [lindex $span 0] [expr {$y - 0.15}] [lindex $span 1] [expr {$y + 0.15}]
            set track($net,$r) $y
        }
    }

    # RISERS
    sensor::riser $west(dump) 0.5 $jog [list 0.5 $track(dump,0) $track(dump,1)]
    sensor::riser $west(vss) 0.5 [expr {$ring_low + 0.25}] [list 0.5 $track(vss,0) $track(vss,1)]
    sensor::cut via1 $west(vss) [expr {$ring_low + 0.25}]
    sensor::riser $east(sref) $track(sref,0) $track(sref,1) [list $track(sref,0) $track(sref,1)]
    sensor::riser $east(sensor) 0.5 $jog [list 0.5 $track(sensor,0) $track(sensor,1)]

    # RX
    getcell sensor_rx child 0 0 parent ${xr}um ${yr}um
    set left [expr {$xr - 0.5 - $dummy_gap}]
    set right [expr {$xr + $rx2 - 0.2 + $dummy_gap}]
    foreach x [list $left $right] {
        getcell sensor_rx_dummy child 0 0 parent ${x}um ${yr}um
    }
    sensor::ring 0.31 $ring_low [expr {$width - 0.31}] $ring_high

    # The dummies' ends are tied to the ring, so that LVS drops them.
    lassign $pcell_pads(sensor_rx_dummy) dx1 dy1 dx2 dy2
    foreach dy [list $dy1 $dy2] {
        set y [expr {$yr + $dy}]
        draw::rect m1 0.6 [expr {$y - 0.15}] [expr {$left + $dx1}] [expr {$y + 0.15}]
        draw::rect m1 [expr {$right + $dx1}] [expr {$y - 0.15}] [expr {$width - 0.6}] [expr {$y + 0.15}]
    }

    # Rx's ends drop on Metal2 across the ring to the dump and sensor risers.
    lassign $pcell_pads(sensor_rx) px1 py1 px2 py2
    foreach {net px py} [list dump $px1 $py1 sensor $px2 $py2] {
        set x [expr {$xr + $px}]
        set y [expr {$yr + $py}]
        set riser [expr {$net eq "dump" ? $west(dump) : $east(sensor)}]
        draw::rect m2 [expr {$x - 0.15}] [expr {$jog - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        draw::rect m2 [expr {min($x, $riser) - 0.15}] [expr {$jog - 0.15}] [expr {max($x, $riser) + 0.15}] [expr {$jog + 0.15}]
        sensor::cut via1 $x $y
    }

    # NPN RING TAPS
    for {set r 0} {$r < [llength $rows]} {incr r} {
        for {set c 0} {$c <= $columns} {incr c} {
            draw::stack [expr {$ax + ($c - 0.5) * $pitch_x}] $track(vss,$r) 3
        }
    }

    # PINS
    # sensor and sref leave east towards the input capacitors, dump, vss and the unit current south.
    # The sensor net has a pin on each side, so both are kept for the top cell.
    foreach net {dump vss sensor} {
        set x [expr {$net eq "sensor" ? $east(sensor) : $west($net)}]
        draw::labelled $net m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0
    }
    variable unit_pin [list [expr {$east(sensor) - 0.4}] 0 [expr {$east(sensor) + 0.4}] 1.0]
    variable input_pin [list [expr {$width - 0.8}] [expr {$track(sensor,1) - 0.4}] $width [expr {$track(sensor,1) + 0.4}]]
    draw::labelled sref m3 [expr {$width - 0.8}] [expr {$track(sref,0) - 0.4}] $width [expr {$track(sref,0) + 0.4}]
    draw::labelled sensor m3 {*}$input_pin
    draw::paint_cuts

    draw::number_ports $ports
    select top cell
    return [box values]
}

# STANDALONE BUILD
build_alone sensor
