# ---------------------------------------------------------------------------
# preamp.tcl    bulk-driven preamplifier layout
# ---------------------------------------------------------------------------

drc off
snap internal
units microns
load preamp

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

# Metal1 from the pad of finger j up to top
proc gate_stub {device j top} {
    set x [gate $device $j]
    set half [pad_half $device]
    rect m1 [expr {$x - $half}] [pad_bottom $device] [expr {$x + $half}] $top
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

# ---------------------------------------------------------------------------
# Input pair, D A B B A D
# ---------------------------------------------------------------------------
# Each half of M1 (A) and M2 (B) sits in its own n-well, which is the
# input. The pair's active area starts at y = 0. Wells of different nets
# are kept 1.9 um apart, because the deck asks 1.8 um (NW.b1) and derives
# an nBuLay under every wide well, which this gap also clears.

set pair_w   10
set pair_nf  4
set well_gap 1.9
set half_well [expr {$pair_nf * 1.38 + 0.30 + 0.62}]
set dummy_well [expr {1.38 + 0.30 + 0.62}]

set b2_left [expr {$well_gap / 2.0}]
set a2_left [expr {$b2_left + $half_well + $well_gap}]
set d2_left [expr {$a2_left + $half_well + $well_gap}]
set b1_left [expr {-$b2_left - $half_well}]
set a1_left [expr {-$a2_left - $half_well}]
set d1_left [expr {-$d2_left - $dummy_well}]

set a1 [mos pair_a1 pmos $a1_left -0.31 $pair_w 1 $pair_nf]
set b1 [mos pair_b1 pmos $b1_left -0.31 $pair_w 1 $pair_nf]
set b2 [mos pair_b2 pmos $b2_left -0.31 $pair_w 1 $pair_nf]
set a2 [mos pair_a2 pmos $a2_left -0.31 $pair_w 1 $pair_nf]
set dummy_left [mos pair_dummy_left  pmos $d1_left -0.31 $pair_w 1 1]
set dummy_right [mos pair_dummy_right pmos $d2_left -0.31 $pair_w 1 1]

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
set d1_y 2.0
set vs_y 5.0
set d2_y 8.0
set bus_left  [expr {[strip $a1 0] - 0.3}]
set bus_right [expr {[strip $a2 $pair_nf] + 0.3}]
foreach y [list $d1_y $vs_y $d2_y] {
    hbus m2 $y $bus_left $bus_right
}
foreach half [list $a1 $a2] {
    vias_on_strips $half {0 2 4} $d1_y
    vias_on_strips $half {1 3} $vs_y
}
foreach half [list $b1 $b2] {
    vias_on_strips $half {0 2 4} $d2_y
    vias_on_strips $half {1 3} $vs_y
}

# gates, g1 on the lower bus and g2 on the upper one
set g1_y [expr {[pad_bottom $a1] + 0.15}]
set g2_y [expr {$g1_y + 0.6}]
foreach half [list $a1 $a2] {
    gate_bar $half
    vias_on_gates $half {0 1 2 3} $g1_y
}
foreach half [list $b1 $b2] {
    set half_pad [pad_half $half]
    rect m1 [expr {[gate $half 0] - $half_pad}] [pad_bottom $half] \
            [expr {[gate $half 3] + $half_pad}] [expr {$g2_y + 0.15}]
    vias_on_gates $half {0 1 2 3} $g2_y
}

# INP ties joined below the wells, INN ties joined across the centre gap
# Extracted, INP carries 11.5 fF and INN 9.7 fF. Magic counts the gate area
# over each well as poly overlap (7.0 fF of the 8.2 fF from g1 to INP), on
# top of the model's own gate capacitance. The INP bus under the wells adds
# 1.6 fF to VSS, where INN's short Metal1 adds 0.5 fF.
set inp_y -1.75
foreach half [list $a1 $a2] {
    set x [expr {[strip $half 2]}]
    rect m1 [expr {$x - 0.15}] [expr {$inp_y - 0.15}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
    via1 $x $inp_y
}
hbus m2 $inp_y [expr {[strip $a1 2] - 0.3}] [expr {[strip $a2 2] + 0.3}]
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
# NMOS loads, x2 mirrors and clamp
# ---------------------------------------------------------------------------
# M3 M4 share a source, M5 M6 M6 M5 share two, MK1 MK2 share outa.

set nmos_bottom -12.1
set nmos_origin  [expr {$nmos_bottom - 0.18}]
set loads  [mos loads  nmos -6.97 $nmos_origin 4 1 2]
set mirror [mos mirror nmos -2.91 $nmos_origin 4 1 4]
set clamp  [mos clamp  nmos  3.91 $nmos_origin 8 0.5 2]

set nmos_ring_bottom [expr {$nmos_bottom - 0.6}]
guard_ring -7.6 $nmos_ring_bottom 6.6 $pair_ring_bottom

strip_down $loads 1 $nmos_ring_bottom
strip_down $mirror 1 $nmos_ring_bottom
strip_down $mirror 3 $nmos_ring_bottom

set nmos_d1_y   [expr {$nmos_bottom + 0.7}]
set nmos_d2_y   [expr {$nmos_bottom + 1.5}]
set nmos_outa_y [expr {$nmos_bottom + 2.3}]
set nmos_g78_y  [expr {$nmos_bottom + 3.1}]
hbus m2 $nmos_d1_y   -7.0 -1.4
hbus m2 $nmos_d2_y   -4.4  2.3
hbus m2 $nmos_outa_y -3.0  5.2
hbus m2 $nmos_g78_y  -0.3  6.1
vias_on_strips $loads  {0}   $nmos_d1_y
vias_on_strips $loads  {2}   $nmos_d2_y
vias_on_strips $mirror {0 4} $nmos_outa_y
vias_on_strips $clamp  {1}   $nmos_outa_y
vias_on_strips $mirror {2}   $nmos_g78_y
vias_on_strips $clamp  {0 2} $nmos_g78_y

# gates of M3 M5 on d1, of M4 M6 on d2
set gate_d1_y [expr {[pad_bottom $loads] + 0.15}]
set gate_d2_y [expr {$gate_d1_y + 0.6}]
gate_stub $loads 0 [expr {$gate_d1_y + 0.15}]
gate_stub $mirror 0 [expr {$gate_d1_y + 0.15}]
gate_stub $mirror 3 [expr {$gate_d1_y + 0.15}]
gate_stub $loads 1 [expr {$gate_d2_y + 0.15}]
gate_stub $mirror 1 [expr {$gate_d2_y + 0.15}]
gate_stub $mirror 2 [expr {$gate_d2_y + 0.15}]
vias_on_gates $loads {0} $gate_d1_y
vias_on_gates $mirror {0 3} $gate_d1_y
vias_on_gates $loads {1} $gate_d2_y
vias_on_gates $mirror {1 2} $gate_d2_y
hbus m2 $gate_d1_y -6.7 2.6
hbus m2 $gate_d2_y -5.3 2.3

# clamp gates, MK1 on outa and MK2 on g78
set clamp_outa_y [expr {[pad_bottom $clamp] + 0.15}]
set clamp_g78_y  [expr {$clamp_outa_y + 0.6}]
gate_stub $clamp 0 [expr {$clamp_outa_y + 0.15}]
gate_stub $clamp 1 [expr {$clamp_g78_y + 0.15}]
vias_on_gates $clamp {0} $clamp_outa_y
vias_on_gates $clamp {1} $clamp_g78_y
hbus m2 $clamp_outa_y -1.3 4.8
hbus m2 $clamp_g78_y   0.7 5.7

# ---------------------------------------------------------------------------
# PMOS mirror M7 M8 M8 M7
# ---------------------------------------------------------------------------

set pmirror_bottom -17.9
set pmirror [mos pmirror pmos -3.22 [expr {$pmirror_bottom - 0.31}] 4 1 4]
set pmirror_tap_y [expr {$pmirror_bottom - 0.8}]
rect nwell -3.22 [expr {$pmirror_bottom - 1.3}] 3.22 [expr {$pmirror_bottom + 4.31}]
ntap -2.81 2.81 $pmirror_tap_y
strip_down $pmirror 1 [expr {$pmirror_tap_y - 0.15}]
strip_down $pmirror 3 [expr {$pmirror_tap_y - 0.15}]

set pmirror_g78_y  [expr {$pmirror_bottom + 1.0}]
set pmirror_outa_y [expr {$pmirror_bottom + 2.5}]
hbus m2 $pmirror_g78_y  -3.0 3.0
hbus m2 $pmirror_outa_y -1.3 0.3
vias_on_strips $pmirror {0 4} $pmirror_g78_y
vias_on_strips $pmirror {2}   $pmirror_outa_y
set pmirror_gate_y [gate_bar $pmirror]
vias_on_gates $pmirror {0 1 2 3} $pmirror_gate_y
hbus m2 $pmirror_gate_y -2.7 2.7

# ---------------------------------------------------------------------------
# Cascoded tail
# ---------------------------------------------------------------------------

set tail_bottom 13.8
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

strap -1.7 $nmos_d1_y $d1_y
via2 -1.7 $nmos_d1_y
via2 -1.7 $gate_d1_y
via2 -1.7 $d1_y

strap 1.7 $nmos_d2_y $d2_y
via2 1.7 $nmos_d2_y
via2 1.7 $gate_d2_y
via2 1.7 $d2_y

# Extracted, outa carries 7.6 fF and g78 11.7 fF, 3.6 fF of it between the
# two. Of the 3.1 fF from g78 to VDD, 1.4 fF is the M7 M8 gate area over
# their well.
strap -1.0 $pmirror_outa_y $clamp_outa_y
via2 -1.0 $pmirror_outa_y
via2 -1.0 $nmos_outa_y
via2 -1.0 $clamp_outa_y

strap 1.0 $pmirror_g78_y $clamp_g78_y
via2 1.0 $pmirror_g78_y
via2 1.0 $pmirror_gate_y
via2 1.0 $nmos_g78_y
via2 1.0 $clamp_g78_y

# VDD down both sides, through the dummies' ties
rect m1 [expr {-$vdd_x - 0.3}] [expr {$pmirror_tap_y - 0.15}] -2.81 [expr {$pmirror_tap_y + 0.15}]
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
port_label VSS   m1 [strip $loads 1] [expr {$nmos_bottom - 0.3}]
port_label INP   m2 0.0 $inp_y
port_label INN   m1 0.0 $tap_y
port_label vg    m2 [expr {($rg1_x + $rg2_x) / 2.0}] [expr {$rg2_bottom + 0.4}]
port_label g1    m2 [expr {$pair_ring_x - 1.0}] $g1_y
port_label g2    m2 [expr {$pair_ring_x - 1.0}] $g2_y
port_label pbias m1 -11.0 $pbias_y
port_label pcasc m1 0.0 $pcasc_y
port_label outa  m3 -1.0 [expr {$nmos_ring_bottom - 1.2}]
port_label g78   m3 1.0 [expr {$nmos_ring_bottom - 1.2}]

select top cell
gds write preamp.gds
quit -noprompt
