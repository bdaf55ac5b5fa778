# ---------------------------------------------------------------------------
# preamp.tcl    bulk-driven preamplifier layout
# ---------------------------------------------------------------------------

drc off
snap internal
units microns
load preamp

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# M1 and M2 are two halves each of pair_nf fingers. A matched row reads
# left to right with D for a dummy: A is M3, M5 or M7 and B is M4, M6 or
# M8. Two fingers that share a drain make a unit, so each pattern holds
# whole units and begins and ends on a source.

set pair_w          4
set pair_l          0.4
set pair_nf         4
set load_w          1
set load_l          1
set load_pattern    {D A A B B B B A A D}
set mirror_w        2
set mirror_pattern  {D A A B B B B A A D}
set pmirror_w       2
set pmirror_l       1
set pmirror_pattern {D A A B B B B A A D}
set clamp_w         4
set clamp_l         0.5

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# Every MOS is drawn with its gate contacts on top only and without vias,
# so the generator leaves 0.26 um Metal1 strips on each diffusion and one
# 0.16 um pad on each gate. The offsets below follow from that.

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc hbus {layer yc x0 x1} {
    rect $layer $x0 [expr {$yc - 0.15}] $x1 [expr {$yc + 0.15}]
}

proc strap {x y0 y1} {
    rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc mos {name type x y w l nf} {
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    if {$type eq "pmos"} {
        set left [expr {$x + 0.31}]
        set bottom [expr {$y + 0.31}]
    } else {
        set left $x
        set bottom [expr {$y + 0.18}]
    }
    return [dict create left $left bottom $bottom w $w l $l nf $nf pitch [expr {$l + 0.38}]]
}

proc strip {device k} {
    dict with device {}
    return [expr {$left + 0.15 + $k * $pitch}]
}

proc gate {device j} {
    dict with device {}
    return [expr {$left + 0.15 + ($j + 0.5) * $pitch}]
}

proc pad_bottom {device} {
    dict with device {}
    return [expr {$bottom + $w + 0.14}]
}

proc pad_half {device} {
    return [expr {([dict get $device l] - 0.04) / 2.0}]
}

# Metal1 from the pad of finger j up to top, 0.3 um wide above the pad so
# that it couples little to its neighbours and to the buses it passes
proc gate_stub {device j top} {
    set x [gate $device $j]
    set half [pad_half $device]
    set y [expr {[pad_bottom $device] + 0.3}]
    rect m1 [expr {$x - $half}] [pad_bottom $device] [expr {$x + $half}] [expr {min($y, $top)}]
    if {$top > $y} {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    }
}

# Metal1 over every pad of the device, 0.3 um tall
proc gate_bar {device} {
    set half [pad_half $device]
    set x0 [expr {[gate $device 0] - $half}]
    set x1 [expr {[gate $device [expr {[dict get $device nf] - 1}]] + $half}]
    set y0 [pad_bottom $device]
    rect m1 $x0 $y0 $x1 [expr {$y0 + 0.3}]
    return [expr {$y0 + 0.15}]
}

# Diffusion strip k extended down to y
proc strip_down {device k y} {
    set x [strip $device $k]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[dict get $device bottom] + 0.1}]
}

proc vias_on_strips {device strips yc} {
    foreach k $strips {
        via1 [strip $device $k] $yc
    }
}

proc vias_on_gates {device gates yc} {
    foreach j $gates {
        via1 [gate $device $j] $yc
    }
}

# N-well tie strip, Metal1 0.3 um tall
proc ntap {x0 x1 yc} {
    rect nsc $x0 [expr {$yc - 0.08}] $x1 [expr {$yc + 0.08}]
    rect nsd [expr {$x0 - 0.07}] [expr {$yc - 0.15}] [expr {$x1 + 0.07}] [expr {$yc + 0.15}]
    rect m1 [expr {$x0 - 0.05}] [expr {$yc - 0.15}] [expr {$x1 + 0.05}] [expr {$yc + 0.15}]
}

# P+ guard ring on the given centre line
proc guard_ring {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    sg13g2::subconn_guard_draw
}

# Via1 on Metal1 at y, Via2 to Metal3 0.3 um above it
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
    via2 $x [expr {$y + 0.3}]
}

proc port_label {name layer x y} {
    box values $x $y $x $y
    label $name center $layer
}

proc indices {first last {step 1}} {
    set list {}
    for {set k $first} {$k <= $last} {incr k $step} {
        lappend list $k
    }
    return $list
}

