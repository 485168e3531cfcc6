source layout/draw.tcl

# SIZES
set ::caps_cin_unit 33.0   ;# Cin units, eight a side
set ::caps_cin_last 16.3   ;# ninth Cin unit a side
set ::caps_cf0_unit 10.75  ;# Cf0 units, six a bank

# GEOMETRY HELPERS
proc caps_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc caps_box {x1 y1 x2 y2} {
    box values [caps_snap $x1]um [caps_snap $y1]um [caps_snap $x2]um [caps_snap $y2]um
}

proc caps_rect {layer x1 y1 x2 y2} {
    caps_box $x1 $y1 $x2 $y2
    paint $layer
}

proc caps_via {cut lower upper x y {w 0.2} {h 0.2} {ex 0.05} {ey 0.05}} {
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    if {$lower ne ""} {
        caps_rect $lower [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    if {$upper ne ""} {
        caps_rect $upper [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    draw::cut_later $cut $x1 $y1 $x2 $y2
}

# TopVia1 between Metal5 and TopMetal1, 0.62 um as Magic draws it
proc caps_tv1 {x y} {
    caps_rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    draw::cut_later via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# MIM with its via field, TopMetal1 plate and 0.6 um Metal5 surround
proc caps_mim {x1 y1 x2 y2} {
    caps_rect mimcap $x1 $y1 $x2 $y2
    caps_rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    caps_rect m6 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    caps_rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

# Dummy strip: TopMetal1 overhangs the MIM so that it never sits within MIM.e of the edge
proc caps_dummy_strip {x1 y1 x2 y2} {
    caps_rect mimcap $x1 $y1 $x2 $y2
    caps_rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    caps_rect m6 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

proc caps_pin {net x1 y1 x2 y2} {
    caps_rect m3 $x1 $y1 $x2 $y2
    caps_box $x1 $y1 $x2 $y2
    label $net c metal3
    port make
}

# The generator puts the device origin at the box corner plus these offsets.
array set ::caps_dev_offset {
    n0.3 {0.765 0.740}
    n0.5 {0.765 0.840}
    p0.6 {0.765 0.890}
    p1.0 {0.765 1.090}
}

# Gate contacts at both ends keep the implant rules; the tap ring carries metal on
# one side only, so drain, source and gate leave the ring on Metal1.
proc caps_device {name type w cx cy} {
    lassign $::caps_dev_offset([string index $type 0]$w) dx dy
    caps_box [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx - $dx}] [expr {$cy - $dy}]
    if {$type eq "nmos"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 m 1 guard 1 \
            viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 full_metal 0 glc 0 grc 0 gtc 0 gbc 1
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 m 1 guard 1 \
            viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 full_metal 0 glc 0 grc 0 gtc 1 gbc 0
    }
}

# TRIM SWITCH
# nmos row over the vss rail, pmos row under the vdd rail, columns inv1, inv2, fb, vcm.
# Drains leave left and sources right on Metal1 to Metal2 lines beside each column;
# gates leave into the gap between the rows, where the local nets run on Metal3.
proc caps_switch {tag ox oy ybit yvcm yfb yplate} {
    set col {1.5 5.5 9.5 13.5}
    set nw {0.3 0.3 0.5 0.5}
    set pw {0.6 0.6 1.0 1.0}
    set ny {1.62 1.62 1.72 1.72}
    set py {8.23 8.23 8.03 8.03}
    set nsd {0.08 0.08 0.18 0.18}          ;# half height of the drain and source strips
    set psd {0.23 0.23 0.43 0.43}
    set ngate {0.29 0.29 0.39 0.39}        ;# inner edge of the gate pads
    set pgate {0.44 0.44 0.64 0.64}
    set vss_rail {0.3 0.96}
    set vdd_rail {9.04 9.7}
    set ngate_via 3.0
    set pgate_via 5.8
    set t_plate 3.5
    set t_bitbuf 4.1
    set t_bitb 4.7
    set t_bit 5.3

    # DEVICES
    set names {inv1 inv2 fb vcm}
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$ox + [lindex $col $i]}]
        caps_device ${tag}_n[lindex $names $i] nmos [lindex $nw $i] $x [expr {$oy + [lindex $ny $i]}]
        caps_device ${tag}_p[lindex $names $i] pmos [lindex $pw $i] $x [expr {$oy + [lindex $py $i]}]
    }

    # DRAIN AND SOURCE EXITS
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$ox + [lindex $col $i]}]
        foreach cy [list [expr {$oy + [lindex $ny $i]}] [expr {$oy + [lindex $py $i]}]] \
                hs [list [lindex $nsd $i] [lindex $psd $i]] {
            set h [expr {min($hs, 0.08)}]
            caps_rect m1 [expr {$x - 0.6}] [expr {$cy - $h}] [expr {$x - 0.125}] [expr {$cy + $h}]
            caps_rect m1 [expr {$x - 1.45}] [expr {$cy - 0.15}] [expr {$x - 0.6}] [expr {$cy + 0.15}]
            caps_via via1 "" m2 [expr {$x - 1.25}] $cy
            caps_rect m1 [expr {$x + 0.125}] [expr {$cy - $h}] [expr {$x + 0.6}] [expr {$cy + $h}]
            caps_rect m1 [expr {$x + 0.6}] [expr {$cy - 0.15}] [expr {$x + 1.45}] [expr {$cy + 0.15}]
            if {$i >= 2} {
                caps_via via1 "" m2 [expr {$x + 1.25}] $cy
            }
        }
        set yn [expr {$oy + [lindex $ny $i]}]
        set yp [expr {$oy + [lindex $py $i]}]
        caps_rect m2 [expr {$x - 1.35}] $yn [expr {$x - 1.15}] $yp
        if {$i >= 2} {
            caps_rect m2 [expr {$x + 1.15}] $yn [expr {$x + 1.35}] $yp
        } else {
            # inverter sources go straight to the rails
            caps_rect m1 [expr {$x + 1.1}] [expr {$oy + [lindex $vss_rail 0]}] [expr {$x + 1.3}] $yn
            caps_rect m1 [expr {$x + 1.1}] $yp [expr {$x + 1.3}] [expr {$oy + [lindex $vdd_rail 1]}]
        }
    }

    # GATES
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$ox + [lindex $col $i]}]
        set yn [expr {$oy + [lindex $ny $i]}]
        set yp [expr {$oy + [lindex $py $i]}]
        set gn [lindex $ngate $i]
        set gp [lindex $pgate $i]
        set yv [expr {$oy + $ngate_via}]
        caps_rect m1 [expr {$x - 0.13}] [expr {$yn + $gn}] [expr {$x + 0.13}] [expr {$yv + 0.15}]
        caps_rect m1 [expr {$x - 0.55}] [expr {$yv - 0.15}] [expr {$x + 0.13}] [expr {$yv + 0.15}]
        caps_via via1 "" m2 [expr {$x - 0.4}] $yv
        caps_rect m1 [expr {$x - 0.3}] [expr {$yn - $gn - 0.16}] [expr {$x + 0.3}] [expr {$yn - $gn}]
        set yv [expr {$oy + $pgate_via}]
        caps_rect m1 [expr {$x - 0.13}] [expr {$yv - 0.15}] [expr {$x + 0.13}] [expr {$yp - $gp}]
        caps_rect m1 [expr {$x - 0.13}] [expr {$yv - 0.15}] [expr {$x + 0.55}] [expr {$yv + 0.15}]
        caps_via via1 "" m2 [expr {$x + 0.4}] $yv
        caps_rect m1 [expr {$x - 0.3}] [expr {$yp + $gp}] [expr {$x + 0.3}] [expr {$yp + $gp + 0.16}]
    }

    # LOCAL NETS
    lassign $col c0 c1 c2 c3
    set n_track [list $t_bit $t_bitb $t_bitbuf $t_bitb]
    set p_track [list $t_bit $t_bitb $t_bitb $t_bitbuf]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$ox + [lindex $col $i]}]
        set tn [expr {$oy + [lindex $n_track $i]}]
        set tp [expr {$oy + [lindex $p_track $i]}]
        caps_rect m2 [expr {$x - 0.55}] [expr {$oy + $ngate_via}] [expr {$x - 0.25}] [expr {$tn + 0.25}]
        caps_via via2 m2 m3 [expr {$x - 0.4}] $tn
        caps_rect m2 [expr {$x + 0.25}] [expr {$tp - 0.25}] [expr {$x + 0.55}] [expr {$oy + $pgate_via}]
        caps_via via2 m2 m3 [expr {$x + 0.4}] $tp
    }
    foreach {x t} [list [expr {$c0 - 1.25}] $t_bitb [expr {$c1 - 1.25}] $t_bitbuf \
            [expr {$c2 - 1.25}] $t_plate [expr {$c3 - 1.25}] $t_plate] {
        caps_via via2 m2 m3 [expr {$ox + $x}] [expr {$oy + $t}]
    }
    foreach {t x1 x2} [list $t_bit [expr {$c0 - 0.4}] [expr {$c0 + 0.4}] \
            $t_bitb [expr {$c0 - 1.25}] [expr {$c3 - 0.4}] \
            $t_bitbuf [expr {$c1 - 1.25}] [expr {$c3 + 0.4}] \
            $t_plate [expr {$c2 - 1.25}] [expr {$c3 - 1.25}]] {
        caps_rect m3 [expr {$ox + $x1 - 0.25}] [expr {$oy + $t - 0.15}] [expr {$ox + $x2 + 0.25}] [expr {$oy + $t + 0.15}]
    }

    # LINES OUT: bit and vcm south, fb and plate north
    set xbit [expr {$ox + $c0 - 0.4}]
    caps_rect m2 [expr {$xbit - 0.1}] [expr {$ybit - 0.25}] [expr {$xbit + 0.1}] [expr {$oy + $ngate_via}]
    caps_via via2 m2 m3 $xbit $ybit
    set xvcm [expr {$ox + $c3 + 1.25}]
    caps_rect m2 [expr {$xvcm - 0.1}] [expr {$yvcm - 0.25}] [expr {$xvcm + 0.1}] [expr {$oy + [lindex $ny 3]}]
    caps_via via2 m2 m3 $xvcm $yvcm
    set xfb [expr {$ox + $c2 + 1.25}]
    caps_rect m2 [expr {$xfb - 0.1}] [expr {$oy + [lindex $py 2]}] [expr {$xfb + 0.1}] [expr {$yfb + 0.25}]
    caps_via via2 m2 m3 $xfb $yfb
    set xplate [expr {$ox + $c3 - 1.25}]
    caps_rect m2 [expr {$xplate - 0.1}] [expr {$oy + [lindex $py 3]}] [expr {$xplate + 0.1}] [expr {$yplate + 0.25}]
    caps_via via2 m2 m3 $xplate $yplate
}

