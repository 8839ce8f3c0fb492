# SIZES
set pair_w 10
set pair_l 2
set pair_fingers 200
set pair_rows 5
# tails and cascodes: four units a side (layout/paint.tcl)
set rs_l 20.2
set rd_l 34.4

# PLAN
set row_pitch 12.0
set tap_pitch 14.5
set well_margin 2.3
set well_gap 2.0
set channel_gap 5.0
set unit_gap 1.42
set strap_width 2.4
set ring_margin 3.0
set res_pitch 3.33

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_input.gds
}

snap internal
source [file join [file dirname [info script]] paint.tcl]

# HELPERS
# The first and last finger of a device are dummies. Their gate pads are tied
# to the outer strip beside them, so each dummy is gate, drain and source on
# the net of that strip and LVS drops it. The gate bars take the inner pads
# and pass 0.165 um clear over the dummy pads to a strap on each of the
# given sides.
proc dummy_gate_bars {xc half pitch rows bottom sides} {
    global row_pitch
    set inner0 [expr {$xc - $half + $pitch + 0.165}]
    set inner1 [expr {$xc + $half - $pitch - 0.165}]
    set x0 [expr {-1 in $sides ? $xc - $half - 1.645 : $inner0}]
    set x1 [expr {1 in $sides ? $xc + $half + 1.645 : $inner1}]
    set outer0 [expr {$xc - $half}]
    set outer1 [expr {$xc + $half}]
    foreach yr $rows {
        foreach s {1 -1} {
            set pad [expr {$yr + $s * 5.205}]
            set bar [expr {$yr + $s * 5.75}]
            set over [expr {$yr + $s * 5.6}]
            set top [expr {$yr + $s * 5.95}]
            rect m1 $inner0 [expr {min($pad, $bar)}] $inner1 [expr {max($pad, $bar)}]
            rect m1 $x0 [expr {min($over, $top)}] $x1 [expr {max($over, $top)}]
            set tie0 [expr {$yr + $s * 4.5}]
            set tie1 [expr {$yr + $s * 5.435}]
            rect m1 [expr {$outer0 - 0.19}] [expr {min($tie0, $tie1)}] [expr {$outer0 + 0.5}] [expr {max($tie0, $tie1)}]
            rect m1 [expr {$outer1 - 0.5}] [expr {min($tie0, $tie1)}] [expr {$outer1 + 0.19}] [expr {max($tie0, $tie1)}]
        }
    }
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        if {abs($upper - $lower - $row_pitch) < 0.01} {
            rect m1 $inner0 [expr {$lower + 5.205}] $inner1 [expr {$upper - 5.205}]
            rect m1 $x0 [expr {$lower + 5.6}] $x1 [expr {$upper - 5.6}]
        }
    }
    foreach side $sides {
        set a [expr {$xc + $side * ($half + 0.645)}]
        set b [expr {$xc + $side * ($half + 1.645)}]
        rect m1 [expr {min($a, $b)}] [expr {min($bottom, [lindex $rows 0] - 5.95)}] [expr {max($a, $b)}] [expr {[lindex $rows end] + 5.95}]
    }
}

# Two tracks whose nets swap places at x = +-cross. The net of the upper
# track inside jumps to the lower track outside on the jumper layer; the
# other net jogs up in the tracks' own layer, half wide either side of
# cross. The m4 jogs are over 3 um wide, so that Magic's halo of large
# metal4 covers each jog whole.
proc swapped_tracks {layer cut jumper upper lower cross end half} {
    lassign $upper u0 u1
    lassign $lower l0 l1
    set gap [expr {$half + 0.45}]
    rect $layer [expr {-$cross + $gap}] $u0 [expr {$cross - $gap}] $u1
    rect $layer [expr {-$cross - $half}] $l0 [expr {$cross + $half}] $l1
    foreach side {-1 1} {
        set xc [expr {$side * $cross}]
        rect $layer [expr {$xc - $half}] $l0 [expr {$xc + $half}] $u1
        set a [expr {$side * ($cross - $half)}]
        set b [expr {$side * $end}]
        rect $layer [expr {min($a, $b)}] $u0 [expr {max($a, $b)}] $u1
        set a [expr {$side * ($cross + $gap)}]
        rect $layer [expr {min($a, $b)}] $l0 [expr {max($a, $b)}] $l1
        rect $jumper [expr {$xc - $gap - 1.55}] $l0 [expr {$xc + $gap + 1.55}] $u1
        set a [expr {$xc - $side * ($gap + 0.1)}]
        set b [expr {$xc - $side * ($gap + 1.4)}]
        via $cut [expr {min($a, $b)}] [expr {$u0 + 0.2}] [expr {max($a, $b)}] [expr {$u1 - 0.2}]
        set a [expr {$xc + $side * ($gap + 0.1)}]
        set b [expr {$xc + $side * ($gap + 1.4)}]
        via $cut [expr {min($a, $b)}] [expr {$l0 + 0.2}] [expr {max($a, $b)}] [expr {$l1 - 0.2}]
    }
}

