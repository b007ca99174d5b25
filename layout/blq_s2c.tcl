# blq_s2c: SCL-to-CMOS converter, drawn from the kit's generators
#
# The P half lies left of x = 0 and the N half is its mirror image. The stages are stacked from the top down, so
# every differential route is drawn once and mirrored.

random seed 1
load blq_s2c -force
box 0 0 0 0

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# a wire of the given width from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
        [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
}

set cuts {via1 via2 via3 via4}

# vias from metal `low` up to metal `high` (1 to 5) at (x, y). A 0.4 um landing meets every metal's minimum area.
proc stack {x y low high {size 0.4}} {
    global cuts
    set half [expr {$size / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a wire and its mirror image about x = 0
proc pair_wire {layer width x1 y1 x2 y2} {
    wire $layer $width $x1 $y1 $x2 $y2
    wire $layer $width [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc pair_stack {x y low high} {
    stack $x $y $low $high
    stack [expr {-$x}] $y $low $high
}

proc port_label {layer x y name} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# a kit device centred on (x, y)
proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bounds [box values]
    move e [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear
}

# Multi-finger transistor in its guard ring, with room inside the ring for gate rails. Every finger's gate has a
# metal1 pad above and below the channel and every source and drain strip has metal1 and metal2. Returns the x of
# every strip and finger.
proc transistor_row {device name xc yc width length fingers} {
    set pitch [expr {$length + 0.38}]
    place $device $name $xc $yc w $width l $length nf $fingers guard 1 viagate 0 \
        set_y_to_guard 1.2 set_x_to_guard 1.6
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$xc + ($k - $fingers / 2.0) * $pitch}]
    }
    set fingers_x {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend fingers_x [expr {$xc + ($k + 0.5 - $fingers / 2.0) * $pitch}]
    }
    return [list $strips $fingers_x $pitch]
}

# gate pads of a row: top and bottom, 0.26 x 0.16 at width/2 + 0.14 from the centre
proc gate_pads {yc width} {
    set top [expr {$yc + $width / 2.0 + 0.22}]
    set bottom [expr {$yc - $width / 2.0 - 0.22}]
    return [list $top $bottom]
}

proc resistor {name x y width length} {
    place rppd $name $x $y w $width l $length bar 0 guard 0 vias 0
    # contact heads, widened to take a via
    set offset [expr {$length / 2.0 + 0.28}]
    set half [expr {max($width, 0.5) / 2.0 - 0.02}]
    foreach head [list [expr {$y + $offset}] [expr {$y - $offset}]] {
        rect metal1 [expr {$x - $half}] [expr {$head - 0.18}] [expr {$x + $half}] [expr {$head + 0.18}]
    }
    return [list [expr {$y + $offset}] [expr {$y - $offset}]]
}

# The generator puts the bottom-plate tab on the right, so a capacitor right of the axis is flipped to mirror its
# partner.
proc capacitor {name x y side} {
    place cap_cmim $name $x $y w $side l $side
    if {$x > 0} {
        select cell $name
        sideways
        select clear
    }
}

# finger pattern of a common-centroid pair: a dummy, half of A, all of B, the other half of A, a dummy
proc pair_pattern {fingers} {
    set half [expr {$fingers / 2}]
    set blocks [list X 1 A $half B $fingers A $half X 1]
    set gates {}
    set diffusions {T}
    foreach {net count} $blocks {
        for {set i 0} {$i < $count} {incr i} {
            lappend gates $net
            lappend diffusions [expr {$net eq "X" || $i % 2 ? "T" : "D$net"}]
        }
    }
    return [list $gates $diffusions]
}

# Differential pair with common-centroid fingers. A is the P-side device: its gates join on a rail above the row
# that leaves the ring on the left, and B's on a rail below that leaves on the right. Drain strips run on metal2
# to the metal3 lines at ya (A) and yb (B), above or below the row, and the tail strips join on metal3 across the
# body. Returns the x where the rails leave and the x of the middle tail strip.
proc diff_pair {device name yc width length fingers ya yb} {
    lassign [pair_pattern $fingers] gates diffusions
    lassign [transistor_row $device $name 0 $yc $width $length [llength $gates]] strips fingers_x pitch
    lassign [gate_pads $yc $width] pad_top pad_bottom
    set rail_offset [expr {$width / 2.0 + 0.85}]
    set stub_reach [expr {$width / 2.0 + 0.55}]
    set exit [expr {[lindex $strips end] + 0.95}]

    # gate rails and pad stubs
    wire metal1 0.2 [expr {-$exit}] [expr {$yc + $rail_offset}] [lindex $fingers_x end-1] [expr {$yc + $rail_offset}]
    wire metal1 0.2 [lindex $fingers_x [expr {$fingers / 2 + 1}]] [expr {$yc - $rail_offset}] $exit [expr {$yc - $rail_offset}]
    foreach x $fingers_x net $gates {
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        switch $net {
            A {
                rect metal1 $x1 [expr {$pad_top - 0.08}] $x2 [expr {$yc + $rail_offset}]
                rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $stub_reach}]
            }
            B {
                rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $rail_offset}]
                rect metal1 $x1 [expr {$pad_top - 0.08}] $x2 [expr {$yc + $stub_reach}]
            }
            X {
                rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $stub_reach}]
            }
        }
    }

    # dummies: gate to the outer tail strip
    foreach strip [list [lindex $strips 0] [lindex $strips end]] x [list [lindex $fingers_x 0] [lindex $fingers_x end]] {
        rect metal1 [expr {$strip - 0.15}] [expr {$yc + $width / 2.0 - 0.2}] [expr {$strip + 0.15}] [expr {$pad_top + 0.08}]
        rect metal1 [expr {min($strip, $x)}] [expr {$pad_top - 0.08}] [expr {max($strip, $x)}] [expr {$pad_top + 0.08}]
    }

    # rail exits to metal2
    stack [expr {-$exit}] [expr {$yc + $rail_offset}] 1 2
    stack $exit [expr {$yc - $rail_offset}] 1 2

    # sources and drains
    set sign [expr {$ya > $yc ? 1 : -1}]
    set strip_end [expr {$yc + $sign * ($width / 2.0 - 0.03)}]
    wire metal3 0.32 [expr {[lindex $strips 0] - 0.2}] $yc [expr {[lindex $strips end] + 0.2}] $yc
    foreach x $strips net $diffusions {
        switch $net {
            T { rect via2 [expr {$x - 0.1}] [expr {$yc - 0.14}] [expr {$x + 0.1}] [expr {$yc + 0.14}] }
            DA { wire metal2 0.2 $x $strip_end $x [expr {$ya + $sign * 0.06}]; stack $x $ya 2 3 0.2 }
            DB { wire metal2 0.2 $x $strip_end $x [expr {$yb + $sign * 0.06}]; stack $x $yb 2 3 0.2 }
        }
    }
    return [list $exit [lindex $strips [expr {[llength $strips] / 2}]]]
}