# ---------------------------------------------------------------------------
# Matched rows
# ---------------------------------------------------------------------------

# One device centred on xc, its fingers named by pattern
proc row {name type xc bottom w l pattern} {
    set nf [llength $pattern]
    set width [expr {$nf * ($l + 0.38) + 0.3}]
    set x [expr {$xc - $width / 2.0}]
    if {$type eq "pmos"} {
        set device [mos $name pmos [expr {$x - 0.31}] [expr {$bottom - 0.31}] $w $l $nf]
    } else {
        set device [mos $name nmos $x [expr {$bottom - 0.18}] $w $l $nf]
    }
    dict set device pattern $pattern
    dict set device width $width
    return $device
}

# Strips of one role: S for the rail, A or B for that device's drains
proc row_strips {device role} {
    set pattern [dict get $device pattern]
    set strips {}
    for {set k 0} {$k <= [llength $pattern]} {incr k} {
        set left  [lindex $pattern [expr {$k - 1}]]
        set right [lindex $pattern $k]
        if {$k % 2 == 1 || $left in {"" D} || $right in {"" D}} {
            set net S
        } elseif {$left eq $right} {
            set net $left
        } else {
            error "row pattern $pattern: fingers [expr {$k - 1}] and $k would share a drain"
        }
        if {$net eq $role} {
            lappend strips $k
        }
    }
    return $strips
}

proc row_gates {device role} {
    set gates {}
    set j 0
    foreach finger [dict get $device pattern] {
        if {$finger eq $role} {
            lappend gates $j
        }
        incr j
    }
    return $gates
}

proc row_end {device} {
    return [strip $device [llength [dict get $device pattern]]]
}

# End dummies: each gate pad joined to its outer strip above the diffusion
proc tie_dummies {device} {
    set last [expr {[llength [dict get $device pattern]] - 1}]
    set half [pad_half $device]
    set y0 [expr {[dict get $device bottom] + [dict get $device w] - 0.3}]
    set pad [pad_bottom $device]
    set y1 [expr {$pad + 0.3}]

    set x [strip $device 0]
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect m1 [expr {$x - 0.13}] $pad [expr {[gate $device 0] + $half}] $y1

    set x [row_end $device]
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect m1 [expr {[gate $device $last] - $half}] $pad [expr {$x + 0.13}] $y1
}

# NMOS row with A and B gates apart. Sources go down to a rail 1.2 um
# below the diffusion, A drains to a bus over it and B drains to a bus
# under it, so a 1 um finger needs only one bus across its strips. The
# gate buses are gate_pitch apart, because d1 to d2 coupling counts twice
# in the decision.
proc route_split_row {device gate_pitch} {
    set bottom    [dict get $device bottom]
    set rail_y    [expr {$bottom - 1.2}]
    set drain_a_y [expr {$bottom + [dict get $device w] / 2.0}]
    set drain_b_y [expr {$bottom - 0.55}]
    set gate_a_y  [expr {[pad_bottom $device] + 0.15}]
    set gate_b_y  [expr {$gate_a_y + $gate_pitch}]

    foreach k [row_strips $device S] {
        strip_down $device $k [expr {$rail_y - 0.15}]
    }
    foreach k [row_strips $device B] {
        strip_down $device $k [expr {$drain_b_y - 0.15}]
    }
    vias_on_strips $device [row_strips $device A] $drain_a_y
    vias_on_strips $device [row_strips $device B] $drain_b_y

    foreach j [row_gates $device A] {
        gate_stub $device $j [expr {$gate_a_y + 0.15}]
    }
    foreach j [row_gates $device B] {
        gate_stub $device $j [expr {$gate_b_y + 0.15}]
    }
    vias_on_gates $device [row_gates $device A] $gate_a_y
    vias_on_gates $device [row_gates $device B] $gate_b_y
    tie_dummies $device

    foreach y [list $drain_a_y $drain_b_y $gate_a_y $gate_b_y] {
        hbus m2 $y [strip $device 0] [row_end $device]
    }
    return [dict create rail $rail_y drain_a $drain_a_y drain_b $drain_b_y \
                gate_a $gate_a_y gate_b $gate_b_y]
}

# ---------------------------------------------------------------------------
# Input pair, D A B B A D
# ---------------------------------------------------------------------------
# Each half of M1 (A) and M2 (B) sits in its own n-well, which is the
# input. The pair's active area starts at y = 0. Wells of different nets
# are kept 1.9 um apart, because the deck asks 1.8 um (NW.b1) and derives
# an nBuLay under every wide well, which this gap also clears.

