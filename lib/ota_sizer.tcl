source [file join [file dirname [file normalize [info script]]] gmid.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval ota_sizer {
    namespace export size predict netlist prediction worst levels level_table

    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
    variable hot {tt_hot ss_hot ff_hot}
    variable vdd 1.8
    variable vcm 0.9
    variable ibias 10e-6
    variable tail_ratio 10
    variable swing {0.45 0.9 1.35}

    # output levels of the table that the charge and settling models read
    variable levels {}
    for {set step 9} {$step <= 27} {incr step} {
        lappend levels [expr {$step * 0.05}]
    }

    # integrator around the OTA, from the capacitor array and the switches
    variable cs 979.6e-15
    variable cf 3.918e-12
    variable sum_strays 0.35e-12
    variable next_stage 1e-12
    variable output_wiring 0.15e-12

    # phase 1 holds the output at a feedback factor near 0.9 with a lighter
    # load, reset closes the loop at 1 with about 1.35 pF
    variable phase1 {0.9 1.55e-12}
    variable reset {1.0 1.35e-12}

    # linear settling has the part of the phase that the non-overlap, the
    # switch turn-on and slewing leave
    variable linear_share 0.55

    # finger width of each device type in um; the models are binned by the
    # width of one finger, so the tables are swept at exactly these widths
    variable finger {nfet 10 pfet 20}

    # the fold source gate diode runs at this many times ibias, because its
    # node carries the gates of both fold sources and must come down from vdd
    # within the reset that follows power-up
    variable fold_gate_share 3

    # triode devices of the cascode bias, width and length, set in ngspice so
    # that both cascode gates keep about 0.1 V over vdsat from -40 to 125 C;
    # each has a table of its own width
    variable pfet_triode {5 2}
    variable nfet_triode {1.5 2}

    # drain junction and overlap per um of width on a folded node
    variable junction_per_um 0.8e-15

    # past this the pair runs so deep in weak inversion that its own gate
    # capacitance eats the gm it adds
    variable input_limit 250.0

    # folder of the gm/ID tables, build/gmid when empty
    variable tables ""
}

proc ota_sizer::Table {corner device {width {}}} {
    variable tables
    variable finger
    if {$width eq ""} {
        set width [dict get $finger $device]
    }
    return [gmid::table $corner ${device}_$width $tables]
}

# vgs at which a device carries the given current density
proc ota_sizer::Vgs_for {table l density vds vsb} {
    set low 0.0
    set high 1.8
    if {[dict get [gmid::at $table $l $high $vds $vsb] id] < $density} {
        error "no gate voltage up to 1.8 V gives [format %.3g $density] A/um at L $l um, VDS $vds V, VSB $vsb V"
    }
    for {set step 0} {$step < 26} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [gmid::at $table $l $middle $vds $vsb] id] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# small-signal values of a device of width w carrying current at vds and vsb
proc ota_sizer::Device {corner device l w current vds vsb {table_width {}}} {
    set table [Table $corner $device $table_width]
    set vgs [Vgs_for $table $l [expr {$current / $w}] $vds $vsb]
    set point [gmid::at $table $l $vgs $vds $vsb]
    set result [dict create vgs $vgs]
    foreach name {gm gds cgg} {
        dict set result $name [expr {[dict get $point $name] * $w}]
    }
    dict set result vdsat [dict get $point vdsat]

    # the tables hold no gmb, so it is the slope of the current against vsb
    set low [expr {max($vsb - 0.05, 0.0)}]
    set high [expr {min($vsb + 0.05, 1.3)}]
    set slope [expr {([dict get [gmid::at $table $l $vgs $vds $low] id]
        - [dict get [gmid::at $table $l $vgs $vds $high] id]) / ($high - $low)}]
    dict set result gmb [expr {$slope * $w}]
    return $result
}

# current of a device of width w at a set vgs; a bisection may probe past the
# table's body bias while it searches, so that axis is held at its ends
proc ota_sizer::Current {corner device l w vgs vds vsb {table_width {}}} {
    set vsb [expr {min(max($vsb, 0.0), 1.3)}]
    return [expr {$w * [dict get [gmid::at [Table $corner $device $table_width] $l $vgs $vds $vsb] id]}]
}

# current of a diode-connected device at gate and drain v
proc ota_sizer::Diode {corner device l w vsb v} {
    return [Current $corner $device $l $w $v $v $vsb]
}

# gate of the reference diode that carries ibias
proc ota_sizer::Reference_gate {corner width} {
    return [Root [list ota_sizer::Diode $corner nfet 1 $width 0] 0.1 1.8 $::ota_sizer::ibias]
}

# bisection on a function that rises with its argument
proc ota_sizer::Root {function low high target} {
    if {[{*}$function $low] > $target || [{*}$function $high] < $target} {
        error "no solution of $function = $target between $low and $high"
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$function $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# the corner whose figure is largest, or least, first listed wins a tie
proc ota_sizer::worst {figures {sense largest}} {
    if {$sense ni {largest least}} {
        error "worst picks the largest or the least, not '$sense'"
    }
    set best ""
    dict for {corner value} $figures {
        if {$best eq "" || ($sense eq "largest" ? $value > $best_value : $value < $best_value)} {
            set best $corner
            set best_value $value
        }
    }
    if {$best eq ""} {
        error "no corner to choose from"
    }
    return $best
}

# drawn width and finger count: whole fingers of the device type's width, at
# least one; a width within a part in a million of a whole count takes it
proc ota_sizer::Fingers {device width} {
    variable finger
    if {![dict exists $finger $device]} {
        error "no finger width for device '$device'"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "a $device width must be a positive number of um, not '$width'"
    }
    set size [dict get $finger $device]
    set count [expr {max(1, int(ceil($width / $size - 1e-6)))}]
    return [list [expr {$count * $size}] $count]
}

# fingers of a replica that carries ibias, nearest the density of a device
# of the given fingers that carries current
proc ota_sizer::Replica {fingers current} {
    return [expr {max(1, round($fingers * $::ota_sizer::ibias / $current))}]
}

# width at which a device runs at the given vdsat, at its own worst corner
proc ota_sizer::Width_for_vdsat {device l current vdsat vds vsb corners} {
    set widths {}
    foreach corner $corners {
        set table [Table $corner $device]
        set low 0.3
        set high 3000.0
        set check [Device $corner $device $l $high $current $vds $vsb]
        if {[dict get $check vdsat] > $vdsat} {
            error "a $device of L $l um cannot reach a vdsat of $vdsat V at [format %.3g $current] A at $corner"
        }
        for {set step 0} {$step < 24} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[dict get [Device $corner $device $l $middle $current $vds $vsb] vdsat] > $vdsat} {
                set low $middle
            } else {
                set high $middle
            }
        }
        dict set widths $corner $high
    }
    set corner [worst $widths]
    return [list [dict get $widths $corner] $corner]
}

proc ota_sizer::Load {cx} {
    variable cs
    variable cf
    variable sum_strays
    variable next_stage
    variable output_wiring
    set around [expr {$cs + $cx + $sum_strays}]
    set beta [expr {$cf / ($cf + $around)}]
    set load [expr {$next_stage + $output_wiring + $cf * $around / ($cf + $around)}]
    return [list $beta $load]
}

proc ota_sizer::size {fclk settle cload} {
    variable vdd
    variable vcm
    variable ibias
    variable tail_ratio
    variable fold_gate_share
    variable linear_share
    variable hot
    variable corners

    if {$settle <= 0 || $settle >= 1} {
        error "-settle must lie between 0 and 1, not $settle"
    }
    set tail [expr {$tail_ratio * $ibias}]
    set half [expr {$tail / 2}]
    set linear [expr {$linear_share / (2.0 * $fclk)}]
    set periods [expr {log(1.0 / $settle)}]

    # input pair for gm at ss_hot, the load following its own gate capacitance;
    # the tail runs at a far lower vds than its diode, so the pair is sized on
    # the current that the tail gives at ss_hot and not on the mirror ratio
    set cx 0.1e-12
    set vtail 0.2
    set vfold [expr {$vdd - 0.25}]
    set pair_current $tail
    for {set round 0} {$round < 2} {incr round} {
        set share [expr {$pair_current / 2}]
        for {set pass 0} {$pass < 3} {incr pass} {
            lassign [Load $cx] beta load
            if {$cload ne "from_coeff"} {
                set load $cload
            }
            set gm [expr {$load * $periods / ($beta * $linear)}]
            set ratio [expr {$gm / $share}]
            set vds [expr {$vfold - $vtail}]
            set table [Table ss_hot nfet]
            set asked "which -fclk [units::format $fclk] and a load of [units::format $load] ask"
            if {[catch {gmid::at_gm_id $table 0.5 $ratio $vds $vtail} point]} {
                error "the input pair cannot give gm = [format %.3g $gm] S at gm/ID [format %.1f $ratio]\
                       at ss_hot, $asked: $point"
            }
            set width [expr {$share / [dict get $point id]}]
            if {$width > $::ota_sizer::input_limit} {
                error "the input pair would need [format %.0f $width] um for gm = [format %.3g $gm] S\
                       at gm/ID [format %.1f $ratio] at ss_hot, $asked, past its\
                       [format %.0f $::ota_sizer::input_limit] um limit"
            }
            lassign [Fingers nfet $width] input_width input_fingers
            set cold [Device ss_cold nfet 0.5 $input_width $half $vds $vtail]
            set vtail [expr {$vcm - [dict get $cold vgs]}]
            set cx [expr {[dict get [Device tt nfet 0.5 $input_width $half $vds $vtail] cgg] * 0.5}]
        }

        # tail at ss_cold, with 75 mV of imbalance on the pair
        set imbalance [Imbalance ss_cold $input_width $tail [expr {$vfold - $vtail}] $vtail 0.075]
        set headroom [expr {min($vtail, $imbalance)}]
        set target [expr {$headroom - 0.05}]
        if {$target <= 0.02} {
            error "the tail has [format %.0f [expr {1000 * $headroom}]] mV at ss_cold, which leaves no room for its vdsat"
        }
        # the tail takes tail_ratio fingers for each finger of the reference
        lassign [Width_for_vdsat nfet 1 $tail $target $target 0 ss_cold] tail_width
        lassign [Fingers nfet [expr {max($tail_width, 80.0) / $tail_ratio}]] reference_width reference_fingers
        set tail_fingers [expr {$tail_ratio * $reference_fingers}]
        set tail_width [expr {$tail_ratio * $reference_width}]
        set diode [Reference_gate ss_hot $reference_width]
        set pair_current [Current ss_hot nfet 1 $tail_width $diode $vtail 0]
    }
    set vdsat [dict get [Device ss_cold nfet 1 $tail_width $tail $vtail 0] vdsat]
    set margins [list [expr {$vtail - $vdsat}] [expr {$imbalance - $vdsat}]]
    tail_check {*}$margins

    # fold sources carry 1.3 times the tail's largest slewing current
    set largest 0.0
    foreach corner $corners {
        set diode [Reference_gate $corner $reference_width]
        set current [Current $corner nfet 1 $tail_width $diode [expr {$vtail + 0.17}] 0]
        set largest [expr {max($largest, $current)}]
    }
    set fold_ratio [expr {int(ceil(1.3 * $largest / $ibias))}]
    set fold [expr {$fold_ratio * $ibias}]
    set branch [expr {$fold - $half}]

    # the pfet stack shares vdd - 1.35 V at the top of the range
    set top [expr {$vdd - [lindex $::ota_sizer::swing end]}]
    # the fold sources take fold_ratio fingers for each finger of their gate diode
    lassign [Width_for_vdsat pfet 2 $fold 0.2 0.3 0 $hot] fold_width fold_corner
    lassign [Fingers pfet [expr {$fold_width / $fold_ratio}]] gate_width gate_fingers
    set fold_fingers [expr {$fold_ratio * $gate_fingers}]
    set fold_width [expr {$fold_ratio * $gate_width}]
    lassign [Width_for_vdsat pfet 1 $branch 0.15 0.2 0.25 $hot] cascode_width cascode_corner
    lassign [Fingers pfet $cascode_width] cascode_width cascode_fingers
    lassign [Width_for_vdsat nfet 1 $branch 0.15 0.2 0.25 $hot] ncascode_width
    lassign [Fingers nfet $ncascode_width] ncascode_width ncascode_fingers
    lassign [Width_for_vdsat nfet 1 $branch 0.15 0.25 0 $hot] mirror_width
    lassign [Fingers nfet $mirror_width] mirror_width mirror_fingers
    if {0.2 + 0.15 + 0.05 > $top} {
        error "the pfet stack needs 0.4 V above the top of the range, and only $top V is left"
    }

    # bias replicas at 10 uA, the cascode gates nearest their cascodes' density
    set pgate_fingers [Replica $cascode_fingers $branch]
    set ngate_fingers [Replica $ncascode_fingers $branch]
    set sizes [dict create \
        input [list $input_width 0.5 $input_fingers] \
        tail [list $tail_width 1 $tail_fingers] \
        fold [list $fold_width 2 $fold_fingers] \
        pcascode [list $cascode_width 1 $cascode_fingers] \
        ncascode [list $ncascode_width 1 $ncascode_fingers] \
        mirror [list $mirror_width 1 $mirror_fingers] \
        reference [list $reference_width 1 $reference_fingers] \
        sink [list $reference_width 1 $reference_fingers] \
        fold_sink [list [expr {$fold_gate_share * $reference_width}] 1 \
            [expr {$fold_gate_share * $reference_fingers}]] \
        fold_gate [list [expr {$fold_gate_share * $gate_width}] 2 [expr {$fold_gate_share * $gate_fingers}]] \
        fold_copy [list $gate_width 2 $gate_fingers] \
        pcascode_gate [list [expr {$pgate_fingers * [dict get $::ota_sizer::finger pfet]}] 1 $pgate_fingers] \
        ncascode_gate [list [expr {$ngate_fingers * [dict get $::ota_sizer::finger nfet]}] 1 $ngate_fingers] \
        ptriode [list {*}$::ota_sizer::pfet_triode 1] \
        ntriode [list {*}$::ota_sizer::nfet_triode 1]]
    return [dict create sizes $sizes fold_ratio $fold_ratio tail $tail fold $fold \
        branch $branch beta $beta load $load gm $gm vtail $vtail cx $cx tail_margins $margins \
        fold_corner $fold_corner cascode_corner $cascode_corner]
}

# the tail's vds over its vdsat at ss_cold, at rest and with the pair unbalanced
proc ota_sizer::tail_check {rest unbalanced} {
    foreach margin [list $rest $unbalanced] name {rest imbalance} {
        if {$margin < 0.05} {
            error "the tail keeps [format %.1f [expr {1000 * $margin}]] mV over vdsat at ss_cold\
                   with the pair at $name, under the 50 mV it needs"
        }
    }
}

# tail node with inn the given amount below inp, the pair sharing the tail
proc ota_sizer::Imbalance {corner width tail vds vsb offset} {
    variable vcm
    set function [list ota_sizer::Sharing $corner $width $tail $vds $vsb $offset]
    set first [Root $function [expr {$tail * 0.5}] [expr {$tail * 0.999}] 0.0]
    set vgs [dict get [Device $corner nfet 0.5 $width $first $vds $vsb] vgs]
    return [expr {$vcm - $vgs}]
}

# gate voltage difference of the pair less the offset, for the inp side current
proc ota_sizer::Sharing {corner width tail vds vsb offset first} {
    set one [dict get [Device $corner nfet 0.5 $width $first $vds $vsb] vgs]
    set two [dict get [Device $corner nfet 0.5 $width [expr {$tail - $first}] $vds $vsb] vgs]
    return [expr {$one - $two - $offset}]
}

# gate voltages of the bias network at a corner: the reference, the fold
# source gate, and each cascode gate from its triode device and replica
proc ota_sizer::Bias {corner design} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes reference] reference_width
    set vbn [Reference_gate $corner $reference_width]

    set vsg [Root [list ota_sizer::Fold_gate $corner $design $vbn] 0.2 [expr {$vdd - 0.01}] 0.0]
    set vbpf [expr {$vdd - $vsg}]

    set vsg [Root [list ota_sizer::Pcascode_gate $corner $design $vbn] 0.2 [expr {$vdd - 0.05}] 0.0]
    set vcp [expr {$vdd - $vsg}]
    set yp [Pcascode_source $corner $design $vcp]

    set vcn [Root [list ota_sizer::Ncascode_gate $corner $design $vbpf] 0.2 [expr {$vdd - 0.05}] 0.0]
    set yn [Ncascode_source $corner $design $vcn]
    return [dict create vbn $vbn vbpf $vbpf vcp $vcp yp $yp vcn $vcn yn $yn]
}