# Gate-bias resistors, each split into equal segments that alternate P, N, P, N between two dummies. P's chain
# runs from its gate at the bottom of segment 1 to VCM at the top of segment 2n - 1 and links on metal1; N is the
# mirror image and links on metal2. Segment heads stay clear of the links by 0.5 (metal1) and 1.0 (metal2).
proc bias_array {prefix yc segments length pitch} {
    set count [expr {2 * $segments + 2}]
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        lappend heads [resistor ${prefix}_$i $x $yc 0.5 $length]
    }
    lassign [lindex $heads 0] top bottom
    set xs {}
    for {set i 0} {$i < $count} {incr i} { lappend xs [expr {($i - ($count - 1) / 2.0) * $pitch}] }

    # P chain on odd segments, N on the mirrored even ones
    for {set j 0} {$j < $segments - 1} {incr j} {
        set first [expr {2 * $j + 1}]
        set second [expr {$first + 2}]
        set side [expr {$j % 2 == 0 ? "top" : "bottom"}]
        set y [expr {$side eq "top" ? $top : $bottom}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set x1 [lindex $xs $first]
        set x2 [lindex $xs $second]
        set reach [expr {$y + $sign * 0.5}]
        wire metal1 0.2 $x1 $y $x1 $reach
        wire metal1 0.2 $x1 $reach $x2 $reach
        wire metal1 0.2 $x2 $reach $x2 $y
        set reach [expr {$y + $sign * 1.0}]
        stack [expr {-$x1}] $y 1 2
        stack [expr {-$x2}] $y 1 2
        wire metal2 0.26 [expr {-$x1}] $y [expr {-$x1}] $reach
        wire metal2 0.26 [expr {-$x1}] $reach [expr {-$x2}] $reach
        wire metal2 0.26 [expr {-$x2}] $reach [expr {-$x2}] $y
    }
    return [list $xs $top $bottom]
}

