# ---------------------------------------------------------------------------
# trimdac.tcl    trim DAC unit array, cascodes and switches
# ---------------------------------------------------------------------------

drc off
snap internal
units microns
load trimdac

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# Every MOS is drawn without generator vias and with its gate contact on top,
# so each diffusion carries a 0.26 um Metal1 strip and each gate one 0.16 um
# bar. The offsets below follow from that.

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tie {diffusion contact x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
}

# Device cells are renamed after the block, so that no generated name can
# meet another block's cell of the same name at the top level.
proc device {name type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type scratch {*}$args topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $def trimdac_$name
    return trimdac_$name
}

proc place {def x y} {
    getcell $def child 0 0 parent [grid $x] [grid $y]
    select clear
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

set unit       [device unit       pmos w 0.5 l 20   nf 1]
set switch     [device switch     pmos w 0.5 l 0.13 nf 1]
set wideswitch [device wideswitch pmos w 1   l 0.13 nf 1]
set invp       [device invp       pmos w 0.6 l 0.13 nf 1]
set invn       [device invn       nmos w 0.3 l 0.13 nf 1]
foreach fingers {1 2 4 8 16} {
    set cascode($fingers) [device cascode$fingers pmos w 0.5 l 1 nf $fingers conn_gates 1]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The array holds 4 x 16 units inside a ring of dummies. Each group is
# point-symmetric about the array centre, and the two single units (bit 0
# and the test unit) sit on either side of it. The map is the top row first.

set map {
    {4 5 4 5}
    {5 3 5 3}
    {4 5 4 5}
    {5 2 5 1}
    {4 5 4 5}
    {5 3 5 3}
    {4 5 4 5}
    {5 0 5 2}
    {2 5 h 5}
    {5 4 5 4}
    {3 5 3 5}
    {5 4 5 4}
    {1 5 2 5}
    {5 4 5 4}
    {3 5 3 5}
    {5 4 5 4}
}

set pitch_x    22.0
set pitch_y    2.3
set columns    6
set rows       18
set track_step 0.6

set bus_x0     123.2
set bus_step   0.7
set bus_order  {5 4 3 2 1 0 h}

set pcasc_x    128.45
set strip0_x   129.43
set join_x     152.35
set pair_x     155.5
set invp_x     159.5
set invn_x     162.5
set edge_x     164.6

set ring_x0    -13.7
set ring_x1    122.2
set ring_y0    -2.1
set ring_y1    41.1
set pbias_x    -11.8
set vdd_x      160.65
set vss_x      163.6

proc bus {group} {
    global bus_x0 bus_step bus_order
    return [expr {$bus_x0 + $bus_step * [lsearch $bus_order $group]}]
}

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Each unit drain drops to its group's track in the band below its row, and
# the tracks run right to the group buses on Metal3. Dummies have drain,
# gate and source strapped to their VDD line on Metal1.

foreach group $bus_order {
    set span($group) {}
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$pitch_y * $row}]
    set active [expr {$row > 0 && $row < $rows - 1}]
    if {$active} {
        set line [lindex $map [expr {$rows - 2 - $row}]]
        set groups {}
    }

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$pitch_x * $column}]
        place $unit $x $y
        if {!$active || $column == 0 || $column == $columns - 1} {
            rect m1 [expr {$x - 10.32}] [expr {$y - 0.275}] [expr {$x + 10.9}] [expr {$y + 0.455}]
            continue
        }

        rect m1 [expr {$x + 10.06}] [expr {$y - 0.275}] [expr {$x + 10.5}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 0.225}] [expr {$x + 0.15}] [expr {$y + 0.525}]
        cut via1 $x [expr {$y + 0.375}]

        set group [lindex $line [expr {$column - 1}]]
        if {[lsearch $groups $group] < 0} {
            lappend groups $group
            set first($group) [expr {$x - 10.19}]
        }
        set track_y [expr {$y - 0.2 - $track_step * [lsearch $groups $group]}]
        rect m1 [expr {$x - 10.32}] [expr {$track_y - 0.15}] [expr {$x - 10.06}] [expr {$y - 0.275}]
        cut via1 [expr {$x - 10.19}] $track_y
    }

    if {$active} {
        rect m2 [expr {$pbias_x - 0.15}] [expr {$y + 0.225}] [expr {$pitch_x * ($columns - 2) + 0.15}] [expr {$y + 0.525}]
        foreach group $groups {
            set track_y [expr {$y - 0.2 - $track_step * [lsearch $groups $group]}]
            rect m2 [expr {$first($group) - 0.15}] [expr {$track_y - 0.15}] [expr {[bus $group] + 0.15}] [expr {$track_y + 0.15}]
            cut via2 [bus $group] $track_y
            lappend span($group) $track_y
        }
    }
}

