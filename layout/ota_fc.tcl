set root $env(ROOT)
source $root/lib/draw.tcl
source $root/lib/netlist.tcl

set devices [netlist::devices $root/design/ota_fc.spice ota_fc]

# rows of devices, left to right; pair stands for xm1 and xm2 with their dummies
set row_n {xb1 xb4 xb7 xb10 xb9 xm5 xm12 xm10 pair xm11 xm13}
set row_p {xb3 xb8 xb5 xb6 xm6 xm8 xm9 xm7}

set placed [string map {pair "xm1 xm2"} [concat $row_n $row_p]]
foreach device $devices {
    if {[dict get $device name] ni $placed} {
        error "[dict get $device name] of design/ota_fc.spice has no place in the rows"
    }
}

# metal3 drops and metal4 tracks, by centre
set drop_pitch 1.0
set track_pitch 0.8
set slot_gap 1.0
set dummy_gap 0.4

load ota_fc -force
snap internal
box values 0 0 0 0

# finger pitch and half extents of a kit device, in um from its centre
proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.145}]
}

proc finger_width {device} {
    set w [expr {double([dict get $device w]) / [dict get $device nf]}]
    return [expr {round($w / 0.005) * 0.005}]
}

proc check_body {device} {
    set body [lindex [dict get $device nodes] 3]
    set want [expr {[string match *nfet* [dict get $device model]] ? "vss" : "vdd"}]
    if {$body ne $want} {
        error "[dict get $device name] has its body on $body, the layout ties it to $want"
    }
}

# blocks: x0 x1 of the slot, straps {net y ...} on metal2 across the slot,
# and the nets that drop on metal3 to the tracks, in their order along x
set blocks {}
set reach {}

proc strap_via {x y} {
    via1 $x $y v h
}

proc gate_via {x y} {
    via1 $x $y h h
}

# a kit device, every finger contacted at both ends; its gate bar joins the
# upper contacts, sources (even strips) and drains (odd strips) go to metal2
proc kit_device {name device x cy} {
    check_body $device
    lassign [dict get $device nodes] drain gate source
    set l [dict get $device l]
    set nf [dict get $device nf]
    set w [finger_width $device]
    device $name [dict get $device model] $x $cy w $w l $l nf $nf guard 0

    set p [pitch $l]
    set half [expr {$w / 2.0}]
    set bar [expr {$cy + $half + 0.30}]
    set first [expr {$x - ($nf - 1) * $p / 2.0}]
    set last [expr {$x + ($nf - 1) * $p / 2.0}]
    rect m1 [expr {$first - $l / 2.0 + 0.02}] [expr {$cy + $half + 0.21}] \
        [expr {$last + $l / 2.0 - 0.02}] [expr {$cy + $half + 0.39}]
    for {set j 0} {$j < $nf} {incr j} {
        gate_via [expr {$first + $j * $p}] $bar
    }

    set drain_y [expr {$cy + $w / 4.0}]
    set source_y [expr {$cy - $w / 4.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $p}]
        strap_via $strip [expr {$k % 2 ? $drain_y : $source_y}]
    }
    return [list $gate $bar $drain $drain_y $source $source_y]
}