# One differential stage, from its capacitors and resistor array at the top of the band down to its loads and VDD
# rail, with the P half left of the axis. Options:
#   caps      {coupling SIDE}: capacitors from the inputs to the gates, resistors from the gates to their far ends
#             {filter SIDE}: resistors from the far ends to the gates, capacitors from the gates to VSS
#   array     {SEGMENTS LENGTH} of each resistor, interleaved
#   tail      {resistor LENGTH} or {mos WIDTH LENGTH}, the MOS gated from VCM
#   pair      {WIDTH LENGTH FINGERS}: NMOS finger width and length, fingers per device (a multiple of 4)
#   loads     {resistor LENGTH} or {mirror WIDTH LENGTH FINGERS}, the PMOS diode on the N output line
#   inputs    y of the P and N lines of the stage above, brought down on metal4 outside the band to the coupling
#             capacitors' top plates; empty where the plates carry the input ports
#   ends      common: the resistors' far ends join VCM; separate: they are left on metal4 for the caller
# Returns the y of the P and N output lines and of the band's bottom, and the x of the P capacitor. The far ends
# of the resistors are left in far_ends: the x of P's (N's is at -x) and their y.
proc stage {name ytop edge options} {
    global supply_rails far_ends
    lassign [dict get $options caps] cap_kind cap_side
    lassign [dict get $options array] segments segment_length
    set ya [expr {$ytop - 7.5}]

    # resistor array and capacitors
    lassign [bias_array r$name $ya $segments $segment_length 1.4] xs head_top head_bottom
    set cap_x [expr {[lindex $xs 0] - 1.0 - $cap_side / 2.0 - 0.6}]
    capacitor xcp$name $cap_x $ya $cap_side
    capacitor xcn$name [expr {-$cap_x}] $ya $cap_side

    # far ends: the free heads of segments 2 and 2n - 1
    set end_x [lindex $xs end-2]
    pair_stack $end_x $head_top 1 4
    if {[dict get $options ends] eq "common"} {
        wire metal4 0.4 [expr {-$end_x}] $head_top $end_x $head_top
    }
    set far_ends [list $end_x $head_top]

    # gate lines below the array, to the capacitors and the pair's rail exits
    set gate_y [expr {$head_bottom - 1.6}]
    set plate_x [expr {$cap_x + $cap_side / 2.0 + 0.3}]
    pair_stack [lindex $xs 1] $head_bottom 1 3
    pair_wire metal3 0.3 [lindex $xs 1] $head_bottom [lindex $xs 1] $gate_y
    set cap_top [expr {$ya + $cap_side / 2.0}]
    set cap_bottom [expr {$ya - $cap_side / 2.0}]
    set vss_y [expr {$gate_y - 1.0}]
    if {$cap_kind eq "coupling"} {
        # bottom plates to the gates, top plates up a TopMetal1 tab to a metal5 island
        pair_wire metal5 1.0 $plate_x $ya $plate_x $gate_y
        pair_stack $plate_x $gate_y 3 5
        set island [expr {$cap_top + 2.1}]
        pair_wire metal6 1.8 $cap_x [expr {$cap_top - 1.0}] $cap_x [expr {$island + 0.6}]
    } else {
        # top plates down a TopMetal1 tab to the gate line, bottom plates out to the VSS rail
        set island [expr {$gate_y}]
        pair_wire metal6 1.8 $cap_x [expr {$cap_bottom + 1.0}] $cap_x [expr {$island - 0.6}]
        pair_stack $cap_x $gate_y 3 4
        pair_wire metal3 0.3 $cap_x $gate_y $plate_x $gate_y
        set outer [expr {$cap_x - $cap_side / 2.0 - 0.3}]
        pair_wire metal5 1.0 $outer $ya $outer $vss_y
        pair_stack $outer $vss_y 1 5
    }
    foreach x [list $cap_x [expr {-$cap_x}]] {
        rect metal5 [expr {$x - 0.6}] [expr {$island - 0.6}] [expr {$x + 0.6}] [expr {$island + 0.6}]
        rect via5 [expr {$x - 0.5}] [expr {$island - 0.5}] [expr {$x + 0.5}] [expr {$island + 0.5}]
    }
    if {$cap_kind ne "coupling"} { pair_stack $cap_x $gate_y 4 5 }

    # VSS rail
    wire metal1 0.6 [expr {-$edge}] $vss_y $edge $vss_y
    lappend supply_rails VSS $vss_y

    # dummies of the array, to VSS
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        set outer [expr {$x + ($x < 0 ? -0.6 : 0.6)}]
        wire metal1 0.3 $x $head_top $outer $head_top
        wire metal1 0.3 $outer $head_top $outer $vss_y
        wire metal1 0.3 $x $head_bottom $x $vss_y
    }

    # tail, between the VSS rail and the pair
    lassign [dict get $options pair] pair_width pair_length pair_fingers
    set ring_half [expr {$pair_width / 2.0 + 0.37 + 1.2}]
    set tail [dict get $options tail]
    if {[lindex $tail 0] eq "resistor"} {
        set tail_length [lindex $tail 1]
        set tail_y [expr {$vss_y - 0.9 - $tail_length / 2.0 - 0.28}]
        lassign [resistor xrt$name 0 $tail_y 1 $tail_length] tail_top tail_bottom
        wire metal1 0.4 0 $tail_top 0 $vss_y
        set pair_y [expr {$tail_bottom - 0.9 - $ring_half}]
    } else {
        lassign $tail kind tail_width tail_length
        set tail_half [expr {$tail_width / 2.0 + 1.57}]
        set tail_y [expr {$vss_y - 0.7 - $tail_half}]
        set pair_y [expr {$tail_y - $tail_half - 0.9 - $ring_half}]
        lassign [mos_row sg13_lv_nmos xmt$name 0 $tail_y $tail_width $tail_length 1 $pair_y $vss_y] tail_gate
        # gate to VCM on the axis
        set tail_pad [expr {$tail_y - $tail_width / 2.0 - 0.22}]
        stack $tail_gate $tail_pad 2 3
        wire metal3 0.3 $tail_gate $tail_pad 0 $tail_pad
        stack 0 $tail_pad 3 4
        pair_wire metal1 0.3 [expr {$tail_length / 2.0 + 0.19 + 1.75}] $tail_y [expr {$tail_length / 2.0 + 0.19 + 1.75}] $vss_y
    }

    # pair
    set out_p [expr {$pair_y - $ring_half - 0.6}]
    set out_n [expr {$out_p - 0.6}]
    lassign [diff_pair sg13_lv_nmos xm$name $pair_y $pair_width $pair_length $pair_fingers $out_n $out_p] exit centre
    if {[lindex $tail 0] eq "resistor"} {
        wire metal2 0.2 $centre $pair_y $centre $tail_bottom
        stack $centre $tail_bottom 1 2
    }
    set gate_exit [expr {$pair_y + $pair_width / 2.0 + 0.85}]
    wire metal2 0.3 [expr {-$exit}] $gate_exit [expr {-$exit}] $gate_y
    wire metal2 0.3 $exit [expr {2 * $pair_y - $gate_exit}] $exit $gate_y
    pair_stack $exit $gate_y 2 3
    pair_wire metal3 0.3 [expr {-$exit}] $gate_y [expr {$cap_kind eq "coupling" ? $plate_x : [lindex $xs 1]}] $gate_y

    # guard ring to VSS
    set ring_x [expr {$exit + 0.8}]
    pair_wire metal1 0.3 $ring_x [expr {$pair_y + $ring_half}] $ring_x $vss_y

    set loads [dict get $options loads]
    if {[lindex $loads 0] eq "resistor"} {
        # loads: dummy, P, N, dummy
        set load_length [lindex $loads 1]
        set load_y [expr {$out_n - 0.7 - $load_length / 2.0 - 0.28}]
        foreach {part x} {d0 -2.7 p -0.9 n 0.9 d1 2.7} {
            lassign [resistor xrl${part}$name $x $load_y 1 $load_length] load_top load_bottom
        }
        set vdd_y [expr {$load_bottom - 0.8}]
        foreach x {-2.7 -0.9 0.9 2.7} { wire metal1 0.4 $x $load_bottom $x $vdd_y }
        pair_wire metal1 0.3 -2.7 $load_top -3.6 $load_top
        pair_wire metal1 0.3 -3.6 $load_top -3.6 $vdd_y
        stack -0.9 $load_top 1 4
        wire metal4 0.4 -0.9 $load_top -0.9 $out_p
        stack -0.9 $out_p 3 4
        stack 0.9 $load_top 1 4
        wire metal4 0.4 0.9 $load_top 0.9 $out_n
        stack 0.9 $out_n 3 4
        set span [expr {$exit - 0.95}]
    } else {
        # PMOS mirror: A is the diode on the N output line, B drives the P output line
        lassign $loads kind load_width load_length load_fingers
        set load_half [expr {$load_width / 2.0 + 0.37 + 1.2}]
        set load_y [expr {$out_n - 0.7 - $load_half}]
        lassign [diff_pair sg13_lv_pmos xml$name $load_y $load_width $load_length $load_fingers $out_n $out_p] \
            load_exit load_centre
        set vdd_y [expr {$load_y - $load_half - 0.8}]
        set load_rail [expr {$load_width / 2.0 + 0.85}]
        wire metal2 0.3 [expr {-$load_exit}] [expr {$load_y + $load_rail}] [expr {-$load_exit}] $out_n
        wire metal2 0.3 $load_exit [expr {$load_y - $load_rail}] $load_exit $out_n
        pair_stack $load_exit $out_n 2 3
        wire metal2 0.2 $load_centre $load_y $load_centre $vdd_y
        rect via1 [expr {$load_centre - 0.1}] [expr {$vdd_y - 0.2}] [expr {$load_centre + 0.1}] [expr {$vdd_y + 0.2}]
        pair_wire metal1 0.3 [expr {$load_exit + 0.8}] $load_y [expr {$load_exit + 0.8}] $vdd_y
        set span [expr {max($exit, $load_exit) - 0.95}]
        wire metal3 0.3 [expr {-$load_exit}] $out_n $load_exit $out_n
    }
    wire metal1 0.6 [expr {-$edge + 1.0}] $vdd_y [expr {$edge - 1.0}] $vdd_y
    lappend supply_rails VDD $vdd_y

    # output lines across the drains; the next stage takes them out to its capacitors
    wire metal3 0.3 [expr {-$span}] $out_p $span $out_p
    wire metal3 0.3 [expr {-$span}] $out_n $span $out_n

    # inputs from above
    set inputs [dict get $options inputs]
    if {$inputs ne ""} {
        lassign $inputs in_p in_n
        pair_stack $cap_x $island 4 5
        wire metal4 0.4 $cap_x $island $cap_x $in_p
        wire metal4 0.4 [expr {-$cap_x}] $island [expr {-$cap_x}] $in_n
        wire metal3 0.3 $cap_x $in_p 0 $in_p
        wire metal3 0.3 0 $in_n [expr {-$cap_x}] $in_n
        stack $cap_x $in_p 3 4
        stack [expr {-$cap_x}] $in_n 3 4
    }
    return [list $out_p $out_n [expr {$vdd_y - 0.8}] $cap_x]
}

