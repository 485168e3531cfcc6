source layout/draw.tcl

# SIZES
set ::ota_size(cmiller) 41.0
set ::ota_size(cbalance) 26.0
set ::ota_size(cpull) 26.0
set ::ota_size(rreset_segments) 20 ;# of ota_rppd_11p5, 230 um in all
set ::ota_size(rpull_segments) 20  ;# of ota_rppd_17p5, 350 um in all
set ::ota_size(rzero_segments) 2   ;# of ota_rppd_2p5

set ::ota_pitch 0.6       ;# track and spine pitch
set ::ota_rpitch 0.86     ;# rppd segments, implant edges abut
set ::ota_rlength {ota_rppd_11p5 11.5 ota_rppd_17p5 17.5 ota_rppd_2p5 2.5}
set ::ota_west_x {1.6 2.2 3.4 4.0}      ;# spines
set ::ota_west_pin_x {1.6 2.2 2.8 3.4}  ;# pin right edges less 0.15
set ::ota_west_nets {fbn fbp inn inp}
set ::ota_shield_x {2.8 4.6}            ;# vss columns either side of the input spines
set ::ota_south_nets {outp outn cmc ibias hold vdd vss}
set ::ota_south_x {outp 90.6 outn 93.4 cmc 18.4 ibias 40.5 hold 112.3 vdd 60.0 vss 63.3}
set ::ota_pairs {{inp inn} {fbn fbp}} ;# shielded in turn, one pair per channel
set ::ota_ports {vdd vss ibias hold inp inn outp outn fbp fbn cmc}

# FLOORPLAN
# Device bands from the bottom: each has a tap strip, a source/drain channel, the devices and a
# gate channel. Passive bands have one channel below their devices.
proc ota_bands {} {
    set bands {}

    # B1: tail mirror and class-AB loads, w 2 l 2
    set tail {tail ibias}
    set mirror [draw::pieces vss [list $tail $tail $tail $tail $tail {ibias ibias} {rtail ibias} $tail $tail $tail $tail $tail]]
    set mirror_sd [concat [lindex $mirror 0] vbpc]
    set mirror_gates [concat [lindex $mirror 1] ibias]
    set a {loadp pullp}
    set b {loadn pulln}
    set loads [draw::pieces vss [list $a $b $b $a $a $b $b $a]]
    lappend bands [dict create type n tap vss islands [list \
        [list 2 2 $mirror_sd $mirror_gates] \
        [list 2 2 {*}$loads]]]

    # B2: sinks, n cascodes, input pair with dummies, load cascodes, replica pair, bias
    set a {foldn inp}
    set b {foldp inn}
    set pair [draw::pieces tail [list $a $b $b $a $a $b $b $a $a $b $b $a $a $b $b $a]]
    lappend bands [dict create type n tap vss islands [list \
        [list 2.5 4 {sinkn vss sinkp vss sinkn} {cmc cmc cmc cmc}] \
        [list 5 1 {sinkn firstn} {vbnc}] \
        [list 5 1 {sinkp firstp sinkp} {vbnc vbnc}] \
        [list 5 1 {firstn sinkn} {vbnc}] \
        [list 5 1 {vss vss} {vss}] \
        [list 5 1 {*}$pair] \
        [list 5 1 {vss vss} {vss}] \
        [list 6 1 {loadp outp loadp} {vbnc vbnc}] \
        [list 6 1 {loadn outn loadn} {vbnc vbnc}] \
        [list 6 1 {loadn outn loadn} {vbnc vbnc}] \
        [list 6 1 {loadp outp loadp} {vbnc vbnc}] \
        [list 4 1 {vbp rtail vbp rtail vbp} {inp inn inn inp}] \
        [list 1 6 {vss vbnc} {vbnc}] \
        [list 0.3 0.13 {vss holdb} {hold}]]]

    # B3: PMOS in the vdd well. The reset switches and the hold inverter sit at the right end,
    # next to the hold pin, so hold and holdb stay a few um long.
    set a {foldn vbp}
    set b {foldp vbp}
    set fold [draw::pieces vdd [list $a $b $b $a $a $b $b $a]]
    lappend bands [dict create type p tap vdd islands [list \
        [list 2.5 4 {vdd vbpc} {vbpc}] \
        [list 5 0.5 {foldn firstn} {vbpc}] \
        [list 5 0.5 {foldp firstp foldp} {vbpc vbpc}] \
        [list 5 0.5 {firstn foldn} {vbpc}] \
        [list 6 3 {*}$fold] \
        [list 4 3 {vbp vdd vbp} {vbp vbp}] \
        [list 5 1 {outp vdd outn vdd outp vdd outn vdd outp} \
             {firstn firstp firstp firstn firstn firstp firstp firstn}] \
        [list 2.5 2 {vdd vbnc} {vbp}] \
        [list 6 0.13 {inp resetn inp} {holdb holdb}] \
        [list 0.6 0.13 {vdd holdb} {hold}] \
        [list 6 0.13 {inn resetp inn} {holdb holdb}]]]

    # B4: pseudo-resistors, one well per pair with its gate net as body. The wells sit 3.6 um
    # apart, because the deck wants 3.2 um of p-well between n-wells on different nets (NBL.c).
    lappend bands [dict create type p tap {biasp biasn} gap 5.0 islands [list \
        [list 0.15 25 {inp biasp fbn} {biasp biasp}] \
        [list 0.15 25 {inn biasn fbp} {biasn biasn}]]]
    return $bands
}

