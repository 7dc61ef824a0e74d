proc grid {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

# a kit device drawn by its generator, its origin put at x y
proc device {name model x y args} {
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# via1 centred on x y, metal1 and metal2 running on past it along h or v
proc via1 {x y m1_along m2_along} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer along} [list m1 $m1_along m2 $m2_along] {
        if {$along eq "h"} {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
}

# tap strip along its longer side: psd or nsd, one contact row, li and metal1
proc tap {type x0 y0 x1 y1} {
    set contact [dict get {psd psc nsd nsc} $type]
    rect $type $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set c0 [expr {$x0 + 0.12}]
        set c1 [expr {$x1 - 0.12}]
        set mid [expr {($y0 + $y1) / 2.0}]
        rect $contact $c0 [expr {$mid - 0.085}] $c1 [expr {$mid + 0.085}]
        rect li [expr {$c0 - 0.08}] [expr {$mid - 0.085}] [expr {$c1 + 0.08}] [expr {$mid + 0.085}]
        rect mcon $c0 [expr {$mid - 0.085}] $c1 [expr {$mid + 0.085}]
        rect m1 [expr {$c0 - 0.06}] [expr {$mid - 0.115}] [expr {$c1 + 0.06}] [expr {$mid + 0.115}]
    } else {
        set c0 [expr {$y0 + 0.12}]
        set c1 [expr {$y1 - 0.12}]
        set mid [expr {($x0 + $x1) / 2.0}]
        rect $contact [expr {$mid - 0.085}] $c0 [expr {$mid + 0.085}] $c1
        rect li [expr {$mid - 0.085}] [expr {$c0 - 0.08}] [expr {$mid + 0.085}] [expr {$c1 + 0.08}]
        rect mcon [expr {$mid - 0.085}] $c0 [expr {$mid + 0.085}] $c1
        rect m1 [expr {$mid - 0.115}] [expr {$c0 - 0.06}] [expr {$mid + 0.115}] [expr {$c1 + 0.06}]
    }
}

# via3 centred on x y, with square metal3 and metal4 pads
proc via3 {x y {pad 0.25}} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# li1 to metal1 contact centred on x y, metal1 running on past it vertically
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# a wire of the given width through the points x0 y0 x1 y1 ..., square ends
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# via2 centred on x y, with square metal2 and metal3 pads
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
}

# via4 centred on x y, with a metal4 pad and a metal5 pad of its minimum width
proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m4 [expr {$x - 0.74}] [expr {$y - 0.74}] [expr {$x + 0.74}] [expr {$y + 0.74}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# a rectangular ring of one layer, inset from the box x0 y0 x1 y1
proc ring {layer x0 y0 x1 y1 inset width} {
    set a [expr {$x0 + $inset}]
    set b [expr {$y0 + $inset}]
    set c [expr {$x1 - $inset}]
    set d [expr {$y1 - $inset}]
    rect $layer $a $b $c [expr {$b + $width}]
    rect $layer $a [expr {$d - $width}] $c $d
    rect $layer $a $b [expr {$a + $width}] $d
    rect $layer [expr {$c - $width}] $b $c $d
}

# a net's name on metal, not a port
proc tag {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
}