set well_gap 1.9
set pair_pitch [expr {$pair_l + 0.38}]
set half_well [expr {$pair_nf * $pair_pitch + 0.30 + 0.62}]
set dummy_well [expr {$pair_pitch + 0.30 + 0.62}]
set pair_drains  [indices 0 $pair_nf 2]
set pair_sources [indices 1 $pair_nf 2]
set pair_gates   [indices 0 [expr {$pair_nf - 1}]]

set b2_left [expr {$well_gap / 2.0}]
set a2_left [expr {$b2_left + $half_well + $well_gap}]
set d2_left [expr {$a2_left + $half_well + $well_gap}]
set b1_left [expr {-$b2_left - $half_well}]
set a1_left [expr {-$a2_left - $half_well}]
set d1_left [expr {-$d2_left - $dummy_well}]

set a1 [mos pair_a1 pmos $a1_left -0.31 $pair_w $pair_l $pair_nf]
set b1 [mos pair_b1 pmos $b1_left -0.31 $pair_w $pair_l $pair_nf]
set b2 [mos pair_b2 pmos $b2_left -0.31 $pair_w $pair_l $pair_nf]
set a2 [mos pair_a2 pmos $a2_left -0.31 $pair_w $pair_l $pair_nf]
set dummy_left [mos pair_dummy_left  pmos $d1_left -0.31 $pair_w $pair_l 1]
set dummy_right [mos pair_dummy_right pmos $d2_left -0.31 $pair_w $pair_l 1]

# wells reach down over their ties
set tap_y  -0.8
set well_bottom -1.3
set well_top [expr {$pair_w + 0.31}]
foreach {left width} [list $d1_left $dummy_well $a1_left $half_well $b1_left $half_well \
                           $b2_left $half_well $a2_left $half_well $d2_left $dummy_well] {
    set right [expr {$left + $width}]
    rect nwell $left $well_bottom $right $well_top
    ntap [expr {$left + 0.41}] [expr {$right - 0.41}] $tap_y
}

# drains, sources
set d1_y [expr {0.2 * $pair_w}]
set vs_y [expr {0.5 * $pair_w}]
set d2_y [expr {0.8 * $pair_w}]
set bus_left  [expr {[strip $a1 0] - 0.3}]
set bus_right [expr {[strip $a2 $pair_nf] + 0.3}]
foreach y [list $d1_y $vs_y $d2_y] {
    hbus m2 $y $bus_left $bus_right
}
foreach half [list $a1 $a2] {
    vias_on_strips $half $pair_drains $d1_y
    vias_on_strips $half $pair_sources $vs_y
}
foreach half [list $b1 $b2] {
    vias_on_strips $half $pair_drains $d2_y
    vias_on_strips $half $pair_sources $vs_y
}

# gates, g1 on the lower bus and g2 on the upper one
set g1_y [expr {[pad_bottom $a1] + 0.15}]
set g2_y [expr {$g1_y + 0.6}]
foreach half [list $a1 $a2] {
    gate_bar $half
    vias_on_gates $half $pair_gates $g1_y
}
foreach half [list $b1 $b2] {
    set half_pad [pad_half $half]
    rect m1 [expr {[gate $half 0] - $half_pad}] [pad_bottom $half] \
            [expr {[gate $half [expr {$pair_nf - 1}]] + $half_pad}] [expr {$g2_y + 0.15}]
    vias_on_gates $half $pair_gates $g2_y
}

