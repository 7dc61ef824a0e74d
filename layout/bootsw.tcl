set root $env(ROOT)
source $root/lib/draw.tcl

set width 15.0
set height 13.35

# nfet tops and gate contacts
set top_n 5.4
set pad_lo 5.56
set pad_hi 5.79

# metal2 tracks between the nfets and the wells, by centre
set tracks {clk_b 6.18 clk 6.58 mid 6.98 pg 7.38}

load bootsw -force
snap internal
box values 0 0 0 0

# the generator centres a device on its whole extent, so one drawn without
# its lower gate contact has its diffusion 0.155 um (nfet) or 0.18 um (pfet)
# below the origin, and one without its upper contact as far above
proc nmos {name x top w l} {
    set y [expr {$top - $w / 2.0 + 0.155}]
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l botc 0 guard 0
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

# nfets
nmos xoff2 1.0 $top_n 0.42 0.5
nmos xoff1 2.5 $top_n 1 0.15
device xsw sky130_fd_pr__nfet_01v8 4.1 [expr {$top_n - 2.0}] w 4 l 0.15 nf 2 guard 0
nmos xin 5.45 $top_n 1 0.15
nmos xpgtrack 6.5 $top_n 0.5 0.15
nmos xpgclk 7.7 $top_n 0.42 0.5
nmos xbot 9.05 $top_n 1 0.5
nmos xmidcap 1.0 4.1 1 0.5

# pfets on the vdd well, gates from below
pmos xpgcas 1.0 8.5 0.5 0.15 bottom
pmos xpgup 2.0 8.5 0.5 0.15 bottom
pmos xmidup 3.0 8.5 0.5 0.15 bottom

# pfets on the boosted well
pmos xconn 5.5 9.6 3 0.35 bottom
pmos xcharge 7.28 10.6 1 0.15 top

# boost capacitor, bottom plate over 7.88 to 14.94 and 7.7 to 13.3
device xboost sky130_fd_pr__cap_mim_m3_1 11.41 10.5 w 5.2 l 5.2

# rails, taps and wells; the substrate tap stays 0.125 um in from the edges
# so that its implant ends inside the cell, and the two wells keep 1.3 um
# apart, as nwell.2a asks 1.27 um
rect m1 0 0 $width 0.6
tap psd 0.15 0.125 [expr {$width - 0.15}] 0.535
rect m1 0 12.75 $width $height
rect nwell 0.4 7.55 3.55 9.75
tap nsd 0.6 9.15 3.35 9.56
rect nwell 4.85 7.6 7.85 11.6
tap nsd 6.235 10.2 6.645 11.0

# a: outer strips of xsw, and xin
rect m1 3.49 2.97 3.75 4.03
rect m1 4.45 2.97 4.71 4.03
rect via1 3.49 3.0 3.75 4.0
rect via1 4.45 3.0 4.71 4.0
rect m2 0 2.95 4.74 4.05
rect m1 4.465 4.6 5.345 4.86

# b: middle strip of xsw to the east edge
rect m1 3.97 1.67 4.23 2.33
rect via1 3.97 1.7 4.23 2.3
rect m2 3.94 1.6 $width 2.4

# g: the generator contacts the two fingers of xsw at opposite ends, so g
# runs round its west side, then along the nfet gates and up to the pfets
rect m1 3.1 1.01 4.005 1.24
rect m1 3.1 1.01 3.33 $pad_hi
rect m1 2.605 4.6 3.33 4.83
rect m1 3.1 $pad_lo 6.645 $pad_hi
rect m1 4.69 $pad_lo 4.92 11.535
rect m1 4.69 9.0 5.295 9.23
rect m1 4.69 11.305 7.425 11.535

# bot: both sides of the pg pair, up to the bottom plate
rect m1 5.555 5.05 6.395 5.31
rect m1 7.98 [expr {$top_n - 0.42}] 8.77 $top_n
via1 5.97 5.18 h h
via1 8.215 5.18 h h
rect m2 5.81 5.05 8.375 5.31
rect m1 8.1 5.05 8.33 7.38
via1 8.215 7.38 v h
rect m2 8.03 7.24 8.4 7.52
rect via2 8.075 7.24 8.355 7.52
rect m3 8.0 7.15 8.45 7.75

# pg
rect m1 6.605 [expr {$top_n - 0.42}] 7.42 $top_n
rect m1 6.885 $top_n 7.145 7.895
rect m1 5.355 7.665 7.145 7.895
drop pg 7.015
track pg 0.65 7.175
via1 0.78 8.5 v v
rect m2 0.65 7.25 0.91 8.5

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

# clk
rect m1 7.57 $pad_lo 7.83 6.58
drop clk 7.7
track clk 0 7.86
drop clk 2.0
rect m1 1.87 6.58 2.13 8.045

# clk_b
rect m1 0.87 $pad_lo 1.13 6.18
drop clk_b 1.0
rect m1 8.92 $pad_lo 9.18 6.18
drop clk_b 9.05
track clk_b 0 9.21
drop clk_b 3.0
rect m1 2.87 6.18 3.13 8.045

# vss: xmidcap and xbot to the rail, xoff2 and the xpgcas gate from the
# west edge
rect m1 0.49 0.6 0.72 3.1
rect m1 1.28 0.6 1.51 3.1
rect m1 9.33 0.6 9.56 [expr {$top_n - 1.0}]
rect m1 0.1 0.3 0.33 8.045
rect m1 0.1 5.05 0.72 5.31
rect m1 0.1 7.815 1.145 8.045

# vdd: xoff1 gate, xpgup and xmidup, xcharge
rect m1 2.385 $pad_lo 2.615 12.75
rect m1 2.105 8.25 2.895 8.75
rect m1 7.385 10.1 7.985 11.1
rect m1 7.755 10.1 7.985 12.75

# top: xconn, tap and xcharge, stacked up to the top plate; the metal3 of
# the stack keeps 1.39 um from the mimcap, as capm.11 asks 1.34 um
rect li 5.735 10.45 7.145 10.75
rect m1 5.705 10.45 7.175 10.75
rect via1 6.31 10.47 6.57 10.73
rect m2 6.255 10.46 6.625 10.74
rect via2 6.3 10.46 6.58 10.74
rect m3 6.19 10.35 6.69 10.85
rect via3 6.28 10.44 6.6 10.76
rect m4 6.23 10.35 8.3 10.85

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