# m1 bar along a row of units over their gate bars on one side, 0.165 um
# clear of the dummies' pads, with a strap at each end of the row
proc row_gate_bar {half yc side} {
    global unit_w
    set half_w [expr {$unit_w / 2.0}]
    set y0 [expr {$yc + $side * ($half_w + 0.6)}]
    set y1 [expr {$yc + $side * ($half_w + 1.4)}]
    rect m1 [expr {-$half - 1.645}] [expr {min($y0, $y1)}] [expr {$half + 1.645}] [expr {max($y0, $y1)}]
    set y2 [expr {$yc - $side * $half_w}]
    foreach end {-1 1} {
        set a [expr {$end * ($half + 0.645)}]
        set b [expr {$end * ($half + 1.645)}]
        rect m1 [expr {min($a, $b)}] [expr {min($y1, $y2)}] [expr {max($a, $b)}] [expr {max($y1, $y2)}]
    }
}

# GENERATED DEVICES
set piece_fingers [expr {$pair_fingers / 2 / $pair_rows}]
set pitch_pair [expr {$pair_l + 0.29}]
set pitch_tail [expr {$tail_unit_l + 0.29}]
set pitch_casc [expr {$cascode_unit_l + 0.29}]

set cell_piece [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_w l $pair_l nf [expr {$piece_fingers + 2}] guard 0]
set cell_tail [unit_cell $tail_unit_l $tail_unit_fingers]
set cell_casc [unit_cell $cascode_unit_l $cascode_unit_fingers]
set cell_rd [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rd_l nx 10 guard 0]
set cell_rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rs_l nx 3 guard 0]

cellname create presla_input
load presla_input

# PAIR
# Pieces A B B A, each its own active area and n-well: the A pieces are XMP1
# (INP, OUTN, S1), the B pieces XMP2 (INN, OUTP, S2). The right half is the
# mirror image of the left, straps included. Each piece's gate strap lies on
# its outer side, and the B pieces' straps start with a drain at the outer
# end, so that the source legs in the channel between the B pieces pass
# neither INN nor OUTP.
set nf_piece [expr {$piece_fingers + 2}]
set half [expr {$nf_piece * $pitch_pair / 2.0}]
set x_b [expr {$channel_gap / 2.0 + $well_margin + $half}]
set x_a [expr {$x_b + 2.0 * ($half + $well_margin) + $well_gap}]
set pair_edge [expr {$x_a + $half}]
# A tap strip lies under the first row, over the last and between every
# second pair of rows, which keeps all diffusion within 15 um of a tap (LU.3).
set pair_y {0.0}
set pair_taps {-7.0}
for {set k 1} {$k < $pair_rows} {incr k} {
    set below [lindex $pair_y end]
    if {$k % 2 == 0} {
        lappend pair_taps [expr {$below + $tap_pitch / 2.0}]
        lappend pair_y [expr {$below + $tap_pitch}]
    } else {
        lappend pair_y [expr {$below + $row_pitch}]
    }
}
set pair_top [lindex $pair_y end]
lappend pair_taps [expr {$pair_top + 7.0}]
set tap_bottom [lindex $pair_taps 0]
set tap_top [lindex $pair_taps end]

# Both sides have bars and buses of the same length, and every strap or stub
# runs through both bars of its kind, so each net sees the same wiring. The
# tracks below are those over the B pieces; over the A pieces each pair of
# tracks swaps its nets, so that the track next to the taps and gate bars of
# a piece carries that piece's own net, and each side's gate bus lies next to
# its own output bar over one half of the length and next to the other
# side's bar over the other.
set bars [dict create \
    S2 [list [expr {$pair_top + 9.0}] [expr {$pair_top + 14.0}]] \
    S1 [list [expr {$pair_top + 15.0}] [expr {$pair_top + 20.0}]] \
    OUTP {-18.5 -14.5} \
    OUTN {-23.5 -19.5}]
set gate_buses [dict create INN {-10.5 -9.0} INP {-12.5 -11.0}]
set outer_tracks [dict create \
    S1 [dict get $bars S2] S2 [dict get $bars S1] \
    OUTN [dict get $bars OUTP] OUTP [dict get $bars OUTN] \
    INP [dict get $gate_buses INN] INN [dict get $gate_buses INP]]
set x_cross [expr {$x_b + $half + $well_margin + $well_gap / 2.0}]
set y_source_end [lindex [dict get $bars S1] 1]
set y_drain_end [lindex [dict get $bars OUTN] 0]
set y_gate_end [lindex [dict get $gate_buses INP] 0]

set pieces [list \
    [list [expr {-$x_a}] -1 S1 OUTN INP 0] \
    [list [expr {-$x_b}] -1 S2 OUTP INN 1] \
    [list $x_b 1 S2 OUTP INN 1] \
    [list $x_a 1 S1 OUTN INP 0]]