# xb3's current less what xb4 sinks, rising with xb3's source-gate voltage
proc ota_sizer::Fold_gate {corner design vbn vsg} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes fold_gate] gate_width
    lassign [dict get $sizes fold_sink] sink_width
    return [expr {[Diode $corner pfet 2 $gate_width 0 $vsg]
        - [Current $corner nfet 1 $sink_width $vbn [expr {$vdd - $vsg}] 0]}]
}

# xb5 in triode from vdd to yp and the replica xb6 from yp to vcp carry one current
proc ota_sizer::Pcascode_source {corner design vcp} {
    variable vdd
    return [Root [list ota_sizer::Pstack $corner $design $vcp] [expr {$vcp + 0.001}] [expr {$vdd - 0.001}] 0.0]
}

proc ota_sizer::Pstack {corner design vcp yp} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes pcascode_gate] replica_width
    lassign [dict get $sizes ptriode] triode_width triode_length
    return [expr {[Diode $corner pfet 1 $replica_width [expr {$vdd - $yp}] [expr {$yp - $vcp}]]
        - [Current $corner pfet $triode_length $triode_width [expr {$vdd - $vcp}] [expr {$vdd - $yp}] 0 $triode_width]}]
}

# the stack's current less what xb7 sinks, rising as vcp falls
proc ota_sizer::Pcascode_gate {corner design vbn vsg} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes ptriode] triode_width triode_length
    lassign [dict get $sizes sink] sink_width
    set vcp [expr {$vdd - $vsg}]
    set yp [Pcascode_source $corner $design $vcp]
    return [expr {[Current $corner pfet $triode_length $triode_width $vsg [expr {$vdd - $yp}] 0 $triode_width]
        - [Current $corner nfet 1 $sink_width $vbn $vcp 0]}]
}