proc add_block {x0 x1 straps nets direction} {
    lappend ::blocks [dict create x0 $x0 x1 $x1 straps $straps nets $nets direction $direction]
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

# the slot that a device takes along its row: wide enough for its drops
proc slot_width {width nets} {
    return [expr {max($width, [llength $nets] * $::drop_pitch)}]
}

proc place_kit {name x direction align} {
    set device [netlist::device $::devices $name]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set half [expr {[finger_width $device] / 2.0}]
    lassign [dict get $device nodes] drain gate source
    set nets [unique [list $gate $drain $source]]
    set width [slot_width [expr {2 * [half_width $l $nf]}] $nets]
    set cx [expr {$x + $width / 2.0}]
    if {$direction eq "up"} {
        set cy [expr {$align - $half - 0.44}]
    } else {
        set cy [expr {$align + $half + 0.44}]
    }
    set straps [kit_device $name $device $cx $cy]
    add_block $x [expr {$x + $width}] $straps $nets $direction
    return [expr {$x + $width}]
}

# input pair ABBA: fingers alternate A B B A ..., drains on the even strips
# and the tail on the odd ones, so two fingers that share a drain strip must
# belong to one device
proc pair_pattern {count_a count_b} {
    set pattern {}
    set left [dict create A $count_a B $count_b]
    set index 0
    while {[dict get $left A] + [dict get $left B] > 0} {
        set letter [lindex {A B B A} [expr {$index % 4}]]
        incr index
        if {[dict get $left $letter] > 0} {
            lappend pattern $letter
            dict incr left $letter -1
        }
    }
    for {set k 2} {$k < [llength $pattern]} {incr k 2} {
        if {[lindex $pattern $k-1] ne [lindex $pattern $k]} {
            error "input pair of $count_a and $count_b fingers cannot share its drain strips: $pattern"
        }
    }
    return $pattern
}

proc draw_pair {a b cx cy} {
    foreach device [list $a $b] {
        check_body $device
    }
    lassign [dict get $a nodes] drain_a gate_a tail
    lassign [dict get $b nodes] drain_b gate_b tail_b
    if {$tail ne $tail_b} {
        error "input pair sources on $tail and $tail_b, not one tail"
    }
    set l [dict get $a l]
    set w [finger_width $a]
    if {$l != [dict get $b l] || $w != [finger_width $b]} {
        error "input pair fingers differ: [dict get $a name] and [dict get $b name]"
    }

    set pattern [pair_pattern [dict get $a nf] [dict get $b nf]]
    set n [llength $pattern]
    set p [pitch $l]
    set half [expr {$w / 2.0}]
    set strip0 [expr {$cx - $n * $p / 2.0}]

    rect ndiff [expr {$strip0 - 0.145}] [expr {$cy - $half}] \
        [expr {$strip0 + $n * $p + 0.145}] [expr {$cy + $half}]

    # gate contacts: A on the lower bar above the fingers, B on the upper
    set bars [dict create A [expr {$cy + $half + 0.275}] B [expr {$cy + $half + 1.175}]]
    set ends {}
    for {set j 0} {$j < $n} {incr j} {
        set letter [lindex $pattern $j]
        set x [expr {$strip0 + ($j + 0.5) * $p}]
        set bar [dict get $bars $letter]
        rect poly [expr {$x - $l / 2.0}] [expr {$cy - $half - 0.13}] \
            [expr {$x + $l / 2.0}] [expr {$bar + 0.165}]
        rect nfet [expr {$x - $l / 2.0}] [expr {$cy - $half}] [expr {$x + $l / 2.0}] [expr {$cy + $half}]
        rect pc [expr {$x - $l / 2.0 + 0.08}] [expr {$bar - 0.085}] \
            [expr {$x + $l / 2.0 - 0.08}] [expr {$bar + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$bar - 0.085}] [expr {$x + 0.085}] [expr {$bar + 0.085}]
        gate_via $x $bar
        dict lappend ends $letter $x
    }
    foreach letter {A B} {
        set bar [dict get $bars $letter]
        set x0 [expr {[lindex [dict get $ends $letter] 0] - $l / 2.0}]
        set x1 [expr {[lindex [dict get $ends $letter] end] + $l / 2.0}]
        rect li $x0 [expr {$bar - 0.085}] $x1 [expr {$bar + 0.085}]
        rect m1 [expr {$x0 + 0.02}] [expr {$bar - 0.115}] [expr {$x1 - 0.02}] [expr {$bar + 0.115}]
    }

    # strips; the two drain straps sit 0.8 um apart, one track pitch, so
    # that fl and fr on neighbouring tracks get drops of one length
    set drains [expr {$cy + $w / 4.0}]
    set levels [dict create A [expr {$drains - 0.4}] B [expr {$drains + 0.4}] tail [expr {$cy - $w / 4.0}]]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$strip0 + $k * $p}]
        rect ndiffc [expr {$x - 0.085}] [expr {$cy - $half + 0.06}] [expr {$x + 0.085}] [expr {$cy + $half - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$cy - $half - 0.02}] [expr {$x + 0.085}] [expr {$cy + $half + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$cy - $half + 0.06}] [expr {$x + 0.085}] [expr {$cy + $half - 0.06}]
        rect m1 [expr {$x - 0.115}] [expr {$cy - $half}] [expr {$x + 0.115}] [expr {$cy + $half}]
        if {$k % 2} {
            set role tail
        } else {
            set role [lindex $pattern [expr {min($k, $n - 1)}]]
        }
        strap_via $x [dict get $levels $role]
    }

    # the cell's nodes of the pair, mirrored about its centre
    set straps [list $gate_a [dict get $bars A] $gate_b [dict get $bars B] \
        $drain_a [dict get $levels A] $drain_b [dict get $levels B] $tail [dict get $levels tail]]
    return [list $straps [list $gate_a $drain_a $tail $drain_b $gate_b] $pattern]
}