# One resistor split into segments side by side from x0 rightwards, linked on metal1 at alternate ends. Returns
# the x and y of its first end (bottom of the first segment) and of its last.
proc serpentine {prefix x0 yc segments length pitch} {
    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lappend xs $x
        lassign [resistor ${prefix}_$i $x $yc 0.5 $length] top bottom
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 ? $bottom : $top}]
        wire metal1 0.3 [lindex $xs $i] $y [lindex $xs [expr {$i + 1}]] $y
    }
    set last [expr {($segments - 2) % 2 ? $top : $bottom}]
    return [list [lindex $xs 0] $bottom [lindex $xs end] $last]
}

# supply trunks down both edges, VSS outermost, and VCM down the axis on metal4
proc trunks {edge top bottom vcm_bottom} {
    global supply_rails
    foreach side {-1 1} {
        set vss_x [expr {$side * ($edge - 0.4)}]
        set vdd_x [expr {$side * ($edge - 1.4)}]
        wire metal2 0.6 $vss_x $top $vss_x $bottom
        wire metal2 0.6 $vdd_x $top $vdd_x $bottom
        foreach {net y} $supply_rails {
            set x [expr {$net eq "VSS" ? $vss_x : $vdd_x}]
            rect via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
    wire metal4 0.6 0 $top 0 $vcm_bottom
}

# Single transistor, fingers in one row. Gate pads join on metal1 bars above and below, which leave on metal2 at
# the left end (returned). Drain strips run on metal2 to a metal3 line at drain_y; source strips run the other
# way to a metal1 supply rail at source_y.
proc mos_row {device name xc yc width length fingers drain_y source_y} {
    lassign [transistor_row $device $name $xc $yc $width $length $fingers] strips fingers_x pitch
    lassign [gate_pads $yc $width] pad_top pad_bottom
    set exit [expr {[lindex $strips 0] - 0.95}]
    foreach pad [list $pad_top $pad_bottom] {
        rect metal1 $exit [expr {$pad - 0.1}] [expr {[lindex $fingers_x end] + 0.13}] [expr {$pad + 0.1}]
        stack $exit $pad 1 2
    }
    wire metal2 0.4 $exit $pad_bottom $exit $pad_top
    set sign [expr {$drain_y > $yc ? 1 : -1}]
    set strip_end [expr {$width / 2.0 - 0.03}]
    set k 0
    foreach x $strips {
        if {$k % 2} {
            wire metal2 0.2 $x [expr {$yc + $sign * $strip_end}] $x [expr {$drain_y + $sign * 0.06}]
            stack $x $drain_y 2 3 0.2
        } else {
            wire metal2 0.2 $x [expr {$yc - $sign * $strip_end}] $x $source_y
            rect via1 [expr {$x - 0.1}] [expr {$source_y - 0.2}] [expr {$x + 0.1}] [expr {$source_y + 0.2}]
        }
        incr k
    }
    return [list $exit [lindex $strips 0] [lindex $strips end] [expr {[lindex $strips end] + 1.75}]]
}

# inverter: PMOS above NMOS, output line between them, gates joined on the left
proc inverter {name xc ytop nwidth nlength nfingers pwidth plength pfingers} {
    set p_half [expr {$pwidth / 2.0 + 1.57}]
    set n_half [expr {$nwidth / 2.0 + 1.57}]
    set vdd_y [expr {$ytop - 0.3}]
    set p_y [expr {$vdd_y - 0.7 - $p_half}]
    set out_y [expr {$p_y - $p_half - 0.6}]
    set n_y [expr {$out_y - 0.6 - $n_half}]
    set vss_y [expr {$n_y - $n_half - 0.7}]
    lassign [mos_row sg13_lv_pmos xmp$name $xc $p_y $pwidth $plength $pfingers $out_y $vdd_y] p_exit p_first p_last p_ring
    lassign [mos_row sg13_lv_nmos xmn$name $xc $n_y $nwidth $nlength $nfingers $out_y $vss_y] n_exit n_first n_last n_ring
    set gate_x [expr {min($p_exit, $n_exit)}]
    foreach {exit y} [list $p_exit [expr {$p_y - $pwidth / 2.0 - 0.22}] $n_exit [expr {$n_y + $nwidth / 2.0 + 0.22}]] {
        if {$exit != $gate_x} { wire metal2 0.4 $gate_x $y $exit $y }
    }
    wire metal2 0.4 $gate_x [expr {$p_y - $pwidth / 2.0 - 0.22}] $gate_x [expr {$n_y + $nwidth / 2.0 + 0.22}]
    wire metal3 0.3 [expr {min($p_first, $n_first)}] $out_y [expr {max($p_last, $n_last)}] $out_y
    foreach {ring y1 y2} [list $p_ring $p_y $vdd_y $n_ring $n_y $vss_y] {
        wire metal1 0.3 [expr {$xc - $ring + $xc}] $y1 [expr {$xc - $ring + $xc}] $y2
    }
    set gate_y [expr {$p_y - $pwidth / 2.0 - 0.22}]
    return [list $gate_x $gate_y $out_y $vdd_y $vss_y [expr {max($p_last, $n_last)}] $n_y]
}

# converter

set edge 19.0
set supply_rails {}
proc rails {vdd_y vss_y} {
    global supply_rails edge
    wire metal1 0.6 [expr {-$edge + 1.0}] $vdd_y [expr {$edge - 1.0}] $vdd_y
    wire metal1 0.6 [expr {-$edge}] $vss_y $edge $vss_y
    lappend supply_rails VDD $vdd_y VSS $vss_y
}

# gain stages and the deciding stage, whose P gate bias comes from the duty loop's TRIM
set gain {caps {coupling 7} array {7 11} tail {resistor 5} pair {1 0.13 4} loads {resistor 15} ends common}
lassign [stage 1 0 $edge [dict merge $gain {caps {coupling 5} inputs {}}]] out1_p out1_n bottom1 cap1_x
lassign [stage 2 $bottom1 $edge [dict merge $gain [list inputs [list $out1_p $out1_n]]]] out2_p out2_n bottom2
lassign [stage 3 $bottom2 $edge [dict merge $gain [list tail {resistor 4} pair {2 0.2 4} loads {mirror 2 0.2 4} \
    inputs [list $out2_p $out2_n] ends separate]]] comp mirror bottom3
lassign $far_ends trim_x trim_top

# RGN3's far end to VCM
wire metal4 0.4 [expr {-$trim_x}] $trim_top 0 $trim_top

# comparator output to the first inverter
lassign [inverter s 0 $bottom3 1.2 0.2 2 3 0.2 2] drive_gate drive_gate_y drive_y vdd_s vss_s drive_end
rails $vdd_s $vss_s
set comp_x -5.4
wire metal3 0.3 $comp_x $comp 0 $comp
stack $comp_x $comp 3 4
wire metal4 0.4 $comp_x $comp $comp_x $drive_gate_y
stack $comp_x $drive_gate_y 3 4
wire metal3 0.3 $comp_x $drive_gate_y $drive_gate $drive_gate_y
stack $drive_gate $drive_gate_y 2 3

# output inverter, its NMOS weak so that OUT falls late
lassign [inverter o 0 [expr {$vss_s - 0.6}] 2 0.2 1 2 0.2 3] out_gate out_gate_y out_y vdd_o vss_o out_end
rails $vdd_o $vss_o
set drive_x [expr {$drive_gate - 1.2}]
wire metal3 0.3 $drive_x $drive_y 0 $drive_y
stack $drive_x $drive_y 3 4
wire metal4 0.4 $drive_x $drive_y $drive_x $out_gate_y
stack $drive_x $out_gate_y 3 4
wire metal3 0.3 $drive_x $out_gate_y $out_gate $out_gate_y
stack $out_gate $out_gate_y 2 3

# duty loop: DRIVE and OUT low-passed into the OTA, whose output is TRIM
set loop {caps {filter 4} array {7 11} tail {mos 0.5 16} pair {2 2 4} loads {mirror 1 1 4} inputs {} ends separate}
lassign [stage f [expr {$vss_o - 0.6}] $edge $loop] trim loop_mirror bottom_f
lassign $far_ends filter_x filter_top
wire metal3 0.3 0 $drive_y $filter_x $drive_y
stack $filter_x $drive_y 3 4
wire metal4 0.4 $filter_x $drive_y $filter_x $filter_top
wire metal3 0.3 [expr {-$filter_x}] $out_y 0 $out_y
stack [expr {-$filter_x}] $out_y 3 4
wire metal4 0.4 [expr {-$filter_x}] $out_y [expr {-$filter_x}] $filter_top

# TRIM up to the deciding stage's P bias resistor and down to the loop filter and clamp
set trim_line 13.0
wire metal3 0.3 0 $trim $trim_line $trim
stack $trim_line $trim 3 4
wire metal4 0.4 $trim_line $trim_top $trim_x $trim_top
wire metal4 0.4 $trim_line $trim_top $trim_line $trim

# integrator capacitor, its bottom plate on VCM
set ci_side 15
set ci_y [expr {$bottom_f - 1.0 - $ci_side / 2.0 - 0.6}]
capacitor xci 0 $ci_y $ci_side
set ci_bottom [expr {$ci_y - $ci_side / 2.0 - 0.3}]
stack 0 $ci_bottom 4 5
set zero_x 5.6
set island [expr {$ci_bottom - 1.8}]
wire metal6 1.8 $zero_x [expr {$ci_y - $ci_side / 2.0 + 1.0}] $zero_x [expr {$island - 0.6}]
rect metal5 [expr {$zero_x - 0.6}] [expr {$island - 0.6}] [expr {$zero_x + 0.6}] [expr {$island + 0.6}]
rect via5 [expr {$zero_x - 0.5}] [expr {$island - 0.5}] [expr {$zero_x + 0.5}] [expr {$island + 0.5}]
stack $zero_x $island 2 5

# RZ from the capacitor to TRIM
set rz_y [expr {$island - 1.5 - 5.78}]
lassign [serpentine rz $zero_x $rz_y 7 11 1.4] first_x first_y last_x last_y
wire metal2 0.4 $zero_x $island $zero_x $first_y
stack $first_x $first_y 1 2
stack $last_x $last_y 1 4
wire metal4 0.4 $trim_line $last_y $last_x $last_y
wire metal4 0.4 $trim_line $trim $trim_line $last_y

# TRIM clamp, gated by the inverse of VCM
lassign [inverter d -6.0 [expr {$rz_y - 5.78 - 0.8}] 0.5 0.13 1 0.5 2 1] clamp_in clamp_in_y clamp_gate vdd_d vss_d clamp_end n_y
rails $vdd_d $vss_d
stack $clamp_in $clamp_in_y 2 3
wire metal3 0.3 $clamp_in $clamp_in_y 0 $clamp_in_y
stack 0 $clamp_in_y 3 4
set clamp_drain [expr {$n_y + 0.9 + 0.6}]
lassign [mos_row sg13_lv_nmos xmcl 6.0 $n_y 0.5 0.13 1 $clamp_drain $vss_d] clamp_exit
set clamp_pad [expr {$n_y + 0.5 / 2.0 + 0.22}]
wire metal2 0.4 $clamp_exit $clamp_pad $clamp_exit $clamp_gate
stack $clamp_exit $clamp_gate 2 3
wire metal3 0.3 $clamp_end $clamp_gate $clamp_exit $clamp_gate
wire metal3 0.3 6.0 $clamp_drain $trim_line $clamp_drain
stack $trim_line $clamp_drain 3 4
wire metal4 0.4 $trim_line $last_y $trim_line $clamp_drain
pair_wire metal1 0.3 7.95 $n_y 7.95 $vss_d

trunks $edge -1.0 [expr {$vss_d - 0.5}] $clamp_in_y

# ports
port_label metal6 $cap1_x -1.5 INP
port_label metal6 [expr {-$cap1_x}] -1.5 INN
set out_x [expr {-$edge + 2.2}]
wire metal3 0.3 $out_x $out_y [expr {-$filter_x}] $out_y
port_label metal3 [expr {$out_x + 0.2}] $out_y OUT
port_label metal2 [expr {-$edge + 0.4}] -1.2 VSS
port_label metal2 [expr {-$edge + 1.4}] -1.2 VDD
port_label metal4 0 -1.2 VCM

save blq_s2c
gds write blq_s2c
quit -noprompt