# xb10 in triode from vss to yn and the replica xb9 from vcn to yn carry one current
proc ota_sizer::Ncascode_source {corner design vcn} {
    return [Root [list ota_sizer::Nstack $corner $design $vcn] 0.001 [expr {$vcn - 0.001}] 0.0]
}

proc ota_sizer::Nstack {corner design vcn yn} {
    set sizes [dict get $design sizes]
    lassign [dict get $sizes ncascode_gate] replica_width
    lassign [dict get $sizes ntriode] triode_width triode_length
    return [expr {[Current $corner nfet $triode_length $triode_width $vcn $yn 0 $triode_width]
        - [Diode $corner nfet 1 $replica_width $yn [expr {$vcn - $yn}]]}]
}

# the stack's current less what xb8 sources, rising with vcn
proc ota_sizer::Ncascode_gate {corner design vbpf vcn} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes ntriode] triode_width triode_length
    lassign [dict get $sizes fold_copy] gate_width
    set yn [Ncascode_source $corner $design $vcn]
    return [expr {[Current $corner nfet $triode_length $triode_width $vcn $yn 0 $triode_width]
        - [Current $corner pfet 2 $gate_width [expr {$vdd - $vbpf}] [expr {$vdd - $vcn}] 0]}]
}

# the tail's current less the pair's, rising with the tail node
proc ota_sizer::Tail_node {corner design vbn vfold vtail} {
    variable vcm
    set sizes [dict get $design sizes]
    lassign [dict get $sizes input] input_width
    lassign [dict get $sizes tail] tail_width
    return [expr {[Current $corner nfet 1 $tail_width $vbn $vtail 0]
        - 2 * [Current $corner nfet 0.5 $input_width [expr {$vcm - $vtail}] [expr {$vfold - $vtail}] $vtail]}]
}