foreach piece $pieces {
    lassign $piece xc mirror source drain gate first_drain
    set tracks [expr {$first_drain ? [dict merge $bars $gate_buses] : $outer_tracks}]

    # rows and their buses: odd strips are sources, even strips drains, and
    # the outer strips beside the dummies join the sources
    foreach yr $pair_y {
        place $cell_piece $xc $yr
        rect m2 [expr {$xc - $half - 0.3}] [expr {$yr + 0.35}] [expr {$xc + $half + 0.3}] [expr {$yr + 4.75}]
        rect m2 [expr {$xc - $half + $pitch_pair - 0.3}] [expr {$yr - 4.75}] [expr {$xc + $half - $pitch_pair + 0.3}] [expr {$yr - 0.35}]
        for {set i 0} {$i <= $nf_piece} {incr i} {
            set x [strip_x $xc $nf_piece $pitch_pair $i]
            if {$i % 2 == 1 || $i == 0 || $i == $nf_piece} {
                strip_via $x [expr {$yr + 0.6}] [expr {$yr + 4.5}]
            } else {
                strip_via $x [expr {$yr - 4.5}] [expr {$yr - 0.6}]
            }
        }
    }

    # gates down to both input buses
    dummy_gate_bars $xc $half $pitch_pair $pair_y $y_gate_end [list $mirror]
    set band [dict get $tracks $gate]
    foreach side [list $mirror] {
        set a [expr {$xc + $side * ($half + 0.645)}]
        set b [expr {$xc + $side * ($half + 1.645)}]
        via via1 [expr {min($a, $b) + 0.2}] [expr {[lindex $band 0] + 0.2}] [expr {max($a, $b) - 0.2}] [expr {[lindex $band 1] - 0.2}]
    }

    # well and taps
    rect nwell [expr {$xc - $half - $well_margin}] -7.9 [expr {$xc + $half + $well_margin}] [expr {$tap_top + 0.9}]
    foreach y $pair_taps {
        tap n [expr {$xc - $half - 0.3}] [expr {$xc + $half + 0.3}] $y
    }

    # straps: sources up through both source bars, drains down through both
    # output bars
    set straps [expr {2 * max(2, round($piece_fingers / 5.0))}]
    set step [expr {2.0 * $half / $straps}]
    for {set j 0} {$j < $straps} {incr j} {
        set xs [expr {$xc + $mirror * ($half - ($j + 0.5) * $step)}]
        set x0 [expr {$xs - $strap_width / 2.0}]
        set x1 [expr {$xs + $strap_width / 2.0}]
        if {($j + $first_drain) % 2 == 0} {
            set bar [dict get $tracks $source]
            rect m3 $x0 [expr {$tap_bottom - 0.6}] $x1 $y_source_end
            foreach yr $pair_y {
                via via2 [expr {$x0 + 0.2}] [expr {$yr + 0.55}] [expr {$x1 - 0.2}] [expr {$yr + 4.55}]
            }
            foreach y $pair_taps {
                rect m2 [expr {$x0 + 0.1}] [expr {$y - 0.3}] [expr {$x1 - 0.1}] [expr {$y + 0.3}]
                via via1 [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$xs - 0.15}] [expr {$y + 0.13}]
                via via2 [expr {$xs + 0.15}] [expr {$y - 0.14}] [expr {$x1 - 0.2}] [expr {$y + 0.14}]
            }
        } else {
            set bar [dict get $tracks $drain]
            rect m3 $x0 $y_drain_end $x1 [expr {$pair_top - 0.35}]
            foreach yr $pair_y {
                via via2 [expr {$x0 + 0.2}] [expr {$yr - 4.55}] [expr {$x1 - 0.2}] [expr {$yr - 0.55}]
            }
        }
        via via3 [expr {$x0 + 0.2}] [expr {[lindex $bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $bar 1] - 0.2}]
    }
}

# A substrate tap in each well gap stands between the B piece's gate strap
# and the A piece's sources.
foreach side {-1 1} {
    vtap [expr {$side * $x_cross}] -7.45 [expr {$tap_top + 0.45}]
}

# SOURCE AND DRAIN BARS
swapped_tracks m4 via3 m3 [dict get $bars S1] [dict get $bars S2] $x_cross $pair_edge 1.55
swapped_tracks m4 via3 m3 [dict get $bars OUTP] [dict get $bars OUTN] $x_cross $pair_edge 1.55
swapped_tracks m2 via2 m3 [dict get $gate_buses INN] [dict get $gate_buses INP] $x_cross [expr {$pair_edge + 1.645}] 0.5

# 2R_S AND R_D
# The resistors lie across the block, 2R_S between two dummies of its own
# length on top of the R_D array. One 2R_S body, never split: the kit model
# adds a head to every piece.
set y_res_top -34.0
set y_rs [expr {$y_res_top - $res_pitch}]
set y_rd [expr {$y_res_top - 7.5 * $res_pitch}]
place $cell_rs 0 $y_rs 90
place $cell_rd 0 $y_rd 90
set rs_head [expr {$rs_l / 2.0 + 0.9975}]
set rd_pad [list [expr {$rd_l / 2.0 - 0.025}] [expr {$rd_l / 2.0 + 2.02}]]
set rs_pad [list [expr {$rs_l / 2.0 - 0.025}] [expr {$rs_l / 2.0 + 2.02}]]

# Buses beside the heads, mirrored: the outer bus is VSS, the inner one
# the side's output on its own half and the other side's middle node.
set res_buses [dict create \
    OUTN {-22.5 -20.0} DP1 {-25.5 -23.0} VSS_L {-28.5 -26.0} \
    OUTP {20.0 22.5} DN1 {23.0 25.5} VSS_R {26.0 28.5}]
