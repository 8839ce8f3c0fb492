# SIZES
set core_w 10.42
set core_l 1
set core_fingers 6
set mirror_w 16
set mirror_l 4
set rb_l 150

# PLAN
set unit_step 12.5
set inner_x 15.0
set outer_x 27.5
set row_pitch 16.0
set mirror_y -56.0
set mirror_step 6.5
set control_y -73.5
set pmos_y -111.0
set cap_x 2.0
set res_x 13.5
set res_y 25.5
set ring_left -43.0
set ring_right 43.5
set ring_bottom -145.0
set ring_top 16.5

if {[info exists env(LAYOUT_GDS)]} {
    set out_gds $env(LAYOUT_GDS)
} else {
    set out_gds build/layout/presla_bias.gds
}

snap internal
source [file join [file dirname [info script]] paint.tcl]

# HELPERS
# vertical met3 line of the given width
proc vline {x y0 y1 {width 1.2}} {
    rect m3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# met2 to met3 at a point
proc drop {x y} {
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# met1 up to met3 at a point, for taps and resistor heads
proc stack {x y {half 0.4}} {
    via via1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    via via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
}

# CORE UNIT
# One active area of 6 fingers and a dummy at each end. Strips 0 to 8 sit
# at 1.29 um pitch; odd strips and both outer strips are sources.
proc core_unit {cell xc yr} {
    global core_w
    set pitch 1.29
    set h [expr {$core_w / 2.0}]
    place $cell $xc $yr
    for {set i 0} {$i <= 8} {incr i} {
        set x [expr {$xc + ($i - 4) * $pitch}]
        if {$i % 2 == 1 || $i == 0 || $i == 8} {
            via via1 [expr {$x - 0.13}] [expr {$yr + 0.6}] [expr {$x + 0.13}] [expr {$yr + 4.5}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$yr - 4.5}] [expr {$x + 0.13}] [expr {$yr - 0.6}]
        }
    }
    # dummy gates to the source
    foreach {finger outer inner} {0 0 1 7 8 7} {
        set xf [expr {$xc + ($finger - 3.5) * $pitch}]
        set xa [expr {$xc + ($outer - 4) * $pitch}]
        set xb [expr {$xc + ($inner - 4) * $pitch}]
        rect m1 [expr {min($xa, $xb) - 0.115}] [expr {$yr + $h - 0.3}] [expr {max($xa, $xb) + 0.115}] [expr {$yr + $h}]
        rect m1 [expr {$xf - 0.48}] [expr {$yr + $h}] [expr {$xf + 0.48}] [expr {$yr + $h + 0.435}]
    }
    # gate bar to the bus above
    rect m1 [expr {$xc - 2.5 * $pitch - 0.48}] [expr {$yr + $h + 0.205}] [expr {$xc + 2.5 * $pitch + 0.48}] [expr {$yr + $h + 0.89}]
    via via1 [expr {$xc - 1.8}] [expr {$yr + $h + 0.39}] [expr {$xc + 1.8}] [expr {$yr + $h + 0.69}]
}

# A group of units in one n-well at its source: bands, well and tap.
# Sources run on the upper band, drains on the lower band.
proc core_group {cell units yr} {
    foreach xc $units {
        core_unit $cell $xc $yr
    }
    set x0 [expr {[lindex $units 0] - 5.46}]
    set x1 [expr {[lindex $units end] + 5.46}]
    rect m2 $x0 [expr {$yr + 0.35}] $x1 [expr {$yr + 4.75}]
    rect m2 $x0 [expr {$yr - 4.75}] $x1 [expr {$yr - 0.35}]
    rect nwell [expr {$x0 - 0.7}] [expr {$yr - 6.0}] [expr {$x1 + 0.7}] [expr {$yr + 7.75}]
    tap n $x0 $x1 [expr {$yr + 7.0}]
}

# tap to the source band at one point
proc tap_strap {x yr} {
    stack $x [expr {$yr + 7.0}]
    vline $x [expr {$yr + 0.55}] [expr {$yr + 7.3}]
    drop $x [expr {$yr + 2.5}]
}

# SMALL DEVICES
# Pins leave a device on met3 lines: the gate from its top contact, the
# source and drain from staggered vias on their strips, each jogged on met2
# to its own line so that no two lines share a column.
proc pin_points {xc yc w l kind} {
    set h [expr {$w / 2.0}]
    set strip [expr {($l + 0.29) / 2.0}]
    set pad [expr {$kind eq "n" ? 0.39 : 0.435}]
    if {$w >= 2} {
        set ys [list [expr {$yc - $h + 0.2}] [expr {$yc - 0.3}]]
        set yd [list [expr {$yc + 0.3}] [expr {$yc + $h - 0.2}]]
        set shift [expr {$l < 0.3 ? 0.03 : 0.0}]
    } elseif {$w >= 1} {
        set ys [list [expr {$yc - 0.43}] [expr {$yc - 0.17}]]
        set yd [list [expr {$yc + 0.17}] [expr {$yc + 0.43}]]
        set shift 0.03
    } else {
        set ys [list [expr {$yc - 0.13}] [expr {$yc + 0.13}]]
        set yd $ys
        set shift 0.0
    }
    return [list [expr {$xc - $strip}] [expr {$xc + $strip}] $ys $yd $shift [expr {$yc + $h + $pad}]]
}

# Returns the y of the three jogs: gate, source, drain.
proc small_mos {cell xc yc w l kind gate_x source_x drain_x} {
    place $cell $xc $yc
    lassign [pin_points $xc $yc $w $l $kind] xs xd ys yd shift pad_top
    set gate_half [expr {$l >= 1 ? 0.2 : 0.1}]
    # gate
    rect m1 [expr {$xc - $gate_half}] [expr {$pad_top - 0.1}] [expr {$xc + $gate_half}] [expr {$pad_top + 0.6}]
    via via1 [expr {$xc - 0.13}] [expr {$pad_top + 0.25}] [expr {$xc + 0.13}] [expr {$pad_top + 0.51}]
    set yg [expr {$pad_top + 0.38}]
    # the lower contact of a short gate is under the met1 minimum area
    if {$l < 0.3} {
        set pad_bottom [expr {2 * $yc - $pad_top}]
        rect m1 [expr {$xc - 0.145}] [expr {$pad_bottom - 0.2}] [expr {$xc + 0.145}] [expr {$pad_bottom + 0.23}]
    }
    rect m2 [expr {min($xc, $gate_x) - 0.19}] [expr {$yg - 0.2}] [expr {max($xc, $gate_x) + 0.19}] [expr {$yg + 0.2}]
    drop $gate_x $yg
    # source and drain
    set result [list $yg]
    foreach x [list [expr {$xs - $shift}] [expr {$xd + $shift}]] band [list $ys $yd] target [list $source_x $drain_x] {
        lassign $band y0 y1
        via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        set y [expr {($y0 + $y1) / 2.0}]
        rect m2 [expr {min($x, $target) - 0.19}] [expr {$y - 0.2}] [expr {max($x, $target) + 0.19}] [expr {$y + 0.2}]
        drop $target $y
        lappend result $y
    }
    return $result
}

# GENERATED DEVICES
set cell_core [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $core_w l $core_l nf [expr {$core_fingers + 2}] guard 0]
set cell_mirror [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mirror_w l $mirror_l nf 1 guard 0]
set cell_footer [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 1 guard 0]
set cell_n_short [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0]
set cell_n_long [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 0]
set cell_n_kick [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 1 nf 1 guard 0]
set cell_header [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 20 l 0.15 nf 1 guard 0]
set cell_p_short [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0]
set cell_p_kick [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.5 l 0.5 nf 1 guard 0]
set cell_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $rb_l nx 4 guard 0]
set cell_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 8]