# Passive parts, each placed by its left edge
proc ota_passives {width} {
    global ota_size
    set cm [expr {$ota_size(cmiller) + 1.2}]
    set cb [expr {$ota_size(cbalance) + 1.2}]
    set cp [expr {$ota_size(cpull) + 1.2}]
    set mid [expr {$width / 2.0}]
    set low {}
    set high {}

    # P1: resistors mirrored about the centre. The pull-down caps lie over the device bands at
    # the sides, with their plates strapped up to stacks in this band.
    set x1 1.5
    set x2 [expr {$width - 1.5 - $cp}]
    lappend low [list capover Cpullp $x1 $ota_size(cpull) firstn pullp 3.0 9.0]
    lappend low [list capover Cpulln $x2 $ota_size(cpull) firstp pulln [expr {$cp - 3.0}] [expr {$cp - 9.0}]]
    set rp [expr {($ota_size(rpull_segments) - 1) * $::ota_rpitch + 0.5}]
    set rr [expr {($ota_size(rreset_segments) - 1) * $::ota_rpitch + 0.5}]
    set rz [expr {($ota_size(rzero_segments) - 1) * $::ota_rpitch + 0.5}]
    set xr [expr {$mid - 1.2 - $rr}]
    lappend low [list res Rresetn $xr ota_rppd_11p5 $ota_size(rreset_segments) resetn fbn]
    lappend low [list res Rresetp [expr {$mid + 1.2}] ota_rppd_11p5 $ota_size(rreset_segments) fbp resetp]
    set xz [expr {$xr - 1.2 - $rz}]
    lappend low [list res Rzeron $xz ota_rppd_2p5 $ota_size(rzero_segments) millern firstn]
    lappend low [list res Rzerop [expr {2 * $mid - $xz - $rz}] ota_rppd_2p5 $ota_size(rzero_segments) firstp millerp]
    set xp [expr {$xz - 1.2 - $rp}]
    lappend low [list res Rpullp $xp ota_rppd_17p5 $ota_size(rpull_segments) pullp ibias]
    lappend low [list res Rpulln [expr {2 * $mid - $xp - $rp}] ota_rppd_17p5 $ota_size(rpull_segments) ibias pulln]

    # P2: Miller caps at the sides, balance cap in the centre
    lappend high [list cap Cmillern 1.5 $ota_size(cmiller) millern outp [expr {$cm - 8.0}] 8.0]
    lappend high [list cap Cmillerp [expr {$width - 1.5 - $cm}] $ota_size(cmiller) millerp outn 8.0 [expr {$cm - 8.0}]]
    lappend high [list cap Cbalance [expr {$mid - $cb / 2.0}] $ota_size(cbalance) outp outn 6.0 [expr {$cb - 6.0}]]
    return [list $low $high]
}

# Terminals of a passive part: {net x}
proc ota_passive_terms {part} {
    set kind [lindex $part 0]
    if {$kind in {cap capover}} {
        lassign $part kind name x size top bottom dtop dbottom
        return [list [list $top [expr {$x + $dtop}]] [list $bottom [expr {$x + $dbottom}]]]
    }
    lassign $part kind name x cell count first last
    return [list [list $first [expr {$x + 0.25}]] [list $last [expr {$x + ($count - 1) * $::ota_rpitch + 0.25}]]]
}

