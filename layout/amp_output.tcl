source layout/draw.tcl

namespace eval amp_output {
    variable filter_length 55  ;# um per stripe
    variable filter_bends 19
    variable degen_length 25
    variable degen_bends 5
    variable footprint {0 0 120 80}
    variable vss_trunk 37.7
}

# DEVICES

# Dummy tied to its ring
proc amp_output::dummy {g} {
    draw::strap_to_ring $g drain
    draw::strap_to_ring $g source
    set x [dict get $g x]
    set y [dict get $g y]
    draw::rect metal1 [expr {$x - 0.1}] [expr {$y + [dict get $g gate]}] [expr {$x + 0.1}] [expr {$y + [dict get $g ringy]}]
}

# Gate contact to a track
proc amp_output::gate_drop {net g where ytrack} {
    set x [dict get $g x]
    set y [expr {[dict get $g y] + ($where eq "top" ? 1 : -1) * [dict get $g gate]}]
    draw::rect metal1 [expr {$x - 0.22}] [expr {$y - 0.11}] [expr {$x + 0.22}] [expr {$y + 0.11}]
    draw::drop $net $x $y $ytrack
}

# On the thin strips of 0.3 um wide devices the pad grows inwards to reach the Metal1 area rule.
proc amp_output::terminal_drop {net g which ytrack {shift 0}} {
    set x [dict get $g $which]
    set y [expr {[dict get $g y] + $shift}]
    if {[dict get $g strip] < 0.15} {
        set inward [expr {$x > [dict get $g x] ? -1 : 1}]
        draw::rect metal1 [expr {min($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y - 0.11}] \
            [expr {max($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y + 0.11}]
    }
    draw::drop $net $x $y $ytrack
}

# Ring point to a track
proc amp_output::ring_drop {net g xside yside ytrack} {
    set x [expr {[dict get $g x] + $xside * [dict get $g ringx]}]
    set y [expr {[dict get $g y] + $yside * [dict get $g ringy]}]
    draw::drop $net $x $y $ytrack
}

# Ring to vss trunk
proc amp_output::ring_to_trunk {g} {
    variable vss_trunk
    set y [dict get $g y]
    set x [expr {[dict get $g x] - [dict get $g ringx]}]
    draw::rect metal1 [expr {$vss_trunk - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    draw::via1 $vss_trunk $y
}

proc draw_amp_output {} {
    amp_output::draw
}

proc amp_output::draw {} {
    variable filter_length
    variable filter_bends
    variable degen_length
    variable degen_bends
    variable footprint
    variable vss_trunk
    draw::new_tracks

    # KLAYOUT PCELLS
    # Magic draws rppd only straight, so the bent resistors come from the kit's PCell.
    run_pcell_script layout/amp_output_pcells.py build/layout/amp_output_pcells.gds \
        build/layout/amp_output_pcells.tcl amp_output_rfilter $filter_length $filter_bends amp_output_rdegen $degen_length $degen_bends
    source build/layout/amp_output_pcells.tcl
    gds readonly true
    gds read build/layout/amp_output_pcells.gds
    load amp_output -silent
    property FIXED_BBOX $footprint
    box values 0 0 0 0

    # CHOPPER TRACKS
    # Below the nmos row, between the rows and above the pmos row.
    set low {aopf 6.6 outp 6.0 outn 5.4 aonf 4.8 chopb 4.2 chopbuf 3.6}
    set middle {chop 11.4 chopb 12.0 chopbuf 12.6}
    set high {chopb 21.6 chopbuf 22.2 aopf 22.8 outp 23.4 outn 24.0 aonf 24.6 vdd 25.2}

    # OUTPUT FILTER
    lassign $pcell_pads(amp_output_rfilter) x1 y1 x2 y2
    set pitch [expr {$x2 + 1.25}]
    if {2.2 + $pitch + $x2 > 32.3} {
        error "amp_output: $filter_bends bends make the filter too wide for the trunks at x = 32.8 um"
    }
    foreach {net netf x} [list aop aopf 2.2 aon aonf [expr {2.2 + $pitch}]] {
        getcell amp_output_rfilter child 0 0 parent $x 3.2
        set filter($net) [list [expr {$x + $x1}] [expr {3.2 + $y1}]]
        set filter($netf) [list [expr {$x + $x2}] [expr {3.2 + $y2}]]
    }
    draw::drop aop {*}$filter(aop) 1.6
    draw::drop aon {*}$filter(aon) 2.2
    draw::drop aopf {*}$filter(aopf) [dict get $low aopf]
    draw::drop aonf {*}$filter(aonf) [dict get $low aonf]

    # CHOPPER SWITCHES
    # The right half mirrors the left, so outp and outn see the same drains.
    set k 0
    foreach {drain gate source flip} {outp chopb aopf 0 outn chopbuf aopf 0 outp chopbuf aonf 1 outn chopb aonf 1} {
        set g [draw::mos nmos 2 0.13 [expr {41.5 + 1.53 * $k}] 9.0 $flip]
        terminal_drop $drain $g drain [dict get $low $drain]
        terminal_drop $source $g source [dict get $low $source]
        gate_drop $gate $g top [dict get $middle $gate]
        if {$k == 0} { ring_to_trunk $g }
        incr k
    }
    set k 0
    foreach {drain gate source flip} {outp chopbuf aopf 0 outn chopb aopf 0 outp chopb aonf 1 outn chopbuf aonf 1} {
        set g [draw::mos pmos 4 0.13 [expr {42.265 + 1.53 * $k}] 18.0 $flip]
        terminal_drop $drain $g drain [dict get $high $drain]
        terminal_drop $source $g source [dict get $high $source]
        gate_drop $gate $g bottom [dict get $middle $gate]
        if {$k == 0} { ring_drop vdd $g -1 1 [dict get $high vdd] }
        incr k
    }

    # CHOPPER DRIVER
    set first [draw::mos nmos 0.5 0.13 49.3 9.0]
    set second [draw::mos nmos 0.5 0.13 50.83 9.0]
    draw::rect metal1 46.85 8.85 48.54 9.15

    # The drain vias sit low on these short strips to keep Metal2 clear of the gate vias.
    foreach {g drain gate} [list $first chopb chop $second chopbuf chopb] {
        draw::strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $low $drain] -0.07
        gate_drop $gate $g top [dict get $middle $gate]
    }
    set first [draw::mos pmos 1 0.13 50.065 18.0]
    set second [draw::mos pmos 1 0.13 51.595 18.0]
    ring_drop vdd $first -1 1 [dict get $high vdd]
    foreach {g drain gate} [list $first chopb chop $second chopbuf chopb] {
        draw::strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $high $drain]
        gate_drop $gate $g bottom [dict get $middle $gate]
    }

    # CHOPPER JUMPERS AND SOUTH PINS
    # Output jumpers stay 2.4 um or more from the clock lines. Each output track lies between its
    # own input and the other output, so both outputs pick up the same coupling.
    foreach {net x} {aopf 38.8 aonf 39.4} {
        draw::jump $net $x [dict get $low $net] [dict get $high $net]
    }
    foreach {net x} {chopb 53.0 chopbuf 53.6} {
        draw::jump $net $x [dict get $low $net] [dict get $middle $net] [dict get $high $net]
    }
    foreach {net x} {outp 56.0 outn 57.2} {
        draw::jump $net $x 0.5 [dict get $low $net] [dict get $high $net]
        draw::labelled $net m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1
    }
    draw::jump chop 40.0 0.5 [dict get $middle chop]
    draw::labelled chop m3 39.6 0 40.4 1
    draw::jump vcm 36.4 0.5 52.8
    draw::labelled vcm m3 36.0 0 36.8 1

    # CMFB SENSE PAIRS
    # XMsensep with XMrefa and XMsensen with XMrefb, each split in halves as A B B A between dummies.
    set roles {
        dummy {}
        sensep {sense aop sourcesa}
        refa {ref vcm sourcera}
        refa {ref vcm sourcera}
        sensep {sense aop sourcesa}
        dummy {}
        sensen {sense aon sourcesb}
        refb {ref vcm sourcerb}
        refb {ref vcm sourcerb}
        sensen {sense aon sourcesb}
        dummy {}
    }
    set up {sense 61.6 ref 62.2}
    set down {sourcesa 56.4 sourcera 55.8 sourcesb 55.2 sourcerb 54.6 aop 54.0 aon 53.4 vcm 52.8}
    set k 0
    foreach {role nets} $roles {
        set g [draw::mos nmos 2 1 [expr {41.0 + 2.4 * $k}] 58.8]
        if {$k == 0} { ring_to_trunk $g }
        if {$role eq "dummy"} {
            dummy $g
        } else {
            lassign $nets drain gate source
            terminal_drop $drain $g drain [dict get $up $drain]
            terminal_drop $source $g source [dict get $down $source]
            gate_drop $gate $g bottom [dict get $down $gate]
        }
        incr k
    }

    # CMFB TAILS
    set tails {sourcesa 52.2 sourcera 51.6 sourcesb 51.0 sourcerb 50.4}
    set k 0
    foreach drain {dummy sourcesa sourcera sourcerb sourcesb dummy} {
        set g [draw::mos nmos 2 2 [expr {42.0 + 3.4 * $k}] 47.9]
        if {$k == 0} { ring_to_trunk $g }
        if {$drain eq "dummy"} {
            dummy $g
        } else {
            draw::strap_to_ring $g source
            terminal_drop $drain $g drain [dict get $tails $drain]
            gate_drop ibias $g bottom 45.6
        }
        incr k
    }
    foreach net {sourcesa sourcera sourcesb sourcerb} x {67.4 68.0 68.6 69.2} {
        draw::jump $net $x [dict get $tails $net] [dict get $down $net]
    }

    # DEGENERATION RESISTORS
    foreach {left right x} {sourcesa sourcera 71.0 sourcesb sourcerb 75.7} {
        getcell amp_output_rdegen child 0 0 parent $x 50.0
        lassign $pcell_pads(amp_output_rdegen) x1 y1 x2 y2
        draw::drop $left [expr {$x + $x1}] [expr {50.0 + $y1}] [dict get $tails $left]
        draw::drop $right [expr {$x + $x2}] [expr {50.0 + $y2}] [dict get $tails $right]
    }

    # CMFB LOADS
    # Halves of the two diodes and the mirror, interdigitated as D S R M M R S D.
    set top {vss 68.4 sense 67.8 ref 67.2 cmo 66.6}
    set k 0
    foreach role {dummy sense ref mirror mirror ref sense dummy} {
        set g [draw::mos pmos 5 2 [expr {41.0 + 3.4 * $k}] 72.2]
        switch $role {
            dummy {
                dummy $g
                ring_drop vdd $g 0 1 78.2
            }
            mirror {
                draw::strap_to_ring $g source
                terminal_drop cmo $g drain [dict get $top cmo]
                gate_drop ref $g bottom [dict get $top ref]
            }
            default {
                draw::strap_to_ring $g source
                draw::diode $g
                terminal_drop $role $g drain [dict get $top $role]
            }
        }
        incr k
    }
    draw::jump sense 38.8 [dict get $up sense] [dict get $top sense]
    draw::jump ref 39.4 [dict get $up ref] [dict get $top ref]

    # INTEGRAL PATH
    set copies {integ 74.6 refn 74.0 sense 73.4 ref 72.8}
    foreach {drain gate x} {integ sense 85.5 refn ref 88.9} {
        set g [draw::mos pmos 0.3 2 $x 76.5]
        draw::strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $copies $drain]
        gate_drop $gate $g bottom [dict get $copies $gate]
        if {$drain eq "integ"} { ring_drop vdd $g -1 1 78.2 }
    }
    draw::jump sense 81.2 [dict get $top sense] [dict get $copies sense]
    draw::jump ref 81.8 [dict get $top ref] [dict get $copies ref]

    set g [draw::mos nmos 0.3 16 91.5 70.5]
    draw::strap_to_ring $g source
    draw::diode $g
    terminal_drop refn $g drain [dict get $copies refn]
    ring_drop vss $g -1 -1 [dict get $top vss]
    set g [draw::mos nmos 0.3 16 108.9 70.5]
    draw::strap_to_ring $g source
    terminal_drop integ $g drain [dict get $copies integ]
    gate_drop refn $g top [dict get $copies refn]

    set g [draw::mos nmos 4 4 86.0 62.5]
    draw::strap_to_ring $g source
    draw::diode $g
    terminal_drop cmo $g drain [dict get $top cmo]
    ring_drop vss $g -1 1 [dict get $top vss]
    set g [draw::mos nmos 1.2 8 96.0 63.0]
    draw::strap_to_ring $g source
    terminal_drop cmo $g drain [dict get $top cmo]
    gate_drop integ $g top 66.0
    ring_drop vss $g 1 1 [dict get $top vss]

    # INTEGRATING CAPACITOR
    # The top plate (integ) leaves upwards through TopVia1 to a Metal5 island and the bottom plate
    # (vss) through a Metal5 tab on the left. Metal4 holds only the via pads of both stacks.
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim integral w 21.5 l 21.5
    set definition [instance list celldef integral]
    select cell integral
    delete
    getcell $definition child 0 0 parent 104.5 46.5
    draw::rect metal6 103.6 56.5 105.4 61.9
    draw::rect metal5 103.5 58.35 105.5 61.9
    draw::rect via5 104.19 59.0 104.81 59.62
    draw::rect metal4 104.3 60.7 104.7 61.1
    draw::rect metal3 104.35 60.75 104.65 61.45
    draw::rect via4 104.4 60.8 104.6 61.0
    draw::rect via3 104.4 60.8 104.6 61.0
    draw::jump integ 104.5 61.3 66.0 [dict get $copies integ]
    draw::rect metal5 90.6 45.5 93.4 47.5
    draw::rect metal4 91.1 46.3 91.5 46.7
    draw::rect via4 91.2 46.4 91.4 46.6
    draw::rect via3 91.2 46.4 91.4 46.6
    draw::reach vss 46.5 91.3

    # SUPPLIES AND NORTH PINS
    draw::rect metal2 37.2 1.5 38.2 79.8
    foreach ytrack [list 46.5 [dict get $top vss]] {
        draw::via2 $vss_trunk $ytrack
        draw::reach vss $ytrack $vss_trunk
    }
    draw::via2 37.45 79.5
    draw::via2 37.95 79.5
    draw::jump vdd 66.8 [dict get $high vdd] 78.2
    draw::jump aop 32.8 1.6 [dict get $down aop] 79.5
    draw::jump aon 34.0 2.2 [dict get $down aon] 79.5
    draw::jump ibias 35.2 45.6 79.5
    draw::jump cmo 69.8 [dict get $top cmo] 79.5
    draw::paint_tracks
    draw::labelled aop m3 32.4 79 33.2 80
    draw::labelled aon m3 33.6 79 34.4 80
    draw::labelled ibias m3 34.8 79 35.6 80
    draw::labelled vss m3 36.2 79 39.2 80
    draw::labelled vdd m3 41.5 78.05 44.5 80
    draw::labelled cmo m3 69.4 79 70.2 80
    select clear
}

# STANDALONE BUILD
build_alone amp_output
