if {![info exists ::top_cell]} {set ::top_cell amp_core}
source layout/draw.tcl
source layout/amp_caps.tcl
source layout/ota.tcl
source layout/amp_output.tcl

# PLAN
# The MIM array sits to the west. The OTA stands over the output cell to the east, with a channel
# between them. Routes are Metal3 stubs from the pins and Metal4 tracks, so a stub crosses any
# other net's track freely. Ports leave on the bottom and east edges.
set ::core_west_pitch 1.2       ;# verticals between the MIM array and the OTA
set ::core_middle_height 12.4   ;# channel between the output cell and the OTA
set ::core_bottom_depth 7.2     ;# supply and port lane under everything
set ::core_east_lane 8.0        ;# supply verticals and port ends east of the OTA

# vss keeps the outputs off ibias, and vdd keeps hold off cmc.
array set ::core_track_y {
    aop 81.2 aon 82.4 vss 84.0 ibias 85.6 cmo 86.8 cmc 88.0 vdd 89.6 hold 91.2
}
array set ::core_track_width {
    aop 0.6 aon 0.6 ibias 0.6 cmo 0.6 vss 1.2 vdd 1.2 cmc 0.6 hold 0.6
}
array set ::core_lane_y {vcm -1.6 vdd -3.4 vss -5.6}
array set ::core_lane_width {vcm 0.6 vdd 1.6 vss 1.6}

set ::core_ports {vdd vss sensor sref vcm ibias chop hold vbe trim0 trim1 trim2 trim3 trim4 outp outn
    aop aon fbp fbn cmo cmc}