proc ota_passive_height {part} {
    global ota_size
    switch [lindex $part 0] {
        cap {return [expr {[lindex $part 3] + 1.2 + 2.0}]}
        capover {return 2.0}
    }
    set length [dict get $::ota_rlength [lindex $part 3]]
    return [expr {$length + 1.3}]
}

# ROUTING PLAN
# Channel index per band k: tap 4k, source and drain 4k+1, body 4k+2, gate 4k+3. South pins
# take index -1.
proc ota_plan {width} {
    global ota_pitch ota_west_x ota_west_nets ota_south_nets
    set bands [ota_bands]
    lassign [ota_passives $width] low high

    # Island x positions, centred
    set layout {}
    set attach {}
    set k 0
    foreach band $bands {
        set gap [expr {[dict exists $band gap] ? [dict get $band gap] : 0.6}]
        set total [expr {-$gap}]
        foreach island [dict get $band islands] {
            lassign $island w l sd gates
            set total [expr {$total + [draw::island_width $w $l [llength $gates]] + $gap}]
        }
        set x [expr {($width - $total) / 2.0}]
        set placed {}
        set taps {}
        set tapnets [dict get $band tap]
        set i 0
        foreach island [dict get $band islands] {
            lassign $island w l sd gates
            set iw [draw::island_width $w $l [llength $gates]]
            lappend placed [list $x $w $l $sd $gates]
            if {[llength $tapnets] > 1} {
                lappend taps [list [lindex $tapnets $i] [expr {$x - 0.3}] [expr {$x + $iw + 0.3}]]
            }
            set x [expr {$x + $iw + $gap}]
            incr i
        }
        if {[llength $tapnets] == 1} {
            set x1 [expr {($width - $total) / 2.0 - 0.3}]
            set taps [list [list $tapnets $x1 [expr {$width - $x1}]]]
        }
        dict set band placed $placed
        dict set band taps $taps
        foreach tap $taps {
            lassign $tap net x1 x2
            lappend attach [list $net [expr {($x1 + $x2) / 2.0}] [expr {4 * $k}] tap $x1 $x2]
        }
        foreach island $placed {
            lassign $island x0 w l sd gates
            foreach term [draw::island_terms $x0 $w $l $sd $gates] {
                lassign $term net x kind
                if {$kind eq "gate"} {
                    lappend attach [list $net $x [expr {4 * $k + 3}] gate]
                    continue
                }
                set totap 0
                foreach tap $taps {
                    lassign $tap tnet x1 x2
                    if {$tnet eq $net && $x > $x1 && $x < $x2} {set totap 1}
                }
                if {!$totap} {
                    lappend attach [list $net $x [expr {4 * $k + 1}] sd]
                }
            }
        }
        lappend layout $band
        incr k
    }
    set obstacles {}
    foreach group [list $low $high] {
        foreach part $group {
            foreach term [ota_passive_terms $part] {
                lassign $term net x
                lappend attach [list $net $x [expr {4 * $k + 1}] passive]
                if {[lindex $part 0] in {cap capover}} {
                    lappend obstacles [list [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {4 * $k + 2}] [expr {4 * $k + 2}]]
                }
            }
        }
        incr k
    }

    # Spines: one metal3 column per net that spans channels or has a pin
    set nets [lsort -unique [lmap a $attach {lindex $a 0}]]
    set spines [dict create]
    set used $obstacles
    foreach net $ota_west_nets x $ota_west_x {
        set idx [lmap a $attach {if {[lindex $a 0] eq $net} {lindex $a 2} else continue}]
        dict set spines $net [list $x 0.15 -1 [tcl::mathfunc::max {*}$idx]]
    }
    set order {}
    foreach net $nets {
        if {[dict exists $spines $net]} continue
        set idx {}
        set xs {}
        foreach a $attach {
            if {[lindex $a 0] eq $net} {
                lappend idx [lindex $a 2]
                lappend xs [lindex $a 1]
            }
        }
        set hw 0.15
        if {$net in $ota_south_nets} {
            lappend idx -1
            set hw [expr {$net in {vdd vss} ? 1.5 : 0.4}]
        }
        set idx [lsort -integer -unique $idx]
        if {[llength $idx] < 2} continue
        set xs [lsort -real $xs]
        lappend order [list $net [lindex $xs [expr {[llength $xs] / 2}]] $hw [lindex $idx 0] [lindex $idx end]]
    }
    # wide spines and long spines first
    set order [lsort -decreasing -command {apply {{a b} {
        set ka [expr {[lindex $a 2] * 100 + [lindex $a 4] - [lindex $a 3]}]
        set kb [expr {[lindex $b 2] * 100 + [lindex $b 4] - [lindex $b 3]}]
        expr {$ka < $kb ? -1 : ($ka > $kb ? 1 : 0)}
    }}} $order]
    foreach west [dict keys $spines] {
        lassign [dict get $spines $west] x hw lo hi
        lappend used [list [expr {$x - $hw}] [expr {$x + $hw}] $lo $hi]
    }
    foreach x $::ota_shield_x {
        lappend used [list [expr {$x - 0.15}] [expr {$x + 0.15}] -1 100]
    }

    # South pins keep their places whatever the floorplan does
    set free {}
    foreach item $order {
        lassign $item net xpref hw lo hi
        if {[dict exists $::ota_south_x $net]} {
            set x [dict get $::ota_south_x $net]
            dict set spines $net [list $x $hw $lo $hi]
            lappend used [list [expr {$x - $hw}] [expr {$x + $hw}] $lo $hi]
        } else {
            lappend free $item
        }
    }
    foreach item $free {
        lassign $item net xpref hw lo hi
        # a spine that feeds a tap strip must stay over it
        set xmin 5.4
        set xmax [expr {$width - 4.4}]
        foreach a $attach {
            if {[lindex $a 0] eq $net && [lindex $a 3] eq "tap"} {
                set xmin [expr {max($xmin, [lindex $a 4] + $hw + 0.5)}]
                set xmax [expr {min($xmax, [lindex $a 5] - $hw - 0.5)}]
            }
        }
        set found ""
        for {set step 0} {$step < 400 && $found eq ""} {incr step} {
            foreach sign {1 -1} {
                set x [expr {round(($xpref + $sign * $step * $ota_pitch / 2.0) / 0.05) * 0.05}]
                if {$x < $xmin + $hw || $x > $xmax - $hw} continue
                set clash 0
                foreach u $used {
                    lassign $u ux1 ux2 ulo uhi
                    if {$uhi < $lo || $ulo > $hi} continue
                    if {$x + $hw + 0.3 > $ux1 && $x - $hw - 0.3 < $ux2} {set clash 1; break}
                }
                if {!$clash} {set found $x; break}
            }
        }
        if {$found eq ""} {error "no spine room for $net"}
        dict set spines $net [list $found $hw $lo $hi]
        lappend used [list [expr {$found - $hw}] [expr {$found + $hw}] $lo $hi]
    }

    # Tracks: pack each channel's net spans left to right
    set tracks [dict create]
    set channels [lsort -integer -unique [lmap a $attach {if {[lindex $a 3] eq "tap"} continue; lindex $a 2}]]
    foreach ch $channels {
        set spans {}
        foreach net $nets {
            set xs {}
            foreach a $attach {
                if {[lindex $a 0] eq $net && [lindex $a 2] == $ch} {lappend xs [lindex $a 1]}
            }
            if {![llength $xs]} continue
            if {[dict exists $spines $net]} {lappend xs [lindex [dict get $spines $net] 0]}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.5)}]
            lappend spans [list $net $x1 $x2]
        }
        set spans [lsort -real -index 1 $spans]
        set ends {}
        set assigned {}

        # Pair block: both nets of a pair at equal length on the lowest tracks, between vss
        # shields that also carry the channel's own vss
        set pair {}
        set pairspans {}
        foreach candidate $::ota_pairs {
            set pairspans [lmap span $spans {if {[lindex $span 0] in $candidate} {set span} else continue}]
            if {[llength $pairspans] > 0} {
                set pair $candidate
                break
            }
        }
        if {[llength $pairspans] > 0} {
            set x1 [tcl::mathfunc::min {*}[lmap span $pairspans {lindex $span 1}]]
            set x2 [tcl::mathfunc::max {*}[lmap span $pairspans {lindex $span 2}]]
            set s1 [expr {min($x1, [tcl::mathfunc::min {*}$::ota_shield_x])}]
            set s2 [expr {$x2 + 0.6}]
            set merged [expr {$ch % 4 == 3 ? 0 : 3}]
            set rest {}
            foreach span $spans {
                lassign $span net sx1 sx2
                if {$net eq "vss"} {
                    set s1 [expr {min($s1, $sx1)}]
                    set s2 [expr {max($s2, $sx2)}]
                } elseif {$net ni $pair} {
                    lappend rest $span
                }
            }
            lappend assigned [list vss $s1 $s2 $merged shield]
            lappend assigned [list vss $s1 $s2 [expr {3 - $merged}] shield]
            lassign $pair a b
            lappend assigned [list $a $x1 $x2 1] [list $b $x1 $x2 2]
            set ends [list $s2 $s2 $s2 $s2]
            set spans $rest
        }
        foreach span $spans {
            lassign $span net x1 x2
            set slot -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 0.6 < $x1} {set slot $i; break}
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $x2
            } else {
                lset ends $slot $x2
            }
            lappend assigned [list $net $x1 $x2 $slot]
        }
        dict set tracks $ch [list [llength $ends] $assigned]
    }
    return [list $layout $low $high $attach $spines $tracks]
}