cellname create presla_bias
load presla_bias

# CORE ROWS
# Each row is A A B A A about x = 0: M2 around M1, MX around M3, and MC2
# in the outer places. Every unit is the same active area.
set left [list [expr {-$outer_x}] [expr {-$inner_x}]]
set right [list $inner_x $outer_x]
set units [concat $left $right]
set y1 0.0
set y2 [expr {-$row_pitch}]
set y3 [expr {-2 * $row_pitch}]
core_group $cell_core $left $y1
core_group $cell_core {0.0} $y1
core_group $cell_core $right $y1
core_group $cell_core $left $y2
core_group $cell_core {0.0} $y2
core_group $cell_core $right $y2
core_group $cell_core $left $y3
core_group $cell_core $right $y3
# M1 and M3 share the VDDC well
rect nwell -6.16 [expr {$y2 - 6.0}] 6.16 [expr {$y1 + 7.75}]

# gate buses
set bus_low 5.3
set bus_high 6.15
set outer_edge [expr {$outer_x + 6.0}]
rect m2 [expr {-$outer_edge}] [expr {$y1 + $bus_low}] $outer_edge [expr {$y1 + $bus_high}]
rect m2 [expr {-$outer_edge}] [expr {$y2 + $bus_low}] -8.9 [expr {$y2 + $bus_high}]
rect m2 -5.9 [expr {$y2 + $bus_low}] 5.9 [expr {$y2 + $bus_high}]
rect m2 8.9 [expr {$y2 + $bus_low}] $outer_edge [expr {$y2 + $bus_high}]
rect m2 [expr {-$outer_edge}] [expr {$y3 + $bus_low}] -8.9 [expr {$y3 + $bus_high}]
rect m2 8.9 [expr {$y3 + $bus_low}] $outer_edge [expr {$y3 + $bus_high}]
set gate_via [expr {($bus_low + $bus_high) / 2.0}]