# what the pfet cascode takes from the fold node less what the fold source
# leaves after half the tail, rising with the fold node
proc ota_sizer::Fold_node {corner design bias half vout vfold} {
    variable vdd
    set sizes [dict get $design sizes]
    lassign [dict get $sizes fold] fold_width
    lassign [dict get $sizes pcascode] cascode_width
    set vsb [expr {$vdd - $vfold}]
    set cascode [Current $corner pfet 1 $cascode_width [expr {$vfold - [dict get $bias vcp]}] \
        [expr {$vfold - $vout}] $vsb]
    set fold [Current $corner pfet 2 $fold_width [expr {$vdd - [dict get $bias vbpf]}] $vsb 0]
    return [expr {$cascode + $half - $fold}]
}

# the nfet cascode's current, negated so that it rises with its source
proc ota_sizer::Cascode_source {corner design bias vout vn} {
    lassign [dict get [dict get $design sizes] ncascode] cascode_width
    return [expr {-[Current $corner nfet 1 $cascode_width [expr {[dict get $bias vcn] - $vn}] \
        [expr {$vout - $vn}] $vn]}]
}

# operating point of the output side at one output level, with the pair
# balanced: the fold node and the mirror drain are solved from the cascodes'
# own gate-source voltages at their drawn density
proc ota_sizer::Operating_point {corner design vout {bias {}}} {
    variable vdd
    if {$bias eq ""} {
        set bias [Bias $corner $design]
    }
    set vbn [dict get $bias vbn]
    set vcp [dict get $bias vcp]
    lassign [dict get [dict get $design sizes] tail] tail_width
    set vfold [expr {$vdd - 0.3}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vtail [Root [list ota_sizer::Tail_node $corner $design $vbn $vfold] 0.01 0.6 0.0]
        set tail [Current $corner nfet 1 $tail_width $vbn $vtail 0]
        set low [expr {max($vcp, $vout) + 0.001}]
        if {[catch {Root [list ota_sizer::Fold_node $corner $design $bias [expr {$tail / 2}] $vout] \
                $low [expr {$vdd - 0.001}] 0.0} vfold]} {
            error "at $corner and an output of $vout V the fold sources cannot carry half the tail\
                   and feed the cascode: $vfold"
        }
    }
    lassign [dict get [dict get $design sizes] fold] fold_width
    set fold [Current $corner pfet 2 $fold_width [expr {$vdd - [dict get $bias vbpf]}] [expr {$vdd - $vfold}] 0]
    set branch [expr {$fold - $tail / 2}]
    if {$branch <= 0} {
        error "at $corner the fold sources give [format %.3g $fold] A, less than half the tail"
    }
    set high [expr {min([dict get $bias vcn], $vout) - 0.001}]
    if {[catch {Root [list ota_sizer::Cascode_source $corner $design $bias $vout] 0.001 $high \
            [expr {-$branch}]} vmirror]} {
        error "at $corner and an output of $vout V the nfet cascode cannot carry\
               [format %.3g $branch] A: $vmirror"
    }
    return [dict create bias $bias vtail $vtail tail $tail vfold $vfold fold $fold branch $branch vmirror $vmirror]
}

