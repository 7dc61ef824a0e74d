set root $env(ROOT)
source $root/lib/draw.tcl

# the cells as drawn by their own scripts
foreach cell {cap_array bootsw ota_fc clkgen} {
    gds read $root/build/gds/$cell.gds
}

# a cell's extent, and the middle of a pin's box, in um from the cell's origin
proc extent {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value * 0.005}}]
}
proc pin_at {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
}
lassign [extent bootsw] - - sw_width sw_height
lassign [extent ota_fc] - - ota_width ota_height
lassign [extent cap_array] - - array_east -
foreach name {a b ref clk clk_b vss vdd} {
    set sw_pin($name) [lindex [pin_at bootsw $name] 1]
}
foreach name {ibias inn inp out vss vdd} {
    set ota_pin($name) [lindex [pin_at ota_fc $name] 1]
}
foreach name {cs_bot cs_top sum vout} {
    set array_pin($name) [lindex [pin_at cap_array $name] 1]
}
foreach name {p1 p1_b p1d p1d_b clk rst_buf rst p2d_b p2d p2_b p2 vdd} {
    set clk_pin($name) [pin_at clkgen $name]
}

load sc_integrator -force
snap internal
box values 0 0 0 0

# a cell with its lower left corner at x y, mirrored east to west with "h"
proc place {name cell x y {width 0} {flip ""}} {
    if {$flip eq "h"} {
        getcell $cell child 0 0 parent [grid [expr {$x + $width}]] [grid $y] h
    } else {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
}

# bootsw pins, from its lower left corner
set pin_a $sw_pin(a)
set pin_b $sw_pin(b)
set pin_ref $sw_pin(ref)
set pin_clk $sw_pin(clk)
set pin_clk_b $sw_pin(clk_b)
set rail_vss $sw_pin(vss)
set rail_vdd $sw_pin(vdd)

# floorplan: the array, then a column of three switches mirrored so that
# their plate side faces the array, a channel of metal3 tracks, and the
# guard ring round xs2, the reset switch and the OTA
set col_x 127.0
set col_y {xs1d -10.5 xs2d 9.05 xs1 28.6}

# metal3 tracks west of the column, by centre
set west_tracks {cs_bot 121.7 vin 123.3 vcm 124.3}

# metal3 tracks east of the column at a pitch of 1 um, with a vss shield
# ("-") between each two clocks, so that no clock kicks its neighbour past
# a rail as it switches
set east_order {vin vcm - p1d_b - p1d - p1_b - p1 - p2d_b - p2d - vdd}
set east_tracks {}
set shields {}
set x 140.4
foreach net $east_order {
    if {$net eq "-"} {
        lappend shields $x
    } else {
        dict set east_tracks $net $x
    }
    set x [expr {$x + 1.0}]
}
set vss_strap $x
set ring_x0 [expr {$vss_strap + 0.6}]
set ring_y0 11.6
set ring_w 0.6
set xs2_x [expr {$ring_x0 + 7.5}]
set xs2_y 29.6
set ota_x [expr {$xs2_x + 21.0}]
set sum_y $array_pin(sum)
set ota_y [expr {$sum_y - $ota_pin(inn)}]
set ring_x1 [expr {$ota_x + $ota_width + 2.1}]
set ring_y1 [expr {$ota_y + $ota_height + 2.1}]
set clk_x $ring_x0
set clk_y [expr {$ring_y1 + 6.5}]
set south -14.5
set north [expr {$clk_y + 12.0}]

place xarray cap_array 0 0
dict for {name y} $col_y {
    place $name bootsw $col_x $y $sw_width h
}
place xs2 bootsw $xs2_x $xs2_y
place xota ota_fc $ota_x $ota_y
place xclock clkgen $clk_x $clk_y

set col_east [expr {$col_x + $sw_width}]
proc at {name pin} {
    return [expr {[dict get $::col_y $name] + $pin}]
}

proc wx {net} { return [dict get $::west_tracks $net] }
proc ex {net} { return [dict get $::east_tracks $net] }

proc vtrack {x y0 y1} {
    rect m3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.24}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.24}]
}

# a metal2 stub from a track's via at x y to the pin edge at xe, half h tall
proc stub {x y xe half} {
    via2 $x $y
    rect m2 [expr {min($x, $xe)}] [expr {$y - $half}] [expr {max($x, $xe)}] [expr {$y + $half}]
}