# Lines over the side units, mirrored about x = 0:
# a, tap strap; b, D2 from M2 down to MC2; c, VC; d, SB, SC or VN.
foreach xu $units {
    set side [expr {$xu < 0 ? 1 : -1}]
    set xa [expr {$xu - $side * 3.9}]
    set xb [expr {$xu - $side * 1.3}]
    set xc [expr {$xu + $side * 1.3}]
    set xd [expr {$xu + $side * 3.9}]
    foreach yr [list $y1 $y2 $y3] {
        tap_strap $xa $yr
    }
    vline $xb [expr {$y1 - 0.55}] [expr {$y3 + 0.55}]
    drop $xb [expr {$y1 - 2.5}]
    via via3 [expr {$xb - 0.4}] [expr {$y1 - 3.3}] [expr {$xb + 0.4}] [expr {$y1 - 1.7}]
    drop $xb [expr {$y3 + 2.5}]
    vline $xc [expr {$y3 + $bus_low - 0.1}] [expr {$y2 + $bus_high}]
    drop $xc [expr {$y2 - 2.5}]
    drop $xc [expr {$y2 + $gate_via}]
    drop $xc [expr {$y3 + $gate_via}]
    vline $xd [expr {$y1 + 1.4}] [expr {$y1 + 3.6}]
    drop $xd [expr {$y1 + 2.5}]
    via via3 [expr {$xd - 0.4}] [expr {$y1 + 1.8}] [expr {$xd + 0.4}] [expr {$y1 + 3.2}]
    vline $xd [expr {$y2 + 1.4}] [expr {$y2 + 3.6}]
    drop $xd [expr {$y2 + 2.5}]
    via via3 [expr {$xd - 0.4}] [expr {$y2 + 1.8}] [expr {$xd + 0.4}] [expr {$y2 + 3.2}]
    via via3 [expr {$xc - 0.4}] [expr {$y2 - 3.3}] [expr {$xc + 0.4}] [expr {$y2 - 1.7}]
}

# M1 diode
vline 1.3 [expr {$y1 - 4.55}] [expr {$y1 + $bus_high}]
drop 1.3 [expr {$y1 - 2.5}]
drop 1.3 [expr {$y1 + $gate_via}]

