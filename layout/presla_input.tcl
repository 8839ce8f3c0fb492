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
set strap_width 2.4
set ring_margin 3.0

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_input.gds
}

snap internal

# HELPERS
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Each via paints both metals 0.06 um past the cut region, which covers the
# directional enclosure rules of every level.
proc via {type x0 y0 x1 y1} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

proc tag {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc tap {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x0 [expr {$y - 0.45}] $x1 [expr {$y + 0.45}]
    rect li [expr {$x0 + 0.1}] [expr {$y - 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.25}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.3}] [expr {$x1 - 0.1}] [expr {$y + 0.3}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
}

proc vtap {x y0 y1} {
    rect psd [expr {$x - 0.45}] $y0 [expr {$x + 0.45}] $y1
    rect li [expr {$x - 0.25}] [expr {$y0 + 0.1}] [expr {$x + 0.25}] [expr {$y1 - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect m1 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}

# Source and drain strips of a generated device sit at (i - n/2) pitches
# from its centre, 0.23 um wide and 10 um tall.
proc strip_x {xc n pitch i} {
    return [expr {$xc + ($i - $n / 2.0) * $pitch}]
}

proc strip_via {x y0 y1} {
    via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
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

# GENERATED DEVICES
set pair_nf_a [expr {$pair_fingers / 2 / $pair_rows}]
set pair_nf_b [expr {$pair_fingers / $pair_rows}]
set pitch_pair [expr {$pair_l + 0.29}]
set pitch_tail [expr {$tail_l + 0.29}]
set pitch_casc [expr {$casc_l + 0.29}]

set cell_pair_a [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_w l $pair_l nf $pair_nf_a guard 0]
set cell_pair_b [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_w l $pair_l nf $pair_nf_b guard 0]
set cell_tail [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $tail_w l $tail_l nf [expr {2 * $tail_fingers}] guard 0]
set cell_casc [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $casc_w l $casc_l nf $casc_unit_fingers guard 0]
set cell_rd [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rd_l nx 10 guard 0]
set cell_rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    l $rs_l guard 0]

cellname create presla_input
load presla_input

# PAIR
# Pieces A B B A: the outer A pieces are XMP1 (INP, OUTN, S1), the middle
# piece is both halves of XMP2 (INN, OUTP, S2) in one well.
set half_a [expr {$pair_nf_a * $pitch_pair / 2.0}]
set half_b [expr {$pair_nf_b * $pitch_pair / 2.0}]
set x_a [expr {$half_b + $well_margin + $well_gap + $half_a + $well_margin}]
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

set y_s2_bar [list [expr {$pair_top + 10.0}] [expr {$pair_top + 14.0}]]
set y_s1_bar [list [expr {$pair_top + 16.0}] [expr {$pair_top + 24.0}]]
set y_outp_bar {-17.5 -14.5}
set y_outn_bar {-23.0 -19.0}
set y_inn_bus {-10.5 -9.0}
set y_inp_bus {-12.5 -11.0}

set pieces [list \
    [list [expr {-$x_a}] $pair_nf_a $cell_pair_a $y_s1_bar $y_outn_bar $y_inp_bus] \
    [list 0.0 $pair_nf_b $cell_pair_b $y_s2_bar $y_outp_bar $y_inn_bus] \
    [list $x_a $pair_nf_a $cell_pair_a $y_s1_bar $y_outn_bar $y_inp_bus]]

foreach piece $pieces {
    lassign $piece xc n cell s_bar d_bar gate_bus
    set half [expr {$n * $pitch_pair / 2.0}]

    # rows and their buses
    foreach yr $pair_y {
        place $cell $xc $yr
        rect m2 [expr {$xc - $half - 0.3}] [expr {$yr + 0.35}] [expr {$xc + $half + 0.3}] [expr {$yr + 4.75}]
        rect m2 [expr {$xc - $half - 0.3}] [expr {$yr - 4.75}] [expr {$xc + $half + 0.3}] [expr {$yr - 0.35}]
        for {set i 0} {$i <= $n} {incr i} {
            set x [strip_x $xc $n $pitch_pair $i]
            if {$i % 2 == 0} {
                strip_via $x [expr {$yr + 0.6}] [expr {$yr + 4.5}]
            } else {
                strip_via $x [expr {$yr - 4.5}] [expr {$yr - 0.6}]
            }
        }
    }

    # gates
    gate_bars $xc $half $pair_y
    foreach side {-1 1} {
        set a [expr {$xc + $side * ($half + 0.645)}]
        set b [expr {$xc + $side * ($half + 1.645)}]
        set x0 [expr {min($a, $b)}]
        set x1 [expr {max($a, $b)}]
        via via1 [expr {$x0 + 0.2}] -5.5 [expr {$x1 - 0.2}] -4.4
        rect m2 $x0 [lindex $gate_bus 0] $x1 -4.4
    }

    # well and taps
    rect nwell [expr {$xc - $half - $well_margin}] -7.9 [expr {$xc + $half + $well_margin}] [expr {$tap_top + 0.9}]
    foreach y $pair_taps {
        tap n [expr {$xc - $half - 0.3}] [expr {$xc + $half + 0.3}] $y
    }

    # straps: sources up to their bar, drains down to theirs
    set straps [expr {2 * max(2, round($n / 5.0))}]
    set step [expr {2.0 * $half / $straps}]
    for {set j 0} {$j < $straps} {incr j} {
        set xs [expr {$xc - $half + ($j + 0.5) * $step}]
        set x0 [expr {$xs - $strap_width / 2.0}]
        set x1 [expr {$xs + $strap_width / 2.0}]
        if {$j % 2 == 0} {
            rect m3 $x0 [expr {$tap_bottom - 0.6}] $x1 [lindex $s_bar 1]
            foreach yr $pair_y {
                via via2 [expr {$x0 + 0.2}] [expr {$yr + 0.55}] [expr {$x1 - 0.2}] [expr {$yr + 4.55}]
            }
            foreach y $pair_taps {
                rect m2 [expr {$x0 + 0.1}] [expr {$y - 0.3}] [expr {$x1 - 0.1}] [expr {$y + 0.3}]
                via via1 [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$xs - 0.15}] [expr {$y + 0.13}]
                via via2 [expr {$xs + 0.15}] [expr {$y - 0.14}] [expr {$x1 - 0.2}] [expr {$y + 0.14}]
            }
            via via3 [expr {$x0 + 0.2}] [expr {[lindex $s_bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $s_bar 1] - 0.2}]
        } else {
            rect m3 $x0 [lindex $d_bar 0] $x1 [expr {$pair_top - 0.35}]
            foreach yr $pair_y {
                via via2 [expr {$x0 + 0.2}] [expr {$yr - 4.55}] [expr {$x1 - 0.2}] [expr {$yr - 0.55}]
            }
            via via3 [expr {$x0 + 0.2}] [expr {[lindex $d_bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $d_bar 1] - 0.2}]
        }
    }
}

# SOURCE AND DRAIN BARS
set edge_a [expr {$x_a + $half_a + 1.645}]
set edge_b [expr {$half_b + 1.645}]
rect m4 [expr {-$x_a - $half_a}] [lindex $y_s1_bar 0] [expr {$x_a + $half_a}] [lindex $y_s1_bar 1]
rect m4 [expr {-$half_b}] [lindex $y_s2_bar 0] $half_b [lindex $y_s2_bar 1]
rect m4 [expr {-$x_a - $half_a}] [lindex $y_outn_bar 0] [expr {$x_a + $half_a}] [lindex $y_outn_bar 1]
rect m4 [expr {-$half_b}] [lindex $y_outp_bar 0] $half_b [lindex $y_outp_bar 1]
rect m2 [expr {-$edge_a}] [lindex $y_inp_bus 0] $edge_a [lindex $y_inp_bus 1]
rect m2 [expr {-$edge_b}] [lindex $y_inn_bus 0] $edge_b [lindex $y_inn_bus 1]

# 2R_S AND ROOTS
# One body, never split: the kit model adds a head to every piece. Each leg
# runs from the cascode drain bus through the 2R_S head to its source bar,
# so the cascode feeds the tree at its root.
set y_rs [expr {[lindex $y_s1_bar 1] + 6.5}]
place $cell_rs 0 $y_rs 90
set y_casc [expr {$y_rs + 15.5}]
set y_tail [expr {$y_casc + 12.0}]
set leg_half 2.25
set root_x [expr {$rs_l / 2.0 + 0.9975}]
foreach {side bar bus_top} [list -1 $y_s1_bar [expr {$y_casc - 0.35}] 1 $y_s2_bar [expr {$y_casc - 2.75}]] {
    set xr [expr {$side * $root_x}]
    set x0 [expr {$xr - $leg_half}]
    set x1 [expr {$xr + $leg_half}]
    rect m3 $x0 [lindex $bar 0] $x1 $bus_top
    via via3 [expr {$x0 + 0.2}] [expr {[lindex $bar 0] + 0.2}] [expr {$x1 - 0.2}] [expr {[lindex $bar 1] - 0.2}]
    via via1 [expr {$xr - 0.8}] [expr {$y_rs - 1.1}] [expr {$xr + 0.8}] [expr {$y_rs + 1.1}]
    via via2 [expr {$xr - 0.8}] [expr {$y_rs - 1.1}] [expr {$xr + 0.8}] [expr {$y_rs + 1.1}]
    via via2 [expr {$x0 + 0.2}] [expr {$bus_top - 1.9}] [expr {$x1 - 0.2}] [expr {$bus_top - 0.2}]
}

# CASCODES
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

# TAILS
set tail_nf [expr {2 * $tail_fingers}]
set tail_half [expr {$tail_nf * $pitch_tail / 2.0}]
place $cell_tail 0 $y_tail
set tail_buses [list VDD [list 1.8 4.75] T1 [list -1.45 1.45] T2 [list -4.75 -1.8]]
foreach {net band} $tail_buses {
    rect m2 [expr {-$tail_half - 0.3}] [expr {$y_tail + [lindex $band 0]}] [expr {$tail_half + 0.3}] [expr {$y_tail + [lindex $band 1]}]
}
for {set i 0} {$i <= $tail_nf} {incr i} {
    set x [strip_x 0 $tail_nf $pitch_tail $i]
    if {$i % 2 == 0} {
        set band [dict get $tail_buses VDD]
    } else {
        set side [lindex {1 2 2 1} [expr {(($i - 1) / 2) % 4}]]
        set band [dict get $tail_buses T$side]
    }
    strip_via $x [expr {$y_tail + [lindex $band 0] + 0.2}] [expr {$y_tail + [lindex $band 1] - 0.2}]
}
gate_bars 0 $tail_half [list $y_tail]

# tail to cascode
foreach {net xs} {T1 -14.0 T1 14.0 T2 -6.0 T2 6.0} {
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

# DRAIN LOADS
set rd_pitch 3.33
set y_rd_pad_top -33.5
set rd_pad_span [expr {$rd_l / 2.0 + 2.02}]
set y_rd [expr {$y_rd_pad_top - $rd_pad_span}]
set y_rd_pad_bottom [expr {$y_rd - $rd_pad_span}]
set rd_top_buses [list OUTN {-26.5 -24.0} OUTP {-29.5 -27.0} VSS {-32.5 -30.0}]
set rd_bottom_buses [list DN1 {-75.5 -73.0} DP1 {-78.5 -76.0}]
set y_ring_bottom -81.0
set rd_half [expr {5 * $rd_pitch + 2.5}]
place $cell_rd 0 $y_rd
foreach {net band} [concat $rd_top_buses $rd_bottom_buses] {
    rect m2 [expr {-$rd_half}] [lindex $band 0] $rd_half [lindex $band 1]
}
# top and bottom net of each unit, left to right
set rd_units {
    {VSS VSS}
    {OUTN DN1}
    {OUTP DP1}
    {VSS DP1}
    {VSS DN1}
    {VSS DN1}
    {VSS DP1}
    {OUTP DP1}
    {OUTN DN1}
    {VSS VSS}
}
set j 0
foreach unit $rd_units {
    lassign $unit top bottom
    set xj [expr {($j - 4.5) * $rd_pitch}]
    set x0 [expr {$xj - 1.405}]
    set x1 [expr {$xj + 1.405}]
    set band [dict get $rd_top_buses $top]
    rect m1 $x0 [expr {$y_rd_pad_top - 0.5}] $x1 [lindex $band 1]
    via via1 [expr {$x0 + 0.2}] [expr {[lindex $band 0] + 0.25}] [expr {$x1 - 0.2}] [expr {[lindex $band 1] - 0.25}]
    if {$bottom eq "VSS"} {
        rect m1 $x0 [expr {$y_ring_bottom - 0.3}] $x1 [expr {$y_rd_pad_bottom + 0.5}]
    } else {
        set band [dict get $rd_bottom_buses $bottom]
        rect m1 $x0 [lindex $band 0] $x1 [expr {$y_rd_pad_bottom + 0.5}]
        via via1 [expr {$x0 + 0.2}] [expr {[lindex $band 0] + 0.25}] [expr {$x1 - 0.2}] [expr {[lindex $band 1] - 0.25}]
    }
    incr j
}

# outputs down to the loads
foreach {net xs bar} [list OUTN -11.655 $y_outn_bar OUTN 11.655 $y_outn_bar OUTP -8.325 $y_outp_bar OUTP 8.325 $y_outp_bar] {
    set band [dict get $rd_top_buses $net]
    rect m3 [expr {$xs - 1.0}] [lindex $band 0] [expr {$xs + 1.0}] [lindex $bar 1]
    via via3 [expr {$xs - 0.8}] [expr {[lindex $bar 0] + 0.2}] [expr {$xs + 0.8}] [expr {[lindex $bar 1] - 0.2}]
    via via2 [expr {$xs - 0.8}] [expr {[lindex $band 0] + 0.25}] [expr {$xs + 0.8}] [expr {[lindex $band 1] - 0.25}]
}

# load ground to the ring
set vss_band [dict get $rd_top_buses VSS]
foreach side {-1 1} {
    set xs [expr {$side * ($rd_half - 1.25)}]
    rect m3 [expr {$xs - 1.25}] [expr {$y_ring_bottom - 0.3}] [expr {$xs + 1.25}] [lindex $vss_band 1]
    via via2 [expr {$xs - 1.05}] [expr {[lindex $vss_band 0] + 0.25}] [expr {$xs + 1.05}] [expr {[lindex $vss_band 1] - 0.25}]
    rect m1 [expr {$xs - 1.25}] [expr {$y_ring_bottom - 0.3}] [expr {$xs + 1.25}] [expr {$y_ring_bottom + 2.1}]
    via via1 [expr {$xs - 1.0}] $y_ring_bottom [expr {$xs + 1.0}] [expr {$y_ring_bottom + 1.8}]
    via via2 [expr {$xs - 1.0}] $y_ring_bottom [expr {$xs + 1.0}] [expr {$y_ring_bottom + 1.8}]
}

# SUBSTRATE RING
set ring_x [expr {$x_a + $half_a + $well_margin + $ring_margin}]
set y_ring_top [expr {$y_vdd_tap + 3.5}]
tap p [expr {-$ring_x - 0.45}] [expr {$ring_x + 0.45}] $y_ring_bottom
tap p [expr {-$ring_x - 0.45}] [expr {$ring_x + 0.45}] $y_ring_top
vtap [expr {-$ring_x}] [expr {$y_ring_bottom - 0.45}] [expr {$y_ring_top + 0.45}]
vtap $ring_x [expr {$y_ring_bottom - 0.45}] [expr {$y_ring_top + 0.45}]

# LABELS
tag VDD m2 0 [expr {$y_vdd_tap + 0.3}]
tag VSS m1 0 $y_ring_bottom
tag INP m2 0 [middle $y_inp_bus]
tag INN m2 0 [middle $y_inn_bus]
tag OUTN m2 0 [middle [dict get $rd_top_buses OUTN]]
tag OUTP m2 0 [middle [dict get $rd_top_buses OUTP]]
tag VBT m1 [expr {-$tail_half - 1.145}] $y_tail
tag VBC m1 [expr {-$casc_half - 1.145}] $y_casc
tag S1 m4 0 [middle $y_s1_bar]
tag S2 m4 0 [middle $y_s2_bar]
tag T1 m2 0 $y_tail
tag T2 m2 0 [expr {$y_tail - 3.3}]
tag DN1 m2 0 [middle [dict get $rd_bottom_buses DN1]]
tag DP1 m2 0 [middle [dict get $rd_bottom_buses DP1]]

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