# a clock pair: each stub at its pin's height, each via moved off it so that
# the pads keep 0.14 um from the other stub
proc clock_pair {edge y_clk y_clk_b x_clk x_clk_b} {
    rect m2 [expr {min($edge, $x_clk)}] [expr {$y_clk - 0.13}] [expr {max($edge, $x_clk)}] [expr {$y_clk + 0.13}]
    rect m2 [expr {min($edge, $x_clk_b)}] [expr {$y_clk_b - 0.13}] [expr {max($edge, $x_clk_b)}] [expr {$y_clk_b + 0.13}]
    via2 $x_clk [expr {$y_clk + 0.11}]
    via2 $x_clk_b [expr {$y_clk_b - 0.11}]
    return [list [expr {$y_clk + 0.11}] [expr {$y_clk_b - 0.11}]]
}

# cs_bot: the array's strip to the plate side of xs1d and xs2d
rect m3 $array_east [expr {$array_pin(cs_bot) - 0.4}] [expr {[wx cs_bot] + 0.25}] [expr {$array_pin(cs_bot) + 0.4}]
foreach name {xs1d xs2d} {
    stub [wx cs_bot] [at $name $pin_b] $col_x 0.4
}
vtrack [wx cs_bot] [at xs1d $pin_b] [at xs2d $pin_b]

# vin: its port, the reference of xs1d on the west and its a side on the east
set bus_vin -12.5
set bus_vcm -13.5
stub [wx vin] [at xs1d $pin_ref] $col_x 0.13
vtrack [wx vin] $south [at xs1d $pin_ref]
via2 [wx vin] $bus_vin
rect m2 [wx vin] [expr {$bus_vin - 0.15}] [ex vin] [expr {$bus_vin + 0.15}]
via2 [ex vin] $bus_vin
stub [ex vin] [at xs1d $pin_a] $col_east 0.55
vtrack [ex vin] $bus_vin [at xs1d $pin_a]
dict set port_boxes vin [list m3 [expr {[wx vin] - 0.25}] $south [expr {[wx vin] + 0.25}] [expr {$south + 0.5}]]

# vcm: its port, the references of xs2d and xs1, their a sides, and over to
# the OTA's non-inverting input and the reference of xs2
foreach name {xs2d xs1} {
    stub [wx vcm] [at $name $pin_ref] $col_x 0.13
    stub [ex vcm] [at $name $pin_a] $col_east 0.55
}
vtrack [wx vcm] $south [at xs1 $pin_ref]
vtrack [ex vcm] $bus_vcm [at xs1 $pin_a]
set inp_x [expr {$ota_x - 1.4}]
foreach x [list [wx vcm] [ex vcm] $inp_x] {
    via2 $x $bus_vcm
}
rect m2 [wx vcm] [expr {$bus_vcm - 0.15}] $inp_x [expr {$bus_vcm + 0.15}]
dict set port_boxes vcm [list m3 [expr {[wx vcm] - 0.25}] $south [expr {[wx vcm] + 0.25}] [expr {$south + 0.5}]]

# cs_top: the array's metal5 strip east into the ring, dropped to metal2 at
# the plate side of xs1 and at the a side of xs2
proc drop5 {x y} {
    via4 $x $y
    via3 $x $y
    via2 $x $y
}
set cs_top_y $array_pin(cs_top)
set cs_top_west 122.2
set cs_top_east [expr {$xs2_x - 1.6}]
rect m5 $array_east [expr {$cs_top_y - 0.8}] [expr {$cs_top_east + 0.8}] [expr {$cs_top_y + 0.8}]
drop5 $cs_top_west $cs_top_y
rect m2 [expr {$cs_top_west - 0.24}] $cs_top_y [expr {$cs_top_west + 0.24}] [at xs1 $pin_b]
rect m2 $cs_top_west [expr {[at xs1 $pin_b] - 0.4}] $col_x [expr {[at xs1 $pin_b] + 0.4}]
drop5 $cs_top_east $cs_top_y
set y [expr {$xs2_y + $pin_a}]
rect m2 [expr {$cs_top_east - 0.25}] $cs_top_y [expr {$cs_top_east + 0.25}] [expr {$y + 0.55}]
rect m2 $cs_top_east [expr {$y - 0.55}] $xs2_x [expr {$y + 0.55}]

# the column's clocks, from the east channel
foreach {name clk clk_b} {xs1d p1d p1d_b xs2d p2d p2d_b xs1 p1 p1_b} {
    lassign [clock_pair $col_east [at $name $pin_clk] [at $name $pin_clk_b] [ex $clk] [ex $clk_b]] low_clk low_clk_b
    dict set track_end $clk $low_clk
    dict set track_end $clk_b $low_clk_b
}

