# blq_s2c: SCL-to-CMOS converter, folded about x = 0 (left chain on the left, its mirror image on the right)

random seed 1
load blq_s2c -force
box 0 0 0 0

# device sizes: total width, length and fingers of each schematic device
array set size {
    M1   {4 0.13 2}    M2   {8 0.13 4}    M3   {8 0.2 4}     MM   {24 0.2 12}
    MPS  {8 0.13 2}    MNS  {2.7 0.13 2}  MPX  {2 0.13 1}    MNX  {0.8 0.13 1}
    MPO  {10 0.13 5}   MNO  {4.5 0.13 2}  MPY  {4 0.13 1}    MNY  {1.6 0.13 1}
    MPD  {0.5 2 1}     MND  {0.5 0.13 1}  MPR  {0.5 0.13 1}  MNR  {0.5 0.13 1}
    MNF  {0.5 0.13 1}  MPF  {0.5 0.13 1}  MPHO {60 0.13 12}  MNC  {0.5 0.13 1}
}

# resistors (width, length) and coupling capacitors (side), as in the schematic
array set resistor_size {RL1 {1 15} RL2 {1 15} RT1 {1 5} RT2 {1 5} RT3 {1 2.5}}
array set rhigh_size {RG1 {0.5 12.5} RG2 {0.5 6} RG3 {0.5 6}}
array set cap_size {CI 5 C2 7 C3 7}

# rhigh segments per resistor, each segment's length on the 10 nm grid
array set rhigh_segments {RG1 2 RG2 3 RG3 2}

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
        [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
}

# an L route: horizontal at y1 first, then vertical at x2
proc bend {layer width x1 y1 x2 y2} {
    wire $layer $width $x1 $y1 $x2 $y1
    wire $layer $width $x2 $y1 $x2 $y2
}

set cuts {via1 via2 via3 via4}

# vias from metal `low` up to `high` (1 to 5); a 0.4 um landing meets every metal's minimum area
proc stack {x y low high {size 0.4}} {
    global cuts
    set half [expr {$size / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc port_label {layer x y name} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    centre $name $x $y
}

proc centre {name x y} {
    select cell $name
    set bounds [box values]
    move e [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]um
    move n [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]um
    select clear
}

# width of one finger on the 5 nm grid
proc finger_width {name} {
    global size
    lassign $size($name) width length fingers
    return [expr {round(double($width) / $fingers * 200) / 200.0}]
}

# Transistor row in its guard ring. Every finger has its own gate: `gates` names each finger's gate net (a dash
# for a dummy, tied to its outer strip) and `strips` each source or drain strip's net (T for the common strip).
# The first gate net joins on a metal1 rail above the fingers and leaves on metal2 at the row's start, the second
# on a rail below that leaves at its end; dir -1 starts the row at the right. Drain strips run on metal2 to the
# metal3 line of their net (y in `lines`). T strips join on a metal3 line along the row (tail "line") or run on
# metal2 to a metal1 rail at y = tail. Returns gate exits, strip x, ring centre lines and outer box.
proc mos_block {device name xc yc width length gates strips lines tail {dir 1}} {
    set count [llength $gates]
    set pitch [expr {$length + 0.38}]
    place $device $name $xc $yc w $width l $length nf $count guard 1 viagate 0 \
        set_y_to_guard 1.2 set_x_to_guard 1.6
    set xs {}
    set fx {}
    for {set k 0} {$k <= $count} {incr k} { lappend xs [expr {$xc + $dir * ($k - $count / 2.0) * $pitch}] }
    for {set k 0} {$k < $count} {incr k} { lappend fx [expr {$xc + $dir * ($k + 0.5 - $count / 2.0) * $pitch}] }
    set pad_top [expr {$yc + $width / 2.0 + 0.22}]
    set pad_bottom [expr {$yc - $width / 2.0 - 0.22}]
    set rail_offset [expr {$width / 2.0 + 0.85}]
    set stub_reach [expr {$width / 2.0 + 0.55}]
    set start [expr {[lindex $xs 0] - $dir * 0.95}]
    set end [expr {[lindex $xs end] + $dir * 0.95}]

    # gate nets in order of appearance
    set nets {}
    foreach net $gates { if {$net ne "-" && [lsearch $nets $net] < 0} { lappend nets $net } }
    set exits {}
    foreach net $nets side {top bottom} {
        if {$net eq ""} { continue }
        set picked {}
        foreach x $fx g $gates { if {$g eq $net} { lappend picked $x } }
        if {$side eq "top"} {
            set y [expr {$yc + $rail_offset}]
            set far [expr {$dir > 0 ? [tcl::mathfunc::max {*}$picked] : [tcl::mathfunc::min {*}$picked]}]
            wire metal1 0.2 $start $y $far $y
            stack $start $y 1 2
            dict set exits $net [list $start $y]
        } else {
            set y [expr {$yc - $rail_offset}]
            set near [expr {$dir > 0 ? [tcl::mathfunc::min {*}$picked] : [tcl::mathfunc::max {*}$picked]}]
            wire metal1 0.2 $near $y $end $y
            stack $end $y 1 2
            dict set exits $net [list $end $y]
        }
    }
    set top_net [lindex $nets 0]
    set k 0
    foreach x $fx net $gates {
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        if {$net eq "-"} {
            rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $stub_reach}]
            set strip [lindex $xs [expr {$k == 0 ? 0 : $count}]]
            rect metal1 [expr {$strip - 0.15}] [expr {$yc + $width / 2.0 - 0.2}] [expr {$strip + 0.15}] [expr {$pad_top + 0.08}]
            rect metal1 [expr {min($strip, $x)}] [expr {$pad_top - 0.08}] [expr {max($strip, $x)}] [expr {$pad_top + 0.08}]
        } elseif {$net eq $top_net} {
            rect metal1 $x1 [expr {$pad_top - 0.08}] $x2 [expr {$yc + $rail_offset}]
            rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $stub_reach}]
        } else {
            rect metal1 $x1 [expr {$pad_bottom + 0.08}] $x2 [expr {$yc - $rail_offset}]
            rect metal1 $x1 [expr {$pad_top - 0.08}] $x2 [expr {$yc + $stub_reach}]
        }
        incr k
    }

    # sources and drains
    if {$tail eq "line"} {
        wire metal3 0.32 [expr {min([lindex $xs 0], [lindex $xs end]) - 0.2}] $yc \
            [expr {max([lindex $xs 0], [lindex $xs end]) + 0.2}] $yc
    }
    foreach x $xs net $strips {
        if {$net eq "T"} {
            if {$tail eq "line"} {
                rect via2 [expr {$x - 0.1}] [expr {$yc - 0.14}] [expr {$x + 0.1}] [expr {$yc + 0.14}]
            } else {
                set sign [expr {$tail > $yc ? 1 : -1}]
                wire metal2 0.2 $x [expr {$yc + $sign * ($width / 2.0 - 0.03)}] $x $tail
                rect via1 [expr {$x - 0.1}] [expr {$tail - 0.2}] [expr {$x + 0.1}] [expr {$tail + 0.2}]
            }
        } elseif {$net ne "-"} {
            set y [dict get $lines $net]
            set sign [expr {$y > $yc ? 1 : -1}]
            wire metal2 0.2 $x [expr {$yc + $sign * ($width / 2.0 - 0.03)}] $x [expr {$y + $sign * 0.06}]
            stack $x $y 2 3 0.2
        }
    }
    set left [expr {min([lindex $xs 0], [lindex $xs end])}]
    set right [expr {max([lindex $xs 0], [lindex $xs end])}]
    set ring [list [expr {$left - 1.75}] [expr {$right + 1.75}] \
        [expr {$yc + $width / 2.0 + 1.57}] [expr {$yc - $width / 2.0 - 1.57}]]
    set outer [list [expr {$left - 2.21}] [expr {$yc - $width / 2.0 - 2.03}] \
        [expr {$right + 2.21}] [expr {$yc + $width / 2.0 + 2.03}]]
    return [dict create exits $exits strips $xs ring $ring box $outer]
}