proc ota_track_count {tracks ch} {
    if {[dict exists $tracks $ch]} {
        return [lindex [dict get $tracks $ch] 0]
    }
    return 0
}

# DRAWING
proc draw_ota {} {
    global ota_pitch ota_west_x ota_west_nets ota_ports
    set width 120.0
    lassign [ota_plan $width] layout low high attach spines tracks

    # Straight rppd segments from the kit's PCell
    run_pcell_script layout/ota_pcells.py
    gds readonly true
    gds read build/layout/ota_pcells.gds
    load ota

    # Track heights per channel, bottom-up
    set chy [dict create]
    set y 1.2
    set k 0
    set bandy {}
    foreach band $layout {
        set type [dict get $band type]
        set ytap $y
        dict set chy [expr {4 * $k}] [expr {$ytap + 0.17}]
        set n [ota_track_count $tracks [expr {4 * $k + 1}]]
        set y0 [expr {$ytap + 0.8}]
        dict set chy [expr {4 * $k + 1}] $y0
        set yb [expr {$n > 0 ? $y0 + ($n - 1) * $ota_pitch + 0.45 : $ytap + 0.7}]
        set wmax 0
        foreach island [dict get $band placed] {
            set wmax [expr {max($wmax, [lindex $island 1])}]
        }
        set g0 [expr {$yb + $wmax + 0.85}]
        dict set chy [expr {4 * $k + 3}] $g0
        set m [ota_track_count $tracks [expr {4 * $k + 3}]]
        set y [expr {$g0 + max($m - 1, 0) * $ota_pitch + 0.7}]
        if {$type eq "p"} {set y [expr {$y + 0.5}]}
        lappend bandy [list $ytap $yb $wmax]
        incr k
    }
    set passivey {}
    foreach group [list $low $high] {
        set n [ota_track_count $tracks [expr {4 * $k + 1}]]
        dict set chy [expr {4 * $k + 1}] [expr {$y + 0.3}]
        set yb [expr {$y + 0.3 + max($n - 1, 0) * $ota_pitch + 0.6}]
        set h 0
        foreach part $group {set h [expr {max($h, [ota_passive_height $part])}]}
        lappend passivey $yb
        set y [expr {$yb + $h + 1.0}]
        incr k
    }
    set top [expr {$y - 1.0}]

    # Devices, taps and wells
    set k 0
    foreach band $layout by $bandy {
        lassign $by ytap yb wmax
        set type [dict get $band type]
        foreach island [dict get $band placed] {
            lassign $island x0 w l sd gates
            draw::island $type $x0 $yb $w $l $sd $gates
        }
        set tapdiff [expr {$type eq "n" ? "psd" : "nsd"}]
        set tapcont [expr {$type eq "n" ? "psc" : "nsc"}]
        foreach tap [dict get $band taps] {
            lassign $tap net x1 x2
            draw::rect $tapdiff $x1 $ytap $x2 [expr {$ytap + 0.34}]
            draw::rect $tapcont [expr {$x1 + 0.09}] [expr {$ytap + 0.09}] [expr {$x2 - 0.09}] [expr {$ytap + 0.25}]
            draw::rect m1 [expr {$x1 + 0.04}] [expr {$ytap + 0.04}] [expr {$x2 - 0.04}] [expr {$ytap + 0.30}]
            if {$type eq "p"} {
                draw::rect nwell [expr {$x1 - 0.4}] [expr {$ytap - 0.4}] [expr {$x2 + 0.4}] [expr {$yb + $wmax + 0.4}]
            }
        }
        incr k
    }

    # Passive parts
    set k [llength $layout]
    foreach group [list $low $high] yb $passivey {
        foreach part $group {
            if {[lindex $part 0] eq "cap"} {
                lassign $part kind name x size topnet botnet dtop dbottom
                set cy [expr {$yb + 2.0}]
                box values [draw::snap $x]um [draw::snap $cy]um [draw::snap $x]um [draw::snap $cy]um
                magic::gencell sg13g2::cap_cmim $name w $size l $size lmax 80 wmax 80
                # bottom plate tab
                set xb [expr {$x + $dbottom}]
                draw::rect m5 [expr {$xb - 0.7}] [expr {$yb + 0.4}] [expr {$xb + 0.7}] [expr {$cy + 0.3}]
                draw::stack $xb [expr {$yb + 1.0}] 5
                # top plate strap down to its own metal5 pad
                set xt [expr {$x + $dtop}]
                draw::rect m6 [expr {$xt - 0.9}] [expr {$yb + 0.2}] [expr {$xt + 0.9}] [expr {$cy + 1.6}]
                draw::rect m5 [expr {$xt - 0.7}] [expr {$yb + 0.3}] [expr {$xt + 0.7}] [expr {$yb + 1.7}]
                draw::rect via5 [expr {$xt - 0.31}] [expr {$yb + 0.69}] [expr {$xt + 0.31}] [expr {$yb + 1.31}]
                draw::stack $xt [expr {$yb + 1.0}] 5
            } elseif {[lindex $part 0] eq "capover"} {
                lassign $part kind name x size topnet botnet dtop dbottom
                set ctop [expr {[dict get $chy [expr {4 * $k + 1}]] - 0.6}]
                set cy [expr {$ctop - $size - 1.2}]
                box values [draw::snap $x]um [draw::snap $cy]um [draw::snap $x]um [draw::snap $cy]um
                magic::gencell sg13g2::cap_cmim $name w $size l $size lmax 80 wmax 80
                set xb [expr {$x + $dbottom}]
                draw::rect m5 [expr {$xb - 0.7}] [expr {$ctop - 0.3}] [expr {$xb + 0.7}] [expr {$yb + 1.6}]
                draw::stack $xb [expr {$yb + 1.0}] 5
                set xt [expr {$x + $dtop}]
                draw::rect m6 [expr {$xt - 0.9}] [expr {$ctop - 1.6}] [expr {$xt + 0.9}] [expr {$yb + 1.8}]
                draw::rect m5 [expr {$xt - 0.7}] [expr {$yb + 0.3}] [expr {$xt + 0.7}] [expr {$yb + 1.7}]
                draw::rect via5 [expr {$xt - 0.31}] [expr {$yb + 0.69}] [expr {$xt + 0.31}] [expr {$yb + 1.31}]
                draw::stack $xt [expr {$yb + 1.0}] 5
            } else {
                lassign $part kind name x cell count first last
                for {set i 0} {$i < $count} {incr i} {
                    set xs [expr {$x + $i * $::ota_rpitch}]
                    box values [draw::snap $xs]um [draw::snap [expr {$yb + 0.61}]]um [draw::snap $xs]um [draw::snap [expr {$yb + 0.61}]]um
                    getcell $cell child 0 0
                    if {$i < $count - 1} {
                        set length [dict get $::ota_rlength $cell]
                        set yj [expr {$i % 2 == 0 ? $yb + 0.61 + $length + 0.13 : $yb + 0.18}]
                        draw::rect m1 [expr {$xs + 0.02}] $yj [expr {$xs + $::ota_rpitch + 0.48}] [expr {$yj + 0.3}]
                    }
                }
            }
        }
        incr k
    }

    # Stubs, tracks and spine vias
    set spiney [dict create]
    foreach a $attach {
        lassign $a net x ch kind
        if {$kind eq "tap"} {
            if {[dict exists $spines $net]} {
                set xs [lindex [dict get $spines $net] 0]
                set yt [dict get $chy $ch]
                draw::rect via1 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
                draw::rect m2 [expr {$xs - 0.2}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
                draw::rect via2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
                dict lappend spiney $net $yt
            }
            continue
        }
    }
    set k 0
    foreach band $layout by $bandy {
        lassign $by ytap yb wmax
        foreach island [dict get $band placed] {
            lassign $island x0 w l sd gates
            foreach term [draw::island_terms $x0 $w $l $sd $gates] {
                lassign $term net x kind
                if {$kind eq "gate"} {
                    set yt [ota_track_y $tracks $chy [expr {4 * $k + 3}] $net]
                    draw::rect m1 [expr {$x - 0.13}] [draw::gate_bottom $yb $w $l] [expr {$x + 0.13}] [expr {$yt + 0.15}]
                } else {
                    set yt [ota_track_y $tracks $chy [expr {4 * $k + 1}] $net]
                    if {$yt eq ""} {
                        set yt [expr {$ytap + 0.17}]
                        draw::rect m1 [expr {$x - 0.13}] [expr {$yt}] [expr {$x + 0.13}] [draw::sd_top $yb $w]
                        continue
                    }
                    draw::rect m1 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] [draw::sd_top $yb $w]
                }
                draw::rect via1 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
        }
        incr k
    }
    set k [llength $layout]
    foreach group [list $low $high] yb $passivey {
        foreach part $group {
            set kind [lindex $part 0]
            foreach term [ota_passive_terms $part] {
                lassign $term net x
                set yt [ota_track_y $tracks $chy [expr {4 * $k + 1}] $net]
                set ytop [expr {$kind eq "res" ? $yb + 0.33 : $yb + 1.0}]
                draw::rect m1 [expr {$x - 0.13}] [expr {$yt - 0.15}] [expr {$x + 0.13}] $ytop
                draw::rect via1 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
        }
        incr k
    }
    set shieldy {}
    dict for {ch entry} $tracks {
        foreach span [lindex $entry 1] {
            lassign $span net x1 x2 slot
            set yt [expr {[dict get $chy $ch] + $slot * $ota_pitch}]
            draw::rect m2 [expr {$x1 - 0.15}] [expr {$yt - 0.15}] [expr {$x2 + 0.15}] [expr {$yt + 0.15}]
            if {[lindex $span 4] eq "shield"} {
                foreach xs $::ota_shield_x {
                    draw::rect via2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
                }
                lappend shieldy $yt
                lassign [dict get $spines vss] xs hw lo hi
                if {$ch > $hi || $xs < $x1 || $xs > $x2} continue
            }
            if {[dict exists $spines $net]} {
                set xs [lindex [dict get $spines $net] 0]
                draw::rect via2 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
                dict lappend spiney $net $yt
            }
        }
    }

    # Spines and pins
    set westy {4.55 3.5 2.45 1.4}
    dict for {net spine} $spines {
        lassign $spine xs hw lo hi
        set ys [dict get $spiney $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        set i [lsearch $ota_west_nets $net]
        if {$i >= 0} {
            set yp [lindex $westy $i]
            set y1 [expr {$yp - 0.4}]
            draw::rect m3 0 $y1 [expr {$xs + 0.15}] [expr {$yp + 0.4}]
            draw::labelled $net m3 0 $y1 [expr {[lindex $::ota_west_pin_x $i] + 0.15}] [expr {$yp + 0.4}]
        } elseif {$lo < 0} {
            set y1 0
            draw::labelled $net m3 [expr {$xs - $hw}] 0 [expr {$xs + $hw}] 1.2
        }
        draw::rect m3 [expr {$xs - $hw}] $y1 [expr {$xs + $hw}] $y2
    }

    # Input shield columns, clear of the pin stubs below
    set y2 [expr {[tcl::mathfunc::max {*}$shieldy] + 0.15}]
    foreach xs $::ota_shield_x {
        draw::rect m3 [expr {$xs - 0.15}] [expr {[lindex $westy 1] - 0.35}] [expr {$xs + 0.15}] $y2
    }

    draw::number_ports $ota_ports
    select top cell
    return [list $width $top]
}

proc ota_track_y {tracks chy ch net} {
    global ota_pitch
    if {![dict exists $tracks $ch]} {return ""}
    foreach span [lindex [dict get $tracks $ch] 1] {
        if {[lindex $span 0] eq $net} {
            return [expr {[dict get $chy $ch] + [lindex $span 3] * $ota_pitch}]
        }
    }
    return ""
}

# STANDALONE BUILD
build_alone ota