# supplies of the column: vdd rails east to the vdd track, vss rails east to
# a metal2 strap, which the top rail carries on into the ring
foreach name {xs1d xs2d xs1} {
    set y [at $name $rail_vdd]
    rect m1 $col_east [expr {$y - 0.3}] [expr {[ex vdd] + 0.16}] [expr {$y + 0.3}]
    via1 [ex vdd] $y h h
    via2 [ex vdd] $y
    set y [at $name $rail_vss]
    rect m1 $col_east [expr {$y - 0.3}] [expr {$vss_strap + 0.16}] [expr {$y + 0.3}]
    via1 $vss_strap $y h v
}
rect m1 $col_east [expr {[at xs1 $rail_vss] - 0.3}] [expr {$ring_x0 + $ring_w}] [expr {[at xs1 $rail_vss] + 0.3}]
rect m2 [expr {$vss_strap - 0.2}] -11.3 [expr {$vss_strap + 0.2}] [at xs1 $rail_vss]
# the array's tap ring to the rail of xs1d
rect m1 [expr {$array_east - 3.5}] -10.45 $col_x -9.9

# guard ring round the summing node: p+ tap, li1 and metal1 on vss
ring psd $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.0 $ring_w
ring psc $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.215 0.17
ring li $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.0 $ring_w
ring mcon $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.215 0.17
ring m1 $ring_x0 $ring_y0 $ring_x1 $ring_y1 0.0 $ring_w

# xs2: vss rail to the ring, vdd rail to the vdd track on metal2, clocks
# from tracks inside the ring
set y [expr {$xs2_y + $rail_vss}]
rect m1 $ring_x0 [expr {$y - 0.3}] $xs2_x [expr {$y + 0.3}]
set y [expr {$xs2_y + $rail_vdd}]
via2 [ex vdd] $y
rect m2 [ex vdd] [expr {$y - 0.15}] [expr {$xs2_x + 0.3}] [expr {$y + 0.15}]
via1 [expr {$xs2_x + 0.3}] $y h h
# tracks inside the ring, rst_buf under its pin, with shields between
set x [expr {$clk_x + [lindex $clk_pin(rst_buf) 0]}]
set in_tracks [list rst_buf $x p2_b [expr {$x + 2.0}] p2 [expr {$x + 4.0}]]
set in_shields [list [expr {$x + 1.0}] [expr {$x + 3.0}]]
lassign [clock_pair $xs2_x [expr {$xs2_y + $pin_clk}] [expr {$xs2_y + $pin_clk_b}] \
    [dict get $in_tracks p2] [dict get $in_tracks p2_b]] low_clk low_clk_b
dict set track_end p2 $low_clk
dict set track_end p2_b $low_clk_b

# sum: the array's metal5 strip over xs2 to a stack beside the OTA, metal4 on
# to the inverting input, metal2 back to the b side of xs2
set sum_x [expr {$xs2_x + 13.7}]
rect m5 $array_east [expr {$sum_y - 0.8}] [expr {$sum_x + 0.8}] [expr {$sum_y + 0.8}]
drop5 $sum_x $sum_y
rect m4 $sum_x [expr {$sum_y - 0.25}] [expr {$ota_x + 0.5}] [expr {$sum_y + 0.25}]
rect m2 [expr {$xs2_x + $sw_width - 0.5}] [expr {$sum_y - 0.4}] $sum_x [expr {$sum_y + 0.4}]

# reset switch under the stack: the middle strip on sum, the outer strips on
# vout, both gates joined by a metal1 loop round its east side
set rst_x $sum_x
set rst_y 23.0
device xreset sky130_fd_pr__nfet_01v8 $rst_x $rst_y w 10 l 0.15 nf 2 guard 0
via1 $rst_x [expr {$rst_y + 4.5}] v v
rect m2 [expr {$rst_x - 0.15}] [expr {$rst_y + 4.5}] [expr {$rst_x + 0.15}] $sum_y
set vout_x [expr {$sum_x + 1.3}]
set y [expr {$rst_y - 4.0}]
foreach dx {-0.48 0.48} {
    via1 [expr {$rst_x + $dx}] $y v h
}
rect m2 [expr {$rst_x - 0.64}] [expr {$y - 0.15}] $vout_x [expr {$y + 0.15}]
via2 $vout_x $y
set loop_x [expr {$rst_x + 1.0}]
set loop_low [expr {$rst_y - 5.9}]
set gate_top [expr {$rst_y + 5.275}]
set gate_low [expr {$rst_y - 5.275}]
wire m1 0.23 [list [expr {$rst_x + 0.24}] $gate_top $loop_x $gate_top $loop_x $loop_low \
    [expr {$rst_x - 0.24}] $loop_low [expr {$rst_x - 0.24}] $gate_low]