set rd_rows [list \
    {VSS_L VSS_R} \
    {OUTN DN1} \
    {DP1 OUTP} \
    {DP1 VSS_R} \
    {VSS_L DN1} \
    {VSS_L DN1} \
    {DP1 VSS_R} \
    {DP1 OUTP} \
    {OUTN DN1} \
    {VSS_L VSS_R}]
set row_y {}
for {set k 0} {$k < 10} {incr k} {
    lappend row_y [expr {$y_rd + (4.5 - $k) * $res_pitch}]
}
set y_vss_bar {-80.3 -76.8}
set y_out_jog {-31.5 -28.5}
set y_mid_span [list [expr {[lindex $row_y 8] - 1.4}] [expr {[lindex $row_y 1] + 1.4}]]
set y_out_span [list [expr {[lindex $row_y 8] - 1.4}] [lindex $y_out_jog 1]]
set y_vss_span [list [lindex $y_vss_bar 1] [expr {$y_res_top + 1.4}]]
dict for {net band} $res_buses {
    set span [dict get [dict create OUTN $y_out_span OUTP $y_out_span DP1 $y_mid_span DN1 $y_mid_span \
        VSS_L $y_vss_span VSS_R $y_vss_span] $net]
    rect m2 [lindex $band 0] [lindex $span 0] [lindex $band 1] [lindex $span 1]
}

proc head_stub {side pad y band} {
    set inner [expr {$side * ([lindex $pad 0] + 0.5)}]
    set outer [expr {$side > 0 ? [lindex $band 1] : [lindex $band 0]}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - 1.2}] [expr {max($inner, $outer)}] [expr {$y + 1.2}]
}

proc bus_via {band y} {
    via via1 [expr {[lindex $band 0] + 0.2}] [expr {$y - 1.0}] [expr {[lindex $band 1] - 0.2}] [expr {$y + 1.0}]
}

# R_D rows from the top, left and right head of each unit
set k 0
foreach row $rd_rows {
    set y [lindex $row_y $k]
    foreach side {-1 1} net $row {
        set band [dict get $res_buses $net]
        head_stub $side $rd_pad $y $band
        bus_via $band $y
    }
    incr k
}

# 2R_S dummies to VSS
foreach y [list $y_res_top [expr {$y_res_top - 2.0 * $res_pitch}]] {
    foreach side {-1 1} net {VSS_L VSS_R} {
        set band [dict get $res_buses $net]
        head_stub $side $rs_pad $y $band
        bus_via $band $y
    }
}

# load ground: both VSS buses on met2 and met3 into one bar over the ring
rect m2 [lindex [dict get $res_buses VSS_L] 0] [lindex $y_vss_bar 0] [lindex [dict get $res_buses VSS_R] 1] [lindex $y_vss_bar 1]
rect m3 [lindex [dict get $res_buses VSS_L] 0] [lindex $y_vss_bar 0] [lindex [dict get $res_buses VSS_R] 1] [lindex $y_vss_bar 1]
foreach net {VSS_L VSS_R} {
    lassign [dict get $res_buses $net] x0 x1
    rect m3 $x0 [lindex $y_vss_bar 1] $x1 [lindex $y_vss_span 1]
    for {set y [expr {[lindex $y_vss_span 1] - 1.2}]} {$y > [lindex $y_vss_bar 0] + 1.0} {set y [expr {$y - 2.0}]} {
        via via2 [expr {$x0 + 0.2}] [expr {$y - 0.8}] [expr {$x1 - 0.2}] $y
    }
}
# Cuts centred on odd um, mirrored and clear of x = 0: Magic writes a label
# that sits on a via on the upper metal, and VSS is an m2 port.
for {set x -27.0} {$x <= 27.0} {set x [expr {$x + 2.0}]} {
    via via2 [expr {$x - 0.6}] [expr {[lindex $y_vss_bar 1] - 1.9}] [expr {$x + 0.6}] [expr {[lindex $y_vss_bar 1] - 0.4}]
}

# OUTPUTS DOWN TO THE LOADS
# Each output leg runs through both output bars, then jogs out on met2 to
# its bus clear of the resistor bodies. It lies under a source strap of a B
# piece, which ends above the gate buses.
set out_leg 20.54
foreach {net side} {OUTN -1 OUTP 1} {
    set xs [expr {$side * $out_leg}]
    set bar [dict get $bars $net]
    set band [dict get $res_buses $net]
    rect m3 [expr {$xs - 1.0}] [lindex $y_out_jog 0] [expr {$xs + 1.0}] [lindex [dict get $bars OUTP] 1]
    via via3 [expr {$xs - 0.8}] [expr {[lindex $bar 0] + 0.2}] [expr {$xs + 0.8}] [expr {[lindex $bar 1] - 0.2}]
    set outer [expr {$side > 0 ? [lindex $band 1] : [lindex $band 0]}]
    rect m2 [expr {min($xs, $outer)}] [lindex $y_out_jog 0] [expr {max($xs, $outer)}] [lindex $y_out_jog 1]
    via via2 [expr {$xs - 0.8}] [expr {[lindex $y_out_jog 0] + 0.2}] [expr {$xs + 0.8}] [expr {[lindex $y_out_jog 1] - 0.2}]
}

