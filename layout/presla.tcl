# PLAN
# The input stage sits at the origin with its own axis as the macro's axis.
# Its inputs leave down the outer edges and its outputs down the middle, as
# mirrored pairs; the bias core and the cascode bias stand to the left, and
# each control buffer sits in its own substrate ring, the bias enable at the
# top left, the clamp beside the clamp at the bottom and the gain select
# under the stage's left half, all far from the inputs.
set input_at {0.0 0.0}
set casc_at {-134.5 96.05}
set bias_at {-192.6 -41.0}
set clamp_at {0.0 -87.8}
set enable_buffer_at {-161.54 107.8}
set clamp_buffer_at {8.46 -100.0}
set gain_buffer_at {-41.54 -100.0}

set left_edge -291.0
set right_edge 123.0
set top_rail {114.0 118.0}
set vdd_rail {-114.0 -110.0}
set vss_rail {-120.0 -116.0}
set bottom_edge -120.0

# channel risers between the bias core and the cascode bias
set x_icas -147.0
set x_vbt -145.0
set x_enable -148.6

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla.gds
}
set block_dir [file dirname $out_gds]

snap internal
source [file join [file dirname [info script]] paint.tcl]

# A and X of the kit buffer: contact and via landing, in the cell's own um
set pin_a {{0.265 1.165} {0.26 1.75}}
set pin_x {{1.185 1.905} {1.19 0.6}}

# BLOCKS
foreach block {presla_input presla_casc presla_bias presla_clamp} {
    gds read [file join $block_dir $block.gds]
}
cellname create presla
load presla

place presla_input {*}$input_at
place presla_casc {*}$casc_at
place presla_bias {*}$bias_at 180
place presla_clamp {*}$clamp_at h

# INPUTS
# Each gate bus is taken at its outer end and carried down the edge on met3.
foreach side {-1 1} y_bus {-9.75 -11.75} {
    set x_via [expr {$side * 113.0}]
    via via2 [expr {$x_via - 0.4}] [expr {$y_bus - 0.4}] [expr {$x_via + 0.4}] [expr {$y_bus + 0.4}]
    set xa [expr {$side * 117.6}]
    set xb [expr {$side * 112.54}]
    rect m3 [expr {min($xa, $xb)}] [expr {$y_bus - 0.46}] [expr {max($xa, $xb)}] [expr {$y_bus + 0.46}]
    set xc [expr {$side * 115.6}]
    rect m3 [expr {min($xa, $xc)}] $bottom_edge [expr {max($xa, $xc)}] [expr {$y_bus + 0.46}]
}

# OUTPUTS
# From the foot of each output bus down the middle on met4; the clamp joins
# both on met3 just under the input stage.
set y_clamp_join -83.2
foreach side {-1 1} {
    set xo [expr {$side * 21.25}]
    via_stack $xo -71.2 0.7 {via2 via3}
    rect m4 [expr {$xo - 0.76}] $bottom_edge [expr {$xo + 0.76}] -70.44
    set xs [expr {$side * 1.2}]
    via via2 [expr {$xs - 0.25}] [expr {$y_clamp_join - 0.3}] [expr {$xs + 0.25}] [expr {$y_clamp_join + 0.3}]
    via via3 [expr {$xo - 0.6}] [expr {$y_clamp_join - 0.3}] [expr {$xo + 0.6}] [expr {$y_clamp_join + 0.3}]
    rect m3 [expr {min($xs, $xo) - 0.31}] [expr {$y_clamp_join - 0.36}] [expr {max($xs, $xo) + 0.31}] [expr {$y_clamp_join + 0.36}]
}

# BIAS LINES
# The bias core's ITAIL and ICAS tracks are carried out over its ring on
# met2 to two met3 risers in the channel.
set y_itail 5.0
set y_icas 3.6
rect m2 -166.1 [expr {$y_itail - 0.4}] [expr {$x_vbt + 0.5}] [expr {$y_itail + 0.4}]
rect m2 -172.6 [expr {$y_icas - 0.4}] [expr {$x_icas + 0.5}] [expr {$y_icas + 0.4}]
via via2 [expr {$x_vbt - 0.2}] [expr {$y_itail - 0.2}] [expr {$x_vbt + 0.2}] [expr {$y_itail + 0.2}]
via via2 [expr {$x_icas - 0.2}] [expr {$y_icas - 0.2}] [expr {$x_icas + 0.2}] [expr {$y_icas + 0.2}]