proc draw_amp_core {} {
    global core_west_pitch core_middle_height core_bottom_depth core_east_lane
    global core_track_y core_track_width core_lane_y core_lane_width core_ports

    # SUB-CELLS
    set caps_size [draw_amp_caps]
    draw_ota
    draw_amp_output

    foreach net {vdd vss sensor sref inp inn fbp fbn vcm vbe trim0 trim1 trim2 trim3 trim4} {
        set caps($net) [draw::pin amp_caps $net]
    }
    foreach net {inp inn fbp fbn outp outn cmc ibias hold vdd vss} {
        set ota($net) [draw::pin ota $net]
    }
    foreach net {aop aon ibias vss vdd cmo vcm chop outp outn} {
        set out($net) [draw::pin amp_output $net]
    }
    load amp_caps -silent
    select top cell
    set caps_width [lindex [box values] 2]
    load ota -silent
    select top cell
    set ota_width [lindex [box values] 2]
    set ota_height [lindex [box values] 3]

    # PLACEMENT
    set west_x [expr {$caps_width + 1.6}]
    set east_x [expr {$west_x + 4 * $core_west_pitch + 1.2}]
    set middle_y 80.0
    set ota_y [expr {$middle_y + $core_middle_height}]
    draw::place amp_core amp_caps 0 0
    draw::place amp_core amp_output $east_x 0
    draw::place amp_core ota $east_x $ota_y
    load amp_core -silent
    set right [expr {$east_x + 120.0}]
    set edge [expr {$right + $core_east_lane}]
    set bottom [expr {-$core_bottom_depth}]

    # WEST CHANNEL
    # inp, inn, fbp and fbn rise on Metal4 from the MIM array's pins to the OTA's west pins.
    set k 0
    foreach net {fbn fbp inn inp} {
        set x [expr {$west_x + $k * $core_west_pitch}]
        set y_caps [draw::side_stub $caps($net) 0 0 $x]
        set y_ota [draw::side_stub $ota($net) $east_x $ota_y $x]
        draw::rect m4 [expr {$x - 0.3}] [expr {min($y_caps, $y_ota) - 0.3}] [expr {$x + 0.3}] [expr {max($y_caps, $y_ota) + 0.3}]
        set mid [expr {($y_caps + $y_ota) / 2.0}]
        draw::labelled $net m4 [expr {$x - 0.3}] [expr {$mid - 0.3}] [expr {$x + 0.3}] [expr {$mid + 0.3}] [expr {$net in {fbp fbn}}]
        incr k
    }

    # MIDDLE CHANNEL
    # Output cell pins rise and OTA pins drop to one track a net. The OTA's outputs are aop and aon.
    foreach {net pin} {aop outp aon outn ibias ibias vss vss vdd vdd cmc cmc hold hold} {
        set y $core_track_y($net)
        lassign [draw::stub $ota($pin) $east_x $ota_y $y $y] x1 x2
        set reach($net) [list [expr {($x1 + $x2) / 2.0}]]
    }
    foreach net {aop aon ibias vss vdd cmo} {
        set y $core_track_y($net)
        lassign [draw::stub $out($net) $east_x $middle_y $y $y] x1 x2
        lappend reach($net) [expr {($x1 + $x2) / 2.0}]
    }
    set supply_x(vdd) [expr {$right + 2.0}]
    set supply_x(vss) [expr {$right + 4.8}]
    set hold_x [expr {$edge - 2.7}]
    foreach net {aop aon ibias vss vdd cmc hold cmo} {
        set y $core_track_y($net)
        set half [expr {$core_track_width($net) / 2.0}]
        set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
        if {$net eq "vss"} {set high [expr {$supply_x(vss) + 0.8}]}
        if {$net eq "vdd"} {set high [expr {$hold_x + 0.3}]} ;# on to the hold diode's tie
        if {$net in {ibias cmc cmo hold}} {set high $edge}
        draw::rect m4 $low [expr {$y - $half}] $high [expr {$y + $half}]
        if {$net in {aop aon}} {
            set mid [expr {($low + $high) / 2.0}]
            draw::labelled $net m4 [expr {$mid - 0.3}] [expr {$y - $half}] [expr {$mid + 0.3}] [expr {$y + $half}]
        }
        if {$net in {ibias cmc cmo hold}} {
            draw::labelled $net m4 [expr {$edge - 0.6}] [expr {$y - $half}] $edge [expr {$y + $half}]
        }
    }

    # SUPPLIES
    # Metal3 verticals east of the output cell join the channel's supply tracks to the bottom rails.
    foreach net {vdd vss} {
        set x $supply_x($net)
        draw::rect m3 [expr {$x - 0.8}] [expr {$core_lane_y($net) - 0.8}] [expr {$x + 0.8}] [expr {$core_track_y($net) + 0.6}]
        draw::via3_row [expr {$x - 0.8}] [expr {$x + 0.8}] $core_track_y($net)
        draw::via3_row [expr {$x - 0.8}] [expr {$x + 0.8}] $core_lane_y($net)
    }

    # BOTTOM LANE
    # Supply rails and vcm run under both cells. Every other bottom pin drops straight to the edge.
    set lane(vdd) [list [expr {$supply_x(vdd) - 0.8}] [expr {$supply_x(vdd) + 0.8}]]
    set lane(vss) [list [expr {$supply_x(vss) - 0.8}] [expr {$supply_x(vss) + 0.8}]]
    set lane(vcm) {}
    foreach {cell dx pins} [list amp_caps 0 [array get caps] amp_output $east_x [array get out]] {
        foreach {net pin} $pins {
            lassign $pin x1 y1 x2 y2
            if {$y1 > 0.5} {continue}
            if {$net in {vdd vss vcm}} {
                lappend lane($net) {*}[draw::stub $pin $dx $y2 $core_lane_y($net) $core_lane_y($net)]
            } else {
                lassign [draw::stub $pin $dx $y2 $bottom] sx1 sx2
                draw::labelled $net m3 $sx1 $bottom $sx2 [expr {$bottom + 0.8}]
            }
        }
    }

    # ANTENNA DIODES
    # trim0 to trim4, vbe, chop and hold reach only gates, so each gets the kit's diode at its pin:
    # the bottom pins under their stubs, with the ring's vdd tie east of the stub on the vdd lane,
    # and hold under its track at the east edge, tied down to the vdd track.
    set diodes {}
    foreach net {trim0 trim1 trim2 trim3 trim4 vbe} {
        lassign $caps($net) x1 - x2 -
        lappend diodes $net $x1 $x2
    }
    lassign $out(chop) x1 - x2 -
    lappend diodes chop [expr {$east_x + $x1}] [expr {$east_x + $x2}]
    set y $core_lane_y(vdd)
    set west_label [tcl::mathfunc::min {*}$lane(vdd)]
    foreach {net x1 x2} $diodes {
        set tie [expr {$x2 + 0.6}]
        draw::antenna_diode $net [expr {($x1 + $x2) / 2.0}] $y 3 [list $tie $y 4]
        lappend lane(vdd) [expr {$tie - 0.3}]
    }
    draw::antenna_diode hold $hold_x $core_track_y(hold) 4 [list $hold_x $core_track_y(vdd) 4]

    # The vdd lane is carried west to the trim diodes' ties, and its label stays at its old west end.
    foreach net {vcm vdd vss} {
        set half [expr {$core_lane_width($net) / 2.0}]
        set y $core_lane_y($net)
        draw::rect m4 [tcl::mathfunc::min {*}$lane($net)] [expr {$y - $half}] \
            [tcl::mathfunc::max {*}$lane($net)] [expr {$y + $half}]
        set x [expr {$net eq "vdd" ? $west_label : [tcl::mathfunc::min {*}$lane($net)]}]
        draw::labelled $net m4 $x [expr {$y - $half}] [expr {$x + 0.6}] [expr {$y + $half}]
    }

    # SENSOR SIDE
    foreach net {sensor sref} {
        lassign $caps($net) x1 y1 x2 y2
        draw::labelled $net m3 $x1 $y1 $x2 $y2
    }

    draw::number_ports $core_ports
    select top cell
    return [box values]
}

# STANDALONE BUILD
build_alone amp_core