# guard ring sides down (or up) to a metal1 rail at y
proc ring_tie {block y} {
    lassign [dict get $block ring] left right top bottom
    set from [expr {$y > $top ? $top : $bottom}]
    wire metal1 0.3 $left $from $left $y
    wire metal1 0.3 $right $from $right $y
}

# finger pattern of a common-centroid pair: a dummy, half of A, all of B, the other half of A, a dummy
proc pair_pattern {fingers a b da db} {
    set half [expr {$fingers / 2}]
    set gates {}
    set strips {T}
    foreach {net drain count} [list - - 1 $a $da $half $b $db $fingers $a $da $half - - 1] {
        for {set i 0} {$i < $count} {incr i} {
            lappend gates $net
            lappend strips [expr {$net eq "-" || $i % 2 ? "T" : $drain}]
        }
    }
    return [list $gates $strips]
}

# rppd centred on (x, y), vertical, or across with `turn`; returns the y of its top and bottom heads (the x of
# its right and left heads across)
proc resistor {name x y width length {turn 0}} {
    place rppd $name $x $y w $width l $length bar 0 guard 0 vias 0
    set offset [expr {$length / 2.0 + 0.28}]
    set half [expr {max($width, 0.5) / 2.0 - 0.02}]
    if {$turn} {
        select cell $name
        rotate 90
        centre $name $x $y
        set heads [list [expr {$x + $offset}] [expr {$x - $offset}]]
        foreach head $heads {
            rect metal1 [expr {$head - 0.18}] [expr {$y - $half}] [expr {$head + 0.18}] [expr {$y + $half}]
        }
        return $heads
    }
    foreach head [list [expr {$y + $offset}] [expr {$y - $offset}]] {
        rect metal1 [expr {$x - $half}] [expr {$head - 0.18}] [expr {$x + $half}] [expr {$head + 0.18}]
    }
    return [list [expr {$y + $offset}] [expr {$y - $offset}]]
}