# VBT: riser, spur to the cascode bias, met4 to the tails' gate line
set y_vbt_casc 77.15
set y_vbt_line 95.5
set x_vbt_input -79.395
rect m3 [expr {$x_vbt - 0.5}] [expr {$y_itail - 0.4}] [expr {$x_vbt + 0.5}] [expr {$y_vbt_line + 0.4}]
via via2 -144.0 [expr {$y_vbt_casc - 0.2}] -143.6 [expr {$y_vbt_casc + 0.2}]
rect m3 [expr {$x_vbt - 0.5}] [expr {$y_vbt_casc - 0.3}] -143.54 [expr {$y_vbt_casc + 0.3}]
via via3 [expr {$x_vbt - 0.2}] [expr {$y_vbt_line - 0.2}] [expr {$x_vbt + 0.2}] [expr {$y_vbt_line + 0.2}]
rect m4 [expr {$x_vbt - 0.5}] [expr {$y_vbt_line - 0.4}] [expr {$x_vbt_input + 0.5}] [expr {$y_vbt_line + 0.4}]
via_stack $x_vbt_input $y_vbt_line 0.2 {via1 via2 via3}

# VBC: riser, met4 over the cascode bias's VBC line and on to the cascodes' gate line
set y_vbc_line 86.95
set x_vbc_casc -128.5
set x_vbc_input -21.915
set y_vbc_input 81.5
rect m3 [expr {$x_icas - 0.5}] [expr {$y_icas - 0.4}] [expr {$x_icas + 0.5}] [expr {$y_vbc_line + 0.4}]
via via3 [expr {$x_icas - 0.2}] [expr {$y_vbc_line - 0.2}] [expr {$x_icas + 0.2}] [expr {$y_vbc_line + 0.2}]
rect m4 [expr {$x_icas - 0.5}] [expr {$y_vbc_line - 0.4}] [expr {$x_vbc_input + 0.4}] [expr {$y_vbc_line + 0.4}]
via_stack $x_vbc_casc $y_vbc_line 0.2 {via2 via3}
rect m4 [expr {$x_vbc_input - 0.4}] [expr {$y_vbc_input - 0.4}] [expr {$x_vbc_input + 0.4}] [expr {$y_vbc_line + 0.4}]
via_stack $x_vbc_input $y_vbc_input 0.2 {via1 via2 via3}

# BIAS ENABLE
substrate_ring -167.0 106.0 -155.0 112.6
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {[lindex $enable_buffer_at 0] - 0.46}] [lindex $enable_buffer_at 1]
place sky130_fd_sc_hd__buf_2 {*}$enable_buffer_at
lassign $enable_buffer_at xb yb
# rails: ground to the ring, supply up to the top rail
rect m1 -167.0 [expr {$yb - 0.24}] [expr {$xb - 0.46}] [expr {$yb + 0.24}]
rect m1 -165.56 [expr {$yb + 2.48}] [expr {$xb - 0.46}] [expr {$yb + 2.96}]
via via1 -165.3 [expr {$yb + 2.57}] -164.9 [expr {$yb + 2.87}]
rect m2 -165.36 [expr {$yb + 2.51}] -164.84 [lindex $top_rail 1]
via_stack -165.1 116.0 0.8 {via2 via3 via4}
# both rings are ground; they are joined on met1
foreach x {-166.5 -155.5} {
    rect m1 [expr {$x - 0.3}] 103.8 [expr {$x + 0.3}] 106.0
}
# input straight up to the macro's edge
lassign [pin_up $enable_buffer_at {*}$pin_a] xa ya
rect m2 [expr {$xa - 0.19}] [expr {$ya - 0.19}] [expr {$xa + 0.19}] [lindex $top_rail 1]
# output across the ring to its riser, then to both enables
lassign [pin_up $enable_buffer_at {*}$pin_x] xx yx
rect m2 [expr {$xx - 0.19}] [expr {$yx - 0.19}] [expr {$x_enable + 0.2}] [expr {$yx + 0.19}]
rect m2 [expr {$x_enable - 0.2}] 42.2 [expr {$x_enable + 0.2}] [expr {$yx + 0.19}]
# bias core: its EN track carried out over its ring on met4
rect m4 -151.6 42.0 -148.2 43.0
via_stack $x_enable 42.5 0.2 {via2 via3}
# cascode bias: met2 in from the left onto its EN bar
via via1 -144.94 80.015 -144.68 80.275
rect m2 [expr {$x_enable - 0.2}] 79.955 -144.62 80.335