# one dummy finger of the pair's size, with drain, source and gate all on vss
proc place_dummy {name x pair align} {
    set dummy [dict create name $name model sky130_fd_pr__nfet_01v8 \
        nodes {vss vss vss vss} w [finger_width $pair] l [dict get $pair l] nf 1]
    set l [dict get $pair l]
    set width [slot_width [expr {2 * [half_width $l 1]}] vss]
    set cy [expr {$align - [finger_width $pair] / 2.0 - 1.34}]
    set straps [kit_device $name $dummy [expr {$x + $width / 2.0}] $cy]
    add_block $x [expr {$x + $width}] $straps vss up
    return [expr {$x + $width}]
}

proc place_pair {x align} {
    set a [netlist::device $::devices xm1]
    set b [netlist::device $::devices xm2]
    set x [expr {[place_dummy xdummy_left $x $a $align] + $::dummy_gap}]

    set l [dict get $a l]
    set n [expr {[dict get $a nf] + [dict get $b nf]}]
    set width [slot_width [expr {$n * [pitch $l] + 0.29}] {gate_a drain_a tail drain_b gate_b}]
    set cy [expr {$align - [finger_width $a] / 2.0 - 1.34}]
    lassign [draw_pair $a $b [expr {$x + $width / 2.0}] $cy] straps nets ::pair_pattern
    add_block $x [expr {$x + $width}] $straps $nets up
    set x [expr {$x + $width + $::dummy_gap}]
    return [place_dummy xdummy_right $x $a $align]
}

proc place_row {names x direction align} {
    foreach name $names {
        if {$name eq "pair"} {
            set x [place_pair $x $align]
        } else {
            set x [place_kit $name $x $direction $align]
        }
        set x [expr {$x + $::slot_gap}]
    }
    return [expr {$x - $::slot_gap}]
}

# heights, bottom up: substrate tap, nfet row, tap, tracks, nwell tap, pfet row, nwell tap;
# a kit device stands 0.44 um past its diffusion at each end, and the pair
# carries its second gate bar above and the dummies' contacts below
set margin 2.0
set tallest_n 0
foreach name $row_n {
    set device [netlist::device $devices [expr {$name eq "pair" ? "xm1" : $name}]]
    set tallest_n [expr {max($tallest_n, [finger_width $device] + ($name eq "pair" ? 1.78 : 0.88))}]
}
set tap_n_low 0.5
set top_n [expr {$tap_n_low + 0.41 + 0.7 + $tallest_n}]
set right_n [place_row $row_n $margin up $top_n]
set tap_n_high [expr {$top_n + 0.7}]

# nets on the lower tracks (nfet row) and on the upper tracks (pfet row)
proc row_nets {direction} {
    set nets {}
    foreach block $::blocks {
        if {[dict get $block direction] eq $direction} {
            lappend nets {*}[dict get $block nets]
        }
    }
    return [unique $nets]
}

set nets_low [row_nets up]
set tracks_low [expr {$tap_n_high + 0.41 + 1.2}]
set tracks {}
foreach net [lsort $nets_low] {
    dict set tracks low,$net [expr {$tracks_low + [dict size $tracks] * $track_pitch}]
}
set tracks_high [expr {$tracks_low + [dict size $tracks] * $track_pitch + 0.6}]

