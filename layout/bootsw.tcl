set root $env(ROOT)
source $root/lib/draw.tcl

set width 11.0
set height 13.35

# nfet tops and gate contacts
set top_n 5.4
set pad_lo 5.56
set pad_hi 5.79

# metal2 tracks between the nfets and the wells, by centre
set tracks {clk_b 6.18 clk 6.58 mid 6.98 pg 7.38}

# booster row: nfet tops, and the gate contacts above and below
set top_p 9.5
set upper_lo 9.66
set upper_hi 9.89
set lower_lo 8.11
set lower_hi 8.34

load bootsw -force
snap internal
box values 0 0 0 0

# the generator centres a device on its whole extent, so one drawn without
# its lower gate contact has its diffusion 0.155 um (nfet) or 0.18 um (pfet)
# below the origin, and one without its upper contact as far above
proc nmos {name x top w l {contact top}} {
    if {$contact eq "top"} {
        set y [expr {$top - $w / 2.0 + 0.155}]
        device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l botc 0 guard 0
    } else {
        set y [expr {$top - $w / 2.0 - 0.155}]
        device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l topc 0 guard 0
    }
}

proc pmos {name x y w l contact} {
    if {$contact eq "bottom"} {
        device $name sky130_fd_pr__pfet_01v8 $x [expr {$y - 0.18}] w $w l $l topc 0 guard 0
    } else {
        device $name sky130_fd_pr__pfet_01v8 $x [expr {$y + 0.18}] w $w l $l botc 0 guard 0
    }
}