# An rhigh of summed length `length` as `segments` equal vertical segments in one generated cell, linked on metal1
# at alternate ends. Magic's own snake rhigh is not used because it extracts as one device shorted to itself.
# Returns the x and y of both terminals (metal2 landings), the first one at the bottom of the first segment.
proc rhigh_chain {name x y width length segments {flip 0}} {
    set each [expr {$length / $segments}]
    place rhigh $name $x $y w $width l $each nx $segments bar 0 guard 0 vias 0
    set pitch [expr {$width + 0.48}]
    set top [expr {$y + $each / 2.0 + 0.28}]
    set bottom [expr {$y - $each / 2.0 - 0.28}]
    set half [expr {max($width, 0.5) / 2.0 - 0.02}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        set xk [expr {$x + ($k - ($segments - 1) / 2.0) * $pitch}]
        if {$flip} { set xs [linsert $xs 0 $xk] } else { lappend xs $xk }
        foreach head [list $top $bottom] {
            rect metal1 [expr {$xk - $half}] [expr {$head - 0.18}] [expr {$xk + $half}] [expr {$head + 0.18}]
        }
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set head [expr {$k % 2 ? $bottom : $top}]
        wire metal1 0.3 [lindex $xs $k] $head [lindex $xs [expr {$k + 1}]] $head
    }
    set last_y [expr {$segments % 2 ? $top : $bottom}]
    stack [lindex $xs 0] $bottom 1 2
    stack [lindex $xs end] $last_y 1 2
    return [list [lindex $xs 0] $bottom [lindex $xs end] $last_y]
}

# A square cap_cmim centred on (x, y). The top plate goes up a TopMetal1 tab to a metal5 island north or south of
# the plate, `shift` um towards the axis, and the bottom plate out on a 1 um metal5 strap towards the axis.
# Returns the island's x and y and the strap end's x and y.
proc coupling_cap {name x y side tab {shift 0}} {
    place cap_cmim $name $x $y w $side l $side
    set sign [expr {$tab eq "n" ? 1 : -1}]
    set edge [expr {$y + $sign * $side / 2.0}]
    set island [expr {$edge + $sign * 2.1}]
    set inward [expr {$x > 0 ? -1 : 1}]
    set tab_x [expr {$x + $inward * $shift}]
    wire metal6 1.8 $tab_x [expr {$edge - $sign * 1.0}] $tab_x [expr {$island + $sign * 0.6}]
    rect metal5 [expr {$tab_x - 0.6}] [expr {$island - 0.6}] [expr {$tab_x + 0.6}] [expr {$island + 0.6}]
    rect via5 [expr {$tab_x - 0.5}] [expr {$island - 0.5}] [expr {$tab_x + 0.5}] [expr {$island + 0.5}]
    set strap [expr {$x + $inward * ($side / 2.0 + 1.2)}]
    wire metal5 1.0 [expr {$x + $inward * $side / 2.0}] $y $strap $y
    return [list $tab_x $island $strap $y]
}

# a substrate tie on metal1 at (x, y)
proc substrate_tie {x y {length 1.0}} {
    set half [expr {$length / 2.0}]
    rect psd [expr {$x - $half - 0.1}] [expr {$y - 0.3}] [expr {$x + $half + 0.1}] [expr {$y + 0.3}]
    rect psc [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - $half - 0.05}] [expr {$y - 0.15}] [expr {$x + $half + 0.05}] [expr {$y + 0.15}]
}

# cell outline and supply trunks, just outside the mirrors' wells (19.5 um from the axis)
set half_width 21.0
set vss_x [expr {$half_width - 0.4}]
set vdd_x [expr {$half_width - 1.4}]
set vcm_x 10.3

# rails: metal1 across the cell, tied to the metal2 trunks at both edges (or at trunk_x)
proc rail {net y {trunk_x ""}} {
    global half_width vss_x vdd_x
    wire metal1 0.6 -$half_width $y $half_width $y
    set x [expr {$trunk_x ne "" ? $trunk_x : $net eq "VSS" ? $vss_x : $vdd_x}]
    foreach side {-1 1} {
        rect via1 [expr {$side * $x - 0.25}] [expr {$y - 0.25}] [expr {$side * $x + 0.25}] [expr {$y + 0.25}]
    }
}

# a metal2 link from a resistor head or terminal to a trunk at the cell edge
proc to_trunk {net x y} {
    global vss_x vdd_x
    set edge [expr {($x < 0 ? -1 : 1) * ($net eq "VSS" ? $vss_x : $vdd_x)}]
    stack $x $y 1 2
    wire metal2 0.4 $x $y $edge $y
}

# VCM terminal of a bias chain, up to the metal5 trunk
proc to_vcm {x y} {
    global vcm_x
    stack $x $y 2 5
    wire metal5 0.4 $x $y [expr {($x < 0 ? -1 : 1) * $vcm_x}] $y
}

# gain stages: coupling capacitors outside, bias chains, loads, pairs on the axis

# The pairs sit one above the other with their tails across the gap between them. The input capacitor is level
# with the first pair and the second capacitor 2 um under it. The loads are level: the second loads' VDD heads
# leave on metal2 above the first loads' drain lines. The gaps between the pairs' rings and the tails are 0.4 um.
set m1_y -10.5
set tail_y -14.43
set m2_y -18.36
set ci_y -9.7
set c2_y -17.7
set load_y -13.13
set vdd_link -4.35