via1 $loop_x $loop_low h h
rect m2 [dict get $in_tracks rst_buf] [expr {$loop_low - 0.15}] $loop_x [expr {$loop_low + 0.15}]
via2 [dict get $in_tracks rst_buf] $loop_low
dict set track_end rst_buf $loop_low

# vout: the array's strip up to metal4, east above the switches to a metal3
# track that takes the reset switch and the OTA's output
set vout_y $array_pin(vout)
rect m3 $array_east [expr {$vout_y - 0.4}] 121.75 [expr {$vout_y + 0.4}]
via3 121.5 $vout_y
rect m4 121.5 [expr {$vout_y - 0.25}] $vout_x [expr {$vout_y + 0.25}]
via3 $vout_x $vout_y
vtrack $vout_x [expr {$rst_y - 4.0}] $vout_y
set out_y [expr {$ota_y + $ota_pin(out)}]
via3 $vout_x $out_y
rect m4 $vout_x [expr {$out_y - 0.25}] [expr {$ota_x + 0.5}] [expr {$out_y + 0.25}]
dict set port_boxes vout [list m4 125.0 [expr {$vout_y - 0.25}] 126.0 [expr {$vout_y + 0.25}]]

# OTA: ibias down to its port, the non-inverting input and the reference of
# xs2 on vcm, vss to the ring, vdd west on metal4 to the vdd track
set ibias_x [expr {$ota_x - 0.6}]
set y [expr {$ota_y + $ota_pin(ibias)}]
rect m4 $ibias_x [expr {$y - 0.25}] [expr {$ota_x + 0.5}] [expr {$y + 0.25}]
via3 $ibias_x $y
vtrack $ibias_x $south $y
dict set port_boxes ibias [list m3 [expr {$ibias_x - 0.25}] $south [expr {$ibias_x + 0.25}] [expr {$south + 0.5}]]
set y [expr {$ota_y + $ota_pin(inp)}]
rect m4 $inp_x [expr {$y - 0.25}] [expr {$ota_x + 0.5}] [expr {$y + 0.25}]
via3 $inp_x $y
set ref_y [expr {$xs2_y + $pin_ref}]
stub $inp_x $ref_y [expr {$xs2_x + $sw_width}] 0.13
vtrack $inp_x $bus_vcm $ref_y
set vss_x [expr {$vout_x + 1.0}]
set y [expr {$ota_y + $ota_pin(vss)}]
rect m4 $vss_x [expr {$y - 0.25}] [expr {$ota_x + 0.5}] [expr {$y + 0.25}]
via3 $vss_x $y
set ring_mid [expr {$ring_y0 + $ring_w / 2.0}]
vtrack $vss_x $ring_mid $y
via2 $vss_x $ring_mid
via1 $vss_x $ring_mid h h
set y [expr {$ota_y + $ota_pin(vdd)}]
set jog_x [expr {$vss_x + 0.5}]
set vdd_y 48.6
rect m4 $jog_x [expr {$y - 0.25}] [expr {$ota_x + 0.5}] [expr {$y + 0.25}]
rect m4 [expr {$jog_x - 0.25}] [expr {$y - 0.25}] [expr {$jog_x + 0.25}] [expr {$vdd_y + 0.25}]
rect m4 [ex vdd] [expr {$vdd_y - 0.25}] [expr {$jog_x + 0.25}] [expr {$vdd_y + 0.25}]
via3 [ex vdd] $vdd_y