# CLAMP CONTROL
substrate_ring 5.5 -103.5 16.5 -94.5
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {[lindex $clamp_buffer_at 0] - 0.46}] [lindex $clamp_buffer_at 1]
place sky130_fd_sc_hd__buf_2 {*}$clamp_buffer_at
lassign $clamp_buffer_at xb yb
rect m1 5.5 [expr {$yb - 0.24}] [expr {$xb - 0.46}] [expr {$yb + 0.24}]
rect m1 [expr {$xb + 1.84}] [expr {$yb + 2.48}] 13.56 [expr {$yb + 2.96}]
via via1 12.9 [expr {$yb + 2.57}] 13.3 [expr {$yb + 2.87}]
rect m2 12.84 [expr {[lindex $vdd_rail 0] + 1.0}] 13.36 [expr {$yb + 2.93}]
via_stack 13.1 -112.0 0.8 {via2 via3 via4}
# ring to the ground rail on met4
via_stack 15.5 -103.5 0.2 {via1 via2 via3}
rect m4 15.24 [expr {[lindex $vss_rail 0] + 0.5}] 15.76 -103.24
via_stack 15.5 -118.6 0.8 {via4}
# input down to the macro's edge on met3
lassign [pin_up $clamp_buffer_at {*}$pin_a] xa ya
via via2 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
rect m3 [expr {$xa - 0.26}] $bottom_edge [expr {$xa + 0.26}] [expr {$ya + 0.26}]
# output to the clamp's control bar
lassign [pin_up $clamp_buffer_at {*}$pin_x] xx yx
rect m2 2.6 [expr {$yx - 0.19}] [expr {$xx + 0.19}] [expr {$yx + 0.19}]
rect m2 2.6 [expr {$yx - 0.19}] 3.2 -97.3

# GAIN SELECT
# The clamp buffer's drawing moved left by 50 um; its output rises straight
# into the stage's GAIN_SEL port.
substrate_ring -44.5 -103.5 -33.5 -94.5
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {[lindex $gain_buffer_at 0] - 0.46}] [lindex $gain_buffer_at 1]
place sky130_fd_sc_hd__buf_2 {*}$gain_buffer_at
lassign $gain_buffer_at xb yb
rect m1 -44.5 [expr {$yb - 0.24}] [expr {$xb - 0.46}] [expr {$yb + 0.24}]
rect m1 [expr {$xb + 1.84}] [expr {$yb + 2.48}] -36.44 [expr {$yb + 2.96}]
via via1 -37.1 [expr {$yb + 2.57}] -36.7 [expr {$yb + 2.87}]
rect m2 -37.16 [expr {[lindex $vdd_rail 0] + 1.0}] -36.64 [expr {$yb + 2.93}]
via_stack -36.9 -112.0 0.8 {via2 via3 via4}
via_stack -34.5 -103.5 0.2 {via1 via2 via3}
rect m4 -34.76 [expr {[lindex $vss_rail 0] + 0.5}] -34.24 -103.24
via_stack -34.5 -118.6 0.8 {via4}
# input down to the macro's edge on met3
lassign [pin_up $gain_buffer_at {*}$pin_a] xa ya
via via2 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
rect m3 [expr {$xa - 0.26}] $bottom_edge [expr {$xa + 0.26}] [expr {$ya + 0.26}]
# output up to the stage
lassign [pin_up $gain_buffer_at {*}$pin_x] xx yx
rect m2 [expr {$xx - 0.19}] [expr {$yx - 0.19}] [expr {$xx + 0.19}] -80.0