foreach {side sign flip cap_in cap_two} {left -1 1 CIP C2N right 1 0 CIN C2P} {
    set inner [expr {$side eq "left" ? "right" : "left"}]
    lassign [coupling_cap X$cap_in [expr {$sign * 18.4}] $ci_y $cap_size(CI) n] in_x in_y strap1_x strap1_y
    # A north tab here comes within 1.64 um of the input capacitor's TopMetal1 (TM1.b), so it points south
    lassign [coupling_cap X$cap_two [expr {$sign * 17.4}] $c2_y $cap_size(C2) s 2.0] two_x two_y strap2_x strap2_y
    set island1($side) [list $in_x $in_y]
    set island2($side) [list $two_x $two_y]
    set strap1($side) [list $strap1_x $strap1_y]
    set strap2($side) [list $strap2_x $strap2_y]

    # each bias chain's gate terminal on its capacitor's strap line
    lassign $rhigh_size(RG1) width length
    set rg1($side) [rhigh_chain XRG1$side [expr {$sign * 11.6}] $ci_y $width $length $rhigh_segments(RG1) [expr {$sign < 0}]]
    lassign $rhigh_size(RG2) width length
    set rg2($side) [rhigh_chain XRG2$side [expr {$sign * 11.6}] [expr {$c2_y + 1.28}] $width $length \
        $rhigh_segments(RG2) [expr {$sign < 0}]]

    lassign $resistor_size(RL1) width length
    set rl1($side) [resistor XRL1$side [expr {$sign * 9.2}] $load_y $width $length]
    # 7.5 um from the axis keeps its EXTBlock 0.31 um from the tails' outer heads (EXTB.b)
    lassign $resistor_size(RL2) width length
    set rl2($side) [resistor XRL2$side [expr {$sign * 7.5}] $load_y $width $length]
}

# first pair: A (M1P) takes the left gate, fingers A B B A with the drains outside and in the middle. Two
# fingers a side leave no room for tied dummies, because a dummy beside an outer drain strip would share it.
lassign $size(M1) width length fingers
set m1 [mos_block sg13_lv_nmos XM1 0 $m1_y [finger_width M1] $length {G1P G1N G1N G1P} {D1N T D1P T D1N} \
    {D1N -5.0 D1P -5.7} line]
lassign $size(M2) width length fingers
lassign [pair_pattern $fingers G2N G2P D2P D2N] gates strips
set m2 [mos_block sg13_lv_nmos XM2 0 $m2_y [finger_width M2] $length $gates $strips {D2P -21.3 D2N -22.0} line]

# Tails across the gap between the pairs, their inner heads under a tail strip of each pair and their VSS heads
# on the second pair's ring. The first pair's ring joins the second's on the axis, between the inner heads.
lassign $resistor_size(RT1) width length
set s1_strip [lindex [dict get $m1 strips] 1]
set offset [expr {$length / 2.0 + 0.28}]
lassign [resistor XRT1 [expr {$s1_strip - $offset}] $tail_y $width $length 1] rt1_inner rt1_outer
lassign [resistor XRT2 [expr {-$s1_strip + $offset}] $tail_y $width $length 1] rt2_outer rt2_inner
wire metal2 0.2 $s1_strip $m1_y $s1_strip $tail_y
stack $rt1_inner $tail_y 1 2
set s2_strip [lindex [dict get $m2 strips] 7]
wire metal2 0.2 $s2_strip $m2_y $s2_strip $tail_y
wire metal2 0.4 $s2_strip $tail_y $rt2_inner $tail_y
stack $rt2_inner $tail_y 1 2
lassign [dict get $m1 ring] left right top bottom
lassign [dict get $m2 ring] left2 right2 top2 bottom2
wire metal1 0.2 0 $bottom 0 $top2
bend metal1 0.4 $left2 $top2 $rt1_outer $tail_y
bend metal1 0.4 $right2 $top2 $rt2_outer $tail_y

# first gates: capacitor strap, bias chain and pair exit on one metal3 line
foreach {side net} {left G1P right G1N} {
    lassign [dict get $m1 exits $net] x y
    lassign $strap1($side) sx sy
    lassign $rg1($side) gx gy vx vy
    wire metal2 0.3 $x $y $x $sy
    stack $x $sy 2 3
    stack $sx $sy 3 5
    wire metal3 0.3 $sx $sy $x $sy
    stack $gx $gy 2 3
    wire metal3 0.3 $gx $gy $gx $sy
    to_vcm $vx $vy
}

# second gates
foreach {side net} {left G2N right G2P} {
    lassign [dict get $m2 exits $net] x y
    lassign $strap2($side) sx sy
    lassign $rg2($side) gx gy vx vy
    wire metal2 0.4 $x $y $x $sy
    stack $x $sy 2 3
    stack $sx $sy 3 5
    wire metal3 0.3 $sx $sy $x $sy
    stack $gx $gy 2 3
    to_vcm $vx $vy
}

