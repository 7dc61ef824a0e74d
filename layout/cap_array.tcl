set root $env(ROOT)
source $root/lib/draw.tcl
source $root/lib/cap_pattern.tcl

set cs_units 2
set cf_units 8

set pitch_x 18.0
set pitch_y 20.0
set half_cap 7.75
set half_contact 7.55
set half_top 7.555
set half_plate 7.95
set half_bar 8.05
set ring_inner 8.95
set ring_outer 10.45
set pin_x_gap 2.5

set rows [cap_pattern::place $cs_units $cf_units]
set nrows [llength $rows]
set ncols [llength [lindex $rows 0]]

load cap_array -force
snap internal
box values 0 0 0 0

proc x_of {col} { return [expr {$col * $::pitch_x}] }
proc y_of {row} { return [expr {$row * $::pitch_y}] }

# units
for {set r 0} {$r < $nrows} {incr r} {
    for {set c 0} {$c < $ncols} {incr c} {
        set x [x_of $c]
        set y [y_of $r]
        rect m3 [expr {$x - $half_plate}] [expr {$y - $half_plate}] \
            [expr {$x + $half_plate}] [expr {$y + $half_plate}]
        rect mimcap [expr {$x - $half_cap}] [expr {$y - $half_cap}] \
            [expr {$x + $half_cap}] [expr {$y + $half_cap}]
        rect mimcc [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
            [expr {$x + $half_contact}] [expr {$y + $half_contact}]
        rect m4 [expr {$x - $half_top}] [expr {$y - $half_top}] \
            [expr {$x + $half_top}] [expr {$y + $half_top}]
    }
}

# active columns, one plate and one top bar each
set lower [y_of 1]
set upper [y_of 2]
set gap_mid [expr {($lower + $upper) / 2.0}]
set s_cols {}
set f_cols {}
for {set c 0} {$c < $ncols} {incr c} {
    set kind [lindex $rows 1 $c]
    if {$kind eq "D"} continue
    if {$kind eq "S"} { lappend s_cols $c } else { lappend f_cols $c }
    set x [x_of $c]
    rect m3 [expr {$x - $half_plate}] [expr {$lower + $half_plate}] \
        [expr {$x + $half_plate}] [expr {$upper - $half_plate}]
    rect m4 [expr {$x - $half_bar}] [expr {$lower + $half_top}] \
        [expr {$x + $half_bar}] [expr {$upper - $half_top}]
}

set right_edge [expr {[x_of [expr {$ncols - 1}]] + $ring_outer + $pin_x_gap}]

# strips keep 1.65 um from every mimcap of another net, because Magic's
# capm.11 asks 1.34 um from unrelated metal3

# vout strip, Cf plates reach up to it
set top_strip_lo [expr {$upper + 9.6}]
set top_strip_hi [expr {$upper + 10.4}]
foreach c $f_cols {
    set x [x_of $c]
    rect m3 [expr {$x - $half_plate}] [expr {$upper + $half_plate}] \
        [expr {$x + $half_plate}] $top_strip_hi
}
set left [expr {[x_of [lindex $f_cols 0]] - $half_plate}]
rect m3 $left $top_strip_lo $right_edge $top_strip_hi

# cs_bot strip, Cs plates reach down to it
set bottom_strip_lo [expr {$lower - 10.2}]
set bottom_strip_hi [expr {$lower - 9.4}]
foreach c $s_cols {
    set x [x_of $c]
    rect m3 [expr {$x - $half_plate}] $bottom_strip_lo \
        [expr {$x + $half_plate}] [expr {$lower - $half_plate}]
}
set left [expr {[x_of [lindex $s_cols 0]] - $half_plate}]
rect m3 $left $bottom_strip_lo $right_edge $bottom_strip_hi

# sum and cs_top on metal5 over the row gap
set sum_lo [expr {$gap_mid + 0.8}]
set sum_hi [expr {$gap_mid + 2.4}]
set top_lo [expr {$gap_mid - 2.4}]
set top_hi [expr {$gap_mid - 0.8}]
set left [expr {[x_of [lindex $f_cols 0]] - $half_bar}]
rect m5 $left $sum_lo $right_edge $sum_hi
set left [expr {[x_of [lindex $s_cols 0]] - $half_bar}]
rect m5 $left $top_lo $right_edge $top_hi
foreach c $f_cols {
    set x [x_of $c]
    foreach dx {-5.0 0.0 5.0} {
        rect via4 [expr {$x + $dx - 0.59}] [expr {$gap_mid + 1.01}] \
            [expr {$x + $dx + 0.59}] [expr {$gap_mid + 2.19}]
    }
}
foreach c $s_cols {
    set x [x_of $c]
    foreach dx {-5.0 0.0 5.0} {
        rect via4 [expr {$x + $dx - 0.59}] [expr {$gap_mid - 2.19}] \
            [expr {$x + $dx + 0.59}] [expr {$gap_mid - 1.01}]
    }
}

# dummies, tied to the ring
proc outward {r c} {
    global nrows ncols
    if {$r == 0} { return s }
    if {$r == $nrows - 1} { return n }
    if {$c == 0} { return w }
    return e
}
proc side_rect {layer x y side near far half} {
    # from near to far outwards of the unit centre, half wide either side
    if {$side in {n e}} {
        set a $near
        set b $far
    } else {
        set a [expr {-$far}]
        set b [expr {-$near}]
    }
    if {$side in {n s}} {
        rect $layer [expr {$x - $half}] [expr {$y + $a}] [expr {$x + $half}] [expr {$y + $b}]
    } else {
        rect $layer [expr {$x + $a}] [expr {$y - $half}] [expr {$x + $b}] [expr {$y + $half}]
    }
}
for {set r 0} {$r < $nrows} {incr r} {
    for {set c 0} {$c < $ncols} {incr c} {
        if {[lindex $rows $r $c] ne "D"} continue
        set x [x_of $c]
        set y [y_of $r]
        set side [outward $r $c]
        side_rect m3 $x $y $side $half_plate $ring_outer $half_plate
        # via3 1.2 um clear of the mimcap, as the kit's generator places it
        side_rect via3 $x $y $side 8.95 9.35 6.0
        side_rect m4 $x $y $side 7.0 9.40 6.05
        side_rect via2 $x $y $side 9.60 10.20 6.0
    }
}

# p+ tap ring up to metal2
set x0 [expr {[x_of 0] - $ring_outer}]
set x1 [expr {[x_of [expr {$ncols - 1}]] + $ring_outer}]
set y0 [expr {[y_of 0] - $ring_outer}]
set y1 [expr {[y_of [expr {$nrows - 1}]] + $ring_outer}]
set width [expr {$ring_outer - $ring_inner}]
ring psd $x0 $y0 $x1 $y1 0.0 $width
ring psc $x0 $y0 $x1 $y1 0.9 0.17
ring li $x0 $y0 $x1 $y1 0.0 $width
ring mcon $x0 $y0 $x1 $y1 0.35 0.17
ring m1 $x0 $y0 $x1 $y1 0.0 $width
ring via1 $x0 $y0 $x1 $y1 1.1 0.26
ring m2 $x0 $y0 $x1 $y1 0.0 $width

# pins
set px [expr {$right_edge - 1.0}]
pin cs_top m5 $px $top_lo $right_edge $top_hi
pin sum m5 $px $sum_lo $right_edge $sum_hi
pin vout m3 $px $top_strip_lo $right_edge $top_strip_hi
pin cs_bot m3 $px $bottom_strip_lo $right_edge $bottom_strip_hi
pin vss m2 $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $width}]

select top cell
save cap_array
gds write $root/build/gds/cap_array.gds
quit -noprompt