# MIRROR ROW
# D T I T A B C T I T D: NA is the diode, NB feeds M1, NC the replica,
# four tail and two cascode sinks, a dummy at each end.
set mirror_roles {D T I T A B C T I T D}
set yn $mirror_y
set mh [expr {$mirror_w / 2.0}]
set track_y [dict create VN 8.2 ITAIL 9.6 ICAS 11.0 VG 12.4 VC 13.8]
set stub_track [dict create T ITAIL I ICAS A VN B VG C VC]
set k 0
foreach role $mirror_roles {
    set xu [expr {($k - 5) * $mirror_step}]
    set xs [expr {$xu - 2.145}]
    set xd [expr {$xu + 2.145}]
    place $cell_mirror $xu $yn
    if {$role eq "D"} {
        via via1 [expr {$xs - 0.13}] [expr {$yn - 7.3}] [expr {$xs + 0.13}] [expr {$yn - 0.6}]
        via via1 [expr {$xd - 0.13}] [expr {$yn - 7.3}] [expr {$xd + 0.13}] [expr {$yn - 0.6}]
        rect m1 [expr {$xs - 0.115}] [expr {$yn + $mh - 0.3}] [expr {$xs + 0.6}] [expr {$yn + $mh + 0.39}]
        rect m1 [expr {$xs - 0.115}] [expr {$yn + $mh - 0.3}] [expr {$xd + 0.115}] [expr {$yn + $mh}]
    } else {
        via via1 [expr {$xs - 0.13}] [expr {$yn - 7.3}] [expr {$xs + 0.13}] [expr {$yn - 0.6}]
        via via1 [expr {$xd - 0.13}] [expr {$yn + 0.6}] [expr {$xd + 0.13}] [expr {$yn + 7.3}]
        rect m2 [expr {$xu - 2.45}] [expr {$yn + 0.35}] [expr {$xu + 2.45}] [expr {$yn + 7.5}]
        via via1 [expr {$xu - 1.0}] [expr {$yn + $mh + 0.35}] [expr {$xu + 1.0}] [expr {$yn + $mh + 0.75}]
        set ty [dict get $track_y [dict get $stub_track $role]]
        vline $xu [expr {$yn + 4.0}] [expr {$yn + $ty + 0.8}] 1.0
        drop $xu [expr {$yn + 5.0}]
        drop $xu [expr {$yn + $ty + 0.4}]
    }
    rect m2 [expr {$xu - 2.45}] [expr {$yn - 7.5}] [expr {$xu + 2.45}] [expr {$yn - 0.35}]
    if {$role in {D T I}} {
        rect m2 [expr {$xu - 2.45}] [expr {$yn - 9.4}] [expr {$xu + 2.45}] [expr {$yn - 7.5}]
    }
    incr k
}
set mirror_edge [expr {4 * $mirror_step + 1.98}]
rect m1 [expr {-$mirror_edge}] [expr {$yn + $mh + 0.16}] $mirror_edge [expr {$yn + $mh + 0.9}]
foreach {net x0 x1} {VN -28.5 28.5 ITAIL -26.5 26.5 ICAS -20.0 20.0 VG -10.0 0.5 VC 6.0 10.0} {
    set ty [dict get $track_y $net]
    rect m2 $x0 [expr {$yn + $ty}] $x1 [expr {$yn + $ty + 0.8}]
}

# substrate taps above and below the row, and the VSS bus under it
set tap_right 40.5
tap p $ring_left $tap_right [expr {$yn + 15.8}]
tap p $ring_left $tap_right [expr {$yn - 9.9}]
rect m2 [expr {$ring_left + 1.0}] [expr {$yn - 10.4}] $tap_right [expr {$yn - 9.4}]
for {set x -34.0} {$x < 40.0} {set x [expr {$x + 4.0}]} {
    via via1 $x [expr {$yn - 10.03}] [expr {$x + 1.0}] [expr {$yn - 9.77}]
}

# VN down from MC2 to its track
foreach xu $units {
    set side [expr {$xu < 0 ? 1 : -1}]
    set xd [expr {$xu + $side * 3.9}]
    vline $xd [expr {$y3 - 0.55}] [expr {$yn + 8.2}]
    drop $xd [expr {$y3 - 2.5}]
    drop $xd [expr {$yn + 8.6}]
}