proc track {name x0 x1} {
    set y [dict get $::tracks $name]
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc drop {name x} {
    via1 $x [dict get $::tracks $name] v h
}

# metal1 up to a metal3 pad and a metal4 landing, centred on x y, with
# metal1 running on along h or v; metal2 runs on 0.085 um past the via2 cut
# to either side, as via2.5 asks
proc stack {x y m1_along} {
    via1 $x $y $m1_along h
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal2 onto a capacitor's bottom plate
proc plate_via {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# nfets
nmos xoff2 1.0 $top_n 0.42 0.5
nmos xoff1 2.5 $top_n 1 0.15
device xsw sky130_fd_pr__nfet_01v8 4.35 [expr {$top_n - 2.0}] w 4 l 0.15 nf 3 guard 0
nmos xin 5.9 $top_n 1 0.15
nmos xpgtrack 6.95 $top_n 0.5 0.15
nmos xpgclk 8.15 $top_n 0.42 0.5
nmos xbot 9.5 $top_n 1 0.5
nmos xmidcap 1.0 4.1 1 0.5

# pfets on the vdd well, gates from below
pmos xpgcas 1.0 8.5 0.5 0.15 bottom
pmos xpgup 2.0 8.5 0.5 0.15 bottom
pmos xmidup 3.0 8.5 0.5 0.15 bottom

# xconn on the boosted well, both gates from below on li, so that its
# middle strip (g) runs straight down on metal1
device xconn sky130_fd_pr__pfet_01v8 5.8 9.2 w 2.25 l 0.35 nf 2 topc 0 guard 0 viagate 0

# booster row
nmos xpump_b 7.5 $top_p 1 0.15
nmos xpump 8.5 $top_p 1 0.15 bottom
nmos xcharge 9.5 $top_p 0.5 0.15
nmos xstart 10.5 $top_p 1 0.15

# capacitors: xboost over the nfets, the kicks over the wells and the
# booster row; every metal3 pad keeps 1.34 um from all three, as capm.11 asks
device xboost sky130_fd_pr__cap_mim_m3_1 6.885 3.485 w 6.37 l 6.37
device xkick_b sky130_fd_pr__cap_mim_m3_1 4.07 12.15 w 2 l 2
device xkick sky130_fd_pr__cap_mim_m3_1 9.07 12.15 w 2 l 2

# rails, taps and wells; the substrate tap stays 0.125 um in from the edges
# so that its implant ends inside the cell, and the two wells keep 1.285 um
# apart, as nwell.2a asks 1.27 um
rect m1 0 0 $width 0.6
tap psd 0.15 0.125 [expr {$width - 0.15}] 0.535
rect m1 0 12.75 $width $height
rect nwell 0.4 7.55 3.55 9.75
tap nsd 0.6 9.15 3.35 9.56
rect nwell 4.835 7.755 6.765 11.365
tap nsd 5.02 10.775 6.58 11.185

# a: second and fourth strips of xsw, and xin
rect m1 3.97 2.97 4.25 4.03
rect m1 4.93 2.97 5.21 4.03
rect via1 3.98 3.0 4.24 4.0
rect via1 4.94 3.0 5.2 4.0
rect m2 0 2.95 5.24 4.05
rect m1 4.955 4.6 5.795 4.86

# b: first and third strips of xsw to the east edge
rect m1 3.49 1.67 3.77 2.33
rect m1 4.45 1.67 4.73 2.33
rect via1 3.5 1.7 3.76 2.3
rect via1 4.46 1.7 4.72 2.3
rect m2 3.47 1.6 $width 2.4

# g: the generator contacts the outer fingers of xsw below and the middle
# one above, so g runs round its west side, then along the nfet gates and
# up the middle strip of xconn
rect m1 3.1 1.01 4.975 1.24
rect m1 3.1 1.01 3.33 $pad_hi
rect m1 2.605 4.6 3.33 4.83
rect m1 3.1 $pad_lo 7.095 $pad_hi
rect m1 5.685 $pad_hi 5.915 8.255

# bot: both sides of the pg pair, to the bottom plate
rect m1 6.005 5.05 6.845 5.31
rect m1 8.43 [expr {$top_n - 0.42}] 9.22 $top_n
via1 6.425 5.18 h h
via1 8.825 5.18 h h
rect m2 6.265 5.05 9.82 5.31
plate_via 9.64 5.18

# pg, and the xconn gates through a contact at the west end of their li
rect m1 7.055 [expr {$top_n - 0.42}] 7.87 $top_n
rect m1 7.3 $top_n 7.56 7.38
drop pg 7.43
track pg 0.65 7.59
via1 0.78 8.5 v v
rect m2 0.65 7.25 0.91 8.5
rect li 4.995 7.85 6.295 8.02
mcon 5.08 7.935
rect m1 4.965 7.22 5.225 8.08
drop pg 5.095

# mid, with the gate of xmidcap from below
rect m1 1.28 5.05 2.395 5.31
rect m1 0.77 4.26 1.51 4.49
rect m1 1.28 4.26 1.51 4.98
rect m1 1.48 5.05 1.71 6.98
drop mid 1.595
track mid 1.435 3.59
drop mid 3.43
rect m1 3.3 6.98 3.56 8.63
rect m1 3.105 8.37 3.56 8.63

# up
rect m1 1.105 8.25 1.895 8.75

# clk, with a metal1 hop over mid and pg up to the xkick_b bottom plate
rect m1 8.02 $pad_lo 8.28 6.58
drop clk 8.15
track clk 0 8.31
drop clk 2.0
rect m1 1.87 6.58 2.13 8.045
drop clk 4.65
rect m1 4.52 6.58 4.78 7.85
via1 4.65 7.85 v v
rect m2 4.52 7.85 4.78 11.2
plate_via 4.65 11.2

# clk_b, straight up at the east end to the xkick bottom plate
rect m1 0.87 $pad_lo 1.13 6.18
drop clk_b 1.0
rect m1 9.37 $pad_lo 9.63 6.18
drop clk_b 9.5
track clk_b 0 10.73
drop clk_b 3.0
rect m1 2.87 6.18 3.13 8.045
rect m2 10.47 6.18 10.73 11.2
plate_via 10.6 11.2

# vss: xmidcap and xbot to the rail, xoff2 and the xpgcas gate from the
# west edge
rect m1 0.49 0.6 0.72 3.1
rect m1 1.28 0.6 1.51 3.1
rect m1 9.78 0.6 10.01 [expr {$top_n - 1.0}]
rect m1 0.1 0.3 0.33 8.045
rect m1 0.1 5.05 0.72 5.31
rect m1 0.1 7.815 1.145 8.045

# vdd: xoff1 gate, xpgup and xmidup; the booster row over to xcharge and
# along its foot to xstart
rect m1 2.385 $pad_lo 2.615 12.75
rect m1 2.105 8.25 2.895 8.75
rect m1 7.605 8.6 8.395 8.86
via1 8.0 8.73 h v
rect m2 8.0 8.6 9.28 8.86
via1 9.28 8.73 v h
rect m1 9.165 $lower_lo 10.835 $lower_hi
rect m1 9.165 $lower_lo 9.395 9.0
rect m1 10.605 $lower_lo 10.835 8.5
rect m1 10.325 $upper_lo 10.835 $upper_hi
rect m1 10.605 $top_p 10.835 12.75

# pump: xcharge and xpump_b gates, xpump drain, up to the xkick top plate
rect m1 7.355 $upper_lo 9.645 $upper_hi
rect m1 8.605 $top_p 8.835 $upper_hi
stack 8.72 9.25 v
rect m4 8.47 9.25 8.97 11.5

# pump_b: xpump gate and xpump_b drain, over to the xkick_b top plate
rect m1 7.165 $lower_lo 8.645 $lower_hi
rect m1 7.165 $lower_lo 7.395 8.5
stack 7.28 8.3 v
rect m4 7.03 8.3 7.53 10.6
rect m4 3.7 10.2 7.53 10.6
rect m4 3.7 10.2 4.1 11.5

# top: xconn outer strips and tap, and xcharge with xstart, each stacked up
# to an arm of the top plate
rect m1 5.045 10.505 5.275 10.865
rect m1 6.325 10.505 6.555 10.865
stack 5.16 9.3 v
rect m4 4.91 6.3 5.41 9.3
rect m1 9.605 9.1 10.395 9.36
stack 10.0 9.23 h
rect m4 9.75 7.7 10.25 9.23
rect m4 8.7 7.7 10.25 8.1
rect m4 8.7 6.3 9.1 8.1

# pins
pin a m2 0 2.95 0.5 4.05
pin b m2 [expr {$width - 0.5}] 1.6 $width 2.4
set y [dict get $tracks clk]
pin clk m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
set y [dict get $tracks clk_b]
pin clk_b m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
pin vdd m1 0 12.75 0.5 $height
pin vss m1 0 0 0.5 0.6

select top cell
save bootsw
gds write $root/build/gds/bootsw.gds
quit -noprompt
