# SIZES
set pair_w 10
set pair_l 2
set pair_fingers 200
set pair_rows 5
set tail_w 10
set tail_l 2
set tail_fingers 24
set casc_w 10
set casc_l 0.5
set casc_fingers 12
set casc_unit_fingers 2
set rs_l 20.2
set rd_l 34.4

# PLAN
set row_pitch 12.0
set tap_pitch 14.5
set well_margin 2.3
set well_gap 2.0
set channel_gap 5.0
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
proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

# gate bars and end straps
proc gate_bars {xc half rows} {
    global row_pitch
    set x0 [expr {$xc - $half - 1.645}]
    set x1 [expr {$xc + $half + 1.645}]
    foreach yr $rows {
        rect m1 $x0 [expr {$yr + 5.205}] $x1 [expr {$yr + 5.75}]
        rect m1 $x0 [expr {$yr - 5.75}] $x1 [expr {$yr - 5.205}]
    }
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        if {abs($upper - $lower - $row_pitch) < 0.01} {
            rect m1 $x0 [expr {$lower + 5.205}] $x1 [expr {$upper - 5.205}]
        }
    }
    foreach side {-1 1} {
        set a [expr {$xc + $side * ($half + 0.645)}]
        set b [expr {$xc + $side * ($half + 1.645)}]
        rect m1 [expr {min($a, $b)}] [expr {[lindex $rows 0] - 5.75}] [expr {max($a, $b)}] [expr {[lindex $rows end] + 5.75}]
    }
}

# The first and last finger of a device are dummies. Their gate pads are tied
# to the outer strip beside them, so each dummy is gate, drain and source on
# the net of that strip and LVS drops it. The gate bars take the inner pads
# and pass 0.165 um clear over the dummy pads.
proc dummy_gate_bars {xc half pitch rows bottom} {
    global row_pitch
    set x0 [expr {$xc - $half - 1.645}]
    set x1 [expr {$xc + $half + 1.645}]
    set inner0 [expr {$xc - $half + $pitch + 0.165}]
    set inner1 [expr {$xc + $half - $pitch - 0.165}]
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
    foreach side {-1 1} {
        set a [expr {$xc + $side * ($half + 0.645)}]
        set b [expr {$xc + $side * ($half + 1.645)}]
        rect m1 [expr {min($a, $b)}] [expr {min($bottom, [lindex $rows 0] - 5.95)}] [expr {max($a, $b)}] [expr {[lindex $rows end] + 5.95}]
    }
}

# GENERATED DEVICES
set piece_fingers [expr {$pair_fingers / 2 / $pair_rows}]
set pitch_pair [expr {$pair_l + 0.29}]
set pitch_tail [expr {$tail_l + 0.29}]
set pitch_casc [expr {$casc_l + 0.29}]

set cell_piece [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_w l $pair_l nf [expr {$piece_fingers + 2}] guard 0]
set cell_tail [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $tail_w l $tail_l nf [expr {2 * $tail_fingers + 2}] guard 0]
set cell_casc [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $casc_w l $casc_l nf $casc_unit_fingers guard 0]
set cell_rd [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rd_l nx 10 guard 0]
set cell_rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rs_l nx 3 guard 0]

cellname create presla_input
load presla_input

# PAIR
# Pieces A B B A, each its own active area and n-well: the A pieces are XMP1
# (INP, OUTN, S1), the B pieces XMP2 (INN, OUTP, S2). The right half is the
# mirror image of the left, straps included.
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
# runs through both bars of its kind, so each net sees the same wiring.
set bars [dict create \
    S2 [list [expr {$pair_top + 9.0}] [expr {$pair_top + 14.0}]] \
    S1 [list [expr {$pair_top + 15.0}] [expr {$pair_top + 20.0}]] \
    OUTP {-18.5 -14.5} \
    OUTN {-23.5 -19.5}]
set gate_buses [dict create INN {-10.5 -9.0} INP {-12.5 -11.0}]
set y_source_end [lindex [dict get $bars S1] 1]
set y_drain_end [lindex [dict get $bars OUTN] 0]
set y_gate_end [lindex [dict get $gate_buses INP] 0]

set pieces [list \
    [list [expr {-$x_a}] -1 S1 OUTN INP] \
    [list [expr {-$x_b}] -1 S2 OUTP INN] \
    [list $x_b 1 S2 OUTP INN] \
    [list $x_a 1 S1 OUTN INP]]

