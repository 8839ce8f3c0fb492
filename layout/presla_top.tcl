# PLAN
# The analog macro keeps its own frame, shifted so that the cell starts at
# the origin. The sequencer stands left of the bias core, the far side from
# the input stage, in its own substrate ring. Two supply rings run round
# both, VSS inside and VDD outside, each with met4 sides and met5 top and
# bottom. The controls rise and fall in the channel between the sequencer
# and the macro on met2: bias_en over the macro's top edge, clamp and
# gain_sel under its bottom edge, where they cross INP at right angles and
# clamp crosses OUTN too. GAIN comes in above the sequencer through a kit
# and2 with EN and a long nfet pull-down, both in their own substrate ring.
set macro_at {374.0 135.0}
set sequencer_at {15.0 105.0}
set cell_size {510.0 268.0}
set ring_width 4.0
set ring_pitch 6.0

# channel risers and the runs above and below the macro; the clamp's riser
# is the one nearer the block, away from the bias core's SB track
set x_up 80.0
set x_down 78.5
set x_select 77.0
set y_top_run 255.5
set y_bottom_run 12.5
set y_select_run 11.0
set wire 0.4

# macro frame: rails, pins and edges
set top_rail {114.0 118.0}
set vss_rail {-120.0 -116.0}
set vdd_rail {-114.0 -110.0}
set macro_right 123.0
set macro_bottom -120.0
set macro_top 118.0
set bias_enable_input -161.28
set clamp_input 8.72
set select_input -41.28
# name, metal, centre, half width and direction of each analog pin
set analog_pins {
    INP m3 -116.6 1.0 input
    INN m3 116.6 1.0 input
    OUTP m4 21.25 0.76 output
    OUTN m4 -21.25 0.76 output
}

# sequencer frame: ports from the flow's pins.tcl, met4 and met5 straps
set sequencer_size 60.0
set sequencer_pins {
    gain 43.86 en 37.74 clk 31.62 rst_n 25.50 ready 19.38
    bias_en 44.54 gain_sel 29.58 clamp 15.30
}
set vss_straps {18.24 45.44}
set vdd_strap 31.84
set strap_width 1.6
set vss_columns {18.29 45.43}
set column_ends {5.2 54.64}

# gain input: the and2's origin, the pull-down's centre, their ring, the pin
# and the runs that take EN in and the gated GAIN down to the sequencer
set gate_at {22.0 172.0}
set pull_at {40.0 173.36}
set gate_ring {17.0 169.5 53.5 178.0}
set y_gain_pin 180.0
set y_enable_run 175.5
set y_gated_run 170.8
set x_enable_riser 11.5
set x_gated_riser 12.5
set x_ground_stack 8.0
set x_supply_stack 2.0

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_top.gds
}
if {[info exists env(LAYOUT_LEF)]} {
    set out_lef $env(LAYOUT_LEF)
} else {
    set out_lef build/top/presla_top.lef
}

snap internal
source [file join [file dirname [info script]] paint.tcl]

lassign $macro_at mx my
lassign $sequencer_at sx sy
lassign $cell_size width height

# HELPERS
# supply ring number k from the cell's edge: met4 sides, met5 top and bottom
proc ring_box {k} {
    global width height ring_pitch ring_width
    set d [expr {$k * $ring_pitch}]
    return [list $d $d [expr {$width - $d}] [expr {$height - $d}]]
}

proc supply_ring {k} {
    global ring_width
    lassign [ring_box $k] x0 y0 x1 y1
    set w $ring_width
    rect m4 $x0 $y0 [expr {$x0 + $w}] $y1
    rect m4 [expr {$x1 - $w}] $y0 $x1 $y1
    rect m5 $x0 $y0 $x1 [expr {$y0 + $w}]
    rect m5 $x0 [expr {$y1 - $w}] $x1 $y1
    foreach x [list $x0 [expr {$x1 - $w}]] {
        foreach y [list $y0 [expr {$y1 - $w}]] {
            via via4 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x + $w - 0.5}] [expr {$y + $w - 0.5}]
        }
    }
}