# INP ties joined below the wells, INN ties joined across the centre gap
# Extracted, INP carries 4.4 fF and INN 2.9 fF. Magic counts the gate area
# over each well as poly overlap, which is most of the 1.7 fF from g1 to
# INP, on top of the model's own gate capacitance. The INP bus under the
# wells adds 1.0 fF to VSS, where INN's short Metal1 adds 0.4 fF.
set inp_y -1.75
foreach half [list $a1 $a2] {
    set x [strip $half [expr {$pair_nf / 2}]]
    rect m1 [expr {$x - 0.15}] [expr {$inp_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
    via1 $x $inp_y
}
hbus m2 $inp_y [expr {[strip $a1 [expr {$pair_nf / 2}]] - 0.3}] \
               [expr {[strip $a2 [expr {$pair_nf / 2}]] + 0.3}]
rect m1 [expr {$b1_left + $half_well - 0.5}] [expr {$tap_y - 0.15}] \
        [expr {$b2_left + 0.5}] [expr {$tap_y + 0.15}]

# Dummies: strips, gate and well all on VDD. One Metal1 cap joins the
# strips to the gate pad, so no via sits under the g1 and g2 buses.
foreach dummy [list $dummy_left $dummy_right] {
    set bottom [dict get $dummy bottom]
    rect m1 [expr {[strip $dummy 0] - 0.13}] [expr {$bottom + $pair_w - 0.5}] \
            [expr {[strip $dummy 1] + 0.13}] [expr {[pad_bottom $dummy] + 0.16}]
    strip_down $dummy 0 [expr {$tap_y - 0.15}]
    strip_down $dummy 1 [expr {$tap_y - 0.15}]
}

set pair_ring_bottom -2.4
set pair_ring_top    [expr {$g2_y + 0.8}]
set pair_ring_x      [expr {$d2_left + $dummy_well + 0.9}]
guard_ring -$pair_ring_x $pair_ring_bottom $pair_ring_x $pair_ring_top

# ---------------------------------------------------------------------------
# NMOS loads and x2 mirrors
# ---------------------------------------------------------------------------
# M3 M4 in one row and M5 M6 in the row below, each common centroid and
# ended by a VSS dummy, so no active finger meets a diffusion edge and both
# halves sit at the same mean distance from the row ends and the ring. M5
# and M6 take the same fingers and places as M3 and M4 at twice the width,
# which sets the x2 ratio. A 1 um M5 finger was tried first: its 25 um row
# added 4 fF to outa and slowed the decision from 21.3 to 25.6 ns at typ.

set gate_pitch    1.2
set load_bottom   [expr {-4.5 - $gate_pitch}]
set mirror_bottom [expr {$load_bottom - 2.0 - $mirror_w - $gate_pitch}]
set loads  [row loads  nmos 0 $load_bottom   $load_w   $load_l $load_pattern]
set mirror [row mirror nmos 0 $mirror_bottom $mirror_w $load_l $mirror_pattern]
set load_bus   [route_split_row $loads  $gate_pitch]
set mirror_bus [route_split_row $mirror $gate_pitch]

set nmos_ring_x      [expr {[dict get $mirror width] / 2.0 + 0.63}]
set nmos_ring_bottom [dict get $mirror_bus rail]
guard_ring -$nmos_ring_x $nmos_ring_bottom $nmos_ring_x $pair_ring_bottom

# ---------------------------------------------------------------------------
# Clamp
# ---------------------------------------------------------------------------
# MK1 MK2 MK1 MK2 in a ring of its own beside the mirrors, so that both
# NMOS rows keep the same ring on either side. Its strips sit on the outa
# and g78 buses of the M5 M6 row. The ring keeps clear of the M7 M8 well.

set clamp_bottom [expr {$mirror_bottom - 2.0}]
set pmirror_well [expr {[llength $pmirror_pattern] * ($pmirror_l + 0.38) / 2.0 + 0.46}]
set clamp_ring_left [expr {max($nmos_ring_x, $pmirror_well + 1.0)}]
set clamp [mos clamp nmos [expr {$clamp_ring_left + 0.65}] [expr {$clamp_bottom - 0.18}] \
               $clamp_w $clamp_l 4]
set clamp_ring_x [expr {[strip $clamp 4] + 0.15 + 0.65}]
guard_ring $clamp_ring_left [expr {$clamp_bottom - 0.6}] $clamp_ring_x $pair_ring_bottom
hbus m1 [dict get $load_bus rail] -$nmos_ring_x $clamp_ring_left

set mirror_outa_y [dict get $mirror_bus drain_a]
set mirror_g78_y  [dict get $mirror_bus drain_b]
hbus m2 $mirror_outa_y [row_end $mirror] [expr {[strip $clamp 3] + 0.15}]
hbus m2 $mirror_g78_y  [row_end $mirror] [expr {[strip $clamp 4] + 0.15}]
vias_on_strips $clamp {1 3}   $mirror_outa_y
vias_on_strips $clamp {0 2 4} $mirror_g78_y

# gates, MK1 on outa and MK2 on g78
set clamp_outa_y [expr {[pad_bottom $clamp] + 0.15}]
set clamp_g78_y  [expr {$clamp_outa_y + $gate_pitch}]
foreach j {0 2} {
    gate_stub $clamp $j [expr {$clamp_outa_y + 0.15}]
}
foreach j {1 3} {
    gate_stub $clamp $j [expr {$clamp_g78_y + 0.15}]
}
vias_on_gates $clamp {0 2} $clamp_outa_y
vias_on_gates $clamp {1 3} $clamp_g78_y
hbus m2 $clamp_outa_y [expr {[gate $clamp 0] - 0.3}] [expr {[gate $clamp 3] + 0.3}]
hbus m2 $clamp_g78_y  [expr {[gate $clamp 0] - 0.3}] [expr {[gate $clamp 3] + 0.3}]

set x [gate $clamp 1]
strap $x $mirror_outa_y $clamp_outa_y
via2 $x $mirror_outa_y
via2 $x $clamp_outa_y
set x [gate $clamp 2]
strap $x $mirror_g78_y $clamp_g78_y
via2 $x $mirror_g78_y
via2 $x $clamp_g78_y

# ---------------------------------------------------------------------------
# PMOS mirror
# ---------------------------------------------------------------------------

set pmirror_bottom [expr {$nmos_ring_bottom - 3.2}]
set pmirror [row pmirror pmos 0 $pmirror_bottom $pmirror_w $pmirror_l $pmirror_pattern]
set pmirror_tap_y [expr {$pmirror_bottom - 0.8}]
rect nwell -$pmirror_well [expr {$pmirror_bottom - 1.3}] \
            $pmirror_well [expr {$pmirror_bottom + $pmirror_w + 0.31}]
ntap [expr {-$pmirror_well + 0.41}] [expr {$pmirror_well - 0.41}] $pmirror_tap_y
foreach k [row_strips $pmirror S] {
    strip_down $pmirror $k [expr {$pmirror_tap_y - 0.15}]
}

set pmirror_g78_y  [expr {$pmirror_bottom + 0.5}]
set pmirror_outa_y [expr {$pmirror_bottom + 1.5}]
hbus m2 $pmirror_g78_y  [strip $pmirror 0] [row_end $pmirror]
hbus m2 $pmirror_outa_y [strip $pmirror 0] [row_end $pmirror]
vias_on_strips $pmirror [row_strips $pmirror A] $pmirror_g78_y
vias_on_strips $pmirror [row_strips $pmirror B] $pmirror_outa_y

# one gate bar over the active fingers, the dummies tied apart
set pmirror_gates [lsort -integer [concat [row_gates $pmirror A] [row_gates $pmirror B]]]
set half [pad_half $pmirror]
set x0 [expr {[gate $pmirror [lindex $pmirror_gates 0]] - $half}]
set x1 [expr {[gate $pmirror [lindex $pmirror_gates end]] + $half}]
set pmirror_gate_y [expr {[pad_bottom $pmirror] + 0.15}]
rect m1 $x0 [pad_bottom $pmirror] $x1 [expr {$pmirror_gate_y + 0.15}]
vias_on_gates $pmirror $pmirror_gates $pmirror_gate_y
hbus m2 $pmirror_gate_y $x0 $x1
tie_dummies $pmirror

# ---------------------------------------------------------------------------
# Cascoded tail
# ---------------------------------------------------------------------------

set tail_bottom [expr {$pair_ring_top + 2.11}]
set tail_source [mos tail_source pmos -18.68 [expr {$tail_bottom - 0.31}] 4 2 6]
set tail_cascode [mos tail_cascode pmos -3.10 [expr {$tail_bottom - 0.31}] 4 0.5 6]
set tail_tap_y [expr {$tail_bottom - 0.8}]
rect nwell -18.68 [expr {$tail_bottom - 1.3}] 3.10 [expr {$tail_bottom + 4.31}]
ntap -18.27 2.69 $tail_tap_y
foreach k {0 2 4 6} {
    strip_down $tail_source $k [expr {$tail_tap_y - 0.15}]
}

set tail_bus_y [expr {$tail_bottom + 1.2}]
set tail_vs_y  [expr {$tail_bottom + 2.6}]
hbus m2 $tail_bus_y [expr {[strip $tail_source 1] - 0.3}] [expr {[strip $tail_cascode 6] + 0.3}]
hbus m2 $tail_vs_y  [expr {[strip $tail_cascode 1] - 0.3}] [expr {[strip $tail_cascode 5] + 0.3}]
vias_on_strips $tail_source  {1 3 5}   $tail_bus_y
vias_on_strips $tail_cascode {0 2 4 6} $tail_bus_y
vias_on_strips $tail_cascode {1 3 5}   $tail_vs_y
set pbias_y [gate_bar $tail_source]
set pcasc_y [gate_bar $tail_cascode]

# ---------------------------------------------------------------------------
# Gate resistors
# ---------------------------------------------------------------------------
# The top terminal of each sits on its gate bus, so XRG2 is 0.6 um higher.

set rg1_x [expr {$pair_ring_x + 1.6}]
set rg2_x [expr {$rg1_x + 1.8}]
set rg1_bottom [expr {$g1_y - 12.28 - 12.61}]
set rg2_bottom [expr {$g2_y - 12.28 - 12.61}]
foreach {name x bottom} [list rg1 $rg1_x $rg1_bottom rg2 $rg2_x $rg2_bottom] {
    box values [expr {$x - 0.7}] $bottom [expr {$x - 0.7}] $bottom
    magic::gencell sg13g2::rppd $name w 1 l 24 bar 0 guard 0 doports 0
}
hbus m2 $g1_y $bus_left $rg1_x
hbus m2 $g2_y $bus_left $rg2_x
rect m2 [expr {$rg1_x - 0.43}] [expr {$rg1_bottom + 0.185}] \
        [expr {$rg2_x + 0.43}] [expr {$rg2_bottom + 0.555}]

# Magic writes rppd without EXTBlock, so it is given as a mask hint over
# both resistors, 0.2 um beyond their salicide block. The hint is read in
# microns.
select top cell
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
    [expr {$rg1_x - 0.9}] [expr {$rg1_bottom - 0.2}] \
    [expr {$rg2_x + 0.9}] [expr {$rg2_bottom + 25.42}]]

# ---------------------------------------------------------------------------
# Straps between the rows
# ---------------------------------------------------------------------------

set vdd_x [gate $dummy_right 0]

strap 0.44 $vs_y $tail_vs_y
via2 0.44 $vs_y
via2 0.44 $tail_vs_y

# d1 and d2 down to both NMOS rows
set d1_stops [list [dict get $mirror_bus gate_a] [dict get $load_bus drain_a] \
                   [dict get $load_bus gate_a] $d1_y]
strap -1.7 [lindex $d1_stops 0] $d1_y
foreach y $d1_stops {
    via2 -1.7 $y
}

set d2_stops [list [dict get $mirror_bus gate_b] [dict get $load_bus drain_b] \
                   [dict get $load_bus gate_b] $d2_y]
strap 1.7 [lindex $d2_stops 0] $d2_y
foreach y $d2_stops {
    via2 1.7 $y
}

# outa and g78 from the M5 M6 row down to the PMOS mirror
strap -1.0 $pmirror_outa_y $mirror_outa_y
via2 -1.0 $pmirror_outa_y
via2 -1.0 $mirror_outa_y

strap 1.0 $pmirror_g78_y $mirror_g78_y
via2 1.0 $pmirror_g78_y
via2 1.0 $pmirror_gate_y
via2 1.0 $mirror_g78_y

# VDD down both sides, through the dummies' ties
rect m1 [expr {-$vdd_x - 0.3}] [expr {$pmirror_tap_y - 0.15}] [expr {-$pmirror_well + 0.41}] \
        [expr {$pmirror_tap_y + 0.15}]
rect m1 [expr {-$vdd_x - 0.3}] [expr {$tail_tap_y - 0.15}] [expr {$vdd_x + 0.3}] [expr {$tail_tap_y + 0.15}]
strap -$vdd_x $pmirror_tap_y [expr {$tail_tap_y + 0.45}]
strap  $vdd_x $tap_y   [expr {$tail_tap_y + 0.45}]
foreach x [list -$vdd_x $vdd_x] {
    stack $x $tap_y
    stack $x $tail_tap_y
}
stack -$vdd_x $pmirror_tap_y

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

port_label VDD   m1 10.0 $tail_tap_y
port_label VSS   m1 0.0 $nmos_ring_bottom
port_label INP   m2 0.0 $inp_y
port_label INN   m1 0.0 $tap_y
port_label vg    m2 [expr {($rg1_x + $rg2_x) / 2.0}] [expr {$rg2_bottom + 0.4}]
port_label g1    m2 [expr {$pair_ring_x - 1.0}] $g1_y
port_label g2    m2 [expr {$pair_ring_x - 1.0}] $g2_y
port_label pbias m1 -11.0 $pbias_y
port_label pcasc m1 0.0 $pcasc_y
port_label outa  m3 -1.0 [expr {$nmos_ring_bottom - 0.5}]
port_label g78   m3 1.0 [expr {$nmos_ring_bottom - 0.5}]

select top cell
gds write preamp.gds
quit -noprompt
