source layout/pcells.tcl

namespace eval amp_output {
    variable filter_length 55  ;# um per stripe
    variable filter_bends 19
    variable degen_length 25
    variable degen_bends 5
    variable footprint {0 0 120 80}
    variable vss_trunk 37.7
    variable tracks
    variable definitions
}

# DRAWING HELPERS

proc amp_output::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The Metal1 pad is kept low so that it fits on the thin strips of 0.3 um wide devices.
proc amp_output::via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc amp_output::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc amp_output::vertical {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.15}]
}

# Metal1 point up to a track
proc amp_output::drop {net x y ytrack} {
    via1 $x $y
    vertical $x $y $ytrack
    via2 $x $ytrack
    track_reach $net $ytrack $x
}

# Metal2 jumper between tracks
proc amp_output::jump {net x args} {
    vertical $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach ytrack $args {
        via2 $x $ytrack
        track_reach $net $ytrack $x
    }
}

# Tracks are Metal3 lines that grow to cover every point that reaches them.
proc amp_output::track_reach {net ytrack x} {
    variable tracks
    set key "$net $ytrack"
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc amp_output::draw_tracks {} {
    variable tracks
    dict for {key span} $tracks {
        lassign $key net ytrack
        lassign $span low high
        rect metal3 [expr {$low - 0.15}] [expr {$ytrack - 0.15}] [expr {$high + 0.15}] [expr {$ytrack + 0.15}]
    }
}

proc amp_output::pin {net x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c metal3
    port make
}

# DEVICES

# Generator geometry about the device origin: source and drain strips at +-(l/2 + 0.19), gate
# contacts at +-(w/2 + 0.22), tap ring centre lines at x +-(l/2 + 0.70) and y +-(w/2 + 0.59).
proc amp_output::geometry {w l} {
    return [dict create sd [expr {$l / 2.0 + 0.19}] gate [expr {$w / 2.0 + 0.22}] \
        ringx [expr {$l / 2.0 + 0.70}] ringy [expr {$w / 2.0 + 0.59}] \
        strip [expr {max($w / 2.0 - 0.07, 0.105)}]]
}

# Transistor in its own tap ring. With flip 1 the drain is on the right.
proc amp_output::mos {type w l x y {flip 0}} {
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
    set g [geometry $w $l]

    # Short gates leave contact pads under the Metal1 area rule, so both are widened.
    if {$l < 0.6} {
        foreach edge {1 -1} {
            set yg [expr {$y + $edge * [dict get $g gate]}]
            rect metal1 [expr {$x - 0.22}] [expr {$yg - 0.11}] [expr {$x + 0.22}] [expr {$yg + 0.11}]
        }
    }

    set side [expr {$flip ? 1 : -1}]
    dict set g x $x
    dict set g y $y
    dict set g drain [expr {$x + $side * [dict get $g sd]}]
    dict set g source [expr {$x - $side * [dict get $g sd]}]
    dict set g side $side
    return $g
}

# Strip to nearest ring side
proc amp_output::strap_to_ring {g which} {
    set x [dict get $g $which]
    set edge [expr {$x > [dict get $g x] ? 1 : -1}]
    set ring [expr {[dict get $g x] + $edge * [dict get $g ringx]}]
    set half [expr {min(0.15, [dict get $g strip])}]
    set y [dict get $g y]
    rect metal1 [expr {min($x, $ring)}] [expr {$y - $half}] [expr {max($x, $ring)}] [expr {$y + $half}]
}

# Gate to drain, lower contact
proc amp_output::diode {g} {
    set x [dict get $g x]
    set y [dict get $g y]
    set side [dict get $g side]
    set outer [expr {[dict get $g drain] + $side * 0.15}]
    set inner [expr {$x + $side * ([dict get $g sd] - 0.31)}]
    rect metal1 [expr {min($outer, $inner)}] [expr {$y - [dict get $g gate] - 0.08}] \
        [expr {max($outer, $inner)}] [expr {$y - [dict get $g strip] + 0.1}]
}

# Dummy tied to its ring
proc amp_output::dummy {g} {
    strap_to_ring $g drain
    strap_to_ring $g source
    set x [dict get $g x]
    set y [dict get $g y]
    rect metal1 [expr {$x - 0.1}] [expr {$y + [dict get $g gate]}] [expr {$x + 0.1}] [expr {$y + [dict get $g ringy]}]
}

# Gate contact to a track
proc amp_output::gate_drop {net g where ytrack} {
    set x [dict get $g x]
    set y [expr {[dict get $g y] + ($where eq "top" ? 1 : -1) * [dict get $g gate]}]
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.11}] [expr {$x + 0.22}] [expr {$y + 0.11}]
    drop $net $x $y $ytrack
}