# a met5 band from y0 to y1 joined to a ring's met4 side
proc ring_join {k side y0 y1} {
    global ring_width
    lassign [ring_box $k] x0 - x1 -
    if {$side eq "left"} {
        set xa $x0
    } else {
        set xa [expr {$x1 - $ring_width}]
    }
    via via4 [expr {$xa + 0.5}] [expr {$y0 + 0.1}] [expr {$xa + $ring_width - 0.5}] [expr {$y1 - 0.1}]
}

proc ring_x {k side} {
    global ring_width
    lassign [ring_box $k] x0 - x1 -
    if {$side eq "left"} {
        return $x0
    }
    return $x1
}

# horizontal and vertical wires of the given width about a centre line
proc hwire {layer x0 x1 y} {
    global wire
    rect $layer $x0 [expr {$y - $wire / 2.0}] $x1 [expr {$y + $wire / 2.0}]
}

proc vwire {layer x y0 y1} {
    global wire
    rect $layer [expr {$x - $wire / 2.0}] $y0 [expr {$x + $wire / 2.0}] $y1
}

# a port labelled over its whole piece of metal at the cell's edge
proc pin {name layer x0 y0 x1 y1 class use} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# BLOCKS
gds read [file join [file dirname $out_gds] presla.gds]
# The routed block is written back as the flow wrote it: Magic's own output
# of its kit cells and vias breaks implant and metal rules where they abut.
gds readonly true
gds read [file join [file dirname $out_lef] presla_seq.gds]
gds readonly false
cellname create presla_top
load presla_top

place presla $mx $my
place presla_seq $sx $sy

# SUPPLY RINGS
set vdd_ring 0
set vss_ring 1
supply_ring $vdd_ring
supply_ring $vss_ring

# MACRO RAILS
# The top rail reaches the VDD ring on both sides over the VSS ring's sides
# and the ground rail the VSS ring; the lower supply rail starts at the
# input stage's left edge and reaches the VDD ring on the right only.
lassign [lmap v $top_rail {expr {$my + $v}}] y0 y1
rect m5 0.0 $y0 $width $y1
ring_join $vdd_ring left $y0 $y1
ring_join $vdd_ring right $y0 $y1

lassign [lmap v $vss_rail {expr {$my + $v}}] y0 y1
rect m5 [ring_x $vss_ring left] $y0 [ring_x $vss_ring right] $y1
ring_join $vss_ring left $y0 $y1
ring_join $vss_ring right $y0 $y1

lassign [lmap v $vdd_rail {expr {$my + $v}}] y0 y1
rect m5 [expr {$mx + $macro_right - 1.0}] $y0 $width $y1
ring_join $vdd_ring right $y0 $y1

# SEQUENCER SUPPLIES
# Its met5 straps run left to the rings, so that its switching current
# reaches the rings before it meets the macro's.
set strap_end [expr {$sx + 6.0}]
foreach y $vss_straps {
    set y0 [expr {$sy + $y}]
    set y1 [expr {$y0 + $strap_width}]
    rect m5 [ring_x $vss_ring left] $y0 $strap_end $y1
    ring_join $vss_ring left $y0 $y1
}
set y0 [expr {$sy + $vdd_strap}]
set y1 [expr {$y0 + $strap_width}]
rect m5 0.0 $y0 $strap_end $y1
ring_join $vdd_ring left $y0 $y1

# SUBSTRATE RING
# p-taps 1.5 um outside the block, tied to its VSS met4 columns at top and
# bottom
set ring_x0 [expr {$sx - 1.5}]
set ring_x1 [expr {$sx + $sequencer_size + 1.5}]
set ring_y0 [expr {$sy - 1.5}]
set ring_y1 [expr {$sy + $sequencer_size + 1.5}]
substrate_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach column $vss_columns {
    set x0 [expr {$sx + $column}]
    set x1 [expr {$x0 + $strap_width}]
    set xc [expr {$x0 + $strap_width / 2.0}]
    rect m4 $x0 [expr {$ring_y0 - 0.26}] $x1 [expr {$sy + [lindex $column_ends 0] + 0.1}]
    rect m4 $x0 [expr {$sy + [lindex $column_ends 1] - 0.1}] $x1 [expr {$ring_y1 + 0.26}]
    via_stack $xc $ring_y0 0.2 {via1 via2 via3}
    via_stack $xc $ring_y1 0.2 {via1 via2 via3}
}