# clocks: p1 group from the clock row's south edge on metal2 levels to their
# tracks; p2 group and rst_buf from its north edge on metal3 levels, the
# higher level to the track further west, so that no two cross
set south_levels {}
foreach {net below} {p1 1.0 p1_b 2.6 p1d 4.2 p1d_b 5.8} {
    dict set south_levels $net [expr {$clk_y - $below}]
}
set north_levels {}
foreach {net above} {rst_buf 6.3 p2 7.5 p2_b 8.7 p2d 9.9 p2d_b 11.1} {
    dict set north_levels $net [expr {$clk_y + $above}]
}
proc clk_pin {net} { return [expr {$::clk_x + [lindex $::clk_pin($net) 0]}] }
set clk_south [expr {$clk_y - 0.24}]
set clk_north [expr {$clk_y + 5.68}]
dict for {net level} $south_levels {
    set x [clk_pin $net]
    rect m2 [expr {$x - 0.13}] [expr {$level - 0.15}] [expr {$x + 0.13}] $clk_south
    rect m2 [ex $net] [expr {$level - 0.15}] $x [expr {$level + 0.15}]
    via2 [ex $net] $level
    vtrack [ex $net] [dict get $track_end $net] $level
}
dict for {net level} $north_levels {
    set x [clk_pin $net]
    rect m2 [expr {$x - 0.13}] $clk_north [expr {$x + 0.13}] [expr {$level + 0.15}]
    via2 $x $level
    if {[dict exists $east_tracks $net]} {
        set xt [ex $net]
    } else {
        set xt [dict get $in_tracks $net]
    }
    rect m3 [expr {min($x, $xt)}] [expr {$level - 0.24}] [expr {max($x, $xt)}] [expr {$level + 0.24}]
    vtrack $xt [dict get $track_end $net] $level
}
set x [clk_pin rst]
rect m2 [expr {$x - 0.13}] $clk_north [expr {$x + 0.13}] $north
dict set port_boxes rst [list m2 [expr {$x - 0.13}] [expr {$north - 0.5}] [expr {$x + 0.13}] $north]
set x [clk_pin clk]
via2 $x [expr {$clk_y - 0.1}]
vtrack $x [expr {$clk_y - 0.1}] [expr {$north - 0.24}]
dict set port_boxes clk [list m3 [expr {$x - 0.25}] [expr {$north - 0.5}] [expr {$x + 0.25}] $north]

# shields: east of the column from a vss line under it, the one between
# p2d_b and p2d up to the level of p2d, the rest to the clock row; inside
# the ring from the rail of xs2 up to the level of p2; metal2 shields
# between the south levels, each from the clock row's vss strap to just
# past the pin of the clock above it
set y -11.3
rect m2 [lindex $shields 0] [expr {$y - 0.15}] $vss_strap [expr {$y + 0.15}]
foreach x $shields {
    via2 $x $y
    if {$x > [ex p2d_b] && $x < [ex p2d]} {
        set top [dict get $north_levels p2d]
    } else {
        set top [expr {$clk_y - 0.5}]
    }
    vtrack $x $y $top
}
set y [expr {$xs2_y + $rail_vss}]
foreach x $in_shields {
    via1 $x $y h h
    via2 $x $y
    vtrack $x $y [dict get $north_levels p2]
}
foreach {above level} {p1 1.8 p1_b 3.4 p1d 5.0} {
    set y [expr {$clk_y - $level}]
    rect m2 $clk_x [expr {$y - 0.15}] [expr {[clk_pin $above] + 0.5}] [expr {$y + 0.15}]
    via1 [expr {$clk_x + 0.25}] $y v h
}

# clock row supplies: vss down to the ring, vdd west to the vdd track
rect m1 $clk_x $ring_y1 [expr {$clk_x + 0.5}] [expr {$clk_y + 0.24}]
set y [expr {$clk_y + [lindex $clk_pin(vdd) 1]}]
rect m1 [expr {[ex vdd] - 0.16}] [expr {$y - 0.24}] [expr {$clk_x + 0.5}] [expr {$y + 0.24}]
via1 [ex vdd] $y h h
via2 [ex vdd] $y
vtrack [ex vdd] $south $y
dict set port_boxes vdd [list m3 [expr {[ex vdd] - 0.25}] $south [expr {[ex vdd] + 0.25}] [expr {$south + 0.5}]]

# ports in the schematic's order, then the nets that the benches probe
dict set port_boxes vss [list m1 $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_w}] [expr {$ring_y0 + $ring_w}]]
foreach name {vin vcm vout clk rst ibias vdd vss} {
    pin $name {*}[dict get $port_boxes $name]
}
tag sum m5 140.0 [expr {$sum_y - 0.8}] 141.0 [expr {$sum_y + 0.8}]
tag cs_top m5 140.0 [expr {$cs_top_y - 0.8}] 141.0 [expr {$cs_top_y + 0.8}]
tag cs_bot m3 [expr {[wx cs_bot] - 0.25}] 0.0 [expr {[wx cs_bot] + 0.25}] 1.0
foreach net {p1 p1d p2d} {
    tag $net m3 [expr {[ex $net] - 0.25}] 60.0 [expr {[ex $net] + 0.25}] 61.0
}
tag p2 m3 [expr {[dict get $in_tracks p2] - 0.25}] 60.0 [expr {[dict get $in_tracks p2] + 0.25}] 61.0
tag rst_buf m3 [expr {[dict get $in_tracks rst_buf] - 0.25}] 60.0 [expr {[dict get $in_tracks rst_buf] + 0.25}] 61.0

select top cell
puts "sc_integrator: [box values]"
save sc_integrator
gds write $root/build/gds/sc_integrator.gds
quit -noprompt