foreach piece $pieces {
    lassign $piece xc mirror source drain gate

    # rows and their buses: odd strips are sources, even strips drains, and
    # the outer strips beside the dummies join the sources
    foreach yr $pair_y {
        place $cell_piece $xc $yr
        rect m2 [expr {$xc - $half - 0.3}] [expr {$yr + 0.35}] [expr {$xc + $half + 0.3}] [expr {$yr + 4.75}]
        rect m2 [expr {$xc - $half - 0.3}] [expr {$yr - 4.75}] [expr {$xc + $half + 0.3}] [expr {$yr - 0.35}]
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
    dummy_gate_bars $xc $half $pitch_pair $pair_y $y_gate_end
    set band [dict get $gate_buses $gate]
    foreach side {-1 1} {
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
        if {$j % 2 == 0} {
            set bar [dict get $bars $source]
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
            set bar [dict get $bars $drain]
            rect m3 $x0 $y_drain_end $x1 [expr {$pair_top - 0.35}]
            foreach yr $pair_y {
                via via2 [expr {$x0 + 0.2}] [expr {$yr - 4.55}] [expr {$x1 - 0.2}] [expr {$yr - 0.55}]
            }
        }
        via via3 [expr {$x0 + 0.2}] [expr {[lindex $bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $bar 1] - 0.2}]
    }
}

# SOURCE AND DRAIN BARS
dict for {net band} $bars {
    rect m4 [expr {-$pair_edge}] [lindex $band 0] $pair_edge [lindex $band 1]
}
dict for {net band} $gate_buses {
    rect m2 [expr {-$pair_edge - 1.645}] [lindex $band 0] [expr {$pair_edge + 1.645}] [lindex $band 1]
}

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
# its bus clear of the resistor bodies.
set out_leg 14.24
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
set y_casc [expr {$pair_top + 28.5}]
set y_tail [expr {$y_casc + 12.0}]
set casc_units [expr {2 * $casc_fingers / $casc_unit_fingers}]
set casc_unit_half [expr {$casc_unit_fingers * $pitch_casc / 2.0}]
set casc_step [expr {2.0 * $casc_unit_half + 1.42}]
set casc_half [expr {($casc_units - 1) * $casc_step / 2.0 + $casc_unit_half}]
set casc_buses [list \
    T1 [list 2.75 4.75] T2 [list 0.35 2.45] S1 [list -2.45 -0.35] S2 [list -4.75 -2.75]]
foreach {net band} $casc_buses {
    rect m2 [expr {-$casc_half - 0.3}] [expr {$y_casc + [lindex $band 0]}] [expr {$casc_half + 0.3}] [expr {$y_casc + [lindex $band 1]}]
}
for {set u 0} {$u < $casc_units} {incr u} {
    set xu [expr {($u - ($casc_units - 1) / 2.0) * $casc_step}]
    place $cell_casc $xu $y_casc
    set side [lindex {1 2 2 1} [expr {$u % 4}]]
    for {set i 0} {$i <= $casc_unit_fingers} {incr i} {
        set band [dict get $casc_buses [expr {$i % 2 == 0 ? "T$side" : "S$side"}]]
        strip_via [strip_x $xu $casc_unit_fingers $pitch_casc $i] [expr {$y_casc + [lindex $band 0] + 0.2}] [expr {$y_casc + [lindex $band 1] - 0.2}]
    }
}
gate_bars 0 $casc_half [list $y_casc]

# SOURCE LEGS
# One straight leg a side from the cascode drain bus through both source
# bars, down the channel between the B pieces to the head of 2R_S. The tail
# current enters its tree where the leg meets its own bar.
set leg_inner 0.75
set leg_outer 5.25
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
# One active area with a dummy at each end. The drain strips go T1 T2 T2 T1
# over the left half and T2 T1 T1 T2 over the right, so the row is
# common-centroid and the strip k from one end and the strip k from the other
# end belong to opposite tails: each tail owns one end and the same edge stress.
set tail_nf [expr {2 * $tail_fingers + 2}]
set tail_half [expr {$tail_nf * $pitch_tail / 2.0}]
set tail_order {1 2 2 1 1 2 2 1 1 2 2 1 2 1 1 2 2 1 1 2 2 1 1 2}
place $cell_tail 0 $y_tail
set tail_buses [list VDD [list 1.8 4.75] T1 [list -1.45 1.45] T2 [list -4.75 -1.8]]
foreach {net band} $tail_buses {
    rect m2 [expr {-$tail_half - 0.3}] [expr {$y_tail + [lindex $band 0]}] [expr {$tail_half + 0.3}] [expr {$y_tail + [lindex $band 1]}]
}
for {set i 0} {$i <= $tail_nf} {incr i} {
    set x [strip_x 0 $tail_nf $pitch_tail $i]
    if {$i % 2 == 1 || $i == 0 || $i == $tail_nf} {
        set band [dict get $tail_buses VDD]
    } else {
        set band [dict get $tail_buses T[lindex $tail_order [expr {($i - 2) / 2}]]]
    }
    strip_via $x [expr {$y_tail + [lindex $band 0] + 0.2}] [expr {$y_tail + [lindex $band 1] - 0.2}]
}
dummy_gate_bars 0 $tail_half $pitch_tail [list $y_tail] [expr {$y_tail - 5.95}]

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

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
