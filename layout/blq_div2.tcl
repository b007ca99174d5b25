# blq_div2: master latch on the left, slave latch drawn as its mirror image on the right

set cell blq_div2
random seed 1
load $cell -force
tech unlock *

set side master

proc mirror {x} {
    global width side
    if {$side eq "slave"} { return [expr {$width - $x}] }
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [mirror $x1]
    set b [mirror $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    box values ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}

# via stack between metal levels, with pads large enough for the minimum area rule
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m$high [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc vwire {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer x1 x2 y {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Place a generated device with its diffusion edge at edge (top for gate contacts on top, else bottom)
proc device {name type params cx edge contact} {
    global side
    set instance ${name}_$side
    box values 0 0 0 0
    magic::gencell sg13g2::$type $instance {*}$params guard 0 viagate 0 conn_gates 1 doports 0
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$contact eq "top"} {
        set bottom [expr {$edge + 0.37 - $h}]
    } else {
        set bottom [expr {$edge - 0.37}]
    }
    set left [expr {[mirror $cx] - $w / 2.0}]
    move to ${left}um ${bottom}um
    select clear
}

# contact columns of an nf-finger device centred at cx, drains on even positions
proc columns {cx nf pitch kind} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($kind eq "drain") == ($k % 2 == 0)} {
            lappend result [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        }
    }
    return $result
}

# rows, as y of diffusion edges and wire centres
set pair_bottom 0.0
set pair_top 2.5
set gate_top 2.72
set gate_bottom -0.22
set source_strap -0.75
set tail_top -1.3
set tail_gate -1.08
set n_strap 3.8
set p_strap 4.9
set pmos_bottom 5.4
set pmos_top 7.9
set pmos_gate 5.18
set vdd_rail 8.7
set vss_rail -4.0
set tracks {ckn -4.85 shield -5.55 ckp -6.25 ckpl -6.95 load_shield -7.65 cknl -8.35}
set bus {qn 0.7 qp 2.6 in 4.35 ip 6.37}

set nmos_params {w 2.5 l 0.13 nf 2}
set pmos_params {w 2.5 l 0.18 nf 2}
set n_pitch 0.51
set p_pitch 0.56

# Pair units: a drives the latch's N output, b its P output, d is a dummy tied to VSS. The output takes the middle
# column and the common source both edges, so each unit carries one output junction. Two contacts (0.59 um) sit
# in the middle of each finger and each column has one via at the end it leaves from. That keeps metal 1 short
# beside the gates and clear of the gate straps, which took nearly a third off the outputs' wiring capacitance. The
# source and drain resistance that this adds is not in the capacitance-only extraction.
set contact_inset 0.955

proc column_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pair_unit {name kind cx} {
    global nmos_params n_pitch pair_top pair_bottom gate_bottom source_strap n_strap p_strap vss_rail contact_inset
    set params [concat $nmos_params viasrc 0 viadrn 0 diffcov 25]
    if {$kind eq "a"} {
        device $name sg13_lv_nmos [concat $params topc 1 botc 0] $cx $pair_top top
    } else {
        device $name sg13_lv_nmos [concat $params topc 0 botc 1] $cx $pair_bottom bottom
    }
    set up [expr {$pair_top - $contact_inset - 0.15}]
    set down [expr {$pair_bottom + $contact_inset + 0.15}]
    set edges [columns $cx 2 $n_pitch drain]
    set middle [columns $cx 2 $n_pitch source]
    foreach x $edges {
        column_via $x $down
        vwire m2 $x $source_strap [expr {$down + 0.15}] 0.1
    }
    switch $kind {
        a {
            column_via $middle $up
            vwire m2 $middle [expr {$up - 0.15}] $n_strap 0.1
        }
        b {
            column_via $middle $up
            vwire m2 $middle [expr {$up - 0.15}] 3.35 0.1
            rect m2 [expr {$middle - 0.15}] 3.05 [expr {$middle + 0.15}] 3.35
            rect via2 [expr {$middle - 0.1}] 3.1 [expr {$middle + 0.1}] 3.3
            vwire m3 $middle 3.05 $p_strap 0.13
        }
        d {
            # gate, source and drain joined and taken to the VSS rail beside the pair's own source strap
            rect m1 [expr {$cx - 0.62}] [expr {$gate_bottom - 0.08}] [expr {$cx + 0.62}] [expr {$down + 0.15}]
            column_via $middle $down
            vwire m2 $middle $source_strap [expr {$down + 0.15}] 0.1
            hwire m2 [expr {$cx - 0.61}] [expr {$cx + 0.61}] $source_strap
            vwire m2 $cx $vss_rail $source_strap
            stack $cx $vss_rail 1 2
        }
    }
}

proc pmos_unit {name kind cx} {
    global pmos_params p_pitch pmos_top pmos_bottom n_strap p_strap vdd_rail contact_inset
    if {$kind eq "d"} {
        device $name sg13_lv_pmos [concat $pmos_params topc 1 botc 0 viasrc 0 viadrn 0] $cx $pmos_top top
        # gate, source and drain to VDD
        rect m1 [expr {$cx - 0.69}] [expr {$pmos_top - 0.3}] [expr {$cx + 0.69}] $vdd_rail
        return
    }
    device $name sg13_lv_pmos [concat $pmos_params topc 0 botc 1 viasrc 0 viadrn 0 diffcov 25] $cx $pmos_bottom bottom
    foreach x [columns $cx 2 $p_pitch drain] {
        vwire m1 $x [expr {$pmos_top - $contact_inset - 0.1}] $vdd_rail 0.1
    }
    set middle [columns $cx 2 $p_pitch source]
    set down [expr {$pmos_bottom + $contact_inset + 0.15}]
    column_via $middle $down
    if {$kind eq "a"} {
        vwire m2 $middle $n_strap [expr {$down + 0.15}] 0.1
    } else {
        vwire m2 $middle [expr {$p_strap - 0.15}] [expr {$down + 0.15}] 0.1
        rect m2 [expr {$middle - 0.15}] [expr {$p_strap - 0.15}] [expr {$middle + 0.15}] [expr {$p_strap + 0.15}]
        rect via2 [expr {$middle - 0.1}] [expr {$p_strap - 0.1}] [expr {$middle + 0.1}] [expr {$p_strap + 0.1}]
    }
}

# Tails: the common node takes the odd columns, all shared between two fingers, and VSS the even ones with both
# ends. Two contacts (0.5 um) sit in the middle of each finger, as in the pairs.
set tail_contacts 0.5

proc tail {name nf width cx} {
    global tail_top vss_rail n_pitch source_strap tail_contacts
    set coverage [expr {100.0 * $tail_contacts / ($width - 0.14)}]
    set inset [expr {($width - $tail_contacts) / 2.0}]
    device $name sg13_lv_nmos [list w $width l 0.13 nf $nf viasrc 0 viadrn 0 diffcov $coverage topc 1 botc 0] \
        $cx $tail_top top
    set up [expr {$tail_top - $inset - 0.15}]
    foreach x [columns $cx $nf $n_pitch source] {
        column_via $x $up
        vwire m2 $x [expr {$up - 0.15}] $source_strap 0.1
    }
    foreach x [columns $cx $nf $n_pitch drain] {
        vwire m1 $x $vss_rail [expr {$tail_top - $width + $inset + 0.1}] 0.1
    }
}

# One latch. The sample pair runs dummy, a b b a a b b a, tap gap, dummy and the hold pair dummy, a b, tap gap,
# b a, dummy, so each pair shares its centroid. Neighbouring active units share their source column, so each pair's
# active units stand on one diffusion. The sample pair's taps sit at its inner end to keep the cross bus short.
set pitch 1.55
set shared_pitch [expr {2 * $n_pitch}]
set tap_gap 1.8
set hold_order {d a b gap b a d}
set sample_order {d a b b a a b b a gap d}

# unit centres along a row, from the first unit's centre
proc row {order start} {
    global pitch shared_pitch tap_gap
    set units {}
    set x $start
    set previous ""
    set gap 0
    foreach kind $order {
        if {$kind eq "gap"} { set gap 1; continue }
        if {$previous ne ""} {
            if {!$gap && $previous ne "d" && $kind ne "d"} {
                set x [expr {$x + $shared_pitch}]
            } else {
                set x [expr {$x + $pitch + $gap * $tap_gap}]
            }
        }
        lappend units [list $kind $x]
        set previous $kind
        set gap 0
    }
    return $units
}

# the latch's inner edge, the output taps beyond it and the cell width, whose middle is the slave's mirror axis
set hold_right [expr {[lindex [row $hold_order 3.66] end 1] + 0.66}]
set sample_right [expr {[lindex [row $sample_order [expr {$hold_right + 1.66}]] end 1] + 0.66}]
set output_taps [list [expr {$sample_right + 0.9}] [expr {$sample_right + 1.7}]]
set width [expr {2 * ($sample_right + 2.5)}]

proc latch {} {
    global gate_top gate_bottom source_strap tail_gate n_strap p_strap pmos_gate
    global hold_taps sample_taps output_taps hold_order sample_order hold_right

    # hold pair (regeneration)
    set hold_units [row $hold_order 3.66]
    set index 0
    foreach unit $hold_units {
        pair_unit mh$index {*}$unit
        incr index
    }

    # sample pair
    set sample_units [row $sample_order [expr {$hold_right + 1.66}]]
    set index 0
    foreach unit $sample_units {
        pair_unit ms$index {*}$unit
        incr index
    }

    # common-source straps, each under its own pair and short of its dummies
    foreach units [list $hold_units $sample_units] {
        hwire m2 [expr {[lindex $units 1 1] - 0.61}] [expr {[lindex $units end-1 1] + 0.61}] $source_strap 0.12
    }

    # taps in each pair's gap
    set hold_gap [expr {([lindex $hold_units 2 1] + [lindex $hold_units 3 1]) / 2.0}]
    set sample_gap [expr {([lindex $sample_units 8 1] + [lindex $sample_units 9 1]) / 2.0}]
    set hold_taps [list [expr {$hold_gap - 0.4}] [expr {$hold_gap + 0.4}]]
    set sample_taps [list [expr {$sample_gap - 0.4}] [expr {$sample_gap + 0.4}]]

    # gate straps, a units on top and b units below, each reaching its tap
    foreach units [list $hold_units $sample_units] taps [list $hold_taps $sample_taps] {
        foreach {kind y} [list a $gate_top b $gate_bottom] tap $taps {
            set xs [list $tap]
            foreach unit $units { if {[lindex $unit 0] eq $kind} { lappend xs [lindex $unit 1] } }
            set xs [lsort -real $xs]
            hwire m1 [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}] $y 0.08
        }
    }

    # output straps: N on metal 2, P on metal 3, into the centre gap
    hwire m2 [expr {[lindex $hold_units 1 1] - 0.2}] [expr {[lindex $output_taps 1] + 0.2}] $n_strap 0.12
    hwire m3 [expr {[lindex $hold_units 2 1] - 0.2}] [expr {[lindex $output_taps 0] + 0.2}] $p_strap 0.12

    # hold pair gates from its own outputs: a gates to P, b gates to N
    lassign $hold_taps top bottom
    stack $top $gate_top 1 4
    vwire m4 $top $gate_top $p_strap
    stack $top $p_strap 3 4
    stack $bottom $gate_bottom 1 4
    vwire m4 $bottom $gate_bottom $n_strap
    stack $bottom $n_strap 2 4

    # tails
    set sample_middle [expr {([lindex $sample_units 1 1] + [lindex $sample_units end-1 1]) / 2.0}]
    set hold_middle [expr {([lindex $hold_units 1 1] + [lindex $hold_units end-1 1]) / 2.0}]
    tail mc_sample 18 2.2 $sample_middle
    tail mc_hold 8 1.75 $hold_middle
    hwire m1 0.3 [expr {$sample_middle + 4.0}] $tail_gate 0.08

    # loads, over the middle of the latch
    set x 10.2
    set index 0
    foreach kind {d a b b a d} {
        pmos_unit md$index $kind $x
        incr index
        set x [expr {$x + 1.92}]
    }
    hwire m1 0.9 [expr {$x - 1.92}] $pmos_gate 0.08

    # clock risers at the outer edge, with a grounded shield between them and the latch
    global tracks
    array set track $tracks
    stack 0.5 $tail_gate 1 4
    vwire m4 0.5 $track(ckn) $tail_gate
    stack 1.2 $pmos_gate 1 4
    vwire m4 1.2 $track(ckpl) $pmos_gate
    vwire m4 1.9 $track(load_shield) 8.0
    stack 1.9 $track(shield) 3 4
    stack 1.9 $track(load_shield) 3 4
}