# On the thin strips of 0.3 um wide devices the pad grows inwards to reach the Metal1 area rule.
proc amp_output::terminal_drop {net g which ytrack {shift 0}} {
    set x [dict get $g $which]
    set y [expr {[dict get $g y] + $shift}]
    if {[dict get $g strip] < 0.15} {
        set inward [expr {$x > [dict get $g x] ? -1 : 1}]
        rect metal1 [expr {min($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y - 0.11}] \
            [expr {max($x - $inward * 0.15, $x + $inward * 0.35)}] [expr {$y + 0.11}]
    }
    drop $net $x $y $ytrack
}

# Ring point to a track
proc amp_output::ring_drop {net g xside yside ytrack} {
    set x [expr {[dict get $g x] + $xside * [dict get $g ringx]}]
    set y [expr {[dict get $g y] + $yside * [dict get $g ringy]}]
    drop $net $x $y $ytrack
}

# Ring to vss trunk
proc amp_output::ring_to_trunk {g} {
    variable vss_trunk
    set y [dict get $g y]
    set x [expr {[dict get $g x] - [dict get $g ringx]}]
    rect metal1 [expr {$vss_trunk - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via1 $vss_trunk $y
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
    variable tracks [dict create]
    variable definitions [dict create]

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
    drop aop {*}$filter(aop) 1.6
    drop aon {*}$filter(aon) 2.2
    drop aopf {*}$filter(aopf) [dict get $low aopf]
    drop aonf {*}$filter(aonf) [dict get $low aonf]

    # CHOPPER SWITCHES
    # The right half mirrors the left, so outp and outn see the same drains.
    set k 0
    foreach {drain gate source flip} {outp chopb aopf 0 outn chopbuf aopf 0 outp chopbuf aonf 1 outn chopb aonf 1} {
        set g [mos nmos 2 0.13 [expr {41.5 + 1.53 * $k}] 9.0 $flip]
        terminal_drop $drain $g drain [dict get $low $drain]
        terminal_drop $source $g source [dict get $low $source]
        gate_drop $gate $g top [dict get $middle $gate]
        if {$k == 0} { ring_to_trunk $g }
        incr k
    }
    set k 0
    foreach {drain gate source flip} {outp chopbuf aopf 0 outn chopb aopf 0 outp chopb aonf 1 outn chopbuf aonf 1} {
        set g [mos pmos 4 0.13 [expr {42.265 + 1.53 * $k}] 18.0 $flip]
        terminal_drop $drain $g drain [dict get $high $drain]
        terminal_drop $source $g source [dict get $high $source]
        gate_drop $gate $g bottom [dict get $middle $gate]
        if {$k == 0} { ring_drop vdd $g -1 1 [dict get $high vdd] }
        incr k
    }

    # CHOPPER DRIVER
    set first [mos nmos 0.5 0.13 49.3 9.0]
    set second [mos nmos 0.5 0.13 50.83 9.0]
    rect metal1 46.85 8.85 48.54 9.15

    # The drain vias sit low on these short strips to keep Metal2 clear of the gate vias.
    foreach {g drain gate} [list $first chopb chop $second chopbuf chopb] {
        strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $low $drain] -0.07
        gate_drop $gate $g top [dict get $middle $gate]
    }
    set first [mos pmos 1 0.13 50.065 18.0]
    set second [mos pmos 1 0.13 51.595 18.0]
    ring_drop vdd $first -1 1 [dict get $high vdd]
    foreach {g drain gate} [list $first chopb chop $second chopbuf chopb] {
        strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $high $drain]
        gate_drop $gate $g bottom [dict get $middle $gate]
    }

    # CHOPPER JUMPERS AND SOUTH PINS
    # Output jumpers stay 2.4 um or more from the clock lines. Each output track lies between its
    # own input and the other output, so both outputs pick up the same coupling.
    foreach {net x} {aopf 38.8 aonf 39.4} {
        jump $net $x [dict get $low $net] [dict get $high $net]
    }
    foreach {net x} {chopb 53.0 chopbuf 53.6} {
        jump $net $x [dict get $low $net] [dict get $middle $net] [dict get $high $net]
    }
    foreach {net x} {outp 56.0 outn 57.2} {
        jump $net $x 0.5 [dict get $low $net] [dict get $high $net]
        pin $net [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1
    }
    jump chop 40.0 0.5 [dict get $middle chop]
    pin chop 39.6 0 40.4 1
    jump vcm 36.4 0.5 52.8
    pin vcm 36.0 0 36.8 1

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
        set g [mos nmos 2 1 [expr {41.0 + 2.4 * $k}] 58.8]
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
        set g [mos nmos 2 2 [expr {42.0 + 3.4 * $k}] 47.9]
        if {$k == 0} { ring_to_trunk $g }
        if {$drain eq "dummy"} {
            dummy $g
        } else {
            strap_to_ring $g source
            terminal_drop $drain $g drain [dict get $tails $drain]
            gate_drop ibias $g bottom 45.6
        }
        incr k
    }
    foreach net {sourcesa sourcera sourcesb sourcerb} x {67.4 68.0 68.6 69.2} {
        jump $net $x [dict get $tails $net] [dict get $down $net]
    }

    # DEGENERATION RESISTORS
    foreach {left right x} {sourcesa sourcera 71.0 sourcesb sourcerb 75.7} {
        getcell amp_output_rdegen child 0 0 parent $x 50.0
        lassign $pcell_pads(amp_output_rdegen) x1 y1 x2 y2
        drop $left [expr {$x + $x1}] [expr {50.0 + $y1}] [dict get $tails $left]
        drop $right [expr {$x + $x2}] [expr {50.0 + $y2}] [dict get $tails $right]
    }

    # CMFB LOADS
    # Halves of the two diodes and the mirror, interdigitated as D S R M M R S D.
    set top {vss 68.4 sense 67.8 ref 67.2 cmo 66.6}
    set k 0
    foreach role {dummy sense ref mirror mirror ref sense dummy} {
        set g [mos pmos 5 2 [expr {41.0 + 3.4 * $k}] 72.2]
        switch $role {
            dummy {
                dummy $g
                ring_drop vdd $g 0 1 78.2
            }
            mirror {
                strap_to_ring $g source
                terminal_drop cmo $g drain [dict get $top cmo]
                gate_drop ref $g bottom [dict get $top ref]
            }
            default {
                strap_to_ring $g source
                diode $g
                terminal_drop $role $g drain [dict get $top $role]
            }
        }
        incr k
    }
    jump sense 38.8 [dict get $up sense] [dict get $top sense]
    jump ref 39.4 [dict get $up ref] [dict get $top ref]

    # INTEGRAL PATH
    set copies {integ 74.6 refn 74.0 sense 73.4 ref 72.8}
    foreach {drain gate x} {integ sense 85.5 refn ref 88.9} {
        set g [mos pmos 0.3 2 $x 76.5]
        strap_to_ring $g source
        terminal_drop $drain $g drain [dict get $copies $drain]
        gate_drop $gate $g bottom [dict get $copies $gate]
        if {$drain eq "integ"} { ring_drop vdd $g -1 1 78.2 }
    }
    jump sense 81.2 [dict get $top sense] [dict get $copies sense]
    jump ref 81.8 [dict get $top ref] [dict get $copies ref]

    set g [mos nmos 0.3 16 91.5 70.5]
    strap_to_ring $g source
    diode $g
    terminal_drop refn $g drain [dict get $copies refn]
    ring_drop vss $g -1 -1 [dict get $top vss]
    set g [mos nmos 0.3 16 108.9 70.5]
    strap_to_ring $g source
    terminal_drop integ $g drain [dict get $copies integ]
    gate_drop refn $g top [dict get $copies refn]

    set g [mos nmos 4 4 86.0 62.5]
    strap_to_ring $g source
    diode $g
    terminal_drop cmo $g drain [dict get $top cmo]
    ring_drop vss $g -1 1 [dict get $top vss]
    set g [mos nmos 1.2 8 96.0 63.0]
    strap_to_ring $g source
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
    rect metal6 103.6 56.5 105.4 61.9
    rect metal5 103.5 58.35 105.5 61.9
    rect via5 104.19 59.0 104.81 59.62
    rect metal4 104.3 60.7 104.7 61.1
    rect metal3 104.35 60.75 104.65 61.45
    rect via4 104.4 60.8 104.6 61.0
    rect via3 104.4 60.8 104.6 61.0
    jump integ 104.5 61.3 66.0 [dict get $copies integ]
    rect metal5 90.6 45.5 93.4 47.5
    rect metal4 91.1 46.3 91.5 46.7
    rect via4 91.2 46.4 91.4 46.6
    rect via3 91.2 46.4 91.4 46.6
    track_reach vss 46.5 91.3

    # SUPPLIES AND NORTH PINS
    rect metal2 37.2 1.5 38.2 79.8
    foreach ytrack [list 46.5 [dict get $top vss]] {
        via2 $vss_trunk $ytrack
        track_reach vss $ytrack $vss_trunk
    }
    via2 37.45 79.5
    via2 37.95 79.5
    jump vdd 66.8 [dict get $high vdd] 78.2
    jump aop 32.8 1.6 [dict get $down aop] 79.5
    jump aon 34.0 2.2 [dict get $down aon] 79.5
    jump ibias 35.2 45.6 79.5
    jump cmo 69.8 [dict get $top cmo] 79.5
    draw_tracks
    pin aop 32.4 79 33.2 80
    pin aon 33.6 79 34.4 80
    pin ibias 34.8 79 35.6 80
    pin vss 36.2 79 39.2 80
    pin vdd 41.5 78.05 44.5 80
    pin cmo 69.4 79 70.2 80
    select clear
}

# STANDALONE BUILD
build_alone amp_output