# output resistance of a cascode over its source resistance
proc ota_sizer::Cascoded {device below} {
    set ro [expr {1.0 / [dict get $device gds]}]
    return [expr {$ro + (1 + ([dict get $device gm] + [dict get $device gmb]) * $ro) * $below}]
}

# gain at one output level, and the small-signal values that the poles need
proc ota_sizer::Point {corner design vout {bias {}}} {
    variable vdd
    set sizes [dict get $design sizes]
    set point [Operating_point $corner $design $vout $bias]
    dict with point {}

    lassign [dict get $sizes input] width
    set input [Device $corner nfet 0.5 $width [expr {$tail / 2}] [expr {$vfold - $vtail}] $vtail]
    lassign [dict get $sizes fold] width
    set fold_device [Device $corner pfet 2 $width $fold [expr {$vdd - $vfold}] 0]
    lassign [dict get $sizes pcascode] width
    set pcascode [Device $corner pfet 1 $width $branch [expr {$vfold - $vout}] [expr {$vdd - $vfold}]]
    lassign [dict get $sizes ncascode] width
    set ncascode [Device $corner nfet 1 $width $branch [expr {$vout - $vmirror}] $vmirror]
    lassign [dict get $sizes mirror] width
    set mirror [Device $corner nfet 1 $width $branch $vmirror 0]

    set up [Cascoded $pcascode [expr {1.0 / ([dict get $fold_device gds] + [dict get $input gds])}]]
    set down [Cascoded $ncascode [expr {1.0 / [dict get $mirror gds]}]]
    set rout [expr {$up * $down / ($up + $down)}]
    set gain [expr {[dict get $input gm] * $rout}]
    return [dict create gain $gain tail $tail fold $fold branch $branch vfold $vfold vmirror $vmirror \
        vtail $vtail bias $bias input $input pcascode $pcascode ncascode $ncascode mirror $mirror \
        fold_device $fold_device]
}