# CASCODES
# Eight units, 1 2 2 1 2 1 1 2 like the tails: common-centroid, and the two
# end units belong to different sides.
set unit_order {1 2 2 1 2 1 1 2}
set y_casc [expr {$pair_top + 28.5}]
set y_tail [expr {$y_casc + 14.0}]
set casc_unit_half [expr {($cascode_unit_fingers + 2) * $pitch_casc / 2.0}]
set casc_step [expr {2.0 * $casc_unit_half + $unit_gap}]
set casc_half [expr {3.5 * $casc_step + $casc_unit_half}]
set casc_buses [dict create T1 {2.75 4.75} T2 {0.35 2.45} S1 {-2.45 -0.35} S2 {-4.75 -2.75}]
dict for {net band} $casc_buses {
    rect m2 [expr {-$casc_half - 0.3}] [expr {$y_casc + [lindex $band 0]}] [expr {$casc_half + 0.3}] [expr {$y_casc + [lindex $band 1]}]
}
set u 0
foreach side $unit_order {
    set xu [expr {($u - 3.5) * $casc_step}]
    unit $cell_casc $xu $y_casc $cascode_unit_l $cascode_unit_fingers \
        [list T$side T$side S$side T$side S$side S$side] $casc_buses -1
    incr u
}
row_gate_bar $casc_half $y_casc 1

# SOURCE LEGS
# One straight leg a side from the cascode drain bus through both source
# bars, down the channel between the B pieces to the head of 2R_S. The tail
# current enters its tree where the leg meets its own bar.
set leg_inner 0.75
set leg_outer 4.2
set y_leg_top [expr {$y_casc - 0.35}]
foreach {net side} {S1 -1 S2 1} {
    set a [expr {$side * $leg_inner}]
    set b [expr {$side * $leg_outer}]
    set x0 [expr {min($a, $b)}]
    set x1 [expr {max($a, $b)}]
    set head [expr {$side * $rs_head}]
    rect m3 $x0 [lindex $y_out_jog 0] $x1 $y_leg_top
    set cband [dict get $casc_buses $net]
    via via2 [expr {$x0 + 0.2}] [expr {$y_casc + [lindex $cband 0] + 0.2}] [expr {$x1 - 0.2}] [expr {$y_casc + [lindex $cband 1] - 0.2}]
    set bar [dict get $bars $net]
    via via3 [expr {$x0 + 0.2}] [expr {[lindex $bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $bar 1] - 0.2}]
    # across to the head, which lies under the dummy's head, clear of every body
    set c [expr {$side * ($rs_head + 1.25)}]
    rect m3 [expr {min($a, $c)}] [lindex $y_out_jog 0] [expr {max($a, $c)}] [lindex $y_out_jog 1]
    set d [expr {$side * ($rs_head - 0.9)}]
    rect m3 [expr {min($c, $d)}] [expr {$y_rs - 1.3}] [expr {max($c, $d)}] [lindex $y_out_jog 1]
    via via1 [expr {$head - 0.8}] [expr {$y_rs - 1.1}] [expr {$head + 0.8}] [expr {$y_rs + 1.1}]
    via via2 [expr {$head - 0.8}] [expr {$y_rs - 1.1}] [expr {$head + 0.8}] [expr {$y_rs + 1.1}]
}

# TAILS
# Eight units, T1 T2 T2 T1 T2 T1 T1 T2: common-centroid, and the two end
# units belong to different tails.
set tail_unit_half [expr {($tail_unit_fingers + 2) * $pitch_tail / 2.0}]
set tail_step [expr {2.0 * $tail_unit_half + $unit_gap}]
set tail_half [expr {3.5 * $tail_step + $tail_unit_half}]
set tail_buses [dict create VDD {1.8 4.75} T1 {-1.45 1.45} T2 {-4.75 -1.8}]
dict for {net band} $tail_buses {
    rect m2 [expr {-$tail_half - 0.3}] [expr {$y_tail + [lindex $band 0]}] [expr {$tail_half + 0.3}] [expr {$y_tail + [lindex $band 1]}]
}
set u 0
foreach side $unit_order {
    set xu [expr {($u - 3.5) * $tail_step}]
    set nets [list VDD VDD T$side VDD T$side VDD T$side VDD VDD]
    unit $cell_tail $xu $y_tail $tail_unit_l $tail_unit_fingers $nets $tail_buses 1
    incr u
}
row_gate_bar $tail_half $y_tail -1

# tail to cascode
foreach {net xs} {T1 -14.0 T1 14.0 T2 -8.0 T2 8.0} {
    set low [dict get $casc_buses $net]
    set high [dict get $tail_buses $net]
    rect m3 [expr {$xs - 1.0}] [expr {$y_casc + [lindex $low 0]}] [expr {$xs + 1.0}] [expr {$y_tail + [lindex $high 1]}]
    via via2 [expr {$xs - 0.8}] [expr {$y_casc + [lindex $low 0] + 0.2}] [expr {$xs + 0.8}] [expr {$y_casc + [lindex $low 1] - 0.2}]
    via via2 [expr {$xs - 0.8}] [expr {$y_tail + [lindex $high 0] + 0.2}] [expr {$xs + 0.8}] [expr {$y_tail + [lindex $high 1] - 0.2}]
}