# first drains: load head, drain line, then down to the second capacitor's top plate
foreach {side net line} {left D1N -5.0 right D1P -5.7} {
    lassign $rl1($side) head vdd_head
    set x [expr {$side eq "left" ? -9.2 : 9.2}]
    stack $x $head 1 2
    wire metal2 0.3 $x $head $x $line
    stack $x $line 2 3
    lassign $island2($side) ix iy
    set strips [dict get $m1 strips]
    set far [expr {$side eq "left" ? [lindex $strips end] : [lindex $strips 2]}]
    wire metal3 0.3 $ix $line $far $line
    stack $ix $line 3 4
    wire metal4 0.4 $ix $line $ix $iy
    stack $ix $iy 4 5
    to_trunk VDD $x $vdd_head
}

# second drains: load head and drain line; the third capacitors take them below. The VDD head goes up to its
# link over the first load's head.
foreach {side net line} {left D2P -21.3 right D2N -22.0} {
    lassign $rl2($side) vdd_head head
    set x [expr {$side eq "left" ? -7.5 : 7.5}]
    stack $x $head 1 2
    wire metal2 0.3 $x $head $x $line
    stack $x $line 2 3
    stack $x $vdd_head 1 2
    wire metal2 0.4 $x $vdd_head $x $vdd_link
    to_trunk VDD $x $vdd_link
}
rail VSS -22.7
ring_tie $m2 -22.7

# deciding stage: PMOS mirrors under the VDD rail, pairs A (left) and B (right) below their drain lines

set mirror_y -27.05
set pair_y -34.73

# COMP and COMPB run 1.4 um from the mirror lines, because they swing against them
set comp_line -32.0

# Each pair sits one finger pitch inwards of its mirror's centre. Its MIRA drains then rise on the mirror's VDD
# strips, which leave upwards; centred, they met the mirror's COMP drains on metal2.
set pair_offset 0.58
rail VDD -23.6
lassign $size(MM) width length fingers
lassign $size(M3) pair_width pair_length pair_fingers
foreach {side sign mir out pos neg} {left -1 MIRA COMP G3P G3N right 1 MIRB COMPB G3N G3P} {
    set dir [expr {-$sign}]
    lassign [pair_pattern $fingers $mir $mir $mir $out] gates strips
    set mm($side) [mos_block sg13_lv_pmos XMM$side [expr {$sign * 9.75}] $mirror_y [finger_width MM] $length \
        $gates $strips [list $mir -30.6 $out $comp_line] -23.6 $dir]
    ring_tie $mm($side) -23.6
    lassign [pair_pattern $pair_fingers $pos $neg $mir $out] gates strips
    set m3($side) [mos_block sg13_lv_nmos XM3$side [expr {$sign * (9.75 - $pair_offset)}] $pair_y [finger_width M3] $pair_length \
        $gates $strips [list $mir -30.6 $out $comp_line] line $dir]

    # mirror gates down to the diode's drain line, which runs from the mirror's outer end to that exit
    lassign [dict get $mm($side) exits $mir] x y
    wire metal2 0.3 $x $y $x -30.6
    stack $x -30.6 2 3
    set strips [dict get $mm($side) strips]
    wire metal3 0.3 [lindex $strips end] -30.6 $x -30.6
    wire metal3 0.3 [lindex $strips end] $comp_line [lindex $strips 0] $comp_line
}

# tails of the deciding pairs, between A and B
lassign $resistor_size(RT3) width length
foreach {side sign} {left -1 right 1} {
    set x [expr {$sign * 3.0}]
    lassign [resistor XRT3$side $x [expr {$pair_y - 1.53}] $width $length] head vss_head
    set strips [dict get $m3($side) strips]
    wire metal3 0.32 $x $pair_y [lindex $strips 0] $pair_y
    stack $x $head 1 3
    lassign [dict get $m3($side) ring] left right top bottom
    set ring_x [expr {$sign < 0 ? $right : $left}]
    bend metal1 0.4 $x $vss_head $ring_x $bottom
}

# Third capacitors and bias chains. The gate lines run across the pairs' lower ends, where only the gate exits use
# metal2; they swing against each other, so they are 1.4 um apart. The capacitors' bottom plates (the gates) end
# 0.25 um short of the COMP and COMPB lines, which the gates drive. The bias chains stand between the pairs,
# 0.32 um from each other and from the tails (EXTB.b), their VCM ends outside and clear of the COMP and COMPB
# drops; their gate ends join their lines on metal2.
set g3_y {G3P -35.8 G3N -37.2}
set vss_row -37.9
foreach {side sign net cap drain} {left -1 G3P C3P D2P right 1 G3N C3N D2N} {
    lassign [coupling_cap X$cap [expr {$sign * 17.4}] -36.6 $cap_size(C3) n] ix iy sx sy
    set line [dict get $g3_y $net]
    stack $sx $sy 3 5
    wire metal3 0.3 $sx $sy $sx $line
    lassign $rhigh_size(RG3) width length
    lassign [rhigh_chain XRG3$side [expr {$sign * 1.08}] -34.8 $width $length $rhigh_segments(RG3) [expr {$sign > 0}]] \
        vx vy gx gy
    wire metal2 0.3 $gx $gy $gx $line
    stack $gx $line 2 3
    to_vcm $vx $vy

    # drain line of the second stage out to the top plate
    set drain_line [expr {$drain eq "D2P" ? -21.3 : -22.0}]
    set strips [dict get $m2 strips]
    set far [expr {$drain eq "D2P" ? [lindex $strips 8] : [lindex $strips 4]}]
    wire metal3 0.3 $ix $drain_line $far $drain_line
    stack $ix $drain_line 3 4
    wire metal4 0.4 $ix $drain_line $ix $iy
    stack $ix $iy 4 5

    # gate exits of both pairs down to the line
    set reach [expr {$sign * 13.7}]
    foreach pair {left right} {
        lassign [dict get $m3($pair) exits $net] x y
        wire metal2 0.3 $x $y $x $line
        stack $x $line 2 3
        set reach [expr {$sign < 0 ? max($reach, $x) : min($reach, $x)}]
    }
    wire metal3 0.3 $sx $line $reach $line
    # the strap's drop and the outer exit's landing join in one piece, which leaves no notch between them
    set outer [lindex [dict get $m3($side) exits $net] 0]
    rect metal3 [expr {$sx - $sign * 0.15}] $sy [expr {$outer + $sign * 0.2}] $line
}
# The VSS rail takes the pairs' ring bottoms and the tails' VSS heads. The inverter rows' VSS strips that rise to
# it end 0.3 um under the landings of the gate exits on G3N's line.
rail VSS $vss_row
foreach side {left right} { ring_tie $m3($side) $vss_row }