# upper tracks for every net of a pfet, so the pfet row can go above them
set nets_high {}
foreach device $devices {
    if {[string match *pfet* [dict get $device model]]} {
        lappend nets_high {*}[lrange [dict get $device nodes] 0 2]
    }
}
set nets_high [lsort [unique $nets_high]]
set index 0
foreach net $nets_high {
    dict set tracks high,$net [expr {$tracks_high + $index * $track_pitch}]
    incr index
}
set tap_p_low [expr {$tracks_high + ($index - 1) * $track_pitch + 1.2}]
set bottom_p [expr {$tap_p_low + 0.41 + 0.7}]
set right_p [place_row $row_p $margin down $bottom_p]
set top_p $bottom_p
foreach name $row_p {
    set top_p [expr {max($top_p, $bottom_p + [finger_width [netlist::device $devices $name]] + 0.88)}]
}
set tap_p_high [expr {$top_p + 0.7}]

# risers on the east side join a net's lower and upper tracks
set right [expr {max($right_n, $right_p) + 1.0}]
set risers {}
foreach net $nets_high {
    if {[dict exists $tracks low,$net]} {
        dict set risers $net $right
        set right [expr {$right + $drop_pitch}]
    }
}
set width [expr {$right + 0.5}]

# metal2 straps, metal3 drops and their vias
# a via onto a track, which then reaches at least that far along x
proc track_via {key x} {
    via3 $x [dict get $::tracks $key]
    dict lappend ::reach $key $x
}

proc drop {x ys key} {
    foreach y $ys {
        via2 $x $y
    }
    track_via $key $x
    set ends [list {*}$ys [dict get $::tracks $key]]
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ends]
}

foreach block $blocks {
    dict with block {
        foreach {net y} $straps {
            rect m2 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
        }
        set side [expr {$direction eq "up" ? "low" : "high"}]
        set step [expr {($x1 - $x0) / [llength $nets]}]
        set i 0
        foreach net $nets {
            set ys {}
            foreach {strap_net y} $straps {
                if {$strap_net eq $net} {
                    lappend ys $y
                }
            }
            drop [expr {$x0 + ($i + 0.5) * $step}] $ys $side,$net
            incr i
        }
    }
}

dict for {net x} $risers {
    track_via low,$net $x
    track_via high,$net $x
    rect m3 [expr {$x - 0.2}] [dict get $tracks low,$net] [expr {$x + 0.2}] [dict get $tracks high,$net]
}

# substrate taps below and above the nfet row, nwell taps around the pfet
# row, each brought up on the west side to its supply track
set west 0.8
foreach y [list $tap_n_low $tap_n_high] {
    tap psd 0.3 $y [expr {$right_n + 0.3}] [expr {$y + 0.41}]
    via1 $west [expr {$y + 0.205}] h h
    via2 $west [expr {$y + 0.205}]
}
rect m3 [expr {$west - 0.2}] [expr {$tap_n_low + 0.205}] [expr {$west + 0.2}] [dict get $tracks low,vss]
track_via low,vss $west

foreach y [list $tap_p_low $tap_p_high] {
    tap nsd 0.3 $y [expr {$right_p + 0.3}] [expr {$y + 0.41}]
    via1 $west [expr {$y + 0.205}] h h
    via2 $west [expr {$y + 0.205}]
}
rect m3 [expr {$west - 0.2}] [dict get $tracks high,vdd] [expr {$west + 0.2}] [expr {$tap_p_high + 0.205}]
track_via high,vdd $west
rect nwell 0 [expr {$tap_p_low - 0.4}] [expr {$right_p + 0.6}] [expr {$tap_p_high + 0.81}]

# metal4 tracks, each as far as its vias; ports on the west ends
set ports {inp low inn low ibias low out low vss low vdd high}
foreach {name side} $ports {
    dict lappend reach $side,$name 0.25
}
dict for {key y} $tracks {
    set xs [dict get $reach $key]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
}
foreach {name side} $ports {
    set y [dict get $tracks $side,$name]
    pin $name m4 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
}

puts "ota_fc: $width um by [expr {$tap_p_high + 0.81}] um, pair [join $pair_pattern {}]"
select top cell
save ota_fc
gds write $root/build/gds/ota_fc.gds
quit -noprompt
