cellname create csa_core
load csa_core
snap internal

# um to the 5 nm internal grid
proc um {value} { return [expr {int(round($value * 200))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# The parameters go in as separate words: gencell reads them as a dict.
set mos_unit {w 1.05 l 15 nf 1 guard 0}
set mim_unit {w 3 l 3}

# Long units are turned upright, so a row is 2.05 um a device.
proc unit_mos {name x y} {
    box values [um [expr {$x - 1.025}]] [um [expr {$y - 7.97}]] \
        [um [expr {$x - 1.025}]] [um [expr {$y - 7.97}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$::mos_unit
    select cell $name
    rotate 90
    select clear
}

proc unit_mim {name x y} {
    box values [um [expr {$x - 2.43}]] [um [expr {$y - 1.7}]] \
        [um [expr {$x - 2.43}]] [um [expr {$y - 1.7}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$::mim_unit
    select clear
}

proc tap {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.31}] $x2 [expr {$y + 0.31}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.27}] [expr {$x2 - 0.1}] [expr {$y + 0.27}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.19}] [expr {$x2 - 0.2}] [expr {$y + 0.19}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
}

# A tap under a pz strap: its local interconnect runs out past the row ends
# to the out straps at x = +-37.6 um.
proc buried_tap {y} {
    rect nsubdiff -36.0 [expr {$y - 0.31}] 36.0 [expr {$y + 0.31}]
    rect locali -37.8 [expr {$y - 0.27}] 37.8 [expr {$y + 0.27}]
    rect nsubdiffcont -35.8 [expr {$y - 0.19}] 35.8 [expr {$y + 0.19}]
    foreach x {-37.6 37.6} {
        rect viali [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
    }
}

proc via_stack {x y bottom top} {
    set layers {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $layers $level] [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $vias $level] [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
}

# MOS ROWS
# Three rows in one n-well on out: 34, 33 and 34 units, Mf at the centre of
# the middle row, one dummy at each row end. Row pitch 16.8 um leaves a
# 1.56 um channel for the strap of the facing ends.
set pitch 2.05
set row_pitch 16.8
set dummy_step 2.4
set rows [list [list -$row_pitch 34] {0 33} [list $row_pitch 34]]
set mz 0
set dummies {}

foreach row $rows {
    lassign $row y count
    set first [expr {-($count - 1) / 2.0 * $pitch}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$y == 0 && $k == $count / 2} {
            unit_mos mf $x $y
        } else {
            unit_mos mz$mz $x $y
            incr mz
        }
    }

    # Gates of a row are one strip: fill the 0.03 um poly and 0.13 um metal1 gaps
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$first + $k * $pitch}]
        rect poly [expr {$x - 1.04}] [expr {$y - 7.5}] [expr {$x - 1.01}] [expr {$y + 7.5}]
        rect metal1 [expr {$x - 1.09}] [expr {$y - 7.48}] [expr {$x - 0.96}] [expr {$y + 7.48}]
    }
    set last [expr {$first + ($count - 1) * $pitch}]
    foreach side {-1 1} {
        set x [expr {$side < 0 ? $first - $dummy_step : $last + $dummy_step}]
        unit_mos dummy[llength $dummies] $x $y
        lappend dummies [list $x $y $side]
    }
}

# Every terminal of a dummy on out: both ends to the outer gate strip
foreach dummy $dummies {
    lassign $dummy x y side
    set outer [expr {$x + $side * 0.96}]
    foreach end {-1 1} {
        set y1 [expr {$y + $end * 7.48}]
        set y2 [expr {$y + $end * 7.76}]
        if {$side < 0} {
            rect metal1 $outer [expr {min($y1, $y2)}] [expr {$x + 0.525}] [expr {max($y1, $y2)}]
        } else {
            rect metal1 [expr {$x - 0.525}] [expr {min($y1, $y2)}] $outer [expr {max($y1, $y2)}]
        }
    }
}

# CHANNEL STRAPS
# Counted from the bottom, channels 0 and 2 carry the drains (pz), 1 and 3 the
# sources (out). Every channel has an n-well tap, so no drain or source end
# lies more than 15 um from one (LU.3).
set active_edge [expr {16.5 * $pitch + 0.525}]
set row_edge [expr {16.5 * $pitch + $dummy_step + 0.525}]

rect metal1 -$active_edge -25.98 $active_edge -24.42
rect metal1 -$row_edge -9.18 44.0 -7.62
rect metal1 -$active_edge 8.6 $active_edge 9.18
rect metal1 -$row_edge 24.42 44.0 25.98
rect metal1 -37.8 -25.5 -37.4 25.98
rect metal1 37.4 -25.5 37.8 25.98

# Channel 2 keeps 0.34 um clear round the Mf drain, which rises to in.
rect metal1 -$active_edge 7.62 -0.9 8.6
rect metal1 0.9 7.62 $active_edge 8.6
rect metal1 -0.525 7.53 0.525 8.26

foreach y {-8.4 25.2} {
    tap nsubdiff nsubdiffcont -36.0 44.0 $y
}
foreach y {-25.2 8.4} {
    buried_tap $y
}

# GATE
set spine -31.775
rect metal2 [expr {$spine - 0.2}] -17.0 [expr {$spine + 0.2}] 17.0
rect via1 [expr {$spine - 0.13}] -0.13 [expr {$spine + 0.13}] 0.13
foreach y {-16.8 16.8} {
    rect metal2 -33.0 [expr {$y - 0.2}] [expr {$spine + 0.2}] [expr {$y + 0.2}]
    rect via1 -32.93 [expr {$y - 0.13}] -32.67 [expr {$y + 0.13}]
}
pin g metal2 [expr {$spine - 0.2}] -2.0 [expr {$spine + 0.2}] 2.0

# MS
# Ten fingers of 10 um; the 0.23 um source and drain strips are widened to
# 0.3 um to take via1. Even strips are the source (vrep), odd ones the drain.
set xm 41.0
box values [um [expr {$xm - 3.025}]] [um -5.5] [um [expr {$xm - 3.025}]] [um -5.5]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 ms w 10 l 0.25 nf 10 guard 0
select clear
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xm - 2.7 + 0.54 * $k}]
    rect metal1 [expr {$x - 0.15}] -5.0 [expr {$x + 0.15}] 5.0
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.13}] 2.1 [expr {$x + 0.13}] 2.9
    } else {
        rect via1 [expr {$x - 0.13}] -2.9 [expr {$x + 0.13}] -2.1
    }
}
rect metal2 [expr {$xm - 3.6}] 1.9 [expr {$xm + 2.9}] 3.1
rect metal2 [expr {$xm - 2.9}] -3.1 [expr {$xm + 3.5}] -1.9
foreach y {5.205 -5.6} {
    rect metal1 [expr {$xm - 2.9}] $y [expr {$xm + 3.5}] [expr {$y + 0.395}]
    rect via1 [expr {$xm + 3.17}] [expr {$y + 0.07}] [expr {$xm + 3.43}] [expr {$y + 0.33}]
}
rect metal2 [expr {$xm + 3.1}] -5.6 [expr {$xm + 3.5}] 5.6
pin vrep metal2 [expr {$xm - 3.6}] 1.9 [expr {$xm - 3.0}] 3.1
pin gset metal2 [expr {$xm + 3.1}] -1.0 [expr {$xm + 3.5}] 1.0