# supply well and VDD
set y_vdd_tap [expr {$y_tail + 7.0}]
set y_casc_tap [expr {$y_casc - 7.0}]
rect nwell [expr {-$tail_half - $well_margin}] [expr {$y_casc_tap - 0.9}] [expr {$tail_half + $well_margin}] [expr {$y_vdd_tap + 0.9}]
tap n [expr {-$casc_half - 0.3}] [expr {$casc_half + 0.3}] $y_casc_tap
tap n [expr {-$tail_half - 1.6}] [expr {$tail_half + 1.6}] $y_vdd_tap
rect m2 [expr {-$tail_half - 0.3}] [expr {$y_tail + 1.8}] [expr {$tail_half + 0.3}] [expr {$y_vdd_tap + 0.6}]
for {set x [expr {-$tail_half + 1.0}]} {$x < $tail_half - 1.0} {set x [expr {$x + 2.0}]} {
    via via1 $x [expr {$y_vdd_tap - 0.13}] [expr {$x + 1.0}] [expr {$y_vdd_tap + 0.13}]
}

# SUBSTRATE RING
set ring_x [expr {$pair_edge + $well_margin + $ring_margin}]
set y_ring_bottom [middle $y_vss_bar]
set y_ring_top [expr {$y_vdd_tap + 3.5}]
tap p [expr {-$ring_x - 0.45}] [expr {$ring_x + 0.45}] $y_ring_bottom
tap p [expr {-$ring_x - 0.45}] [expr {$ring_x + 0.45}] $y_ring_top
vtap [expr {-$ring_x}] [expr {$y_ring_bottom - 0.45}] [expr {$y_ring_top + 0.45}]
vtap $ring_x [expr {$y_ring_bottom - 0.45}] [expr {$y_ring_top + 0.45}]
for {set x -27.0} {$x <= 27.0} {set x [expr {$x + 2.0}]} {
    via via1 [expr {$x - 0.6}] [expr {$y_ring_bottom - 0.13}] [expr {$x + 0.6}] [expr {$y_ring_bottom + 0.13}]
}

# HIGH-GAIN PATH
# Each R_P sits beside 2R_S in its row, between dummies of its own length
# that the 2R_S dummies' stubs tie to VSS. The gate lies across the axis
# under the output bars, with its nfet split in two mirrored halves so that
# P1 and P2 own the same strips; P1 takes the lower half of every finger.
set rp_l 0.88
set x_rp 16.6
set y_switch -28.8
set switch_w 5
set switch_p_l 0.35
set switch_p_fingers 24
set switch_n_fingers 6
set x_switch_n 1.735
set x_switch_p 11.925
# nfet_01v8_lvt at l 0.15 has its gate contacts staggered top and bottom,
# which sets its pitch at 0.48 um.
set pitch_switch_n 0.48
set pitch_switch_p [expr {$switch_p_l + 0.29}]
set band_edge 18.8
set y_hop -33.6
set y_tap_switch [expr {$y_switch + 4.3}]
set y_gain [expr {$y_tap_switch + 0.61}]
set y_selb -20.9
set y_vss_line $y_tap_switch
set y_vdd_landing -13.2
set x_gain_port -40.35

set cell_rp [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rp_l nx 3 guard 0]
set cell_switch_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $switch_w l $switch_p_l nf $switch_p_fingers guard 0 botc 0]
set cell_switch_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $switch_w l 0.15 nf $switch_n_fingers guard 0]
set cell_inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 0.15 nf 1 guard 0 topc 0]
set cell_inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 1 guard 0 botc 0]
load presla_input

# R_P and the risers to the gate
foreach side {-1 1} {
    set xc [expr {$side * $x_rp}]
    place $cell_rp $xc $y_rs 90
    set a [expr {$side * ($x_rp - 0.6)}]
    set b [expr {$side * ($rs_head + 0.1)}]
    rect m1 [expr {min($a, $b)}] [expr {$y_rs - 1.0}] [expr {max($a, $b)}] [expr {$y_rs + 1.0}]
    set x_out [expr {$side * ($x_rp + 1.4375)}]
    via via1 [expr {$x_out - 0.6}] [expr {$y_rs - 0.9}] [expr {$x_out + 0.6}] [expr {$y_rs + 0.9}]
    rect m2 [expr {$x_out - 0.8}] [expr {$y_rs - 1.0}] [expr {$x_out + 0.8}] [expr {$y_hop + 0.8}]
    via via2 [expr {$x_out - 0.6}] [expr {$y_hop - 0.6}] [expr {$x_out + 0.6}] [expr {$y_hop + 0.6}]
    rect m3 [expr {$x_out - 0.8}] [expr {$y_hop - 0.8}] [expr {$x_out + 0.8}] [expr {$y_switch + 1.8}]
    # The risers are alike; P1 lands on the lower band, P2 on the upper.
    set y_land [expr {$y_switch + $side * 1.3}]
    via via2 [expr {$x_out - 0.6}] [expr {$y_land - 0.6}] [expr {$x_out + 0.6}] [expr {$y_land + 0.6}]
}