# Inverter rows: NMOS under the VSS rail, PMOS above the VDD rail at the bottom, and a channel of metal3 lines
# between them. Both rows share columns, so a PMOS and an NMOS of one column have their strips and gate exit at
# the same x. Path A (COMP) is drawn at -x and path B (COMPB) is its mirror image; the output header and clamps
# sit beyond the outputs on both sides, the power-down chain's VCM column beyond them on A's side.

# The NMOS row's deepest fingers (1.6 um, see `stand`) end 0.7 um under the VSS rail, and the PMOS row's (the
# header's, 3.61 um) 0.8 um above the VDD rail
set nmos_bottom -40.2
set pmos_top -44.8
set vdd_bottom -49.21
# VDDO strap on metal3 over the VDD rail, under the output columns and the header
set vddo_y -48.91
# Seven tracks 0.6 um apart, which leaves 0.25 um from a via's 0.4 um landing to the next line, and 0.5 um from
# the rows' edges. Lines that swing against each other (DRIVE and DRIVEB, OUT and OUTB) are kept apart, and
# the order mirrors about PDI: each drive line runs beside the other path's output line. OUT and OUTB run above the
# header, because the clamps' strips come down over the header's strips.
array set channel {
    COMP -40.7 COMPB -40.7 VCM -40.7 DRIVE -41.3 OUTB -41.9 PDI -42.5
    OUT -43.1 DRIVEB -43.7 RUN -44.3
}
set channel_points [dict create]

# One device of a row with its gate on the channel side. `strips` names each source or drain strip's net from the
# inner end out; VSS and VDD strips go to the rails, VDDO strips down to their strap, the others down or up to
# their channel line. The gate pads join on metal1 and leave at gate_x on metal2 (to the channel line if the gate
# has one). `edge` moves the device's channel-side edge off the row's.
proc row_device {device name side inner width length fingers strips gate gate_x {edge ""}} {
    global nmos_bottom pmos_top vdd_bottom vddo_y channel channel_points vdd_x vss_row
    set pitch [expr {$length + 0.38}]
    set nmos [string match *nmos $device]
    if {$edge eq ""} { set edge [expr {$nmos ? $nmos_bottom : $pmos_top}] }
    set yc [expr {$nmos ? $edge + $width / 2.0 : $edge - $width / 2.0}]
    set toward [expr {$nmos ? -1 : 1}]
    set centre [expr {$side * ($inner + $fingers * $pitch / 2.0)}]
    set far [expr {$nmos ? "topc" : "botc"}]
    place $device $name $centre $yc w $width l $length nf $fingers guard 0 viagate 0 $far 0

    # gate
    set pad [expr {$yc + $toward * ($width / 2.0 + 0.22)}]
    set first [expr {$side * ($inner + 0.5 * $pitch)}]
    rect metal1 [expr {$first - $side * 0.13}] [expr {$pad - 0.08}] $gate_x [expr {$pad + 0.08}]
    stack $gate_x $pad 1 2
    if {[info exists channel($gate)]} {
        set y $channel($gate)
        wire metal2 0.4 $gate_x $pad $gate_x $y
        stack $gate_x $y 2 3
        dict lappend channel_points $gate $gate_x
    }

    # strips
    set end [expr {$yc + $toward * ($width / 2.0 - 0.03)}]
    set k 0
    foreach net $strips {
        set x [expr {$side * ($inner + $k * $pitch)}]
        if {$net eq "VSS" || $net eq "VDD"} {
            set rail [expr {$net eq "VSS" ? $vss_row : $vdd_bottom}]
            wire metal2 0.2 $x [expr {$yc - $toward * ($width / 2.0 - 0.03)}] $x $rail
            rect via1 [expr {$x - 0.1}] [expr {$rail - 0.2}] [expr {$x + 0.1}] [expr {$rail + 0.2}]
        } elseif {$net eq "VDDO"} {
            wire metal2 0.2 $x [expr {$yc - $toward * ($width / 2.0 - 0.03)}] $x [expr {$vddo_y - 0.4}]
            rect via2 [expr {$x - 0.1}] [expr {$vddo_y - 0.4}] [expr {$x + 0.1}] [expr {$vddo_y + 0.4}]
        } else {
            set y $channel($net)
            set sign [expr {$y > $end ? 1 : -1}]
            wire metal2 0.2 $x $end $x [expr {$y + $sign * 0.06}]
            stack $x $y 2 3 0.2
            dict lappend channel_points $net $x
        }
        incr k
    }
}

