proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Each via paints both metals 0.06 um past the cut region, which covers the
# directional enclosure rules of every level.
proc via {type x0 y0 x1 y1} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc tag {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Diffusion, li and contacts of a tap strip; m1 and its contacts only from
# m0 to m1 when given, so that a spine can cross the strip on m1.
proc tap {kind x0 x1 y {m0 ""} {m1 ""}} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    if {$m0 eq ""} {
        set m0 [expr {$x0 + 0.1}]
        set m1 [expr {$x1 - 0.1}]
    }
    rect $diff $x0 [expr {$y - 0.45}] $x1 [expr {$y + 0.45}]
    rect li [expr {$x0 + 0.1}] [expr {$y - 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.25}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 $m0 [expr {$y - 0.3}] $m1 [expr {$y + 0.3}]
    rect mcon [expr {$m0 + 0.2}] [expr {$y - 0.085}] [expr {$m1 - 0.2}] [expr {$y + 0.085}]
}

proc vtap {x y0 y1} {
    rect psd [expr {$x - 0.45}] $y0 [expr {$x + 0.45}] $y1
    rect li [expr {$x - 0.25}] [expr {$y0 + 0.1}] [expr {$x + 0.25}] [expr {$y1 - 0.1}]
    rect psc [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect m1 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}

# square vias of the given levels, all on one centre
proc via_stack {x y half levels} {
    foreach level $levels {
        via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# p-tap ring with its corners closed
proc substrate_ring {x0 y0 x1 y1} {
    tap p [expr {$x0 - 0.45}] [expr {$x1 + 0.45}] $y0
    tap p [expr {$x0 - 0.45}] [expr {$x1 + 0.45}] $y1
    vtap $x0 [expr {$y0 - 0.45}] [expr {$y1 + 0.45}]
    vtap $x1 [expr {$y0 - 0.45}] [expr {$y1 + 0.45}]
}

# Source and drain strips of a generated device sit at (i - n/2) pitches
# from its centre, 0.23 um wide.
proc strip_x {xc n pitch i} {
    return [expr {$xc + ($i - $n / 2.0) * $pitch}]
}

proc strip_via {x y0 y1} {
    via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# A dummy gate joins the strip at the end of its active area through its
# contact pad, so that gate, source and drain are one net and LVS drops it.
proc dummy_tie {xc yc n pitch half_w finger strip side} {
    set xs [strip_x $xc $n $pitch $strip]
    set xg [strip_x $xc $n $pitch [expr {$finger + 0.5}]]
    set y0 [expr {$yc + $side * ($half_w - 0.1)}]
    set y1 [expr {$yc + $side * ($half_w + 0.435)}]
    rect m1 [expr {min($xs - 0.115, $xg)}] [expr {min($y0, $y1)}] [expr {max($xs + 0.115, $xg)}] [expr {max($y0, $y1)}]
}

# m1 bar over the gate pads of fingers first to last on one side
proc gate_bar {xc yc n pitch half_w first last side depth} {
    set x0 [expr {[strip_x $xc $n $pitch $first] + 0.165}]
    set x1 [expr {[strip_x $xc $n $pitch [expr {$last + 1}]] - 0.165}]
    set y0 [expr {$yc + $side * ($half_w + 0.205)}]
    set y1 [expr {$yc + $side * ($half_w + 0.205 + $depth)}]
    rect m1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
}

# TAIL AND CASCODE UNITS
# The tail reference and the tails are built from one unit, and so are the
# reference cascode and the tails' cascodes. Magic writes no sa or sb, so a
# current ratio between active areas holds in silicon only if their fingers
# sit alike: every unit is this generator call, its fingers between two
# dummy gates, with the same strip pattern.
set unit_w 10
set tail_unit_l 2
set tail_unit_fingers 6
set cascode_unit_l 0.5
set cascode_unit_fingers 3

proc unit_cell {l fingers} {
    global unit_w
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w $unit_w l $l nf [expr {$fingers + 2}] guard 0]
}

# one unit: a net for each strip, an m2 band about yc for each net, the
# dummies tied on tie_side and the gates joined on the other side
proc unit {cell xc yc l fingers nets bands tie_side} {
    global unit_w
    set n [expr {$fingers + 2}]
    set pitch [expr {$l + 0.29}]
    set half_w [expr {$unit_w / 2.0}]
    place $cell $xc $yc
    for {set i 0} {$i <= $n} {incr i} {
        lassign [dict get $bands [lindex $nets $i]] b0 b1
        strip_via [strip_x $xc $n $pitch $i] [expr {$yc + $b0 + 0.2}] [expr {$yc + $b1 - 0.2}]
    }
    dummy_tie $xc $yc $n $pitch $half_w 0 0 $tie_side
    dummy_tie $xc $yc $n $pitch $half_w [expr {$n - 1}] $n $tie_side
    gate_bar $xc $yc $n $pitch $half_w 1 [expr {$n - 2}] [expr {-$tie_side}] 1.195
}

# A kit cell's pin on li brought to met2 through a met1 strap, with the via
# beside the contact; places are in the cell's own um. Keep every cut
# region on the 0.01 um grid: Magic drops a lone cut that fits its region
# exactly when the region is off that grid.
proc pin_up {at contact landing} {
    lassign $at x0 y0
    lassign $contact xc yc
    lassign $landing xl yl
    set xc [expr {$x0 + $xc}]
    set yc [expr {$y0 + $yc}]
    set xl [expr {$x0 + $xl}]
    set yl [expr {$y0 + $yl}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {min($xc, $xl) - 0.19}] [expr {min($yc, $yl) - 0.19}] [expr {max($xc, $xl) + 0.19}] [expr {max($yc, $yl) + 0.19}]
    via via1 [expr {$xl - 0.13}] [expr {$yl - 0.13}] [expr {$xl + 0.13}] [expr {$yl + 0.13}]
    return [list $xl $yl]
}