# CONTROLS
# Each leaves its pin on met3 and changes to met2 at its riser.
proc sequencer_pin_y {name} {
    global sequencer_pins sy
    return [expr {$sy + [dict get $sequencer_pins $name]}]
}
# The stubs start past the flow's last via landing, 1.52 um inside the
# block, so that the met3 at each pin is one rectangle with no notch.
set x_pin_right [expr {$sx + $sequencer_size - 1.6}]

# bias_en: up the channel, over the macro's top edge, down onto BIAS_EN_D
set y [sequencer_pin_y bias_en]
set x_input [expr {$mx + $bias_enable_input}]
hwire m3 $x_pin_right [expr {$x_up + 0.2}] $y
via_stack $x_up $y 0.2 {via2}
vwire m2 $x_up [expr {$y - 0.2}] [expr {$y_top_run + 0.2}]
hwire m2 [expr {$x_up - 0.2}] [expr {$x_input + 0.19}] $y_top_run
rect m2 [expr {$x_input - 0.19}] [expr {$my + $macro_top - 0.2}] [expr {$x_input + 0.19}] [expr {$y_top_run + 0.2}]

# clamp and gain_sel: down the channel, under the macro's bottom edge, up
# onto CLAMP_D and GAIN_SEL_D; gain_sel's riser and run lie outside the clamp's
proc bottom_control {name x_riser y_run input} {
    global mx my macro_bottom x_pin_right
    set y [sequencer_pin_y $name]
    set x_input [expr {$mx + $input}]
    hwire m3 $x_pin_right [expr {$x_riser + 0.2}] $y
    via_stack $x_riser $y 0.2 {via2}
    vwire m2 $x_riser [expr {$y_run - 0.2}] [expr {$y + 0.2}]
    hwire m2 [expr {$x_riser - 0.2}] [expr {$x_input + 0.2}] $y_run
    via_stack $x_input $y_run 0.2 {via2}
    rect m3 [expr {$x_input - 0.26}] [expr {$y_run - 0.26}] [expr {$x_input + 0.26}] [expr {$my + $macro_bottom + 0.2}]
}
bottom_control clamp $x_down $y_bottom_run $clamp_input
bottom_control gain_sel $x_select $y_select_run $select_input

# chip controls in from the left edge
foreach name {en clk rst_n ready} {
    hwire m3 0.0 [expr {$sx + 1.0}] [sequencer_pin_y $name]
}

# GAIN INPUT
# EN closes the and2 and turns on the pull-down, so an open pin reads 0
# while awake and nothing conducts while down.
lassign $gate_at ax ay
lassign $pull_at px py
substrate_ring {*}$gate_ring
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$ax - 0.46}] $ay
place sky130_fd_sc_hd__and2_1 $ax $ay
place [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 20 nf 1 guard 0] $px $py

# and2 pins: li contact and via landing, in the cell's own um
lassign [pin_up $gate_at {0.44 1.2} {0.44 1.75}] xa ya
lassign [pin_up $gate_at {1.165 1.2} {1.165 0.65}] xb yb
lassign [pin_up $gate_at {2.09 1.2} {2.09 0.65}] xx yx

# supplies: ground along the rail to the ring and on to the VSS ring;
# supply up to met2 inside the ring and across to the VDD ring
rect m1 $x_ground_stack [expr {$ay - 0.24}] $ax [expr {$ay + 0.24}]
via_stack $x_ground_stack $ay 0.2 {via1 via2 via3}
set y_supply [expr {$ay + 2.72}]
via via1 [expr {$ax - 0.33}] [expr {$y_supply - 0.13}] [expr {$ax - 0.07}] [expr {$y_supply + 0.13}]
hwire m2 [expr {$x_supply_stack - 0.2}] [expr {$ax - 0.01}] $y_supply
via_stack $x_supply_stack $y_supply 0.2 {via2 via3}