proc ota_sizer::Margin {crossover fold_pole mirror_pole} {
    set degrees [expr {180.0 / acos(-1)}]
    return [expr {90.0 - $degrees * atan($crossover / $fold_pole) - 0.5 * $degrees * atan($crossover / $mirror_pole)}]
}

# non-dominant poles at one operating point: the fold node, with the
# cascode's source side and the drains on it, and the mirror gate
proc ota_sizer::Poles {design point} {
    variable junction_per_um
    set sizes [dict get $design sizes]
    set two_pi [expr {2 * acos(-1)}]
    lassign [dict get $sizes fold] fold_width
    lassign [dict get $sizes input] input_width
    lassign [dict get $sizes pcascode] cascode_width
    set fold_cap [expr {0.67 * [dict get $point pcascode cgg] \
        + $junction_per_um * ($fold_width + $input_width + $cascode_width)}]
    set fold_pole [expr {[dict get $point pcascode gm] / ($two_pi * $fold_cap)}]
    lassign [dict get $sizes mirror] mirror_width
    lassign [dict get $sizes ncascode] ncascode_width
    set mirror_cap [expr {2 * 0.67 * [dict get $point mirror cgg] \
        + $junction_per_um * ($ncascode_width + $cascode_width)}]
    set mirror_pole [expr {[dict get $point mirror gm] / ($two_pi * $mirror_cap)}]
    return [list $fold_pole $mirror_pole $fold_cap $mirror_cap]
}