# The slave gets the other clock phase, so its tail riser (drawn on "ckn") lands on the CKP track and its load
# riser (drawn on "ckpl") on the CKNL track.
latch
set side slave
set tracks {ckp -4.85 shield -5.55 ckn -6.25 cknl -6.95 load_shield -7.65 ckpl -8.35}
latch
set side master
set tracks {ckn -4.85 shield -5.55 ckp -6.25 ckpl -6.95 load_shield -7.65 cknl -8.35}

# clock tracks and their shields, full width
array set track $tracks
foreach name {ckn shield ckp ckpl load_shield cknl} {
    hwire m3 0 $width $track($name) 0.15
}

# riser landings: master tail and load clocks, then the slave's
stack 0.5 $track(ckn) 3 4
stack 1.2 $track(ckpl) 3 4
set side slave
stack 0.5 $track(ckp) 3 4
stack 1.2 $track(cknl) 3 4
set side master

# supply rails with substrate and well ties
hwire m1 0 $width $vss_rail 0.3
box values 0.3um [expr {$vss_rail - 0.08}]um [expr {$width - 0.3}]um [expr {$vss_rail + 0.08}]um
paint psc
box grow c 0.07um
paint psd
hwire m1 0 $width $vdd_rail 0.3
box values 0.6um [expr {$vdd_rail - 0.08}]um [expr {$width - 0.6}]um [expr {$vdd_rail + 0.08}]um
paint nsc
box grow c 0.07um
paint nsd
box values 0um [expr {$pmos_bottom - 0.31}]um ${width}um [expr {$vdd_rail + 0.6}]um
paint nwell

