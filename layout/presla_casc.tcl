# SIZES
# MR is one tail unit and MRC one cascode unit (layout/paint.tcl).
set diode_w 6
set diode_l 2
set switch_w 1
set switch_l 0.15

# PLAN
set y_cascode -15.0
set y_taps {7.5 -7.5 -22.5}
set x_diode 8.0
set x_switch -8.0
set x_edge 12.9
set well_margin 0.6

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_casc.gds
}

snap internal
source [file join [file dirname [info script]] paint.tcl]

# GENERATED DEVICES
set reference_nf [expr {$tail_unit_fingers + 2}]
set cascode_nf [expr {$cascode_unit_fingers + 2}]
set pitch_reference [expr {$tail_unit_l + 0.29}]
set pitch_cascode [expr {$cascode_unit_l + 0.29}]
set pitch_switch [expr {$switch_l + 0.29}]
set half_w [expr {$unit_w / 2.0}]

set cell_reference [unit_cell $tail_unit_l $tail_unit_fingers]
set cell_cascode [unit_cell $cascode_unit_l $cascode_unit_fingers]
set cell_diode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $diode_w l $diode_l nf 1 guard 0]
set cell_switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $switch_w l $switch_l nf 2 guard 0]

cellname create presla_casc
load presla_casc

# TAIL REFERENCE MR
set half_reference [expr {$reference_nf * $pitch_reference / 2.0}]
set reference_bands {VDD {1.8 4.75} VR {-4.75 -1.8}}
foreach {net band} $reference_bands {
    rect m2 [expr {-$half_reference - 0.3}] [lindex $band 0] [expr {$half_reference + 0.3}] [lindex $band 1]
}
unit $cell_reference 0 0 $tail_unit_l $tail_unit_fingers {VDD VDD VR VDD VR VDD VR VDD VDD} $reference_bands 1

# CASCODE MRC
set half_cascode [expr {$cascode_nf * $pitch_cascode / 2.0}]
unit $cell_cascode 0 $y_cascode $cascode_unit_l $cascode_unit_fingers {VR VR VBT VR VBT VBT} \
    {VR {1.8 4.75} VBT {-4.75 -1.8}} -1
set cascode_bands [list VR [list [expr {$y_cascode + 1.8}] [expr {$y_cascode + 4.75}]] \
    VBT [list [expr {$y_cascode - 4.75}] [expr {$y_cascode - 1.8}]]]
rect m2 -5.2 {*}[lindex [dict get $cascode_bands VR] 0] 5.2 [lindex [dict get $cascode_bands VR] 1]
rect m2 [expr {$x_switch - 1.61}] [lindex [dict get $cascode_bands VBT] 0] [expr {$half_cascode + 0.3}] [lindex [dict get $cascode_bands VBT] 1]

# VR between the rows
foreach xs {-4.0 4.0} {
    set low [dict get $cascode_bands VR]
    set high [dict get $reference_bands VR]
    rect m3 [expr {$xs - 1.0}] [lindex $low 0] [expr {$xs + 1.0}] [lindex $high 1]
    via via2 [expr {$xs - 0.8}] [expr {[lindex $low 0] + 0.2}] [expr {$xs + 0.8}] [expr {[lindex $low 1] - 0.2}]
    via via2 [expr {$xs - 0.8}] [expr {[lindex $high 0] + 0.2}] [expr {$xs + 0.8}] [expr {[lindex $high 1] - 0.2}]
}

# VBT from the reference gates down to the cascode drains
set y_gate_reference [expr {-$half_w - 0.9}]
via via1 -0.7 [expr {$y_gate_reference - 0.4}] 0.7 [expr {$y_gate_reference + 0.35}]
via via2 -0.7 [expr {$y_gate_reference - 0.4}] 0.7 [expr {$y_gate_reference + 0.35}]
set vbt_band [dict get $cascode_bands VBT]
rect m3 -0.8 [lindex $vbt_band 0] 0.8 [expr {$y_gate_reference + 0.41}]
via via2 -0.6 [expr {[lindex $vbt_band 0] + 0.25}] 0.6 [expr {[lindex $vbt_band 1] - 0.25}]

# VBC line from the cascode gates
set y_vbc [expr {$y_cascode + $half_w + 0.9}]
via via1 -0.7 [expr {$y_vbc - 0.4}] 0.7 [expr {$y_vbc + 0.35}]
rect m2 [expr {$x_switch + 0.59}] [expr {$y_vbc - 0.46}] [expr {$x_diode + 0.8}] [expr {$y_vbc + 0.41}]

# CASCODE BIAS MB
# diode-connected: strip 0 joins the top gate pad, strip 1 is VDD
set diode_half_w [expr {$diode_w / 2.0}]
place $cell_diode $x_diode $y_cascode
set x_diode_drain [expr {$x_diode - $pitch_reference / 2.0}]
set x_diode_source [expr {$x_diode + $pitch_reference / 2.0}]
dummy_tie $x_diode $y_cascode 1 $pitch_reference $diode_half_w 0 0 1
rect m1 [expr {$x_diode - 0.8}] [expr {$y_cascode + $diode_half_w + 0.3}] [expr {$x_diode + 0.8}] [expr {$y_vbc + 0.41}]
via via1 [expr {$x_diode - 0.7}] [expr {$y_vbc - 0.4}] [expr {$x_diode + 0.7}] [expr {$y_vbc + 0.35}]
rect m1 [expr {$x_diode_source - 0.115}] [expr {$y_cascode - 2.0}] [expr {$x_diode_source + 1.05}] [expr {$y_cascode - 1.0}]
rect m1 [expr {$x_diode_source + 0.45}] [expr {[lindex $y_taps 2] - 0.3}] [expr {$x_diode_source + 1.05}] [expr {$y_cascode - 1.0}]