# VDD lines on well ties, ring and pbias bus
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$pitch_x * $column}]
    rect m1 [expr {$x + 10.5}] $ring_y0 [expr {$x + 11.28}] $ring_y1
    tie nsd nsc [expr {$x + 10.72}] $ring_y0 [expr {$x + 11.28}] $ring_y1
}
tie nsd nsc $ring_x0 $ring_y0 [expr {$ring_x0 + 0.7}] $ring_y1
tie nsd nsc [expr {$ring_x1 - 0.7}] $ring_y0 $ring_x1 $ring_y1
tie nsd nsc $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.7}]
tie nsd nsc $ring_x0 [expr {$ring_y1 - 0.7}] $ring_x1 $ring_y1
rect m1 $ring_x1 [expr {$ring_y1 - 0.7}] [expr {$vdd_x + 0.25}] $ring_y1
rect m2 [expr {$pbias_x - 0.15}] [expr {$pitch_y + 0.225}] [expr {$pbias_x + 0.15}] [expr {$pitch_y * ($rows - 2) + 0.525}]

# ---------------------------------------------------------------------------
# Cascodes, steering pairs and inverters
# ---------------------------------------------------------------------------
# One slice per bit, each on the pbias band of an odd array row, so that the
# cascode source line reaches its bus without crossing a track. Bit 5 has
# its cascode in two slices, joined on Metal1 at join_x. The pair steers the
# cascode drain into g2 (left rail) or g1 (right rail), and the test slice
# has only the g2 switch.

set slices {
    {5 16 none}
    {5 16 T5}
    {4 16 T4}
    {3 8  T3}
    {2 4  T2}
    {1 2  T1}
    {0 1  T0}
    {h 1  TEST}
}

set switch_a [expr {$pair_x - 0.6}]
set switch_b [expr {$pair_x + 0.6}]
set rail_g2  [expr {$pair_x - 2.0}]
set rail_g1  [expr {$pair_x + 2.0}]

set slice 0
foreach entry $slices {
    lassign $entry group fingers port
    set yc [expr {$pitch_y * (2 * $slice + 1) + 0.47}]
    set ys [expr {$yc - 0.095}]
    incr slice

    # cascode
    set xc [expr {$strip0_x + 0.69 * $fingers}]
    place $cascode($fingers) $xc $yc
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$strip0_x + 1.38 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$yc - 1.35}] [expr {$x + 0.13}] [expr {$yc - 0.275}]
        } else {
            cut via1 $x $ys
            set last_source $x
        }
    }
    rect m2 [expr {[bus $group] - 0.15}] [expr {$ys - 0.15}] [expr {$last_source + 0.15}] [expr {$ys + 0.15}]
    cut via2 [bus $group] $ys
    lappend span($group) $ys
    set bar_x [expr {$fingers == 1 ? $xc - 0.48 : $strip0_x}]
    rect m1 [expr {$pcasc_x - 0.15}] [expr {$yc + 0.295}] [expr {$bar_x + 0.1}] [expr {$yc + 0.455}]
    set pcasc_top [expr {$yc + 0.455}]

    if {$port eq "none"} {
        rect m1 [expr {$strip0_x - 0.13}] [expr {$yc - 1.35}] [expr {$join_x + 0.15}] [expr {$yc - 1.05}]
        set join_y $yc
        continue
    }
    rect m1 [expr {$strip0_x - 0.13}] [expr {$yc - 1.35}] [expr {$pair_x + 0.13}] [expr {$yc - 1.05}]
    if {$group eq "5"} {
        rect m1 [expr {$join_x - 0.15}] [expr {$join_y - 1.35}] [expr {$join_x + 0.15}] [expr {$yc - 1.05}]
    }

    # steering pair, cascode drain in the middle
    if {$group in {4 5}} {
        set pair    $wideswitch
        set gate_y  0.705
        set strip_y -0.525
    } else {
        set pair    $switch
        set gate_y  0.455
        set strip_y -0.275
    }
    set switches [expr {$group eq "h" ? {a} : {a b}}]
    foreach side $switches {
        set x [set switch_$side]
        place $pair $x $yc
    }
    rect m1 [expr {$switch_a + 0.125}] [expr {$ys - 0.15}] [expr {$switch_b - 0.125}] [expr {$ys + 0.15}]
    rect m1 [expr {$switch_a + 0.125}] [expr {$yc + $strip_y}] [expr {$switch_b - 0.125}] [expr {$ys + 0.15}]
    rect m1 [expr {$pair_x - 0.13}] [expr {$yc - 1.35}] [expr {$pair_x + 0.13}] [expr {$ys + 0.15}]
    rect m1 [expr {$rail_g2 - 0.15}] [expr {$ys - 0.15}] [expr {$switch_a - 0.125}] [expr {$ys + 0.15}]
    cut via1 $rail_g2 $ys
    pad m2 $rail_g2 $ys 0.19
    cut via2 $rail_g2 $ys
    if {$group ne "h"} {
        rect m1 [expr {$switch_b + 0.125}] [expr {$ys - 0.15}] [expr {$rail_g1 + 0.15}] [expr {$ys + 0.15}]
        cut via1 $rail_g1 $ys
        pad m2 $rail_g1 $ys 0.19
        cut via2 $rail_g1 $ys
    }

    # switch gates: the bit on the top line, its complement on the bottom
    set inverted [expr {$group eq "h" ? $switch_a : $switch_b}]
    rect m1 [expr {$inverted - 0.13}] [expr {$yc + $gate_y - 0.16}] [expr {$inverted + 0.13}] [expr {$yc + 1.1}]
    pad m1 $inverted [expr {$yc + 0.95}] 0.15
    cut via1 $inverted [expr {$yc + 0.95}]
    rect m2 [expr {$inverted - 0.15}] [expr {$yc - 1.35}] [expr {$inverted + 0.15}] [expr {$yc + 1.1}]
    set top_x [expr {$group eq "h" ? $invp_x : $switch_a}]
    set gates [expr {$group eq "h" ? {} : [list [list $switch_a $gate_y]]}]
    lappend gates [list $invp_x 0.505] [list $invn_x 0.355]
    foreach gate $gates {
        lassign $gate x top
        rect m1 [expr {$x - 0.13}] [expr {$yc + $top - 0.16}] [expr {$x + 0.13}] [expr {$yc + 1.65}]
        pad m1 $x [expr {$yc + 1.5}] 0.15
        cut via1 $x [expr {$yc + 1.5}]
    }
    rect m2 [expr {$top_x - 0.15}] [expr {$yc + 1.35}] $edge_x [expr {$yc + 1.65}]
    pin $port m2 [expr {$edge_x - 0.4}] [expr {$yc + 1.35}] $edge_x [expr {$yc + 1.65}]

    # inverter, output on the bottom line
    place $invp $invp_x $yc
    place $invn $invn_x $yc
    rect m1 [expr {$invp_x - 0.385}] [expr {$yc - 1.35}] [expr {$invp_x - 0.125}] [expr {$yc - 0.325}]
    cut via1 [expr {$invp_x - 0.255}] [expr {$yc - 1.2}]
    rect m1 [expr {$invn_x - 0.385}] [expr {$yc - 1.35}] [expr {$invn_x - 0.125}] [expr {$yc - 0.175}]
    cut via1 [expr {$invn_x - 0.255}] [expr {$yc - 1.2}]
    rect m2 [expr {$inverted - 0.15}] [expr {$yc - 1.35}] [expr {$invn_x - 0.105}] [expr {$yc - 1.05}]
    rect m1 [expr {$invp_x + 0.125}] [expr {$yc - 0.325}] $vdd_x [expr {$yc + 0.135}]
    rect m1 [expr {$invn_x + 0.125}] [expr {$yc - 0.175}] $vss_x [expr {$yc - 0.015}]
}

