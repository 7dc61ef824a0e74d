set root $env(ROOT)
source $root/lib/draw.tcl

set width 11.7
set height 18.05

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
    via3 $x $y
}

# metal2 onto a capacitor's bottom plate
proc plate_via {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a MiM drawn in place, its plate 0.15 um and its top metal 0.195 um from
# the capm edge; the kit's cell adds a bottom-plate strip 1.66 um wide on one
# side, which capm.11 would keep 1.34 um from every other capm
proc mim {x0 y0 w l} {
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    rect m3 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
}

# nfets
nmos xoff2 1.0 $top_n 0.42 0.5
nmos xoff1 2.5 $top_n 2 0.15
device xsw sky130_fd_pr__nfet_01v8 4.35 [expr {$top_n - 2.0}] w 4 l 0.15 nf 3 guard 0
nmos xin 5.9 $top_n 1 0.15
nmos xpgtrack 6.95 $top_n 0.5 0.15
nmos xpgclk 8.15 $top_n 0.42 0.5
nmos xbot 9.8 $top_n 0.42 1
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
nmos xstart_pump_b 7.5 10.72 0.42 0.15
nmos xstart_pump 10.0 10.72 0.42 0.15

# booster drivers, nfets under the pfet row at the vdd rail
nmos xkickdn_b 4.0 14.0 1 0.15
nmos xkickdn 10.3 14.0 1 0.15
pmos xkickup_b 4.0 15.885 1.5 0.15 bottom
pmos xkickup 10.3 15.885 1.5 0.15 bottom

# capacitors; every metal3 pad and plate keeps 1.34 um from each capm of
# another plate, as capm.11 asks

# xboost over the nfets, xbotcap beside it
mim 5.15 0.3 6.37 6.37
mim 0.15 0.6 3 3
rect m3 0 0.1 3.3 0.6

# xkick_b and xkick over the booster row
mim 3.7 10.9 3 3
mim 8.24 10.9 3 3

# xkickcap_b and xkickcap above them on one vss plate
mim 4.2 15.85 2 2
mim 8.74 15.85 2 2
rect m3 4.05 15.7 10.89 18.0
rect m3 10.89 15.7 11.6 16.3

# rails, taps and wells; the substrate tap stays 0.125 um in from the edges
# so that its implant ends inside the cell, and the wells keep 1.285 um
# apart, as nwell.2a asks 1.27 um
rect m1 0 0 $width 0.6
tap psd 0.15 0.125 [expr {$width - 0.15}] 0.535
rect m1 0 [expr {$height - 0.6}] $width $height
rect nwell 0.4 7.55 3.55 9.75
tap nsd 0.6 9.15 3.35 9.56
rect nwell 4.835 7.755 6.765 11.365
tap nsd 5.02 10.775 6.4 11.185
rect nwell 3.4 14.36 10.9 $height
tap nsd 4.8 16.85 9.5 17.26
rect m1 4.8 16.94 9.5 [expr {$height - 0.6}]

# a: second and fourth strips of xsw
rect m1 3.97 2.97 4.25 4.03
rect m1 4.93 2.97 5.21 4.03
rect via1 3.98 3.0 4.24 4.0
rect via1 4.94 3.0 5.2 4.0
rect m2 0 2.95 5.24 4.05

# ref: the free side of xin to the east edge, under the bot wiring
via1 5.68 4.56 v h
rect m2 5.52 4.43 $width 4.69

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

# bot: both sides of the pg pair, to a tab of the bottom plate, which takes
# the top of xbotcap on metal4; via2 keeps 0.1 um off capm (capm.8)
rect m1 6.005 5.05 6.845 5.31
rect m1 8.43 [expr {$top_n - 0.42}] 9.27 $top_n
via1 6.425 5.18 h h
via1 8.825 5.18 h h
rect m2 6.265 5.05 9.82 5.31
rect m2 4.565 5.05 6.265 5.31
rect m3 4.51 1.5 5.05 5.46
plate_via 4.75 5.18
via3 4.72 1.75 0.2
rect m4 2.9 1.55 4.92 1.95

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

# clk, along the track to its two drops
rect m1 8.02 $pad_lo 8.28 6.58
drop clk 8.15
track clk 0 8.45
drop clk 2.0
rect m1 1.87 6.58 2.13 8.045

# clk_b, with a metal1 hop over mid and pg up to the gates of xkickup_b and
# xkickdn_b
rect m1 0.87 $pad_lo 1.13 6.18
drop clk_b 1.0
rect m1 9.37 $pad_lo 9.63 6.18
drop clk_b 9.5
track clk_b 0 9.66
drop clk_b 3.0
rect m1 2.87 6.18 3.13 8.045
drop clk_b 4.65
rect m1 4.52 6.18 4.78 7.85
via1 4.65 7.85 v v
rect m2 4.52 7.85 4.78 14.4
via1 4.65 14.4 v h
rect m1 3.855 14.16 4.81 14.93

# kick and kick_b: driver drains on metal2 to tabs above the kick plates,
# where the decoupling comes down on metal4
foreach {x tab} {4.22 3.9 10.08 10.08} {
    via1 $x 13.5 v v
    via1 $x 15.3 v v
    rect m2 [expr {$x - 0.13}] 13.5 [expr {$x + 0.13}] 15.3
    rect m2 [expr {min($x, $tab) - 0.2}] 14.12 [expr {max($x, $tab) + 0.13}] 14.4
    rect m3 [expr {$tab - 0.25}] 13.9 [expr {$tab + 0.25}] 14.46
    plate_via $tab 14.26
    via3 $tab 14.26 0.2
}
rect m4 3.7 14.06 4.1 16.1
rect m4 3.7 15.7 4.8 16.3
rect m4 9.88 14.06 10.28 16.1

# kick_b over the top of both drivers and down to the gates of xkickup and
# xkickdn, so that kick rises only after kick_b has fallen
rect m2 4.09 15.3 4.35 15.91
rect m2 4.09 15.65 10.73 15.91
rect m2 10.47 14.4 10.73 15.91
via1 10.6 14.4 v h
rect m1 10.155 14.16 10.73 14.93

# vss: xmidcap and xbot to the rail, xoff2, the xpgcas gate and xkickdn_b
# from the west edge, xkickdn and the upper plate from the east edge, and
# the xbotcap plate from the rail
rect m1 0.49 0.6 0.72 3.1
rect m1 1.28 0.6 1.51 3.1
rect m1 10.33 0.6 10.56 [expr {$top_n - 0.42}]
rect m1 0.1 0.3 0.33 13.43
via1 0.215 13.3 v h
rect m2 0.215 13.17 3.78 13.43
via1 3.78 13.3 v h
rect m1 10.52 13.17 11.53 13.43
rect m1 11.3 0.3 11.53 16.13
via1 11.415 16.0 v h
plate_via 11.415 16.0
via1 1.0 0.3 h h
plate_via 1.0 0.3
rect m1 0.1 5.05 0.72 5.31
rect m1 0.1 7.815 1.145 8.045

# vdd: xoff1 gate, xpgup and xmidup; the booster row over to xcharge and
# along its foot to xstart, over the start devices to the rail; the driver
# pfets and the well tap
rect m1 2.385 $pad_lo 2.615 [expr {$height - 0.6}]
rect m1 2.105 8.25 2.895 8.75
rect m1 7.605 8.6 8.395 8.86
via1 8.0 8.73 h v
rect m2 8.0 8.6 9.28 8.86
via1 9.28 8.73 v h
rect m1 9.165 $lower_lo 10.835 $lower_hi
rect m1 9.165 $lower_lo 9.395 9.0
rect m1 10.605 $lower_lo 10.835 8.5
rect m1 10.325 $upper_lo 10.835 $upper_hi
rect m1 10.605 $top_p 10.835 11.11
rect m1 7.355 10.88 10.835 11.11
rect m1 7.605 10.3 7.835 11.11
rect m1 10.105 10.3 10.335 11.11
rect m1 7.885 10.88 8.115 [expr {$height - 0.6}]
rect m1 3.665 16.5 3.895 [expr {$height - 0.6}]
rect m1 10.405 16.5 10.635 [expr {$height - 0.6}]

# pump: xcharge and xpump_b gates, xpump drain and xstart_pump, up to the
# xkick top plate
rect m1 7.355 $upper_lo 9.645 $upper_hi
rect m1 8.605 $top_p 8.835 $upper_hi
stack 8.72 9.25 v
rect m4 8.47 9.25 8.97 11.5
rect m1 9.55 $upper_lo 9.895 10.3

# pump_b: xpump gate and xpump_b drain, over to the xkick_b top plate, and
# up to xstart_pump_b on metal2
rect m1 7.165 $lower_lo 8.645 $lower_hi
rect m1 7.165 $lower_lo 7.395 8.5
stack 7.28 8.3 v
rect m4 7.03 8.3 7.53 10.6
rect m4 6.2 10.2 7.53 10.6
rect m4 6.2 10.2 6.6 11.3
rect m2 7.15 8.3 7.41 10.51
via1 7.28 10.51 v v

# top: xconn outer strips and tap, and xcharge with xstart, each stacked up
# to an arm of the top plate
rect m1 5.045 10.505 5.275 10.865
rect m1 6.325 10.505 6.555 10.865
rect m1 6.1 10.865 6.555 11.095
stack 5.16 9.3 v
rect m4 4.91 6.2 5.6 6.6
rect m4 4.91 6.2 5.41 9.3
rect m1 9.605 9.1 10.395 9.36
stack 10.0 9.23 h
rect m4 9.75 6.3 10.25 9.23

# pins
pin a m2 0 2.95 0.5 4.05
pin b m2 [expr {$width - 0.5}] 1.6 $width 2.4
pin ref m2 [expr {$width - 0.5}] 4.43 $width 4.69
set y [dict get $tracks clk]
pin clk m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
set y [dict get $tracks clk_b]
pin clk_b m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
pin vdd m1 0 [expr {$height - 0.6}] 0.5 $height
pin vss m1 0 0 0.5 0.6

select top cell
save bootsw
gds write $root/build/gds/bootsw.gds
quit -noprompt