# alternating strips from the inner end, starting with `first`
proc alternate {count first second} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} { lappend strips [expr {$k % 2 ? $second : $first}] }
    return $strips
}

# columns: inner end of the first strip and gate exit, from the axis out
set column_inner {F 1.0 S 2.71 X 4.93 Y 6.64 O 8.35}
set column_gate {F 2.11 S 4.33 X 6.04 Y 7.75 O 11.5}

# Devices that stand into the channel, in um: the 4 um PMOS of the S and Y columns to the header's depth, and the
# 2.25 um output NMOS to the depth of the Y column's. All their own lines lie beyond their channel-side edges
# (S: COMP and the drive lines, Y: OUT and OUTB, O: the drive lines, OUT and OUTB); other lines pass over them.
set stand {MPS 0.4 MPY 0.4 MNO 0.65}

foreach {path side comp drive drive_other out out_other} {A -1 COMP DRIVE DRIVEB OUT OUTB B 1 COMPB DRIVEB DRIVE OUTB OUT} {
    foreach {key stage gate drain} [list S S $comp $drive X X $drive_other $drive Y Y $out_other $out O O $drive $out] {
        set gate_x [expr {$side * [dict get $column_gate $key]}]
        set inner [dict get $column_inner $key]
        foreach type {P N} device {sg13_lv_pmos sg13_lv_nmos} supply {VDD VSS} {
            # the output inverters and the OUT pair switch off with the header
            if {$type eq "P" && ($stage eq "Y" || $stage eq "O")} { set supply VDDO }
            set name M$type$stage
            if {$stage ne "O"} { append name $path } elseif {$path eq "B"} { append name B }
            set size_key M$type$stage
            lassign $size($size_key) width length fingers
            set edge ""
            if {[dict exists $stand $size_key]} {
                set up [dict get $stand $size_key]
                set edge [expr {$type eq "P" ? $pmos_top + $up : $nmos_bottom - $up}]
            }
            row_device $device X$name $side $inner [finger_width $size_key] $length $fingers \
                [alternate $fingers $supply $drain] $gate $gate_x $edge
        }
    }
}

# COMP and COMPB pull-ups and pull-downs of the power-down, one finger each, at the same distance from the axis
row_device sg13_lv_nmos XMNF -1 1.0 0.5 0.13 1 {VSS COMP} PDI -2.11
row_device sg13_lv_pmos XMPF 1 1.0 0.5 0.13 1 {VDD COMPB} RUN 2.11

# Output header and clamps, column H beyond each output: PD leaves between the O column's gate exit and the
# header. The header is split in two halves of 6 fingers, one a side, which LVS merges into one 12-finger device.
# Its 5 um fingers stand 1.39 um into the channel, where beyond the outputs only lines pass, so that their strips
# end 0.21 um under the A clamp's OUT strip. PD crosses on metal4 on DRIVEB's track, clear of the channel's metal3
# lines and under COMP's and COMPB's metal4 ends, and runs out to the right edge for the port.
set pd_x 12.15
set pd_y $channel(DRIVEB)
set header_inner 12.75
set header_top [expr {$pmos_top + 1.39}]
lassign $size(MPHO) width length fingers
set half_fingers [expr {$fingers / 2}]
foreach side {-1 1} half {XMPHOA XMPHOB} clamp {XMNCO XMNCOB} out {OUT OUTB} {
    row_device sg13_lv_pmos $half $side $header_inner [finger_width MPHO] $length $half_fingers \
        [alternate $half_fingers VDDO VDD] PD [expr {$side * $pd_x}] $header_top
    lassign $size(MNC) width length fingers
    row_device sg13_lv_nmos $clamp $side $header_inner [finger_width MNC] $length $fingers [list VSS $out] PD \
        [expr {$side * $pd_x}]
    lassign $size(MPHO) width length fingers
    # the gate pads leave inwards, so they join along each device
    set pitch [expr {$length + 0.38}]
    foreach count [list $half_fingers 1] pad [list [expr {$header_top + 0.22}] [expr {$nmos_bottom - 0.22}]] {
        set last [expr {$side * ($header_inner + ($count - 0.5) * $pitch)}]
        wire metal1 0.16 [expr {$side * $pd_x}] $pad [expr {$last + $side * 0.05}] $pad
    }
    wire metal2 0.4 [expr {$side * $pd_x}] $pd_y [expr {$side * $pd_x}] [expr {$nmos_bottom - 0.22}]
}
foreach side {-1 1} { stack [expr {$side * $pd_x}] $pd_y 2 4 }
wire metal4 0.4 -$pd_x $pd_y 20.8 $pd_y