# gate devices and their strips
set switch_rows [list \
    [list $cell_switch_p [expr {-$x_switch_p}] $switch_p_fingers $pitch_switch_p P1 P2] \
    [list $cell_switch_n [expr {-$x_switch_n}] $switch_n_fingers $pitch_switch_n P1 P2] \
    [list $cell_switch_n $x_switch_n $switch_n_fingers $pitch_switch_n P2 P1] \
    [list $cell_switch_p $x_switch_p $switch_p_fingers $pitch_switch_p P2 P1]]
# The outer strip of each pfet half joins the next strip of its net under
# the fingers, since a via there would touch the output jog's via.
foreach device $switch_rows {
    lassign $device cell xc n pitch even odd
    set outer -1
    set y_cell $y_switch
    if {$cell eq $cell_switch_p} {
        set outer [expr {$xc < 0 ? 0 : $n}]
        set inner [expr {$xc < 0 ? 2 : $n - 2}]
        set y_cell [expr {$y_switch + 0.18}]
        set a [strip_x $xc $n $pitch $outer]
        set b [strip_x $xc $n $pitch $inner]
        rect m1 [expr {min($a, $b) - 0.115}] [expr {$y_switch - 2.95}] [expr {max($a, $b) + 0.115}] [expr {$y_switch - 2.65}]
        foreach x [list $a $b] {
            rect m1 [expr {$x - 0.115}] [expr {$y_switch - 2.95}] [expr {$x + 0.115}] [expr {$y_switch - 2.4}]
        }
    }
    place $cell $xc $y_cell
    for {set i 0} {$i <= $n} {incr i} {
        set x [strip_x $xc $n $pitch $i]
        if {$i == $outer} {
            continue
        }
        if {($i % 2 == 0 ? $even : $odd) eq "P1"} {
            strip_via $x [expr {$y_switch - 2.1}] [expr {$y_switch - 0.6}]
        } else {
            strip_via $x [expr {$y_switch + 0.6}] [expr {$y_switch + 2.1}]
        }
    }
}
rect m2 [expr {-$band_edge}] [expr {$y_switch - 2.3}] $band_edge [expr {$y_switch - 0.35}]
rect m2 [expr {-$band_edge}] [expr {$y_switch + 0.35}] $band_edge [expr {$y_switch + 2.3}]

# gate bars
set half_w [expr {$switch_w / 2.0}]
foreach side {-1 1} {
    gate_bar [expr {$side * $x_switch_p}] $y_switch $switch_p_fingers $pitch_switch_p $half_w \
        0 [expr {$switch_p_fingers - 1}] 1 0.545
}
set x_bar_n 3.855
rect m1 [expr {-$x_bar_n}] [expr {$y_switch + 2.66}] $x_bar_n [expr {$y_switch + 3.2}]
rect m1 [expr {-$x_bar_n}] [expr {$y_switch - 3.2}] $x_bar_n [expr {$y_switch - 2.66}]
rect m1 [expr {-$x_bar_n}] [expr {$y_switch - 3.2}] [expr {-$x_bar_n + 0.3}] [expr {$y_gain + 0.15}]
rect m1 [expr {$x_bar_n - 0.3}] [expr {$y_switch - 3.2}] $x_bar_n [expr {$y_switch + 3.2}]

# pfet wells, taps tied to the outer strips
set x_tap_inner [expr {$x_switch_p - 7.625}]
set x_tap_outer [expr {$x_switch_p + 7.675}]
foreach side {-1 1} {
    set a [expr {$side * ($x_switch_p - 8.005)}]
    set b [expr {$side * ($x_switch_p + 8.005)}]
    rect nwell [expr {min($a, $b)}] $y_switch [expr {max($a, $b)}] [expr {$y_tap_switch + 0.63}]
    set a [expr {$side * $x_tap_inner}]
    set b [expr {$side * $x_tap_outer}]
    tap n [expr {min($a, $b)}] [expr {max($a, $b)}] $y_tap_switch
    set x_strip [expr {$side * ($x_switch_p + 7.68)}]
    set a [expr {$x_strip - $side * 0.115}]
    set b [expr {$side * 20.05}]
    set c [expr {$side * 19.75}]
    rect m1 [expr {min($a, $b)}] [expr {$y_switch + 2.0}] [expr {max($a, $b)}] [expr {$y_switch + 2.5}]
    rect m1 [expr {min($b, $c)}] [expr {$y_switch + 2.0}] [expr {max($b, $c)}] [expr {$y_tap_switch + 0.3}]
    set a [expr {$side * ($x_tap_outer - 0.1)}]
    rect m1 [expr {min($a, $b)}] [expr {$y_tap_switch - 0.3}] [expr {max($a, $b)}] [expr {$y_tap_switch + 0.3}]
}
tap p -3.2 3.2 $y_tap_switch