# ---------------------------------------------------------------------------
# Buses, rails, supplies and wells
# ---------------------------------------------------------------------------

foreach group $bus_order {
    set low  [tcl::mathfunc::min {*}$span($group)]
    set high [tcl::mathfunc::max {*}$span($group)]
    rect m3 [expr {[bus $group] - 0.15}] [expr {$low - 0.15}] [expr {[bus $group] + 0.15}] [expr {$high + 0.15}]
}

set rail_low  [expr {$pitch_y * 3 + 0.375 - 0.19}]
set rail_high [expr {$ring_y1 + 0.9}]
rect m3 [expr {$rail_g2 - 0.15}] $rail_low [expr {$rail_g2 + 0.15}] $rail_high
rect m3 [expr {$rail_g1 - 0.15}] $rail_low [expr {$rail_g1 + 0.15}] $rail_high
rect m1 [expr {$pcasc_x - 0.15}] [expr {$ring_y0 - 0.5}] [expr {$pcasc_x + 0.15}] $pcasc_top

tie nsd nsc [expr {$vdd_x - 0.25}] [expr {$pitch_y + 0.3}] [expr {$vdd_x + 0.25}] $ring_y1
tie psd psc [expr {$vss_x - 0.25}] [expr {$pitch_y + 0.3}] [expr {$vss_x + 0.25}] [expr {$pitch_y * 16 + 0.3}]
rect nwell [expr {$ring_x0 - 0.3}] [expr {$ring_y0 - 0.4}] [expr {$vdd_x + 0.55}] [expr {$ring_y1 + 0.4}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin VDD   m1 0 [expr {$ring_y1 - 0.7}] 2 $ring_y1
pin VSS   m1 [expr {$vss_x - 0.25}] [expr {$pitch_y * 16}] [expr {$vss_x + 0.25}] [expr {$pitch_y * 16 + 0.3}]
pin pbias m2 [expr {$pbias_x - 0.15}] [expr {$pitch_y * 8}] [expr {$pbias_x + 0.15}] [expr {$pitch_y * 8 + 0.3}]
pin pcasc m1 [expr {$pcasc_x - 0.15}] [expr {$ring_y0 - 0.5}] [expr {$pcasc_x + 0.15}] [expr {$ring_y0 - 0.2}]
pin g1    m3 [expr {$rail_g1 - 0.15}] [expr {$rail_high - 0.3}] [expr {$rail_g1 + 0.15}] $rail_high
pin g2    m3 [expr {$rail_g2 - 0.15}] [expr {$rail_high - 0.3}] [expr {$rail_g2 + 0.15}] $rail_high

select top cell
gds write trimdac.gds
quit -noprompt