# CLAMP SUPPLIES
# ground from its substrate tap to the buffer's ring, supply from its
# lower well tap down to the supply rail
via via1 0.95 -100.8 1.45 -100.4
rect m2 0.89 -100.86 5.8 -100.34
via via1 5.3 -100.8 5.7 -100.4
rect m1 -0.5 -112.0 0.5 -105.5
via_stack 0.0 -112.0 0.8 {via1 via2 via3 via4}

# SUPPLY RAILS
rect m5 $left_edge [lindex $top_rail 0] $right_edge [lindex $top_rail 1]
rect m5 -122.0 [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]
# The supply riser at each edge of the input stage passes one input alike.
rect m5 120.0 [lindex $vdd_rail 0] $right_edge [lindex $top_rail 1]
rect m5 -123.0 [lindex $vdd_rail 0] -120.0 [lindex $top_rail 1]
rect m5 $left_edge [lindex $vss_rail 0] 118.3 [lindex $vss_rail 1]

# input stage supply, from its VDD bar to the top rail
foreach x {-30.0 30.0} {
    via_stack $x 100.1 0.8 {via2}
    rect m3 [expr {$x - 0.86}] 99.24 [expr {$x + 0.86}] 116.86
    via_stack $x 116.0 0.8 {via3 via4}
}
# input stage ground, from its VSS bar down to the ground rail
foreach x {-27.25 27.25} {
    rect m3 [expr {$x - 1.25}] -118.86 [expr {$x + 1.25}] -80.3
    via_stack $x -118.0 0.8 {via3 via4}
}

# cascode bias supply and ground
via_stack -134.5 101.0 0.8 {via2}
rect m3 -135.36 100.14 -133.64 116.86
via_stack -134.5 116.0 0.8 {via3 via4}
rect m1 -149.6 70.2 -147.2 70.8

# bias core supply, its VDD track carried out to a met5 riser
rect m4 -151.6 56.4 -149.24 57.4
via_stack -150.1 56.9 0.8 {via4}
rect m5 -150.96 56.04 -149.24 [lindex $top_rail 1]

# bias core ground, from the outer side of its resistors' ring down to the
# ground rail
via_stack -175.0 -75.5 0.2 {via1 via2 via3}
rect m4 -175.8 -119.4 -174.2 -75.26
via_stack -175.0 -118.6 0.8 {via4}

# LABELS
tag VDD m5 0.0 116.0
tag VSS m5 0.0 -118.0
tag INP m3 -116.6 [expr {$bottom_edge + 0.5}]
tag INN m3 116.6 [expr {$bottom_edge + 0.5}]
tag OUTN m4 -21.25 [expr {$bottom_edge + 0.5}]
tag OUTP m4 21.25 [expr {$bottom_edge + 0.5}]
tag CLAMP_D m3 [expr {[lindex $clamp_buffer_at 0] + [lindex $pin_a 0 0]}] [expr {$bottom_edge + 0.5}]
tag GAIN_SEL_D m3 [expr {[lindex $gain_buffer_at 0] + [lindex $pin_a 0 0]}] [expr {$bottom_edge + 0.5}]
tag BIAS_EN_D m2 [expr {[lindex $enable_buffer_at 0] + [lindex $pin_a 0 0]}] [expr {[lindex $top_rail 1] - 0.5}]
tag VBT m4 -100.0 $y_vbt_line
tag VBC m4 -100.0 $y_vbc_line
tag BIAS_EN m2 $x_enable 60.0
tag CLAMP m2 6.0 [expr {[lindex $clamp_buffer_at 1] + [lindex $pin_x 1 1]}]
tag GAIN_SEL m2 [expr {[lindex $gain_buffer_at 0] + [lindex $pin_x 1 0]}] -90.0

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