# FIELD
# Horizontal met4 tracks under the control row; every pin reaches its own
# track on a met3 line.
set field_top [expr {$control_y - 9.5}]
set field_nets {EN ENB KICK SS1 VN VG VC VG3 VDDC VDD}
set field [dict create]
set i 0
foreach net $field_nets {
    dict set field $net [expr {$field_top - 1.6 * $i}]
    incr i
}
proc track_via {net x} {
    global field
    set y [dict get $field $net]
    via via3 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y - 0.2}]
}
# line from a point down or up to a track
proc to_track {net x y {width 0.5}} {
    global field
    set yt [dict get $field $net]
    if {$y > $yt} {
        vline $x [expr {$yt - 1.0}] [expr {$y + 0.2}] $width
    } else {
        vline $x [expr {$y - 0.2}] $yt $width
    }
    track_via $net $x
}

# CHANNELS
# VG, VC and VN from the rows, VDDC and VG3 from the centre column
vline -9.5 [expr {$y1 + $bus_high}] [expr {[dict get $field VG] - 1.0}] 1.0
drop -9.5 [expr {$y1 + $gate_via}]
drop -9.5 [expr {$yn + 12.8}]
track_via VG -9.5
vline 9.5 [expr {$y2 + $bus_high}] [expr {[dict get $field VC] - 1.0}] 1.0
drop 9.5 [expr {$y2 + $gate_via}]
drop 9.5 [expr {$yn + 14.2}]
track_via VC 9.5
vline -16.25 [expr {$yn + 9.0}] [expr {[dict get $field VN] - 1.0}] 1.0
drop -16.25 [expr {$yn + 8.6}]
track_via VN -16.25
vline -3.9 [expr {[dict get $field VDDC] - 1.0}] [expr {$y1 + 7.3}]
foreach yr [list $y1 $y2] {
    stack -3.9 [expr {$yr + 7.0}]
    drop -3.9 [expr {$yr + 2.5}]
}
track_via VDDC -3.9
vline 3.9 [expr {[dict get $field VG3] - 1.0}] [expr {$y2 + $bus_high}]
drop 3.9 [expr {$y2 - 2.5}]
drop 3.9 [expr {$y2 + $gate_via}]
track_via VG3 3.9

# CONTROL ROW
set yc $control_y
set b2 [expr {$yc - 7.2}]
# footers under NA, NB, NC; the drain rises to the mirror's source band
foreach xu {-6.5 0.0 6.5} {
    lassign [small_mos $cell_footer $xu $yc 10 0.5 n [expr {$xu + 1.3}] [expr {$xu - 1.3}] $xu] yg ys yd
    vline $xu [expr {$yd - 0.2}] [expr {$yn - 4.0}] 1.0
    drop $xu [expr {$yn - 5.0}]
    to_track EN [expr {$xu + 1.3}] $yg
    vline [expr {$xu - 1.3}] [expr {$b2 - 0.4}] [expr {$ys + 0.2}] 0.5
    drop [expr {$xu - 1.3}] $b2
}
# small switches: cell, x, gate, source, drain
set switches [list \
    $cell_n_short 14.0 EN VSS SS1 \
    $cell_n_kick 19.0 KICK SS1 VG \
    $cell_n_kick 24.0 KICK SS1 VC \
    $cell_n_short 29.0 EN VSS ENB \
    $cell_n_short 34.0 ENB VSS VN \
    $cell_n_long 39.0 VN VSS KICK]
foreach {cell xu gate source drain} $switches {
    set w [expr {$cell eq $cell_n_kick ? 0.5 : 1.0}]
    set l [expr {$cell eq $cell_n_short ? 0.15 : 1.0}]
    lassign [small_mos $cell $xu $yc $w $l n [expr {$xu - 2.2}] [expr {$xu - 1.3}] [expr {$xu + 1.2}]] yg ys yd
    to_track $gate [expr {$xu - 2.2}] $yg
    if {$source eq "VSS"} {
        vline [expr {$xu - 1.3}] [expr {$b2 - 0.4}] [expr {$ys + 0.2}] 0.5
        drop [expr {$xu - 1.3}] $b2
    } else {
        to_track $source [expr {$xu - 1.3}] $ys
    }
    to_track $drain [expr {$xu + 1.2}] $yd
}
tap p $ring_left $tap_right $b2
rect m2 [expr {$ring_left + 1.0}] [expr {$b2 - 0.4}] $tap_right [expr {$b2 + 0.4}]
for {set x -34.0} {$x < 40.0} {set x [expr {$x + 4.0}]} {
    via via1 $x [expr {$b2 - 0.13}] [expr {$x + 1.0}] [expr {$b2 + 0.13}]
}