# POWER-DOWN SWITCHES
# One active area: strip 0 VBT, strip 1 VDD, strip 2 VBC, both gates EN.
set x_vbt_strip [strip_x $x_switch 2 $pitch_switch 0]
set x_vbc_strip [strip_x $x_switch 2 $pitch_switch 2]
place $cell_switch $x_switch $y_cascode
set y0 [expr {$y_cascode - 0.3}]
set y1 [expr {$y_cascode + 0.3}]
rect m1 [expr {$x_switch - 1.6}] $y0 [expr {$x_vbt_strip + 0.115}] $y1
via via1 [expr {$x_switch - 1.55}] [expr {$y0 + 0.05}] [expr {$x_switch - 1.05}] [expr {$y1 - 0.05}]
rect m2 [expr {$x_switch - 1.61}] [lindex $vbt_band 1] [expr {$x_switch - 0.99}] [expr {$y1 + 0.01}]
rect m1 [expr {$x_vbc_strip - 0.115}] $y0 [expr {$x_switch + 1.4}] $y1
via via1 [expr {$x_switch + 0.65}] [expr {$y0 + 0.05}] [expr {$x_switch + 1.15}] [expr {$y1 - 0.05}]
rect m2 [expr {$x_switch + 0.59}] [expr {$y0 - 0.01}] [expr {$x_switch + 1.21}] [expr {$y_vbc + 0.41}]
# The middle strip is too close to its neighbours for the padded via, so
# its via is the bare cut area, padded across the strip alone.
rect m1 [expr {$x_switch - 0.16}] [expr {$y_cascode - 0.19}] [expr {$x_switch + 0.16}] [expr {$y_cascode + 0.19}]
rect via1 [expr {$x_switch - 0.13}] [expr {$y_cascode - 0.13}] [expr {$x_switch + 0.13}] [expr {$y_cascode + 0.13}]
rect m2 [expr {$x_switch - 0.13}] [expr {$y_cascode - 0.19}] [expr {$x_switch + 0.13}] [expr {[lindex $y_taps 1] + 0.19}]
rect via1 [expr {$x_switch - 0.13}] [expr {[lindex $y_taps 1] - 0.13}] [expr {$x_switch + 0.13}] [expr {[lindex $y_taps 1] + 0.13}]
# The generator contacts the first gate below and the second above.
set y_en [expr {$y_cascode - $switch_w / 2.0 - 0.205}]
set y_en_top [expr {$y_cascode + $switch_w / 2.0 + 1.1}]
rect m1 [expr {$x_switch - 2.5}] [expr {$y_en - 0.4}] $x_switch $y_en
rect m1 [expr {$x_switch - 2.5}] [expr {$y_en - 0.4}] [expr {$x_switch - 2.2}] $y_en_top
rect m1 [expr {$x_switch - 2.5}] [expr {$y_en_top - 0.3}] [expr {$x_switch + 0.385}] $y_en_top
rect m1 [expr {$x_switch + 0.095}] [expr {$y_cascode + $switch_w / 2.0 + 0.205}] [expr {$x_switch + 0.385}] $y_en_top

# WELL AND TAPS
set y_well_top [expr {[lindex $y_taps 0] + 0.45 + $well_margin}]
set y_well_bottom [expr {[lindex $y_taps end] - 0.45 - $well_margin}]
rect nwell [expr {-$x_edge - $well_margin}] $y_well_bottom [expr {$x_edge + $well_margin}] $y_well_top
foreach y $y_taps {
    tap n [expr {-$x_edge}] $x_edge $y
}
foreach side {-1 1} {
    set xs [expr {$side * ($x_edge - 0.4)}]
    rect m1 [expr {$xs - 0.3}] [expr {[lindex $y_taps end] - 0.3}] [expr {$xs + 0.3}] [expr {[lindex $y_taps 0] + 0.3}]
}
set y_top_tap [lindex $y_taps 0]
rect m2 [expr {-$half_reference - 0.3}] 1.8 [expr {$half_reference + 0.3}] [expr {$y_top_tap + 0.6}]
for {set x [expr {-$half_reference + 0.5}]} {$x < $half_reference - 1.0} {set x [expr {$x + 2.0}]} {
    via via1 $x [expr {$y_top_tap - 0.13}] [expr {$x + 1.0}] [expr {$y_top_tap + 0.13}]
}
set y_substrate [expr {$y_well_bottom - 2.0}]
tap p [expr {-$x_edge}] $x_edge $y_substrate

# LABELS
tag VDD m1 0 $y_top_tap
tag VSS m1 0 $y_substrate
tag EN m1 [expr {$x_switch - 2.2}] [expr {$y_en - 0.2}]
tag VBT m2 [expr {$x_switch - 1.3}] [expr {[lindex $vbt_band 0] + 1.0}]
tag VBC m2 [expr {$x_diode - 2.0}] $y_vbc
tag VR m2 [strip_x 0 $reference_nf $pitch_reference 4.5] [middle [dict get $reference_bands VR]]

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