# Buses from the south: fbp, bank p bits 0 to 4, bank n bits 4 to 0, fbn
proc caps_bus {bank bit} {
    expr {$bank eq "p" ? 1 + $bit : 10 - $bit}
}

# UNIT CELL
proc caps_read_units {} {
    run_pcell_script layout/amp_caps_pcells.py
    gds readonly true
    gds read build/layout/amp_caps_trim_unit.gds
}

proc draw_amp_caps {} {
    set cin $::caps_cin_unit
    set last $::caps_cin_last
    set cf0 $::caps_cf0_unit

    caps_read_units
    load amp_caps

    # FLOORPLAN
    set plate [expr {$cin + 1.2}]
    set splate [expr {$last + 1.2}]
    set cfplate [expr {$cf0 + 1.2}]
    set vch 2.4                            ;# Metal5 channel between Cin columns
    set hch 3.4                            ;# TopMetal1 channel between rows
    set ring 2.84                          ;# dummy ring, Metal5 width
    set x0 3.94
    set pitch [expr {$plate + $vch}]
    set e0 [expr {$x0 + 6 * $pitch + $vch}]
    set xmid [expr {($x0 + $e0) / 2.0}]
    set xb0 [expr {$e0 + 0.6}]             ;# inn lines drop to Metal5 here
    set inp_spine [list [expr {$xb0 + 2.6}] [expr {$xb0 + 4.24}]]
    set inn_spine [list [expr {$xb0 + 5.88}] [expr {$xb0 + 7.52}]]
    set width [expr {$xb0 + 12.1}]

    set ring_y0 16.2
    set ring_south 9.0                     ;# south side of the ring, also a shield over the buses
    set tpx 4.5
    set tpy 3.3
    set trim_bottom [expr {$ring_y0 + $ring_south + 1.0}]
    for {set r 0} {$r < 4} {incr r} {
        set yt($r) [expr {$trim_bottom + 1.175 + (3 - $r) * $tpy}]
    }
    set trim_top [expr {$yt(0) + 1.175}]
    set cf_bottom [expr {$trim_top + 4.2}]
    set cf_top [expr {$cf_bottom + $cfplate}]
    set cin_bottom [expr {$cf_top + $hch}]
    for {set k 0} {$k < 3} {incr k} {
        set yr($k) [expr {$cin_bottom + $k * ($plate + $hch)}]
    }
    set cin_top [expr {$yr(2) + $plate}]
    set ring_y1 [expr {$cin_top + $hch + 0.6 + $ring}]

    # channel h0 sits under Cin row 0, h3 over row 2
    set chan(0) $cf_top
    set chan(1) [expr {$yr(0) + $plate}]
    set chan(2) [expr {$yr(1) + $plate}]
    set chan(3) $cin_top
    set chan_net(0) inn
    set chan_net(1) inp
    set chan_net(2) inn
    set chan_net(3) inp
    for {set h 0} {$h < 4} {incr h} {
        set tm_lo($h) [expr {$chan($h) + 0.85}]
        set tm_hi($h) [expr {$chan($h) + $hch - 0.85}]
        set tm_mid($h) [expr {$chan($h) + $hch / 2.0}]
    }
    set ch4_lo [expr {$cf_bottom - 2.915}]
    set ch4_hi [expr {$cf_bottom - 1.275}]

    # Metal3 buses under the south side of the ring, whose Metal5 keeps the
    # TopMetal1 bars off the plate nets
    for {set i 0} {$i < 12} {incr i} {
        set bus_y($i) [expr {$ring_y0 + 0.5 + $i * 0.7}]
    }
    set fb_bus(p) 0
    set fb_bus(n) 11

    # CIN ARRAY
    # A on sensor and inp, B on sref and inn; a and b are the ninth units.
    set rows {
        {B A A B B A}
        {A B a b B A}
        {A B B A A B}
    }
    for {set k 0} {$k < 3} {incr k} {
        set row [lindex $rows $k]
        for {set c 0} {$c < 6} {incr c} {
            set kind [lindex $row $c]
            set slot_left [expr {$x0 + $vch + $c * $pitch}]
            set xc [expr {$slot_left + $plate / 2.0}]
            set yc [expr {$yr($k) + $plate / 2.0}]
            if {$kind in {a b}} {
                set size $last
                set half [expr {$splate / 2.0}]
            } else {
                set size $cin
                set half [expr {$plate / 2.0}]
            }
            set hs [expr {$size / 2.0}]
            caps_mim [expr {$xc - $hs}] [expr {$yc - $hs}] [expr {$xc + $hs}] [expr {$yc + $hs}]

            # bottom plate joins the sensor or sref channel beside it
            set sensor_side [expr {$c % 2 == 0 ? "left" : "right"}]
            if {$kind in {A a}} {
                set side $sensor_side
            } else {
                set side [expr {$sensor_side eq "left" ? "right" : "left"}]
            }
            if {$side eq "left"} {
                set chx [expr {$x0 + $c * $pitch}]
                caps_rect m5 [expr {$chx + 0.6}] [expr {$yc - 3}] [expr {$xc - $half + 0.5}] [expr {$yc + 3}]
            } else {
                set chx [expr {$x0 + ($c + 1) * $pitch}]
                caps_rect m5 [expr {$xc + $half - 0.5}] [expr {$yc - 3}] [expr {$chx + 1.8}] [expr {$yc + 3}]
            }

            # top plate joins the inp or inn channel above or below
            set net [expr {$kind in {A a} ? "inp" : "inn"}]
            if {$chan_net($k) eq $net} {
                caps_rect m6 [expr {$xc - 3}] $tm_lo($k) [expr {$xc + 3}] [expr {$yc - $half + 1.0}]
            } else {
                set h [expr {$k + 1}]
                caps_rect m6 [expr {$xc - 3}] [expr {$yc + $half - 1.0}] [expr {$xc + 3}] $tm_hi($h)
            }
        }
    }

    # sensor and sref channels, joined in h3 and h0 under the inp and inn lines
    for {set j 0} {$j <= 6} {incr j} {
        set chx [expr {$x0 + $j * $pitch}]
        if {$j % 2 == 0} {
            caps_rect m5 [expr {$chx + 0.6}] $yr(0) [expr {$chx + 1.8}] [expr {$chan(3) + $hch - 0.6}]
        } else {
            caps_rect m5 [expr {$chx + 0.6}] [expr {$chan(0) + 0.6}] [expr {$chx + 1.8}] $cin_top
        }
    }
    caps_rect m5 $x0 [expr {$chan(3) + 0.6}] $e0 [expr {$chan(3) + $hch - 0.6}]
    caps_rect m5 $x0 [expr {$chan(0) + 0.6}] $e0 [expr {$chan(0) + $hch - 0.6}]

    # CF0 AND CVBE ROW
    # Both Cf0 banks (p on inn and fbp, n on inp and fbn) and the Cvbe pairs (P on inp and vbep,
    # N on inn and vben) in one mirror-symmetric row of equal units at one pitch: every pair and
    # bank has its centroid on the centre line. P sits between n units and N at the row ends beside
    # p units, so vbep neighbours inp alone and vben inn alone. Top plates on inn rise to h0, those
    # on inp drop to the inp line under the row.
    set cf_banks {N p n p n P n p p n P n p n p N}
    set cf_count [llength $cf_banks]
    set cf_pitch [expr {($e0 - $x0) / double($cf_count)}]
    # bottom-plate lines on Metal4: fbp and fbn under the row, vbep under them beneath the inp line,
    # vben over the row beneath the sref channel
    set fbp_line [list [expr {$cf_bottom - 0.41}] [expr {$cf_bottom - 0.21}]]
    set fbn_line [list [expr {$cf_bottom - 0.83}] [expr {$cf_bottom - 0.63}]]
    set vbep_line [list [expr {$cf_bottom - 2.35}] [expr {$cf_bottom - 2.15}]]
    set vben_line [list [expr {$cf_top + 0.9}] [expr {$cf_top + 1.1}]]
    for {set j 0} {$j < $cf_count} {incr j} {
        set bank [lindex $cf_banks $j]
        set xc [expr {$x0 + ($j + 0.5) * $cf_pitch}]
        set xcf($j) $xc
        set yc [expr {$cf_bottom + $cfplate / 2.0}]
        set hs [expr {$cf0 / 2.0}]
        caps_mim [expr {$xc - $hs}] [expr {$yc - $hs}] [expr {$xc + $hs}] [expr {$yc + $hs}]
        set tx [expr {$xc - 3.5}]
        set tab($j) $tx
        if {$bank in {p N}} {
            caps_rect m6 [expr {$xc - 2}] [expr {$cf_top - 1.0}] [expr {$xc + 2}] $tm_hi(0)
        } else {
            caps_rect m6 [expr {$xc - 2}] $ch4_lo [expr {$xc + 2}] [expr {$cf_bottom + 1.0}]
        }
        switch $bank {
            p {
                caps_rect m5 [expr {$tx - 0.5}] [expr {$cf_bottom - 0.46}] [expr {$tx + 0.5}] [expr {$cf_bottom + 0.5}]
                caps_via via4 m4 "" $tx [expr {$cf_bottom - 0.31}] 0.2 0.2 0.05 0
            }
            n {
                caps_rect m5 [expr {$tx - 0.5}] [expr {$cf_bottom - 0.88}] [expr {$tx + 0.5}] [expr {$cf_bottom + 0.5}]
                caps_via via4 m4 "" $tx [expr {$cf_bottom - 0.73}] 0.2 0.2 0.05 0
            }
            P {
                caps_rect m5 [expr {$tx - 0.5}] [expr {$cf_bottom - 2.40}] [expr {$tx + 0.5}] [expr {$cf_bottom + 0.5}]
                caps_via via4 m4 "" $tx [expr {$cf_bottom - 2.25}] 0.2 0.2 0.05 0
            }
            N {
                caps_rect m5 [expr {$tx - 0.5}] [expr {$cf_top - 0.5}] [expr {$tx + 0.5}] [expr {$cf_top + 0.3}]
                caps_via via4 m4 "" $tx [expr {$cf_top + 0.1}] 0.2 0.2 0.05 0.05
                caps_rect m4 [expr {$tx - 0.15}] [expr {$cf_top - 0.05}] [expr {$tx + 0.15}] [lindex $vben_line 1]
            }
        }
    }
    set cf_last [expr {$cf_count - 1}]

    # fbp and fbn lines on Metal4, dropped to their Metal3 buses east of the trim array
    # both lines stay clear of the inp line below them
    caps_rect m4 [expr {$xcf(1) - 3.65}] [lindex $fbp_line 0] [expr {$xcf(14) - 3.35}] [lindex $fbp_line 1]
    caps_rect m4 [expr {$xcf(2) - 3.65}] [lindex $fbn_line 0] [expr {$xcf(13) - 3.35}] [lindex $fbn_line 1]
    set drop_n [expr {$xcf(13) - 3.5}]
    set drop_p [expr {$drop_n + 0.6}]
    caps_rect m4 [expr {$drop_n - 0.1}] [expr {$bus_y($fb_bus(n)) - 0.15}] [expr {$drop_n + 0.1}] [lindex $fbn_line 1]
    caps_rect m4 [expr {$drop_p - 0.1}] [expr {$bus_y($fb_bus(p)) - 0.15}] [expr {$drop_p + 0.1}] [lindex $fbp_line 1]
    caps_via via3 "" "" $drop_n $bus_y($fb_bus(n))
    caps_via via3 "" "" $drop_p $bus_y($fb_bus(p))

    # TRIM ARRAY
    # Rows p, n, n, p from the top; each row's TopMetal1 bar is the 1.64 um strap
    # of its units. Bits follow a ruler order, point-symmetric within each bank,
    # and the slot that mirrors bit 0 holds a Metal5 patch on vss.
    # Each plate drops through a Via4 in its own Metal5 margin and runs on Metal4
    # under the units of the rows below, one track a row. No plate wiring sits
    # under a bar, so every unit sees the same bar and the same neighbours.
    set forward {4 3 4 2 4 3 4 0 1 4 3 4 2 4 3 4}
    set reverse [lreverse $forward]
    set trim_rows [list [list p $forward 99] [list n $reverse 99] [list n $forward 7] [list p $reverse 8]]
    set tracks {-0.75 -0.25 0.25 0.75}
    set ring_top [expr {$ring_y0 + $ring_south}]
    for {set r 0} {$r < 4} {incr r} {
        lassign [lindex $trim_rows $r] bank order spare
        set yc $yt($r)
        set xr_offset [lindex $tracks $r]
        for {set c -2} {$c <= 17} {incr c} {
            set xc [expr {$xmid + ($c - 7.5) * $tpx}]
            if {$c == -1 || $c == 16} continue
            if {$c < -1 || $c > 16} {
                # row-end dummy, bottom plate tied up to its own bar, one slot past the shield column
                caps_box [expr {$xc - 1.175}] [expr {$yc - 1.175}] [expr {$xc - 1.175}] [expr {$yc - 1.175}]
                getcell amp_caps_trim_unit
                set dir [expr {$c < 0 ? -1 : 1}]
                caps_rect m5 [expr {$xc + $dir * 1.0}] [expr {$yc - 0.5}] [expr {$xc + $dir * 2.9}] [expr {$yc + 0.5}]
                caps_tv1 [expr {$xc + $dir * 2.46}] $yc
                continue
            }
            set xr [expr {$xc + $xr_offset}]
            if {$c == $spare} {
                caps_rect m5 [expr {$xc - 1.175}] [expr {$yc - 1.175}] [expr {$xc + 1.175}] [expr {$yc + 1.175}]
                set yb [expr {$ring_top - 0.35}]
                caps_via via4 "" "" $xr $yb
            } else {
                caps_box [expr {$xc - 1.175}] [expr {$yc - 1.175}] [expr {$xc - 1.175}] [expr {$yc - 1.175}]
                getcell amp_caps_trim_unit
                set yb $bus_y([caps_bus $bank [lindex $order $c]])
                caps_via via3 "" "" $xr $yb
            }
            set yv [expr {$yc - 0.875}]
            caps_via via4 "" "" $xr $yv
            caps_rect m4 [expr {$xr - 0.1}] [expr {$yb - 0.15}] [expr {$xr + 0.1}] [expr {$yv + 0.15}]
        }
    }

    # Metal5 on vss: a column in the slot beside each end unit, so that the end units
    # see a neighbour as the others do, and strips between the rows over the risers.
    # The strips stand 0.24 um off the 2.35 um unit plates, the space beside a line
    # wider than 0.39 um over a run of more than 1 um (Mn.e).
    set strip [expr {1.175 + 0.24}]
    set shield_x0 [expr {$xmid - 8.5 * $tpx - 1.175}]
    set shield_x1 [expr {$xmid + 8.5 * $tpx + 1.175}]
    foreach x [list $shield_x0 [expr {$shield_x1 - 2.35}]] {
        caps_rect m5 $x [expr {$ring_top - 0.5}] [expr {$x + 2.35}] [expr {$yt(0) + 1.915}]
    }
    for {set r 0} {$r < 3} {incr r} {
        caps_rect m5 $shield_x0 [expr {$yt([expr {$r + 1}]) + $strip}] $shield_x1 [expr {$yt($r) - $strip}]
    }
    caps_rect m5 $shield_x0 [expr {$ring_top - 0.5}] $shield_x1 [expr {$yt(3) - $strip}]
    caps_rect m5 $shield_x0 [expr {$yt(0) + $strip}] $shield_x1 [expr {$yt(0) + 1.915}]

    # INP AND INN LINES
    set west [expr {$x0 + 0.7}]
    set trim_west [expr {$xmid - 9.5 * $tpx - 3.2}]
    set inn_lines [list [list $west $tm_lo(0) $tm_hi(0)] [list $west $tm_lo(2) $tm_hi(2)] \
        [list $trim_west [expr {$yt(0) - 0.82}] [expr {$yt(0) + 0.82}]] \
        [list $trim_west [expr {$yt(3) - 0.82}] [expr {$yt(3) + 0.82}]]]
    set inp_lines [list [list $west $tm_lo(1) $tm_hi(1)] [list $west $tm_lo(3) $tm_hi(3)] \
        [list $west $ch4_lo $ch4_hi] \
        [list $trim_west [expr {$yt(1) - 0.82}] [expr {$yt(1) + 0.82}]] \
        [list $trim_west [expr {$yt(2) - 0.82}] [expr {$yt(2) + 0.82}]]]
    foreach line $inp_lines {
        lassign $line x1 y1 y2
        caps_rect m6 $x1 $y1 [lindex $inp_spine 1] $y2
    }

    # inn lines pass under the inp spine on Metal5
    foreach line $inn_lines {
        lassign $line x1 y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        caps_rect m6 $x1 $y1 [expr {$xb0 + 0.94}] $y2
        caps_rect m5 $xb0 [expr {$y - 0.31}] [expr {$xb0 + 7.02}] [expr {$y + 0.31}]
        caps_tv1 [expr {$xb0 + 0.31}] $y
        caps_tv1 [expr {$xb0 + 6.71}] $y
    }
    caps_rect m6 [lindex $inp_spine 0] [expr {$yt(2) - 0.82}] [lindex $inp_spine 1] $tm_hi(3)
    caps_rect m6 [lindex $inn_spine 0] [expr {$yt(3) - 0.82}] [lindex $inn_spine 1] $tm_hi(2)

    # DUMMY RING
    set rx0 0.5
    set rx1 [expr {$width - 0.5}]
    set ring_s1 [expr {$ring_y0 + $ring_south}]
    caps_rect m5 $rx0 $ring_y0 $rx1 $ring_s1
    caps_rect m5 $rx0 [expr {$ring_y1 - $ring}] $rx1 $ring_y1
    caps_rect m5 $rx0 $ring_y0 [expr {$rx0 + $ring}] $ring_y1
    caps_rect m5 [expr {$rx1 - $ring}] $ring_y0 $rx1 $ring_y1
    set inner_x0 [expr {$rx0 + $ring + 1.0}]
    set inner_x1 [expr {$rx1 - $ring - 1.0}]
    set inner_y0 [expr {$ring_s1 + 1.0}]
    set inner_y1 [expr {$ring_y1 - $ring - 1.0}]
    caps_dummy_strip $inner_x0 [expr {$ring_s1 - 2.24}] $inner_x1 [expr {$ring_s1 - 0.6}]
    caps_dummy_strip $inner_x0 [expr {$ring_y1 - 2.24}] $inner_x1 [expr {$ring_y1 - 0.6}]
    caps_dummy_strip [expr {$rx0 + 0.6}] $inner_y0 [expr {$rx0 + 2.24}] $inner_y1
    caps_dummy_strip [expr {$rx1 - 2.24}] $inner_y0 [expr {$rx1 - 0.6}] $inner_y1
    foreach {x y} [list [expr {$rx0 + 1.42}] [expr {$ring_s1 - 1.42}] [expr {$rx1 - 1.42}] [expr {$ring_s1 - 1.42}] \
            [expr {$rx0 + 1.42}] [expr {$ring_y1 - 1.42}] [expr {$rx1 - 1.42}] [expr {$ring_y1 - 1.42}]] {
        caps_rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        caps_tv1 $x $y
    }
    # TopMetal1 ring joins the strips across the corners
    caps_rect m6 [expr {$rx0 + 0.42}] [expr {$ring_s1 - 2.42}] [expr {$rx1 - 0.42}] [expr {$ring_s1 - 0.42}]
    caps_rect m6 [expr {$rx0 + 0.42}] [expr {$ring_y1 - 2.42}] [expr {$rx1 - 0.42}] [expr {$ring_y1 - 0.42}]
    caps_rect m6 [expr {$rx0 + 0.42}] [expr {$ring_s1 - 2.42}] [expr {$rx0 + 2.42}] [expr {$ring_y1 - 0.42}]
    caps_rect m6 [expr {$rx1 - 2.42}] [expr {$ring_s1 - 2.42}] [expr {$rx1 - 0.42}] [expr {$ring_y1 - 0.42}]

    # SWITCH ROW
    # The two Cvbe plate switches stand west of the ten trim switches, under the array's west
    # strip, where the sensor, sref and vben lines come down.
    set sw_pitch 16.0
    set vbe_x0 [expr {$xmid - 6 * $sw_pitch}]
    set sw_x0 [expr {$vbe_x0 + 2 * $sw_pitch}]
    set sw_y0 6.0
    set order {{p 0} {p 1} {p 2} {p 3} {p 4} {n 4} {n 3} {n 2} {n 1} {n 0}}
    set south_y {vcm 2.0 trim0 2.7 trim1 3.4 trim2 4.1 trim3 4.8 trim4 5.5}
    for {set i 0} {$i < 10} {incr i} {
        lassign [lindex $order $i] bank bit
        caps_switch sw$bank$bit [expr {$sw_x0 + $i * $sw_pitch}] $sw_y0 \
            [dict get $south_y trim$bit] [dict get $south_y vcm] \
            $bus_y($fb_bus($bank)) $bus_y([caps_bus $bank $bit])
    }
    set sw_x1 [expr {$sw_x0 + 10 * $sw_pitch}]

    # CVBE PLATE SWITCHES
    # vben's pair moves its plate between sref and sref, vbep's between sref and the sensor while
    # vbe is high. bit on the vbe track, the vcm terminals on a sref track under the row; fb and
    # plate rise into the ring's south side, where sensor, sref and vben run on Metal4 under the
    # vss ring from the west strip (sensor lowest, vben highest) and vbep comes straight down.
    set vbe_y 6.2
    set sref_y 6.9
    set lev(sensor) 18.0
    set lev(sref) 19.4
    set lev(vben) 20.8
    set vben_sw $vbe_x0
    set vbep_sw [expr {$vbe_x0 + $sw_pitch}]
    caps_switch swvben $vben_sw $sw_y0 $vbe_y $sref_y $lev(sref) $lev(vben)
    caps_switch swvbep $vbep_sw $sw_y0 $vbe_y $sref_y $lev(sensor) $lev(sensor)
    # terminal columns as caps_switch draws them
    foreach {net x} [list vben_fb [expr {$vben_sw + 10.75}] vben_plate [expr {$vben_sw + 12.25}] \
            vben_vcm [expr {$vben_sw + 14.75}] vbep_fb [expr {$vbep_sw + 10.75}] \
            vbep_plate [expr {$vbep_sw + 12.25}] vbep_vcm [expr {$vbep_sw + 14.75}] \
            vben_bit [expr {$vben_sw + 1.1}] vbep_bit [expr {$vbep_sw + 1.1}]] {
        set term($net) $x
    }
    foreach {net y} [list vben_fb $lev(sref) vben_plate $lev(vben) vbep_fb $lev(sensor) vbep_plate $lev(sensor)] {
        caps_via via3 m3 m4 $term($net) $y 0.2 0.2 0.2 0.2
    }
    caps_rect m3 [expr {$term(vben_bit) - 0.25}] [expr {$vbe_y - 0.15}] [expr {$term(vbep_bit) + 0.25}] [expr {$vbe_y + 0.15}]
    caps_rect m3 [expr {$term(vben_vcm) - 0.15}] [expr {$sref_y - 0.15}] [expr {$term(vbep_vcm) + 0.15}] [expr {$sref_y + 0.15}]

    # west strip: Metal4 under the ring, sensor from its pin, sref from its stub, vben from its line
    set strip_x(sensor) 1.35
    set strip_x(sref) 2.35
    set strip_x(vben) 3.65
    set strip_top(sensor) [expr {$tm_mid(3) + 0.2}]
    set strip_top(sref) [expr {$tm_mid(0) + 0.2}]
    set strip_top(vben) [lindex $vben_line 1]
    # sref leaves the sref track up a Metal3 riser between the two switches
    set sref_riser [expr {$vben_sw + 15.36}]
    set strip_end(sensor) $term(vbep_fb)
    set strip_end(sref) $sref_riser
    set strip_end(vben) $term(vben_plate)
    foreach net {sensor sref vben} {
        set x $strip_x($net)
        set y $lev($net)
        caps_rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $strip_top($net)
        caps_rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$strip_end($net) + 0.15}] [expr {$y + 0.15}]
    }
    caps_rect m3 [expr {$sref_riser - 0.15}] [expr {$sref_y - 0.15}] [expr {$sref_riser + 0.15}] [expr {$lev(sref) + 0.15}]
    caps_via via3 m3 m4 $sref_riser $lev(sref) 0.2 0.2 0.2 0.2
    # vben along the top of the row to the west strip, vbep along its line to its drop
    caps_rect m4 [expr {$strip_x(vben) - 0.15}] [lindex $vben_line 0] [expr {$tab($cf_last) + 0.15}] [lindex $vben_line 1]
    set vbep_tabs {}
    for {set j 0} {$j < $cf_count} {incr j} {
        if {[lindex $cf_banks $j] eq "P"} {lappend vbep_tabs $tab($j)}
    }
    set xd $term(vbep_plate)
    set vbep_east [expr {[tcl::mathfunc::max {*}$vbep_tabs] + 0.15}]
    caps_rect m4 [expr {$xd - 0.1}] [lindex $vbep_line 0] $vbep_east [lindex $vbep_line 1]
    caps_rect m4 [expr {$xd - 0.1}] $lev(sensor) [expr {$xd + 0.1}] [lindex $vbep_line 1]

    # supply rails of the switch row, out to the straps at the two ends
    set vss_rail [list [expr {$sw_y0 + 0.3}] [expr {$sw_y0 + 0.96}]]
    set vdd_rail [list [expr {$sw_y0 + 9.04}] [expr {$sw_y0 + 9.7}]]
    set vss_strap [list 1.5 4.5]
    set vdd_strap [list [expr {$width - 4.5}] [expr {$width - 1.5}]]
    caps_rect m1 [lindex $vss_strap 0] [lindex $vss_rail 0] $sw_x1 [lindex $vss_rail 1]
    caps_rect m1 $vbe_x0 [lindex $vdd_rail 0] [lindex $vdd_strap 1] [lindex $vdd_rail 1]
    caps_rect m3 [lindex $vss_strap 0] 0 [lindex $vss_strap 1] [expr {$ring_y0 + 0.9}]
    caps_rect m3 [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] [lindex $vdd_rail 1]
    set yss [expr {[lindex $vss_rail 0] + 0.33}]
    set ydd [expr {[lindex $vdd_rail 0] + 0.33}]
    set xdd [expr {[lindex $vdd_strap 0] - 1.5}]
    caps_rect m2 1.8 [expr {$yss - 0.2}] 4.2 [expr {$yss + 0.2}]
    caps_rect m2 [expr {$xdd + 1.8}] [expr {$ydd - 0.2}] [expr {$xdd + 4.2}] [expr {$ydd + 0.2}]
    foreach x {2.1 3.0 3.9} {
        caps_via via1 m1 "" $x $yss
        caps_via via2 "" m3 $x $yss
        caps_via via1 m1 "" [expr {$xdd + $x}] $ydd
        caps_via via2 "" m3 [expr {$xdd + $x}] $ydd
    }
    # the dummy ring reaches vss at its south-west corner
    caps_rect m4 1.85 [expr {$ring_y0 + 0.25}] 3.15 [expr {$ring_y0 + 0.75}]
    caps_via via3 "" "" 2.1 [expr {$ring_y0 + 0.5}]
    caps_via via4 "" "" 2.9 [expr {$ring_y0 + 0.5}]

    # SOUTH BUSES AND PINS
    set pin_x {vcm 9.0 trim0 13.0 trim1 17.0 trim2 21.0 trim3 25.0 trim4 29.0 vbe 33.0}
    caps_rect m2 32.9 0.4 33.1 [expr {$vbe_y + 0.25}]
    caps_via via2 m2 m3 33.0 $vbe_y
    caps_via via2 m2 m3 33.0 0.5
    foreach {net y} $south_y {
        caps_rect m3 8.0 [expr {$y - 0.15}] [expr {$sw_x1 + 0.5}] [expr {$y + 0.15}]
        set x [dict get $pin_x $net]
        caps_rect m2 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] [expr {$y + 0.25}]
        caps_via via2 m2 m3 $x $y
        caps_via via2 m2 m3 $x 0.5
    }

    # plate and fb buses
    for {set i 0} {$i < 12} {incr i} {
        set x2 [expr {$i == $fb_bus(p) || $i == $fb_bus(n) ? $width : $sw_x1 + 1.0}]
        caps_rect m3 [expr {$sw_x0 - 1.0}] [expr {$bus_y($i) - 0.15}] $x2 [expr {$bus_y($i) + 0.15}]
    }

    # sensor and sref reach the west edge on Metal4; sref's stub starts on Metal3, under the
    # sensor line of the west strip
    foreach {h net} {3 sensor 0 sref} {
        set y $tm_mid($h)
        set x_m4 [expr {$net eq "sref" ? $strip_x(sref) - 0.3 : 0.3}]
        caps_rect m4 $x_m4 [expr {$y - 0.2}] [expr {$x0 + 0.85}] [expr {$y + 0.2}]
        caps_via via4 "" "" [expr {$x0 + 0.6}] $y
        if {$net eq "sref"} {
            caps_rect m3 0.3 [expr {$y - 0.2}] [expr {$strip_x(sref) + 0.25}] [expr {$y + 0.2}]
            caps_via via3 "" "" $strip_x(sref) $y
        } else {
            caps_via via3 "" "" 0.6 $y
        }
        set port_y($net) $y
    }

    # inp and inn drop from their spines and reach the east edge on Metal4
    set ymid [expr {$yr(1) + $plate / 2.0}]
    foreach {net spine y} [list inp $inp_spine [expr {$ymid - 3.0}] inn $inn_spine [expr {$ymid + 3.0}]] {
        set xs [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}]
        caps_tv1 $xs $y
        caps_rect m5 [expr {$xs - 0.4}] [expr {$y - 0.4}] [expr {$xs + 0.4}] [expr {$y + 1.3}]
        caps_via via4 "" "" $xs [expr {$y + 1.0}]
        caps_rect m4 [expr {$xs - 0.15}] [expr {$y + 0.8}] [expr {$width - 0.3}] [expr {$y + 1.2}]
        caps_via via3 "" "" [expr {$width - 0.6}] [expr {$y + 1.0}]
        set port_y($net) [expr {$y + 1.0}]
    }

    draw::paint_cuts

    # PINS
    caps_pin vdd [lindex $vdd_strap 0] 0 [lindex $vdd_strap 1] 1.0
    caps_pin vss [lindex $vss_strap 0] 0 [lindex $vss_strap 1] 1.0
    caps_pin sensor 0 [expr {$port_y(sensor) - 0.5}] 1.2 [expr {$port_y(sensor) + 0.5}]
    caps_pin sref 0 [expr {$port_y(sref) - 0.5}] 1.2 [expr {$port_y(sref) + 0.5}]
    caps_pin inp [expr {$width - 1.2}] [expr {$port_y(inp) - 0.5}] $width [expr {$port_y(inp) + 0.5}]
    caps_pin inn [expr {$width - 1.2}] [expr {$port_y(inn) - 0.5}] $width [expr {$port_y(inn) + 0.5}]
    caps_pin fbp [expr {$width - 1.2}] [expr {$bus_y($fb_bus(p)) - 0.5}] $width [expr {$bus_y($fb_bus(p)) + 0.5}]
    caps_pin fbn [expr {$width - 1.2}] [expr {$bus_y($fb_bus(n)) - 0.5}] $width [expr {$bus_y($fb_bus(n)) + 0.5}]
    foreach {net x} $pin_x {
        caps_pin $net [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    }

    select top cell
    return [list [caps_snap $width] [caps_snap $ring_y1]]
}

# STANDALONE BUILD
build_alone amp_caps