# power-down chain: the reset pair in the F slots that the COMP pull-down and the COMPB pull-up leave free (MNR's
# drain on the inner strip keeps it off MPF's COMPB strip), the VCM pair beyond the header on A's side
row_device sg13_lv_pmos XMPR -1 1.0 0.5 0.13 1 {VDD RUN} PDI -2.11
row_device sg13_lv_nmos XMNR 1 1.0 0.5 0.13 1 {RUN VSS} PDI 2.11
set vcm_gate -19.79
row_device sg13_lv_pmos XMPD -1 16.81 0.5 2 1 {VDD PDI} VCM $vcm_gate
row_device sg13_lv_nmos XMND -1 16.81 0.5 0.13 1 {VSS PDI} VCM $vcm_gate

# COMP and COMPB come down on metal4 from the mirror outputs
foreach {net sign} {COMP -1 COMPB 1} {
    set x [expr {$sign * 2.3}]
    stack $x $comp_line 3 4
    wire metal4 0.4 $x $comp_line $x $channel($net)
    stack $x $channel($net) 3 4
    dict lappend channel_points $net $x
}

# VCM from its metal5 trunk to the chain's gates
wire metal5 0.4 $vcm_x $channel(VCM) -$vcm_x $channel(VCM)
# On metal4 beyond the trunk, under the edge of the A side's third capacitor, whose bottom plate is on metal5. A
# stub of it under the B side's capacitor gives both bottom plates (G3P and G3N) the same load.
foreach side {-1 1} {
    stack [expr {$side * $vcm_x}] $channel(VCM) 4 5
    wire metal4 0.4 [expr {$side * $vcm_x}] $channel(VCM) [expr {-$side * $vcm_gate}] $channel(VCM)
}
stack $vcm_gate $channel(VCM) 3 4
dict unset channel_points VCM

# channel lines
dict for {net xs} $channel_points {
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.05}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.05}]
    wire metal3 0.3 $low $channel($net) $high $channel($net)
}

# substrate ties under the VSS rail beside the pairs' rings (ties themselves), clear of the tails' VSS heads
foreach {from to} {-17.0 -14.8 -1.8 1.8 14.8 17.0} {
    substrate_tie [expr {($from + $to) / 2.0}] $vss_row [expr {$to - $from}]
}

# one NWell over the PMOS row, raised over the standing PMOS and the header halves, and its tap under the VDD rail
rect nwell -20.0 [expr {$vdd_bottom - 0.6}] 20.0 [expr {$pmos_top + 0.4}]
foreach side {-1 1} {
    rect nwell [expr {$side * 2.1}] [expr {$pmos_top + 0.4}] [expr {$side * 7.8}] [expr {$pmos_top + 0.8}]
    rect nwell [expr {$side * 12.3}] [expr {$pmos_top + 0.4}] [expr {$side * 16.3}] [expr {$header_top + 0.4}]
}
rect nsd -16.9 [expr {$vdd_bottom - 0.3}] 16.9 [expr {$vdd_bottom + 0.3}]
rect nsc -16.8 [expr {$vdd_bottom - 0.1}] 16.8 [expr {$vdd_bottom + 0.1}]
rail VDD $vdd_bottom $vss_x

# VDDO strap: 1.2 um of metal3 for the outputs' rising current, between the headers' outer strips, which joins
# both halves into one net
rect metal3 -16.01 [expr {$vddo_y - 0.6}] 16.01 [expr {$vddo_y + 0.6}]

# Supply trunks down both edges and the VCM trunk on metal5. The VSS trunk stops at its last rail and the VDD trunk
# steps out into its place, which leaves the VCM column room beyond the header.
set step_y [expr {$vss_row - 1.0}]
foreach side {-1 1} {
    wire metal2 0.6 [expr {$side * $vss_x}] $vdd_link [expr {$side * $vss_x}] $vss_row
    wire metal2 0.6 [expr {$side * $vdd_x}] $vdd_link [expr {$side * $vdd_x}] $step_y
    wire metal2 0.6 [expr {$side * $vdd_x}] $step_y [expr {$side * $vss_x}] $step_y
    wire metal2 0.6 [expr {$side * $vss_x}] $step_y [expr {$side * $vss_x}] [expr {$vdd_bottom - 0.3}]
}
set vcm_top [lindex $rg1(left) 3]
wire metal5 0.4 -$vcm_x $vcm_top -$vcm_x $channel(VCM)
wire metal5 0.4 $vcm_x $vcm_top $vcm_x $channel(VCM)

# ports
lassign $island1(left) x y
port_label metal5 $x $y INP
lassign $island1(right) x y
port_label metal5 $x $y INN
port_label metal2 [expr {-$vss_x}] $vss_row VSS
port_label metal2 [expr {-$vdd_x}] -23.6 VDD
port_label metal5 -$vcm_x $vss_row VCM
port_label metal3 -10.9 $channel(OUT) OUT
port_label metal3 10.9 $channel(OUTB) OUTB
port_label metal4 20.5 $pd_y PD

save blq_s2c
gds write blq_s2c
quit -noprompt