# INVERTER
set y_inverter_n [expr {$y_tap_switch + 2.0}]
set y_inverter_p [expr {$y_inverter_n + 3.9}]
set y_inverter_tap [expr {$y_inverter_p + 3.2}]
place $cell_inverter_n 0 $y_inverter_n
place $cell_inverter_p 0 $y_inverter_p
rect nwell -0.9 $y_inverter_p 0.9 [expr {$y_inverter_tap + 0.63}]
tap n -0.6 0.6 $y_inverter_tap
rect m1 -0.335 $y_tap_switch -0.105 [expr {$y_inverter_n - 1.155}]
rect m1 -0.335 [expr {$y_inverter_p + 2.18}] -0.105 $y_inverter_tap
rect m1 -0.145 [expr {$y_inverter_n + 1.005}] 0.145 [expr {$y_inverter_p - 2.025}]
set y_join [expr {($y_inverter_n + 1.235 + $y_inverter_p - 2.255) / 2.0}]
rect m1 -1.2 [expr {$y_join - 0.15}] 0 [expr {$y_join + 0.15}]
rect m1 -1.2 [expr {$y_gain - 0.15}] -0.9 [expr {$y_join + 0.15}]
set y_drain_n [expr {$y_inverter_n + 0.845}]
set y_drain_p [expr {$y_inverter_p - 1.82}]
rect m1 0.105 [expr {$y_drain_n - 0.2}] 0.9 $y_drain_n
rect m1 0.6 [expr {$y_drain_n - 0.2}] 0.9 [expr {$y_drain_p + 0.2}]
rect m1 0.105 $y_drain_p 0.9 [expr {$y_drain_p + 0.2}]

# GAIN_SEL from the port
rect m2 [expr {$x_gain_port - 0.3}] [lindex $y_vss_bar 0] [expr {$x_gain_port + 0.3}] [expr {$y_gain + 0.3}]
via via1 [expr {$x_gain_port - 0.13}] [expr {$y_gain - 0.13}] [expr {$x_gain_port + 0.13}] [expr {$y_gain + 0.13}]
rect m1 [expr {$x_gain_port - 0.3}] [expr {$y_gain - 0.15}] -0.9 [expr {$y_gain + 0.15}]

# GAIN_SELB to both pfet bars
via via1 0.62 [expr {$y_selb - 0.13}] 0.88 [expr {$y_selb + 0.13}]
rect m2 -4.99 [expr {$y_selb - 0.2}] 4.99 [expr {$y_selb + 0.2}]
foreach side {-1 1} {
    set x [expr {$side * 4.8}]
    set y [expr {$y_switch + 2.975}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y_selb + 0.2}]
}

# SUPPLIES OF THE GATE
# VDD comes down the axis on met5 from the tails' supply bar, the only
# supply metal in the stage, and lands above the output bars.
# ground from both VSS buses on met4
foreach side {-1 1} {
    lassign [dict get $res_buses [expr {$side < 0 ? "VSS_L" : "VSS_R"}]] x0 x1
    rect m3 $x0 [lindex $y_vss_span 1] $x1 [expr {$y_vss_line + 0.4}]
    via_stack [expr {($x0 + $x1) / 2.0}] $y_vss_line 0.2 {via3}
}
rect m4 [lindex [dict get $res_buses VSS_L] 0] [expr {$y_vss_line - 0.4}] [lindex [dict get $res_buses VSS_R] 1] [expr {$y_vss_line + 0.4}]
via_stack 0 $y_vss_line 0.2 {via1 via2 via3}
# supply strap
set y_vdd_bar [expr {$y_tail + 4.7}]
via_stack 0 $y_vdd_bar 0.8 {via2 via3 via4}
via_stack 0 $y_vdd_landing 0.2 {via1 via2 via3}
via_stack 0 $y_vdd_landing 0.8 {via4}
rect m5 -0.8 [expr {$y_vdd_landing - 0.8}] 0.8 [expr {$y_vdd_bar + 0.8}]
rect m1 -0.3 $y_inverter_tap 0.3 $y_vdd_landing

# LABELS
tag VDD m2 0 [expr {$y_vdd_tap + 0.3}]
tag VSS m2 0 [expr {[lindex $y_vss_bar 1] - 0.5}]
tag INP m2 0 [middle [dict get $gate_buses INP]]
tag INN m2 0 [middle [dict get $gate_buses INN]]
tag OUTN m2 [middle [dict get $res_buses OUTN]] [middle $y_out_jog]
tag OUTP m2 [middle [dict get $res_buses OUTP]] [middle $y_out_jog]
tag VBT m1 [expr {-$tail_half - 1.145}] $y_tail
tag VBC m1 [expr {-$casc_half - 1.145}] $y_casc
tag S1 m4 0 [middle [dict get $bars S1]]
tag S2 m4 0 [middle [dict get $bars S2]]
tag T1 m2 0 $y_tail
tag T2 m2 0 [expr {$y_tail - 3.3}]
tag DN1 m2 [middle [dict get $res_buses DN1]] [lindex $row_y 4]
tag DP1 m2 [middle [dict get $res_buses DP1]] [lindex $row_y 3]
tag P1 m2 [expr {-$x_rp - 1.4375}] -35.3
tag P2 m2 [expr {$x_rp + 1.4375}] -35.3
tag GAIN_SELB m2 -3.0 $y_selb
tag GAIN_SEL m2 $x_gain_port [expr {[lindex $y_vss_bar 0] + 0.5}]

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