# shield risers to the VSS rail
stack 1.9 $vss_rail 1 4
set side slave
stack 1.9 $vss_rail 1 4
set side master

# Cross-coupling bus on metal 5. Every track runs between the two sample-pair gaps, and each track's height makes
# its two drops add up to 5.12 um, so all four routes have one length (16.2 um).
array set level $bus
set bus_left [expr {[lindex $sample_taps 0] - 0.3}]
set bus_right [expr {$width - $bus_left}]
foreach name {qn qp in ip} {
    hwire m5 $bus_left $bus_right $level($name) 0.15
}

proc bus_drop {x y net from} {
    global level
    stack $x $y $from 4
    vwire m4 $x $y $level($net)
    stack $x $level($net) 4 5
}

# master: outputs into the centre gap, sample gates from the slave (a gates to QN, b gates to QP)
lassign $output_taps p_tap n_tap
lassign $sample_taps top bottom
bus_drop $p_tap $p_strap ip 3
bus_drop $n_tap $n_strap in 2
bus_drop $top $gate_top qn 1
bus_drop $bottom $gate_bottom qp 1

# slave: outputs QP and QN, sample gates from the master (a gates to IP, b gates to IN)
set side slave
bus_drop $p_tap $p_strap qp 3
bus_drop $n_tap $n_strap qn 2
bus_drop $top $gate_top ip 1
bus_drop $bottom $gate_bottom in 1
set side master

# ports, in the schematic's order
set index 1
foreach {name layer x y} [list CKP m3 0.2 $track(ckp) CKN m3 0.2 $track(ckn) \
        CKPL m3 0.2 $track(ckpl) CKNL m3 0.2 $track(cknl) \
        IP m5 [expr {$bus_left + 0.2}] $level(ip) IN m5 [expr {$bus_left + 0.2}] $level(in) \
        QP m5 [expr {$bus_left + 0.2}] $level(qp) QN m5 [expr {$bus_left + 0.2}] $level(qn) \
        VDD m1 0.2 $vdd_rail VSS m1 0.2 $vss_rail] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
    incr index
}

select top cell
writeall force
gds write $cell.gds
quit -noprompt
