if {![info exists ::top_cell]} {set ::top_cell aster_pixel}
source layout/draw.tcl
source layout/amp_core.tcl
source layout/unit_sources.tcl
source layout/sensor.tcl

# PLAN
# amp_core sits at the origin, the unit sources under it between its trim pins and its chop pin, and
# the sensor west of its input capacitor array, level with its sensor pin. The sensor net runs on
# Metal4 between Metal4 vss shields under a Metal5 vss cover. Only static lines (trim, vcm) and the
# dump line cross under it, and no clock or steering line comes near it. Pins leave the south edge on
# Metal3 and hold the east edge on Metal4, and the supplies run as Metal4 straps along the south edge.
namespace eval macro {
    variable units_at {40.0 -74.8}
    variable sensor_at {-44.4 157.26}
    variable west -50.0
    variable east 382.0
    variable south -84.0
    variable strap_vdd {-79.0 -77.0}
    variable strap_vss {-82.0 -80.0}
    variable band_y -65.8          ;# sensor line along the unit sources' west pins
    variable band_x -14.6          ;# sensor line up to the sensor's south pin
    variable dump_y -70.0          ;# dump line, Metal2, clear of the sensor band
    variable sref_x -6.3
    variable ibias_x 378.5
    variable ports {vdd vss iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4 outp outn}
}

# SHIELDED SENSOR LINE
# A Metal4 line of 0.6 um at "at", from line_from to line_to, with Metal4 vss lines 0.6 um off each
# side over their own spans and a Metal5 cover over both, horizontal (h) or vertical (v).
proc macro::shielded {dir at line_from line_to low_from low_to high_from high_to} {
    set spans [list m4 [expr {$at - 0.3}] [expr {$at + 0.3}] $line_from $line_to \
        m4 [expr {$at - 1.5}] [expr {$at - 0.9}] $low_from $low_to \
        m4 [expr {$at + 0.9}] [expr {$at + 1.5}] $high_from $high_to \
        m5 [expr {$at - 1.5}] [expr {$at + 1.5}] [tcl::mathfunc::min $low_from $low_to $high_from $high_to] \
            [tcl::mathfunc::max $low_from $low_to $high_from $high_to]]
    foreach {layer s1 s2 a b} $spans {
        if {$dir eq "h"} {
            draw::rect $layer $a $s1 $b $s2
        } else {
            draw::rect $layer $s1 $a $s2 $b
        }
    }

    # Cover to shields about every 10 um
    foreach side [list [expr {$at - 1.2}] [expr {$at + 1.2}]] {from to} [list $low_from $low_to $high_from $high_to] {
        set low [expr {min($from, $to) + 0.4}]
        set length [expr {abs($to - $from) - 0.8}]
        set count [expr {max(2, int($length / 10.0) + 1)}]
        for {set i 0} {$i < $count} {incr i} {
            set p [expr {$low + $i * $length / ($count - 1)}]
            if {$dir eq "h"} {draw::via 4 $p $side} else {draw::via 4 $side $p}
        }
    }
}