# WELL AND SUBSTRATE TAP
rect nwell -38.5 -26.3 45.2 26.3
tap psubdiff psubdiffcont -36.0 44.0 -27.8
rect metal1 -36.0 -28.2 44.0 -27.4
pin vss metal1 -36.0 -28.2 -34.0 -27.4

# CAPACITOR ARRAY
# 13 x 13 units over the MOS rows: 11 x 11 inside a ring of dummies, five
# more dummies in each inner corner, Cf at the centre. Cf sits so that the
# via stack from the Mf drain comes up 1.44 um clear of its capm (capm.11
# asks 1.34 um to unrelated metal3).
# The two channels beside Cf are 2.4 um wider than the rest, both alike so
# that the array stays symmetric about Cf, and the left one holds Ct. 2.4 um
# gives Ct its capm.11 clearance, keeps the source stacks of column 1 clear
# of the gate spine and keeps the pz drops off the gate strips.
set cap_pitch_x 7.1
set cap_pitch_y 4.0
set y_in 7.895
set x_cf 3.97
set cf_channel 2.4

proc column_x {col} {
    set x [expr {$::x_cf + ($col - 6) * $::cap_pitch_x}]
    if {$col < 6} {
        return [expr {$x - $::cf_channel}]
    } elseif {$col > 6} {
        return [expr {$x + $::cf_channel}]
    }
    return $x
}