# SUPPLY ROW
# header and the pull-ups, sources at VDD, in one well
set yp $pmos_y
set supply [list \
    $cell_header -38.0 20 ENB VDDC \
    $cell_p_short -32.5 1 EN ENB \
    $cell_p_short -27.0 1 EN VG \
    $cell_p_short -21.5 1 EN VG3 \
    $cell_p_kick -12.0 0.5 EN KICK]
foreach {cell xu w gate drain} $supply {
    set l [expr {$cell eq $cell_p_kick ? 0.5 : 0.15}]
    lassign [small_mos $cell $xu $yp $w $l p [expr {$xu - 2.2}] [expr {$xu - 1.3}] [expr {$xu + 1.2}]] yg ys yd
    to_track $gate [expr {$xu - 2.2}] $yg
    to_track VDD [expr {$xu - 1.3}] $ys
    to_track $drain [expr {$xu + 1.2}] $yd
}
set well_top [expr {$yp + 12.7}]
set well_bottom [expr {$yp - 12.7}]
rect nwell -41.5 $well_bottom -8.5 $well_top
foreach y [list [expr {$yp + 12.0}] [expr {$yp - 12.0}]] {
    tap n -40.8 -9.2 $y
    stack -18.5 $y
}
vline -18.5 [expr {$yp - 12.3}] [dict get $field VDD] 0.6
track_via VDD -18.5

# START-UP CAPACITOR
# top plate VDD on met4 up to its track, bottom plate KICK on met3
place $cell_cap $cap_x $yp
rect m4 [expr {$cap_x - 4.0}] [expr {$yp + 3.0}] [expr {$cap_x + 2.6}] [dict get $field VDD]
vline [expr {$cap_x + 4.6}] [expr {$yp + 4.0}] [dict get $field KICK] 0.5
track_via KICK [expr {$cap_x + 4.6}]

# tracks
dict for {net y} $field {
    rect m4 -41.0 [expr {$y - 1.0}] 41.0 $y
}