# Metal3 from a pin straight down to the south edge
proc macro::to_south {pin dx dy} {
    variable south
    lassign $pin x1 y1 x2 y2
    draw::rect m3 [expr {$x1 + $dx}] $south [expr {$x2 + $dx}] [expr {$y1 + $dy + 0.5}]
    return [list [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
}

# Metal5 riser from a Metal4 line at y_from to one at y_to
proc macro::riser {x y_from y_to} {
    draw::rect m5 [expr {$x - 0.8}] [expr {min($y_from, $y_to) - 0.8}] [expr {$x + 0.8}] [expr {max($y_from, $y_to) + 0.8}]
    foreach y [list $y_from $y_to] {
        foreach dx {-0.4 0.4} {
            draw::via 4 [expr {$x + $dx}] $y
        }
    }
}

# FILL BLOCK
# The chip's metal fill keeps out of a block's bounding box under fillblock, the kit's NoMetFiller
# (160/0), which every metal filler of the kit honours. Fill would couple unevenly into the MIM
# plates and break the even surroundings of the matched sources and npns. Activ.nofill and
# GatPoly.nofill are not drawn: Magic reads them onto its active and poly planes, and the
# extraction then loses the devices under them.
proc macro::block_fill {cell x y} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    load aster_pixel -silent
    draw::rect fillblock [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc draw_aster_pixel {} {
    macro::draw
}

proc macro::draw {} {
    variable units_at
    variable sensor_at
    variable west
    variable east
    variable south
    variable strap_vdd
    variable strap_vss
    variable band_y
    variable band_x
    variable dump_y
    variable sref_x
    variable ibias_x
    variable ports

    # BLOCKS
    draw_amp_core
    draw_unit_sources
    draw_sensor
    foreach net {vdd vss sensor sref vcm ibias chop hold vbe trim0 trim1 trim2 trim3 trim4 outp outn aop aon fbp fbn cmo cmc} {
        set amp($net) [draw::pin amp_core $net]
    }
    foreach net {vdd vss iref ibias steer0 steer1 steer2 steer3 steer4 sensor dump} {
        set units($net) [draw::pin unit_sources $net]
    }
    foreach net {dump sref vss} {
        set sensor($net) [draw::pin sensor $net]
    }
    set sensor(input) $sensor::input_pin
    set sensor(unit) $sensor::unit_pin
    lassign $units_at ux uy
    lassign $sensor_at sx sy
    draw::place aster_pixel amp_core 0 0
    draw::place aster_pixel unit_sources $ux $uy
    draw::place aster_pixel sensor $sx $sy
    load aster_pixel -silent

    # The MIM array is amp_caps, at amp_core's origin.
    block_fill amp_caps 0 0
    block_fill unit_sources $ux $uy
    block_fill sensor $sx $sy

    # SENSOR TO THE INPUT CAPACITORS
    # The sensor's east pin is level with amp_core's sensor pin. Cover and shields stop short of
    # amp_core's own Metal4 and Metal5 at its west edge.
    lassign $amp(sensor) ax1 ay1 ax2 ay2
    set y [expr {($ay1 + $ay2) / 2.0}]
    set start [expr {$sx + [lindex $sensor(input) 2]}]
    set level [expr {$sy + ([lindex $sensor(input) 1] + [lindex $sensor(input) 3]) / 2.0}]
    if {abs($level - $y) > 0.01} {error "macro: the sensor's east pin is at y = $level, not $y"}
    draw::rect m3 [expr {$start - 0.5}] [expr {$y - 0.3}] [expr {$start + 1.3}] [expr {$y + 0.3}]
    draw::via 3 [expr {$start + 1.0}] $y
    draw::rect m3 -1.1 [expr {$y - 0.3}] [expr {$ax1 + 0.6}] [expr {$y + 0.3}]
    draw::via 3 -0.8 $y
    shielded h $y [expr {$start + 0.7}] -0.5 $start -0.5 $start -0.5

    # SREF
    # sref joins vss at the sensor through a Metal4 stub to the lower shield, then runs as its own
    # wire to amp_core's sref pin.
    set sref_y [expr {$sy + ([lindex $sensor(sref) 1] + [lindex $sensor(sref) 3]) / 2.0}]
    draw::rect m3 [expr {$start - 0.5}] [expr {$sref_y - 0.3}] [expr {$sref_x + 0.3}] [expr {$sref_y + 0.3}]
    set kelvin [expr {$start + 2.3}]
    draw::via 3 $kelvin $sref_y
    draw::rect m4 [expr {$kelvin - 0.3}] $sref_y [expr {$kelvin + 0.3}] [expr {$y - 0.9}]
    lassign $amp(sref) rx1 ry1 rx2 ry2
    set amp_sref_y [expr {($ry1 + $ry2) / 2.0}]
    draw::rect m3 [expr {$sref_x - 0.3}] [expr {$amp_sref_y - 0.3}] [expr {$sref_x + 0.3}] [expr {$sref_y + 0.3}]
    draw::rect m3 [expr {$sref_x - 0.3}] [expr {$amp_sref_y - 0.3}] [expr {$rx1 + 0.6}] [expr {$amp_sref_y + 0.3}]

    # SENSOR TO THE UNIT SOURCES
    # Up from the west end of the unit sources' bundle, along the west of the macro, to the
    # sensor's south pin, where the unit current enters.
    set pin_x [expr {$sx + ([lindex $sensor(unit) 0] + [lindex $sensor(unit) 2]) / 2.0}]
    if {abs($pin_x - $band_x) > 0.01} {error "macro: the sensor's south pin is at x = $pin_x, not $band_x"}
    set top [expr {$sy - 0.6}]
    draw::rect m3 [expr {$band_x - 0.3}] [expr {$top - 0.3}] [expr {$band_x + 0.3}] [expr {$sy + 0.5}]
    draw::via 3 $band_x $top
    lassign $units(sensor) px1 py1 px2 py2
    set unit_y [expr {$uy + ($py1 + $py2) / 2.0}]
    if {abs($unit_y - $band_y) > 0.01} {error "macro: the unit sources' sensor pin is at y = $unit_y, not $band_y"}
    set bundle_end [expr {$ux - 4.0}]
    set turn [expr {$bundle_end - 1.8}]
    draw::rect m3 $turn [expr {$uy + $py1}] [expr {$ux + $px1 + 0.3}] [expr {$uy + $py2}]
    draw::via 3 $turn $band_y 0.3

    # At the corner the outer shields meet and the inner ones stop on each other.
    shielded h $band_y $turn [expr {$band_x - 0.3}] \
        $bundle_end [expr {$band_x - 1.5}] $bundle_end [expr {$band_x + 0.9}]
    shielded v $band_x [expr {$band_y - 0.3}] $top \
        [expr {$band_y - 1.5}] [expr {$top + 0.4}] [expr {$band_y + 0.9}] [expr {$top + 0.4}]

    # The shields end on the unit sources' vss strap.
    lassign $units(vss) vx1 vy1 vx2 vy2
    draw::rect m4 $bundle_end [expr {$band_y - 1.5}] [expr {$ux + 0.5}] [expr {$band_y + 1.5}]

    # DUMP
    # Metal2 from the bundle, down under the sensor band and west to the sensor's dump pin.
    lassign $units(dump) dx1 dy1 dx2 dy2
    set dump_unit_y [expr {$uy + ($dy1 + $dy2) / 2.0}]
    set dump_turn [expr {$bundle_end + 0.2}]
    draw::rect m3 $dump_turn [expr {$uy + $dy1}] [expr {$ux + $dx1 + 0.3}] [expr {$uy + $dy2}]
    draw::via 2 $dump_turn $dump_unit_y 0.3
    draw::rect m2 [expr {$dump_turn - 0.15}] [expr {$dump_y - 0.15}] [expr {$dump_turn + 0.15}] $dump_unit_y
    set dump_x [expr {$sx + ([lindex $sensor(dump) 0] + [lindex $sensor(dump) 2]) / 2.0}]
    draw::rect m2 [expr {$dump_x - 0.3}] [expr {$dump_y - 0.3}] [expr {$dump_turn + 0.15}] [expr {$dump_y + 0.3}]
    draw::via 2 $dump_x $dump_y
    draw::rect m3 [expr {$dump_x - 0.4}] [expr {$dump_y - 0.3}] [expr {$dump_x + 0.4}] [expr {$sy + 0.5}]

    # The Kelvin point and the shields of the input run reach the vertical run's cover on Metal5.
    draw::rect m5 $band_x $top [expr {$kelvin + 0.5}] [expr {$top + 0.4}]
    draw::rect m5 [expr {$kelvin - 0.5}] $top [expr {$kelvin + 0.5}] [expr {$y - 1.5}]
    draw::via 4 $kelvin [expr {($sref_y + $y) / 2.0}]

    # SENSOR VSS
    # The sensor's vss pin reaches the cover of the vertical sensor run on Metal5.
    set vss_x [expr {$sx + ([lindex $sensor(vss) 0] + [lindex $sensor(vss) 2]) / 2.0}]
    set vss_y [expr {$sy - 1.2}]
    draw::rect m3 [expr {$vss_x - 0.4}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.4}] [expr {$sy + 0.5}]
    draw::via 3 $vss_x $vss_y
    draw::via 4 $vss_x $vss_y
    draw::rect m5 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$band_x - 1.5}] [expr {$vss_y + 0.3}]

    # SUPPLY STRAPS
    lassign $strap_vdd vdd1 vdd2
    lassign $strap_vss vss1 vss2
    draw::rect m4 $west $vdd1 $east $vdd2
    draw::rect m4 $west $vss1 $east $vss2
    set vdd_y [expr {($vdd1 + $vdd2) / 2.0}]
    set vss_y [expr {($vss1 + $vss2) / 2.0}]

    # Unit sources: vdd strap at the top, vss strap over the buses
    lassign $units(vdd) - uvdd1 - uvdd2
    set unit_vdd [expr {$uy + ($uvdd1 + $uvdd2) / 2.0}]
    set unit_vss [expr {$uy + ($vy1 + $vy2) / 2.0}]
    set unit_east [expr {$ux + [lindex $units(vdd) 2]}]
    foreach x [list [expr {$ux + 4.0}] [expr {$unit_east - 6.0}]] {
        riser $x $unit_vdd $vdd_y
    }
    foreach x [list [expr {$ux + 2.0}] [expr {$unit_east - 4.0}]] {
        riser $x $unit_vss $vss_y
    }

    # amp_core: its bottom lanes, at the east end and, for vss, also at the west end
    lassign $amp(vdd) - avdd1 - avdd2
    lassign $amp(vss) - avss1 - avss2
    riser 365.0 [expr {($avdd1 + $avdd2) / 2.0}] $vdd_y
    riser 368.0 [expr {($avss1 + $avss2) / 2.0}] $vss_y
    riser 5.0 [expr {($avss1 + $avss2) / 2.0}] $vss_y

    # IBIAS
    # From the unit sources' east pin along the south, up the east side to amp_core's ibias track.
    lassign $units(ibias) bx1 by1 bx2 by2
    set ibias_y [expr {$uy + ($by1 + $by2) / 2.0}]
    draw::rect m3 [expr {$ux + $bx1}] [expr {$uy + $by1}] [expr {$unit_east + 3.0}] [expr {$uy + $by2}]
    draw::via 3 [expr {$unit_east + 2.7}] $ibias_y
    draw::rect m4 [expr {$unit_east + 2.4}] [expr {$ibias_y - 0.3}] [expr {$ibias_x + 0.3}] [expr {$ibias_y + 0.3}]
    draw::via 3 $ibias_x $ibias_y
    lassign $amp(ibias) ix1 iy1 ix2 iy2
    set amp_ibias_y [expr {($iy1 + $iy2) / 2.0}]
    draw::rect m3 [expr {$ibias_x - 0.3}] [expr {$ibias_y - 0.3}] [expr {$ibias_x + 0.3}] [expr {$amp_ibias_y + 0.3}]
    draw::via 3 $ibias_x $amp_ibias_y
    draw::rect m4 [expr {$ix1 - 0.3}] $iy1 [expr {$ibias_x + 0.3}] $iy2

    # AMPLIFIER TIES
    # The loop-break pairs of amp_core are joined here: cmo to cmc on a Metal4 bar at the east edge,
    # aop to fbp and aon to fbn on Metal5 over the channel between the MIM array and the OTA.
    lassign $amp(cmo) - cy1 cx2 -
    lassign $amp(cmc) - - - cy2
    draw::rect m4 $cx2 $cy1 [expr {$cx2 + 0.6}] $cy2
    foreach {out fb} {aop fbp aon fbn} {
        lassign $amp($out) ox1 oy1 ox2 oy2
        lassign $amp($fb) fx1 fy1 fx2 fy2
        set y [expr {($oy1 + $oy2) / 2.0}]
        set fx [expr {($fx1 + $fx2) / 2.0}]
        set ox [expr {($ox1 + $ox2) / 2.0}]
        draw::rect m5 [expr {$fx - 0.3}] [expr {$y - 0.3}] [expr {$ox + 0.3}] [expr {$y + 0.3}]
        draw::via 4 $fx $y
        draw::via 4 $ox $y
    }

    # PINS
    # South edge: unit sources' steering and iref, amp_core's trim, vbe, vcm, chop and outputs.
    foreach net {steer0 steer1 steer2 steer3 steer4 iref} {
        lassign [to_south $units($net) $ux $uy] x1 x2
        draw::labelled $net m3 $x1 $south $x2 [expr {$south + 0.8}]
    }
    foreach net {trim0 trim1 trim2 trim3 trim4 vbe chop outp outn} {
        lassign [to_south $amp($net) 0 0] x1 x2
        draw::labelled $net m3 $x1 $south $x2 [expr {$south + 0.8}]
    }

    # vcm leaves its lane at the lane's own riser to the MIM array's trim switches.
    lassign $amp(vcm) mx1 my1 mx2 my2
    draw::rect m3 8.5 $south 9.5 [expr {($my1 + $my2) / 2.0}]
    draw::labelled vcm m3 8.5 $south 9.5 [expr {$south + 0.8}]

    # East edge: hold
    lassign $amp(hold) hx1 hy1 hx2 hy2
    draw::rect m4 $hx2 $hy1 $east $hy2
    draw::labelled hold m4 [expr {$east - 0.8}] $hy1 $east $hy2

    # Supplies: the straps, labelled at the west edge
    draw::labelled vdd m4 $west $vdd1 [expr {$west + 2.0}] $vdd2
    draw::labelled vss m4 $west $vss1 [expr {$west + 2.0}] $vss2

    draw::number_ports $ports
    foreach port {vdd vss} use {power ground} {
        port $port class inout
        port $port use $use
    }
    foreach port {iref vcm steer0 steer1 steer2 steer3 steer4 chop hold vbe trim0 trim1 trim2 trim3 trim4} {
        port $port class input
        port $port use signal
    }
    foreach port {outp outn} {
        port $port class output
        port $port use signal
    }

    # LEF ABSTRACT
    lef write build/layout/aster_pixel.lef -hide
    select top cell
    return [box values]
}

# STANDALONE BUILD
build_alone aster_pixel