# Reference of the channel left of column j, which moves with that column
proc channel_x {j} { return [expr {[column_x $j] - $::x_cf}] }

set cpz 0
set ndummy 0
for {set row 0} {$row < 13} {incr row} {
    for {set col 0} {$col < 13} {incr col} {
        set x [column_x $col]
        set y [expr {$y_in + ($row - 6) * $cap_pitch_y}]
        set a [expr {min($row - 1, 11 - $row)}]
        set b [expr {min($col - 1, 11 - $col)}]
        if {$row == 6 && $col == 6} {
            unit_mim cf $x $y
        } elseif {$a < 0 || $b < 0 || ($a == 0 && $b <= 2) || ($b == 0 && $a <= 2)} {
            unit_mim cdummy$ndummy $x $y
            incr ndummy
            # top plate to its own bottom-plate contact
            rect metal4 [expr {$x + 0.5}] [expr {$y - 0.6}] [expr {$x + 2.0}] [expr {$y + 0.6}]
        } else {
            unit_mim cpz$cpz $x $y
            incr cpz
            rect metal4 [expr {$x - 3.75}] [expr {$y - 0.2}] [expr {$x - 1.9}] [expr {$y + 0.2}]
        }
    }
}

# Bottom plates: metal3 down each column, joined through the ring rows. The
# channels between columns are left open, so the pz straps have no plate
# underneath to add to Cpz.
for {set col 0} {$col < 13} {incr col} {
    set x [column_x $col]
    rect metal3 [expr {$x - 2.43}] -17.805 [expr {$x + 2.43}] 33.595
}
foreach row {0 12} {
    set y [expr {$y_in + ($row - 6) * $cap_pitch_y}]
    rect metal3 [expr {[column_x 0] - 2.43}] [expr {$y - 1.7}] [expr {[column_x 12] + 2.43}] [expr {$y + 1.7}]
}
set x [column_x 0]
pin out metal3 [expr {$x - 2.37}] 30.0 [expr {$x + 0.63}] 33.0

# pz: a metal4 strap in each channel between columns, joined above and below.
# Beside Cf the strap stops at the stub of the unit under Cf, short of Ct.
for {set j 1} {$j <= 11} {incr j} {
    set x [channel_x $j]
    if {$j == 6} {
        rect metal4 [expr {$x + 0.22}] -18.6 [expr {$x + 0.62}] [expr {$y_in - 3.8}]
        rect metal4 [expr {$x + 0.22}] [expr {$y_in + 2.0}] [expr {$x + 0.62}] 34.335
    } else {
        rect metal4 [expr {$x + 0.22}] -18.6 [expr {$x + 0.62}] 34.335
    }
}
set left [expr {[channel_x 1] + 0.22}]
set right [expr {[channel_x 11] + 0.62}]
rect metal4 $left -18.6 $right -18.1
rect metal4 $left 33.835 $right 34.335
pin pz metal4 -2.0 33.835 2.0 34.335