# BIAS RESISTORS
# D R_B XRB3 D from the top, across the block above the core rows, so that
# the bodies lie in the direction of R_S and R_D in the analog macro, which
# places this block turned by 180 degrees. They have a substrate ring of
# their own on top of the block's. At each end the R_B head reaches its bus
# beyond the heads on met1 and the XRB3 head drops on met2 over the dummy's
# head, so that no metal crosses a body.
set res_pitch 3.33
set res_head 76.0
set res_ring 83.0
place $cell_res $res_x $res_y 90
set y_rb [expr {$res_y + 0.5 * $res_pitch}]
set y_rb3 [expr {$res_y - 0.5 * $res_pitch}]
set res_ring_top [expr {$res_y + 9.0}]
# targets below the band: SB and SC on the right, VDDC and VG3 on the left
set targets [dict create 1 [list [expr {$y1 + 2.5}] [expr {$y2 + 2.5}]] -1 {12.0 14.4}]
foreach side {-1 1} {
    set x_head [expr {$res_x + $side * $res_head}]
    set x_bus [expr {$res_x + $side * ($res_head + 3.5)}]
    lassign [dict get $targets $side] y_target_rb y_target_rb3
    # dummies to the ring
    foreach k {0 3} {
        set y [expr {$res_y + (1.5 - $k) * $res_pitch}]
        set x_ring [expr {$res_x + $side * $res_ring}]
        rect m1 [expr {min($x_head, $x_ring)}] [expr {$y - 1.2}] [expr {max($x_head, $x_ring)}] [expr {$y + 1.2}]
    }
    # R_B out to its bus and down
    set a [expr {$res_x + $side * ($res_head - 0.5)}]
    set b [expr {$x_bus + $side * 1.0}]
    rect m1 [expr {min($a, $b)}] [expr {$y_rb - 1.2}] [expr {max($a, $b)}] [expr {$y_rb + 1.2}]
    via via1 [expr {$x_bus - 0.8}] [expr {$y_rb - 1.0}] [expr {$x_bus + 0.8}] [expr {$y_rb + 1.0}]
    rect m2 [expr {$x_bus - 1.0}] [expr {$y_target_rb - 0.4}] [expr {$x_bus + 1.0}] [expr {$y_rb + 1.2}]
    via via2 [expr {$x_bus - 0.2}] [expr {$y_target_rb - 0.2}] [expr {$x_bus + 0.2}] [expr {$y_target_rb + 0.2}]
    via via3 [expr {$x_bus - 0.2}] [expr {$y_target_rb - 0.2}] [expr {$x_bus + 0.2}] [expr {$y_target_rb + 0.2}]
    # XRB3 straight down
    via via1 [expr {$x_head - 0.6}] [expr {$y_rb3 - 1.0}] [expr {$x_head + 0.6}] [expr {$y_rb3 + 1.0}]
    rect m2 [expr {$x_head - 0.5}] [expr {$y_target_rb3 - 0.4}] [expr {$x_head + 0.5}] [expr {$y_rb3 + 1.06}]
    via via2 [expr {$x_head - 0.2}] [expr {$y_target_rb3 - 0.2}] [expr {$x_head + 0.2}] [expr {$y_target_rb3 + 0.2}]
    via via3 [expr {$x_head - 0.2}] [expr {$y_target_rb3 - 0.2}] [expr {$x_head + 0.2}] [expr {$y_target_rb3 + 0.2}]
}
# SB and SC tracks out to the right end
set x_end [expr {$res_x + $res_head + 3.5}]
rect m4 -24.4 [expr {$y1 + 1.6}] [expr {$x_end + 0.5}] [expr {$y1 + 3.4}]
rect m4 -24.4 [expr {$y2 + 1.6}] [expr {$res_x + $res_head + 0.5}] [expr {$y2 + 3.4}]
rect m4 -29.6 [expr {$y1 - 3.4}] 29.6 [expr {$y1 - 1.6}]
rect m4 -27.0 [expr {$y2 - 3.4}] 27.0 [expr {$y2 - 1.6}]
# VDDC and VG3 from the centre column out to the left end
set x_end [expr {$res_x - $res_head - 3.5}]
vline -3.9 [expr {$y1 + 7.0}] 12.9
via via3 -4.1 11.8 -3.7 12.2
rect m4 [expr {$x_end - 0.5}] 11.1 -3.4 12.9
vline 3.9 [expr {$y2 + $bus_high}] 15.2
via via3 3.7 14.2 4.1 14.6
rect m4 [expr {$res_x - $res_head - 0.5}] 13.6 4.4 15.2
# ring of the band
tap p [expr {$res_x - $res_ring - 0.45}] [expr {$res_x + $res_ring + 0.45}] $ring_top
tap p [expr {$res_x - $res_ring - 0.45}] [expr {$res_x + $res_ring + 0.45}] $res_ring_top
foreach side {-1 1} {
    vtap [expr {$res_x + $side * $res_ring}] [expr {$ring_top - 0.45}] [expr {$res_ring_top + 0.45}]
}

# SUBSTRATE RING
tap p [expr {$ring_left - 0.45}] [expr {$ring_right + 0.45}] $ring_bottom
tap p [expr {$ring_left - 0.45}] [expr {$ring_right + 0.45}] $ring_top
vtap $ring_left [expr {$ring_bottom - 0.45}] [expr {$ring_top + 0.45}]
vtap $ring_right [expr {$ring_bottom - 0.45}] [expr {$ring_top + 0.45}]

# LABELS
tag VDD m4 -30.0 [expr {[dict get $field VDD] - 0.5}]
tag VSS m1 0.0 $ring_bottom
tag EN m4 -30.0 [expr {[dict get $field EN] - 0.5}]
tag ITAIL m2 0.0 [expr {$yn + 10.0}]
tag ICAS m2 0.0 [expr {$yn + 11.4}]
tag SB m4 0.0 [expr {$y1 + 2.5}]

# OUTPUT
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