# predicted figures of every corner
proc ota_sizer::predict {design} {
    variable corners
    variable swing
    variable phase1
    variable reset
    set two_pi [expr {2 * acos(-1)}]
    set result {}
    foreach corner $corners {
        set gains {}
        set bias [Bias $corner $design]
        foreach vout $swing {
            set point [Point $corner $design $vout $bias]
            lappend gains [expr {20 * log10([dict get $point gain])}]
            if {$vout == 0.9} {
                set middle $point
            }
        }
        set gm [dict get $middle input gm]
        set load [dict get $design load]
        set ugf [expr {$gm / ($two_pi * $load)}]
        lassign [Poles $design $middle] fold_pole mirror_pole

        set margins {}
        foreach {beta cl} [list 1.0 $load [dict get $design beta] $load {*}$phase1 {*}$reset] {
            lappend margins [Margin [expr {$beta * $gm / ($two_pi * $cl)}] $fold_pole $mirror_pole]
        }
        set slew [expr {[dict get $middle tail] / $load / 1e6}]
        set current [expr {2 * [dict get $middle fold] + (3 + $::ota_sizer::fold_gate_share) * $::ota_sizer::ibias}]
        dict set result $corner [dict create \
            gain_db [lindex $gains 1] gain_lo_db [lindex $gains 0] gain_hi_db [lindex $gains 2] \
            ugf_mhz [expr {$ugf / 1e6}] pm_open_deg [lindex $margins 0] pm2_deg [lindex $margins 1] \
            pm1_deg [lindex $margins 2] pmrst_deg [lindex $margins 3] fold_pole_mhz [expr {$fold_pole / 1e6}] \
            mirror_pole_mhz [expr {$mirror_pole / 1e6}] slew_v_per_us $slew \
            idd_ua [expr {$current * 1e6}]]
    }
    return $result
}