# pull-down: source to the and2's ground rail, drain to GAIN, gate to EN
set x_source [expr {$px - 11.5}]
set x_drain [expr {$px + 11.5}]
rect m1 $x_source [expr {$py - 0.15}] [expr {$px - 10.1}] [expr {$py + 0.15}]
rect m1 $x_source [expr {$ay - 0.24}] [expr {$x_source + 0.5}] [expr {$py + 0.15}]
rect m1 [expr {$ax + 2.3}] [expr {$ay - 0.24}] [expr {$x_source + 0.5}] [expr {$ay + 0.24}]
rect m1 [expr {$px + 10.1}] [expr {$py - 0.15}] $x_drain [expr {$py + 0.15}]
via via1 [expr {$x_drain - 0.43}] [expr {$py - 0.13}] [expr {$x_drain - 0.17}] [expr {$py + 0.13}]
set x_drain_via [expr {$x_drain - 0.3}]
set y_pad [expr {$py + 0.525}]
via via1 [expr {$px - 5.13}] [expr {$y_pad - 0.13}] [expr {$px - 4.87}] [expr {$y_pad + 0.13}]

# GAIN: the pin's run on met3, down on met2 to A and to the drain
hwire m3 0.0 [expr {$x_drain_via + 0.2}] $y_gain_pin
foreach x [list $xa $x_drain_via] y [list $ya $py] {
    via_stack $x $y_gain_pin 0.2 {via2}
    vwire m2 $x [expr {$y - 0.2}] [expr {$y_gain_pin + 0.2}]
}

# EN: a met3 riser from its run, across to B and on to the pull-down's gate
set y_en [sequencer_pin_y en]
vwire m3 $x_enable_riser [expr {$y_en - 0.2}] [expr {$y_enable_run + 0.2}]
hwire m3 [expr {$x_enable_riser - 0.2}] [expr {$px - 4.8}] $y_enable_run
foreach x [list $xb [expr {$px - 5.0}]] y [list $yb $y_pad] {
    via_stack $x $y_enable_run 0.2 {via2}
    vwire m2 $x [expr {$y - 0.2}] [expr {$y_enable_run + 0.2}]
}

# gated GAIN: down below the ring, left to the riser, down to the port
vwire m2 $xx [expr {$y_gated_run - 0.2}] [expr {$yx + 0.2}]
via_stack $xx $y_gated_run 0.2 {via2}
hwire m3 [expr {$x_gated_riser - 0.2}] [expr {$xx + 0.2}] $y_gated_run
set y_gain [sequencer_pin_y gain]
vwire m3 $x_gated_riser [expr {$y_gain - 0.2}] [expr {$y_gated_run + 0.2}]
hwire m3 [expr {$x_gated_riser - 0.2}] [expr {$sx + 1.0}] $y_gain

# ANALOG PINS
# Straight down from the macro's pins to the cell's edge on their own
# metals and widths.
set y_macro [expr {$my + $macro_bottom + 0.2}]
foreach {name layer x half class} $analog_pins {
    rect $layer [expr {$mx + $x - $half}] 0.0 [expr {$mx + $x + $half}] $y_macro
}

# LABELS
# VDD and VSS along the top side of their rings, the rest over the first
# micrometre of their wires in from the edge
foreach {name ring use} [list VDD $vdd_ring power VSS $vss_ring ground] {
    lassign [ring_box $ring] x0 - x1 y1
    pin $name m5 $x0 [expr {$y1 - $ring_width}] $x1 $y1 inout $use
}
foreach {name layer x half class} $analog_pins {
    pin $name $layer [expr {$mx + $x - $half}] 0.0 [expr {$mx + $x + $half}] 1.0 $class signal
}
foreach {name class} {EN input CLK input RST_N input READY output} {
    set y [sequencer_pin_y [string tolower $name]]
    pin $name m3 0.0 [expr {$y - $wire / 2.0}] 1.0 [expr {$y + $wire / 2.0}] $class signal
}
pin GAIN m3 0.0 [expr {$y_gain_pin - $wire / 2.0}] 1.0 [expr {$y_gain_pin + $wire / 2.0}] input signal

# the controls between the blocks, which the power-down bench probes
tag BIAS_EN m2 $x_up [expr {$y_top_run - 20.0}]
tag CLAMP m2 $x_down [expr {$y_bottom_run + 20.0}]
tag GAIN_SEL m2 $x_select [expr {$y_select_run + 20.0}]
tag GAIN_IN m3 $x_gated_riser [expr {$y_gain + 5.0}]

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
file mkdir [file dirname $out_lef]
lef write $out_lef -hide -pinonly
quit -noprompt
