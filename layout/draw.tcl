proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# generated device, origin at x y
proc dev {name x y flip type args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$flip} {
        getcell $cell child 0 0 h
    } else {
        getcell $cell child 0 0
    }
    identify $name
}

# wires and vias
proc track {y x1 x2} { rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}] }
proc riser {x y1 y2} { rect metal3 [expr {$x - 0.2}] [expr {min($y1,$y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1,$y2) + 0.2}] }
proc v1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc v4 {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v23 {x y} { v2 $x $y; v3 $x $y }

# gate pad down to a track
proc stub {x pad y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] $pad
    v1 $x $y
}

# substrate or well tap under m1
proc taps {x1 y1 x2 y2 {kind psub}} {
    rect ${kind}diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set x1 [expr {$x1 + 0.2}]; set x2 [expr {$x2 - 0.2}]
        set y1 [expr {$y1 + 0.215}]; set y2 [expr {$y2 - 0.215}]
    } else {
        set y1 [expr {$y1 + 0.2}]; set y2 [expr {$y2 - 0.2}]
        set x1 [expr {$x1 + 0.215}]; set x2 [expr {$x2 - 0.215}]
    }
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect ${kind}diffcont $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc start {name} {
    cellname create $name
    load $name
    box 0 0 0 0
}

proc finish {name} {
    select top cell
    gds write build/layout/$name.gds
}
