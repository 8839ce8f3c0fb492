# SIZES
set gate_w 4
set gate_l 0.15
set inverter_p_w 1
set inverter_n_w 0.5
set inverter_l 0.15

# PLAN
# Everything lies on the axis x = 0, OUTP to the left and OUTN to the right.
set y_pass_p 0.0
set y_pass_n -6.5
set y_inverter_n -11.0
set y_inverter_p -15.5
set y_tap_top 4.0
set y_tap_substrate -12.8
set y_tap_bottom -17.8
set y_clamp -9.6
set x_edge 2.6
set x_wing 1.6
set y_top 5.5

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_clamp.gds
}

snap internal
source [file join [file dirname [info script]] paint.tcl]

# HELPERS
# Each strip of a single-finger device is carried out sideways on m1, clear
# of the gate pads; side -1 is the left strip.
proc wing {y half side reach} {
    set x0 [expr {$side * 0.105}]
    set x1 [expr {$side * $reach}]
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# The generator sets an nfet's gate pads 0.045 um nearer its diffusion.
proc pad {kind w} {
    return [expr {$w / 2.0 + ($kind eq "n" ? 0.16 : 0.205)}]
}

# GENERATED DEVICES
set cell_pass_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $gate_w l $gate_l nf 1 guard 0]
set cell_pass_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $gate_w l $gate_l nf 1 guard 0]
set cell_inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $inverter_n_w l $inverter_l nf 1 guard 0]
set cell_inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $inverter_p_w l $inverter_l nf 1 guard 0]

cellname create presla_clamp
load presla_clamp

place $cell_pass_p 0 $y_pass_p
place $cell_pass_n 0 $y_pass_n
place $cell_inverter_n 0 $y_inverter_n
place $cell_inverter_p 0 $y_inverter_p
set pad_pass_p [pad p $gate_w]
set pad_pass_n [pad n $gate_w]
set pad_inverter_n [pad n $inverter_n_w]
set pad_inverter_p [pad p $inverter_p_w]

# TRANSMISSION GATE
foreach y [list $y_pass_p $y_pass_n] {
    foreach side {-1 1} {
        wing $y 0.8 $side $x_wing
        set xa [expr {$side * 0.9}]
        set xb [expr {$side * 1.5}]
        via via1 [expr {min($xa, $xb)}] [expr {$y - 0.6}] [expr {max($xa, $xb)}] [expr {$y + 0.6}]
    }
}
foreach side {-1 1} {
    set xa [expr {$side * 0.84}]
    set xb [expr {$side * 1.56}]
    rect m2 [expr {min($xa, $xb)}] [expr {$y_pass_n - 0.66}] [expr {max($xa, $xb)}] $y_top
}

# pfet gate from below, on the axis
set y_gate_p [expr {$y_pass_p - $pad_pass_p}]
rect m1 -0.145 [expr {$y_gate_p - 0.45}] 0.145 $y_gate_p
rect m1 -0.35 [expr {$y_gate_p - 1.3}] 0.35 [expr {$y_gate_p - 0.35}]
via via1 -0.25 [expr {$y_gate_p - 1.2}] 0.25 [expr {$y_gate_p - 0.45}]
via via2 -0.25 [expr {$y_gate_p - 1.2}] 0.25 [expr {$y_gate_p - 0.45}]

# INVERTER
# CLAMP runs down the axis on m1 through all four gates' pads; CLAMPB
# returns up the axis on m3 to the pfet of the gate.
rect m1 -0.145 [expr {$y_inverter_n + $pad_inverter_n}] 0.145 [expr {$y_pass_n - $pad_pass_n}]
rect m1 -0.145 [expr {$y_inverter_p + $pad_inverter_p}] 0.145 [expr {$y_inverter_n - $pad_inverter_n}]
via via1 -0.25 [expr {$y_clamp - 0.3}] 0.25 [expr {$y_clamp + 0.3}]
rect m2 [expr {-$x_edge - 0.4}] [expr {$y_clamp - 0.36}] [expr {$x_edge + 0.4}] [expr {$y_clamp + 0.36}]

wing $y_inverter_n 0.15 -1 1.5
wing $y_inverter_n 0.15 1 1.5
wing $y_inverter_p 0.3 -1 1.5
wing $y_inverter_p 0.3 1 1.5
rect m1 -1.5 [expr {$y_tap_substrate - 0.3}] -1.1 [expr {$y_inverter_n + 0.15}]
rect m1 -1.5 [expr {$y_tap_bottom - 0.3}] -1.1 [expr {$y_inverter_p + 0.3}]
rect m1 1.1 [expr {$y_inverter_p - 0.3}] 1.5 [expr {$y_inverter_n + 0.15}]
set y_return -13.95
via via1 1.15 [expr {$y_return - 0.25}] 1.45 [expr {$y_return + 0.25}]
via via2 1.15 [expr {$y_return - 0.25}] 1.45 [expr {$y_return + 0.25}]
rect m3 -0.31 [expr {$y_return - 0.31}] 1.51 [expr {$y_return + 0.31}]
rect m3 -0.31 [expr {$y_return - 0.31}] 0.31 [expr {$y_gate_p - 0.39}]

# unused gate pads, grown to the least m1 area
foreach {y side} [list $y_pass_p 1 $y_pass_n 1 $y_inverter_p -1] {
    set kind [expr {$y == $y_pass_n ? "n" : "p"}]
    set w [expr {$y == $y_inverter_p ? $inverter_p_w : $gate_w}]
    set y0 [expr {$y + $side * ([pad $kind $w] + 0.1)}]
    set y1 [expr {$y + $side * ([pad $kind $w] + 0.4)}]
    rect m1 -0.145 [expr {min($y0, $y1)}] 0.145 [expr {max($y0, $y1)}]
}

# WELLS AND TAPS
set well_x [expr {$x_edge + 0.4}]
rect nwell [expr {-$well_x}] [expr {$y_pass_p - $gate_w / 2.0 - 0.9}] $well_x [expr {$y_tap_top + 0.9}]
rect nwell [expr {-$well_x}] [expr {$y_tap_bottom - 0.9}] $well_x [expr {$y_tap_substrate - 1.0}]
tap n [expr {-$x_edge}] $x_edge $y_tap_top
tap n [expr {-$x_edge}] $x_edge $y_tap_bottom
tap p -2.0 2.0 $y_tap_substrate -1.9 -0.6
foreach side {-1 1} {
    set xa [expr {$side * 2.2}]
    set xb [expr {$side * 2.5}]
    rect m1 [expr {min($xa, $xb)}] [expr {$y_tap_bottom - 0.3}] [expr {max($xa, $xb)}] [expr {$y_tap_top + 0.3}]
}

# LABELS
tag VDD m1 0 $y_tap_top
tag VSS m1 -1.25 $y_tap_substrate
tag OUTP m2 -1.2 [expr {$y_top - 0.5}]
tag OUTN m2 1.2 [expr {$y_top - 0.5}]
tag CLAMP m2 [expr {-$x_edge}] $y_clamp

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