# pz down to the drain straps, outside the plate
foreach j {3 9} {
    set x [expr {[channel_x $j] + 0.42}]
    rect metal4 [expr {$x - 0.4}] -25.6 [expr {$x + 0.4}] -18.1
    via_stack $x -25.2 0 3
    rect metal2 [expr {$x - 0.2}] -25.2 [expr {$x + 0.2}] 9.0
    rect via1 [expr {$x - 0.13}] 8.66 [expr {$x + 0.13}] 8.92
}

# out: the source straps up to the plate, beside a capm (capm.8)
foreach col {1 4 8 11} {
    set x [expr {[column_x $col] + 1.4}]
    foreach y {-8.4 25.2} {
        via_stack $x $y 0 2
    }
}

# IN
# Mf drain straight up to Cf, in the open channel beside it
rect via1 -0.13 [expr {$y_in - 0.13}] 0.13 [expr {$y_in + 0.13}]
rect metal2 -0.3 [expr {$y_in - 0.3}] 0.3 [expr {$y_in + 0.3}]
rect via2 -0.16 [expr {$y_in - 0.16}] 0.16 [expr {$y_in + 0.16}]
rect metal3 -0.3 [expr {$y_in - 0.3}] 0.3 [expr {$y_in + 0.3}]
rect via3 -0.16 [expr {$y_in - 0.16}] 0.16 [expr {$y_in + 0.16}]
rect metal4 -0.3 [expr {$y_in - 0.3}] [expr {$x_cf - 1.9}] [expr {$y_in + 0.3}]
pin in metal4 -0.3 [expr {$y_in - 0.3}] 0.3 [expr {$y_in + 0.3}]

# TEST CAPACITOR
# Ct stands in the widened channel under the in stack, where in reaches its
# top plate through 1.7 um of metal4 and crosses no pz strap. Every dummy and
# every place beyond the array lies outside the pz straps, so in would cross
# one there or run 24 um over out plates. Turned half round, Ct has its
# bottom-plate contact next to column 5 (out), 2.4 um from the pz strap.
# The kit's generator floors w and l at 2 um and silently draws a 2 x 2 unit
# below that, so its floor is lowered to the 1 um of capm.1.
set x_ct -0.44
set y_ct 5.6
box values [um [expr {$x_ct - 2.195}]] [um [expr {$y_ct - 0.735}]] \
    [um [expr {$x_ct - 2.195}]] [um [expr {$y_ct - 0.735}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ct w 1.07 l 1.07 wmin 1 lmin 1
select cell ct
rotate 180
select clear
rect metal4 [expr {$x_ct - 0.16}] [expr {$y_ct - 0.34}] -0.1 $y_in

# tp: down the channel beside column 5, under the ring row and the pz join on
# metal2, then to the bottom edge on metal3
set x_tp [expr {$x_ct - 2.045}]
set y_via [list -13.7 -19.6]
rect metal3 [expr {$x_tp - 0.15}] [lindex $y_via 0] [expr {$x_tp + 0.15}] [expr {$y_ct - 0.5}]
rect metal2 [expr {$x_tp - 0.15}] [lindex $y_via 1] [expr {$x_tp + 0.15}] [lindex $y_via 0]
# the pads lean away from column 5, which is wide metal3 (met3.3d)
set x_pad [expr {$x_tp + 0.1}]
foreach y $y_via {
    rect metal2 [expr {$x_pad - 0.3}] [expr {$y - 0.3}] [expr {$x_pad + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x_pad - 0.16}] [expr {$y - 0.16}] [expr {$x_pad + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x_pad - 0.3}] [expr {$y - 0.3}] [expr {$x_pad + 0.3}] [expr {$y + 0.3}]
}
rect metal3 [expr {$x_tp - 0.15}] -28.2 [expr {$x_tp + 0.15}] [lindex $y_via 1]
pin tp metal3 [expr {$x_tp - 0.15}] -28.2 [expr {$x_tp + 0.15}] -27.6

select top cell
gds write csa_core
quit -noprompt
