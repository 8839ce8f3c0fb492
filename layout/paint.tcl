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

# Source and drain strips of a generated device sit at (i - n/2) pitches
# from its centre, 0.23 um wide.
proc strip_x {xc n pitch i} {
    return [expr {$xc + ($i - $n / 2.0) * $pitch}]
}

proc strip_via {x y0 y1} {
    via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}
