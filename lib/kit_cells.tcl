namespace eval kit_cells {
    variable library sky130_fd_sc_hd
    variable sizes {}
    variable pins {}
    variable placed {}
}

proc kit_cells::load_library {} {
    variable library
    variable sizes
    variable pins
    set folder $::PDK_ROOT/sky130A/libs.ref/$library
    addpath $folder/mag

    set handle [open $folder/lef/$library.lef]
    set macro ""
    set pin ""
    set layer ""
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO { set macro [lindex $words 1] }
            SIZE { dict set sizes $macro [list [lindex $words 1] [lindex $words 3]] }
            PIN { set pin [lindex $words 1] }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$pin ne "" && $layer eq "li1"} {
                    dict lappend pins $macro,$pin [lrange $words 1 4]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} { set pin "" }
            }
        }
    }
    close $handle
}

proc kit_cells::size {cell} {
    variable library
    variable sizes
    return [dict get $sizes ${library}__$cell]
}

# place a cell with its box's lower left corner at x y; N, S (180), FS
# (flipped top to bottom) and FN (flipped left to right) as in DEF
proc kit_cells::place {name cell x y orient} {
    variable library
    variable placed
    lassign [size $cell] width height
    switch -- $orient {
        N  { set at [list $x $y]; set turn 0 }
        FS { set at [list $x [expr {$y + $height}]]; set turn v }
        S  { set at [list [expr {$x + $width}] [expr {$y + $height}]]; set turn 180 }
        FN { set at [list [expr {$x + $width}] $y]; set turn h }
    }
    getcell ${library}__$cell child 0 0 parent [grid [lindex $at 0]] [grid [lindex $at 1]] $turn
    identify $name
    dict set placed $name [list $cell $x $y $orient]
}

# cells left to right from x along a row at y, "tap" for a tap cell;
# returns the x where the row ends
proc kit_cells::row {x y orient entries} {
    variable placed
    set index 0
    while {$index < [llength $entries]} {
        set name [lindex $entries $index]
        if {$name eq "tap"} {
            set name tap[dict size $placed]
            set cell tapvpwrvgnd_1
            incr index
        } else {
            set cell [lindex $entries $index+1]
            incr index 2
        }
        place $name $cell $x $y $orient
        set x [expr {$x + [lindex [size $cell] 0]}]
    }
    return $x
}

# where to put a 0.17 um contact on a pin at the cell's own height y: the
# middle of the pin's li1 shape that holds the contact at that height,
# worked out in 5 nm grid steps
proc kit_cells::spot {name pin y} {
    variable library
    variable pins
    variable placed
    lassign [dict get $placed $name] cell x0 y0 orient
    set low [grid [expr {$y - 0.085}]]
    set high [grid [expr {$y + 0.085}]]
    set local ""
    foreach shape [dict get $pins ${library}__$cell,$pin] {
        lassign [lmap value $shape {grid $value}] left bottom right top
        if {$right - $left >= 34 && $low >= $bottom && $high <= $top} {
            set local [expr {round(($left + $right) / 2.0)}]
            break
        }
    }
    if {$local eq ""} {
        error "$name has no room on $pin for a contact at y = $y"
    }

    lassign [lmap value [size $cell] {grid $value}] width height
    set x0 [grid $x0]
    set y0 [grid $y0]
    set y [grid $y]
    set x [expr {$orient in {S FN} ? $x0 + $width - $local : $x0 + $local}]
    set y [expr {$orient in {S FS} ? $y0 + $height - $y : $y0 + $y}]
    return [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
}
