set root $env(ROOT)
source $root/lib/draw.tcl
source $root/lib/kit_cells.tcl

set row_height 2.72

# metal2 tracks by centre: lower row, then the flipped upper row
set tracks {low 0.57 pin 1.2 mid 1.66 high 2.12 high_up 3.32 mid_up 3.78 pin_up 4.24 low_up 4.87}

load clkgen -force
snap internal
box values 0 0 0 0
kit_cells::load_library

# the nand and delay ring runs left to right along the lower row and back
# along the upper one, which is turned over onto the shared vdd rail
set width [kit_cells::row 0 0 N {
    tap
    xdly2_4 clkdlybuf4s50_1
    xdly2_5 clkdlybuf4s50_1
    xdly2_6 clkdlybuf4s50_1
    tap
    xdly2_7 clkdlybuf4s50_1
    xclkn inv_1
    xnand1 nand2_1
    xdly1_1 clkdlybuf4s50_1
    tap
    xdly1_2 clkdlybuf4s50_1
    xp1 inv_2
    xp1b inv_2
    xp1d inv_2
    xp1db inv_2
    tap
    xdly1_3 clkdlybuf4s50_1
    tap
}]
kit_cells::row 0 $row_height S {
    tap
    xrst buf_2
    xdly2_3 clkdlybuf4s50_1
    xp2db inv_2
    xp2d inv_2
    xp2b inv_2
    xp2 inv_2
    tap
    xdly2_2 clkdlybuf4s50_1
    xdly2_1 clkdlybuf4s50_1
    xnand2 nand2_1
    xdly1_7 clkdlybuf4s50_1
    tap
    xdly1_6 clkdlybuf4s50_1
    xdly1_5 clkdlybuf4s50_1
    xdly1_4 clkdlybuf4s50_1
    tap
}
set top [expr {2 * $row_height + 0.24}]
set bottom -0.24

proc y_of {track} {
    return [dict get $::tracks $track]
}

# contact on a pin, at the cell's own height
proc contact {name pin {height 1.2}} {
    set point [kit_cells::spot $name $pin $height]
    mcon {*}$point
    return $point
}

# two pins side by side at the same height, joined on metal1
proc link {from from_pin to to_pin} {
    lassign [contact $from $from_pin] x0 y
    lassign [contact $to $to_pin] x1
    wire m1 0.23 [list $x0 $y $x1 $y]
}

# a pin brought on metal1 to a metal2 track
proc drop {name pin track} {
    lassign [contact $name $pin] x y
    set y1 [y_of $track]
    wire m1 0.17 [list $x $y $x $y1]
    via1 $x $y1 v h
    return $x
}

proc track {track x0 x1} {
    set y [y_of $track]
    wire m2 0.2 [list $x0 $y $x1 $y]
}

# an output taken on metal2 straight out of the top or bottom edge
proc port_out {name pin port edge} {
    lassign [contact $name $pin] x y
    via1 $x $y v v
    rect m2 [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}]
    if {$edge < $y} {
        pin $port m2 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$edge + 0.5}]
    } else {
        pin $port m2 [expr {$x - 0.13}] [expr {$edge - 0.5}] [expr {$x + 0.13}] $edge
    }
}

# delay chains
link xdly2_4 X xdly2_5 A
link xdly2_5 X xdly2_6 A
link xdly2_6 X xdly2_7 A
link xdly1_1 X xdly1_2 A
link xdly1_4 X xdly1_5 A
link xdly1_5 X xdly1_6 A
link xdly1_6 X xdly1_7 A
link xdly2_1 X xdly2_2 A

# f1, and f2 round the south of xclkn on metal1
link xdly1_7 X xnand2 B
lassign [contact xdly2_7 X] x0 y
lassign [contact xnand1 B] x1
set low [y_of low]
wire m1 0.17 [list $x0 $y $x0 $low $x1 $low $x1 $y]

# clk
set x0 [drop xclkn A mid]
set x1 [drop xnand1 A mid]
track mid $x0 $x1
rect m2 [expr {$x0 - 0.13}] $bottom [expr {$x0 + 0.13}] [y_of mid]
pin clk m2 [expr {$x0 - 0.13}] $bottom [expr {$x0 + 0.13}] [expr {$bottom + 0.5}]

# clkn, up to the upper row
lassign [contact xclkn Y 2.1] x0 y
via1 $x0 $y v v
set x1 [drop xnand2 A high_up]
wire m2 0.2 [list $x0 $y $x0 [y_of high_up] $x1 [y_of high_up]]

# a1 and a2: each nand output from below its A input, to its delay chain and
# its early driver
proc nand_out {nand delay driver track} {
    lassign [contact $nand Y 0.57] x0 y
    lassign [contact $delay A] x1
    wire m1 0.17 [list $x0 $y $x1 $y $x1 [y_of $track]]
    via1 $x1 [y_of $track] v h
    set x2 [drop $driver A $track]
    track $track $x1 $x2
}
nand_out xnand1 xdly1_1 xp1 mid
nand_out xnand2 xdly2_1 xp2 mid_up

# a1d, a2d
set x0 [drop xdly1_2 X high]
drop xp1d A high
set x1 [drop xdly1_3 A high]
track high $x0 $x1
set x0 [drop xdly2_2 X high_up]
drop xp2d A high_up
set x1 [drop xdly2_3 A high_up]
track high_up $x0 $x1

# ring across the vdd rail at both ends
set x0 [drop xdly1_3 X high]
set x1 [drop xdly1_4 A high_up]
wire m2 0.2 [list $x0 [y_of high] $x0 [y_of high_up] $x1 [y_of high_up]]
set x0 [drop xdly2_3 X high_up]
set x1 [drop xdly2_4 A high]
wire m2 0.2 [list $x0 [y_of high_up] $x0 [y_of high] $x1 [y_of high]]

# phase drivers
link xp1 Y xp1b A
link xp1d Y xp1db A
link xp2 Y xp2b A
link xp2d Y xp2db A
port_out xp1 Y p1 $bottom
port_out xp1b Y p1_b $bottom
port_out xp1d Y p1d $bottom
port_out xp1db Y p1d_b $bottom
port_out xp2 Y p2 $top
port_out xp2b Y p2_b $top
port_out xp2d Y p2d $top
port_out xp2db Y p2d_b $top

# reset buffer
port_out xrst A rst $top
port_out xrst X rst_buf $top

# supply straps over the cells' rails, the two vss rails tied at the west end
rect m1 0 -0.24 $width 0.24
rect m1 0 [expr {$row_height - 0.24}] $width [expr {$row_height + 0.24}]
rect m1 0 [expr {2 * $row_height - 0.24}] $width $top
via1 0.23 0 h v
via1 0.23 [expr {2 * $row_height}] h v
rect m2 0.1 $bottom 0.36 $top
pin vss m1 0 -0.24 0.5 0.24
pin vdd m1 0 [expr {$row_height - 0.24}] 0.5 [expr {$row_height + 0.24}]

select top cell
save clkgen
gds write $root/build/gds/clkgen.gds
quit -noprompt