# the operating point at each output level of the table, for the charge
# model and the settling integration
proc ota_sizer::levels {design} {
    variable corners
    variable levels
    variable junction_per_um
    lassign [dict get [dict get $design sizes] pcascode] pcascode_width
    lassign [dict get [dict get $design sizes] ncascode] ncascode_width
    set output [expr {1e15 * $junction_per_um * ($pcascode_width + $ncascode_width)}]
    set rows {}
    foreach corner $corners {
        set bias [Bias $corner $design]
        foreach vout $levels {
            set point [Point $corner $design $vout $bias]
            lassign [Poles $design $point] fold_pole mirror_pole fold_cap mirror_cap
            lappend rows [list $corner $vout [expr {20 * log10([dict get $point gain])}] \
                [expr {1e6 * [dict get $point input gm]}] [expr {1e15 * [dict get $point input cgg]}] \
                [expr {1e6 * [dict get $point tail]}] [expr {1e6 * [dict get $point fold]}] \
                [expr {$fold_pole / 1e6}] [expr {$mirror_pole / 1e6}] $output \
                [expr {1e15 * $fold_cap}] [expr {1e15 * $mirror_cap}]]
        }
    }
    return $rows
}

proc ota_sizer::level_table {rows command} {
    set lines [list "# written by $command" \
        "corner vout_v gain_db gm_us cin_ff tail_ua fold_ua fold_pole_mhz mirror_pole_mhz cout_ff fold_cap_ff mirror_cap_ff"]
    foreach row $rows {
        set values [lassign $row corner vout]
        set line [list $corner [format %.2f $vout]]
        foreach value $values {
            lappend line [format %.5g $value]
        }
        lappend lines [join $line]
    }
    return "[join $lines \n]\n"
}

# drain and source strips of 0.29 um per finger, drains inside
proc ota_sizer::Junctions {width fingers} {
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {$fingers / 2 + 1}]
    return [format "ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        [expr {$drains * 0.29 * $finger}] [expr {$sources * 0.29 * $finger}] \
        [expr {$drains * 2 * (0.29 + $finger)}] [expr {$sources * 2 * (0.29 + $finger)}]]
}

proc ota_sizer::netlist {design command} {
    set sizes [dict get $design sizes]
    set lines [list "* written by $command" ".subckt ota_fc inp inn out vdd vss ibias"]
    foreach {group devices} {
        "input pair and tail" {
            xm1 {fl inp tail vss} nfet input
            xm2 {fr inn tail vss} nfet input
            xm5 {tail ibias vss vss} nfet tail
        }
        "fold sources and pfet cascodes" {
            xm6 {fl vbpf vdd vdd} pfet fold
            xm7 {fr vbpf vdd vdd} pfet fold
            xm8 {mir vcp fl vdd} pfet pcascode
            xm9 {out vcp fr vdd} pfet pcascode
        }
        "nfet cascodes and mirror" {
            xm10 {mir vcn nl vss} nfet ncascode
            xm11 {out vcn nr vss} nfet ncascode
            xm12 {nl mir vss vss} nfet mirror
            xm13 {nr mir vss vss} nfet mirror
        }
        "reference and fold source gate" {
            xb1 {ibias ibias vss vss} nfet reference
            xb4 {vbpf ibias vss vss} nfet fold_sink
            xb3 {vbpf vbpf vdd vdd} pfet fold_gate
        }
        "pfet cascode gate" {
            xb7 {vcp ibias vss vss} nfet sink
            xb5 {yp vcp vdd vdd} pfet ptriode
            xb6 {vcp vcp yp vdd} pfet pcascode_gate
        }
        "nfet cascode gate" {
            xb8 {vcn vbpf vdd vdd} pfet fold_copy
            xb9 {vcn vcn yn vss} nfet ncascode_gate
            xb10 {yn vcn vss vss} nfet ntriode
        }
    } {
        lappend lines "" "* $group"
        foreach {name nodes device role} $devices {
            lassign [dict get $sizes $role] width length fingers
            set model sky130_fd_pr__${device}_01v8
            lappend lines "$name $nodes $model w=$width l=$length nf=$fingers [Junctions $width $fingers]"
        }
    }
    lappend lines "" ".ends ota_fc"
    return "[join $lines \n]\n"
}

proc ota_sizer::prediction {figures command} {
    set names {gain_db gain_lo_db gain_hi_db ugf_mhz pm_open_deg pm2_deg pm1_deg pmrst_deg fold_pole_mhz
        mirror_pole_mhz slew_v_per_us idd_ua}
    set lines [list "# written by $command" "corner [join $names]"]
    dict for {corner values} $figures {
        set row [list $corner]
        foreach name $names {
            lappend row [format %.4g [dict get $values $name]]
        }
        lappend lines [join $row]
    }
    return "[join $lines \n]\n"
}
