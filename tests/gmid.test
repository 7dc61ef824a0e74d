source [file join $::root lib gmid.tcl]

proc gmid_case {name} {
    file join $::root tests cases gmid_$name.csv
}

# the small table samples these multilinear functions, which trilinear interpolation reproduces exactly
proc gmid_small {l vgs vds vsb} {
    dict create \
        id [expr {1e-6 * ($vgs - 0.3) * (1 + 0.5 * $vds) * (1 - 0.5 * $vsb) / $l}] \
        gm [expr {1e-5 * (1 - $vgs) * (1 + $vds) * (1 - 0.25 * $vsb) / $l}] \
        gds [expr {1e-7 * (1 + $vgs) * (2 - $vds) * (1 + $vsb) / $l}] \
        cgg [expr {1e-15 * (1 + $vgs) * (1 + 0.1 * $vds) * (1 - 0.2 * $vsb) * $l}] \
        vdsat [expr {0.05 + 0.5 * ($vgs - 0.3) + 0.01 * $vds - 0.02 * $vsb}]
}

# on a grid column gm/ID = 10 k (1 - vgs) / (vgs - 0.3), so vgs = (10 k + 0.3 gm/ID) / (10 k + gm/ID)
proc gmid_small_vgs {gm_id vds vsb} {
    set k [expr {(1 + $vds) * (1 - 0.25 * $vsb) / ((1 + 0.5 * $vds) * (1 - 0.5 * $vsb))}]
    expr {(10 * $k + 0.3 * $gm_id) / (10 * $k + $gm_id)}
}

# every key of the expected dict, to 1e-12 relative
proc gmid_same {result expected} {
    set wrong {}
    dict for {name value} $expected {
        set got [dict get $result $name]
        if {abs($got - $value) > 1e-12 * abs($value)} {
            lappend wrong "$name $got, not $value"
        }
    }
    return $wrong
}

set small [gmid::load [gmid_case small]]

test gmid-small-grid {the axes come sorted, whatever the order of the rows} -body {
    gmid::grid $small
} -result {l {0.5 1.0} vsb {0.0 0.4} vgs {0.4 0.5 0.6} vds {0.2 1.0}}

test gmid-small-point {a grid point reads back the row of the file} -body {
    gmid_same [gmid::at $small 1 0.5 1.0 0.4] {id 2.4e-07 gm 9e-06 gds 2.1e-07 cgg 1.518e-15 vdsat 0.152}
} -result {}

# id rises and gm falls along vgs, each in the lower and the upper segment
foreach vgs {0.45 0.575} {
    test gmid-small-vgs-$vgs "VGS $vgs V between grid points" -body {
        gmid_same [gmid::at $small 0.5 $vgs 1.0 0] [gmid_small 0.5 $vgs 1.0 0]
    } -result {}
}

# id rises and gds falls along vds
test gmid-small-vds {VDS 0.6 V between grid points} -body {
    gmid_same [gmid::at $small 0.5 0.5 0.6 0.4] [gmid_small 0.5 0.5 0.6 0.4]
} -result {}

# id falls and gds rises along vsb
test gmid-small-vsb {VSB 0.1 V between grid points} -body {
    gmid_same [gmid::at $small 1 0.6 0.2 0.1] [gmid_small 1 0.6 0.2 0.1]
} -result {}

test gmid-small-all-axes {VGS, VDS and VSB all between grid points} -body {
    gmid_same [gmid::at $small 0.5 0.53 0.7 0.15] [gmid_small 0.5 0.53 0.7 0.15]
} -result {}

# gm/ID 40 at VDS 1 V and VSB 0: vgs = 76/160, and every quantity follows from the functions
test gmid-small-gm-id-lower {gm/ID 40 falls in the lower VGS segment} -body {
    set result [gmid::at_gm_id $small 0.5 40 1.0 0]
    gmid_same $result {vgs 0.475 id 5.25e-07 gm 2.1e-05 gds 2.95e-07 cgg 8.1125e-16 vdsat 0.1475
        gain 71.18644067796609}
} -result {}

test gmid-small-gm-id-upper {gm/ID 20 falls in the upper VGS segment, at 0.58 V} -body {
    set result [gmid::at_gm_id $small 0.5 20 1.0 0]
    gmid_same $result [dict merge [gmid_small 0.5 0.58 1.0 0] {vgs 0.58}]
} -result {}

test gmid-small-round-trip {VGS to gm/ID and back on a grid column} -body {
    set point [gmid::at $small 1 0.5432 0.2 0.4]
    set gm_id [expr {[dict get $point gm] / [dict get $point id]}]
    gmid_same [gmid::at_gm_id $small 1 $gm_id 0.2 0.4] [dict merge $point {vgs 0.5432}]
} -result {}

# between grid columns the four answers at the same gm/ID are blended
test gmid-small-gm-id-blend {gm/ID 30 at VDS 0.6 V and VSB 0.2 V, a quarter from each column} -body {
    set expected [dict create vgs 0.0 id 0.0 gm 0.0 gds 0.0 cgg 0.0 vdsat 0.0]
    foreach vds {0.2 1.0} {
        foreach vsb {0 0.4} {
            set vgs [gmid_small_vgs 30 $vds $vsb]
            dict for {name value} [dict merge [gmid_small 0.5 $vgs $vds $vsb] [list vgs $vgs]] {
                dict set expected $name [expr {[dict get $expected $name] + 0.25 * $value}]
            }
        }
    }
    dict set expected gain [expr {[dict get $expected gm] / [dict get $expected gds]}]
    set result [gmid::at_gm_id $small 0.5 30 0.6 0.2]
    list [gmid_same $result $expected] [expr {abs([dict get $result gm] / [dict get $result id] - 30) < 1e-12}]
} -result {{} 1}

# just inside and just outside each end of each axis
foreach {axis low high} {vgs 0.4 0.6 vds 0.2 1.0 vsb 0 0.4} {
    foreach {side value} [list \
        low-inside [expr {$low + 1e-6}] high-inside [expr {$high - 1e-6}]] {
        test gmid-range-$axis-$side "$axis $value is inside the table" -body {
            set point [dict create vgs 0.5 vds 0.6 vsb 0.2]
            dict set point $axis $value
            dict with point {}
            gmid_same [gmid::at $small 0.5 $vgs $vds $vsb] [gmid_small 0.5 $vgs $vds $vsb]
        } -result {}
    }
    foreach {side value} [list \
        low-outside [expr {$low - 1e-6}] high-outside [expr {$high + 1e-6}]] {
        test gmid-range-$axis-$side "$axis $value is outside the table" -body {
            set point [dict create vgs 0.5 vds 0.6 vsb 0.2]
            dict set point $axis $value
            dict with point {}
            gmid::at $small 0.5 $vgs $vds $vsb
        } -returnCodes error -match glob -result "[string toupper $axis] $value is outside gm/ID table *, which spans $low* to $high*"
    }
}

# at VDS 1 V and VSB 0 gm/ID runs from 160/9 at VGS 0.6 V to 80 at VGS 0.4 V
foreach {side gm_id vgs} [list \
    low-inside [expr {160.0 / 9 * (1 + 1e-6)}] 0.6 high-inside [expr {80 * (1 - 1e-6)}] 0.4] {
    test gmid-range-gm-id-$side "gm/ID $gm_id is inside the table" -body {
        expr {abs([dict get [gmid::at_gm_id $small 0.5 $gm_id 1.0 0] vgs] - $vgs) < 1e-6}
    } -result 1
}
foreach {side gm_id} [list low-outside [expr {160.0 / 9 * (1 - 1e-6)}] high-outside [expr {80 * (1 + 1e-6)}]] {
    test gmid-range-gm-id-$side "gm/ID $gm_id is outside the table" -body {
        gmid::at_gm_id $small 0.5 $gm_id 1.0 0
    } -returnCodes error -match glob -result "gm/ID $gm_id is outside the 17.7778 to 80 that gm/ID table * gives at the grid point L 0.5 um, VDS 1.0 V, VSB 0.0 V"
}

test gmid-range-length {an L that the table does not hold fails} -body {
    gmid::at $small 0.75 0.5 0.6 0.2
} -returnCodes error -match glob -result {L 0.75 um is not in gm/ID table *, which has L = 0.5, 1.0 um}

test gmid-range-garbled-request {a request that is not a number fails} -body {
    gmid::at $small 0.5 0.5v 0.6 0.2
} -returnCodes error -result {VGS '0.5v' is not a number}

test gmid-missing-file {a missing table names make tables} -body {
    gmid::load [gmid_case none]
} -returnCodes error -match glob -result {no gm/ID table */tests/cases/gmid_none.csv; make tables builds it}

test gmid-missing-corner {a corner that was not built names make tables} -body {
    set folder [file join $::root build tests gmid empty]
    file delete -force $folder
    file mkdir $folder
    gmid::table ss_hot nfet_10 $folder
} -returnCodes error -match glob -result {no gm/ID table */build/tests/gmid/empty/ss_hot/nfet_10.csv; make tables builds it}

foreach {name expected} {
    header {gm/ID table */gmid_header.csv: header is 'l_um,vsb_v,vds,quantity,0.4,0.5,0.6', expected 'l_um,vsb_v,vds_v,quantity' and the VGS values}
    empty {gm/ID table */gmid_empty.csv: header is '', expected *}
    vgs {gm/ID table */gmid_vgs.csv: the header's VGS '0.5x' is not a number}
    fall {gm/ID table */gmid_fall.csv: the header's VGS values must rise, and 0.5 follows 0.6}
    cell {gm/ID table */gmid_cell.csv line 8: 'n/a' is not a number}
    nan {gm/ID table */gmid_nan.csv line 20: 'nan' is not a number}
    overflow {gm/ID table */gmid_overflow.csv line 5: '1e999' is not a number}
    key {gm/ID table */gmid_key.csv line 3: '1.0.0' is not a number}
    quantity {gm/ID table */gmid_quantity.csv line 9: 'gm' is not one of id_a_per_um, gm_s_per_um, gds_s_per_um, cgg_f_per_um, vdsat_v}
    short {gm/ID table */gmid_short.csv line 12: 2 values, 3 expected}
    gap {gm/ID table */gmid_gap.csv has 39 rows, and its grid of 2 by 2 by 2 (L, VSB, VDS) with 5 quantities needs 40}
    repeat {gm/ID table */gmid_repeat.csv line 15 repeats L, VSB, VDS = 1.0, 0.4, 0.2 of gds_s_per_um}
} {
    test gmid-garbled-$name "a garbled table ($name) fails" -body {
        gmid::load [gmid_case $name]
    } -returnCodes error -match glob -result $expected
}

# a value with its digits out of order passes the reading and stops the first lookup of its block
test gmid-garbled-dots {a value of '2.2.0' fails where its block is first used} -body {
    set dots [gmid::load [gmid_case dots]]
    list [catch {gmid::at $dots 0.5 0.5 0.2 0}] [catch {gmid::at $dots 1 0.5 0.2 0} message] $message
} -result {0 1 {gm/ID table */gmid_dots.csv holds a value that is not a number in its id row at L 1.0 um, VSB 0.0 V, VDS 0.2 V}} -match glob

# the real tables against ngspice

# a table that is missing or older than its generator is built here, so the comparison always runs
proc gmid_build {tables} {
    set targets [lmap table $tables {file join build gmid $table.csv}]
    if {[catch {exec timeout 300 make -C $::root -j3 {*}$targets 2>@1} output]} {
        return "make [join $targets] failed: $output"
    }
    return ""
}

# one device of w and nf alone with its source off ground, on the includes that signoff writes
# for ss with high res and cap; gm and gds are the slopes of the drain current over 1 mV either side
proc gmid_operating_point {name temp device w nf l vgs vds vsb} {
    global env
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
        [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}] libs.tech combined]
    set lines [list "* direct operating point of ${device}_01v8 for the gm/ID tables"]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    foreach file {
        continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice
        rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice
    } {
        lappend lines ".include [file join $kit $file]"
    }

    if {$device eq "nfet"} {
        set source 0.2
        set sign 1
    } else {
        set source 1.8
        set sign -1
    }
    set gate [expr {$source + $sign * $vgs}]
    set drain [expr {$source + $sign * $vds}]
    lappend lines ".temp $temp" \
        "vs s 0 $source" \
        "vb b 0 [expr {$source - $sign * $vsb}]" \
        "vg g 0 $gate" \
        "vd d 0 $drain" \
        "x1 d g s b sky130_fd_pr__${device}_01v8 w=$w l=$l nf=$nf" \
        .control]
    foreach {label source_name value} [list mid vg $gate up vg [expr {$gate + $sign * 0.001}] \
            down vg [expr {$gate - $sign * 0.001}] drain_up vd [expr {$drain + $sign * 0.001}] \
            drain_down vd [expr {$drain - $sign * 0.001}]] {
        lappend lines "alter vg dc = $gate" "alter vd dc = $drain" "alter $source_name dc = $value" op \
            "let current = [expr {-$sign}] * i(vd)" "echo \"id_$label = \$&current\""
    }
    lappend lines .endc .end

    set folder [file join $::root build tests gmid $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ng_nomodcheck\nset ngbehavior=hsa"
    close $handle

    set previous [pwd]
    cd $folder
    try {
        set failed [catch {exec timeout 120 ngspice -b run.sp 2>@1} output]
    } finally {
        cd $previous
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^id_(\w+) = (\S+)$} $line -> label value]} {
            dict set figures $label $value
        }
    }
    if {$failed || [dict size $figures] != 5} {
        error "ngspice in $folder gave no operating point: $output"
    }
    dict with figures {}
    return [dict create id $mid gm [expr {($up - $down) / 0.002}] gds [expr {($drain_up - $drain_down) / 0.002}]]
}

# the table's id, gm and gds for the device's width beside the operating point's, with their difference
proc gmid_against {label w table op {quantities {id gm}}} {
    set wrong {}
    foreach quantity $quantities {
        set from_table [expr {$w * [dict get $table $quantity]}]
        set direct [dict get $op $quantity]
        set difference [expr {100 * ($from_table / $direct - 1)}]
        puts [format "%s %s: table %.5e, operating point %.5e, %+.3f%%" \
            $label $quantity $from_table $direct $difference]
        if {abs($difference) > 2} {
            lappend wrong $quantity
        }
    }
    return $wrong
}

# a failed build fails each test below on its message, and leaves the other test files running
set gmid_build_failure [gmid_build {ss_cold/nfet_10 ss_hot/nfet_10 ss_hot/pfet_20 ss_hot/nfet_1.5}]

proc gmid_built {corner device} {
    if {$::gmid_build_failure ne ""} {
        error $::gmid_build_failure
    }
    gmid::table $corner $device
}

test gmid-real-grid {the built table holds the grid of the architecture} -body {
    set grid [gmid::grid [gmid_built ss_cold nfet_10]]
    set drains [dict get $grid vds]
    list [dict get $grid l] [dict get $grid vsb] \
        [llength [dict get $grid vgs]] [lindex [dict get $grid vgs] 0] [lindex [dict get $grid vgs] end] \
        [llength $drains] [lrange $drains 0 2] [lrange $drains 39 42] [lindex $drains end]
} -result {{0.15 0.25 0.5 1.0 2.0} {0.0 0.1 0.2 0.3 0.4 0.9 1.3} 181 0.0 1.8 69 {0.0 0.01 0.02} {0.39 0.4 0.45 0.5} 1.8}

# a device of six 10 um fingers against the 10 um table
foreach {corner temp} {ss_cold -40 ss_hot 125} {
    test gmid-real-$corner-nfet "nfet_01v8 of 6 fingers at $corner, L 0.5 um, VGS 0.8 V, VDS 0.6 V, VSB 0.2 V" -body {
        set table [gmid::at [gmid_built $corner nfet_10] 0.5 0.8 0.6 0.2]
        set op [gmid_operating_point $corner-nfet $temp nfet 60 6 0.5 0.8 0.6 0.2]
        gmid_against "$corner nfet" 60 $table $op
    } -result {}
}

# the pfet cascode near its knee, between grid points on every axis, and its output conductance apart
foreach {name quantities} {pfet {id gm} pfet-gds gds} {
    test gmid-real-ss_hot-$name "[join $quantities { and }] of pfet_01v8 of 9 fingers at ss_hot, L 1 um,\
            |VGS| 0.905 V, |VDS| 0.155 V, |VSB| 0.25 V" -body {
        set table [gmid::at [gmid_built ss_hot pfet_20] 1 0.905 0.155 0.25]
        set op [gmid_operating_point ss_hot-$name 125 pfet 180 9 1 0.905 0.155 0.25]
        gmid_against "ss_hot pfet" 180 $table $op $quantities
    } -result {}
}

# the triode device of the nfet cascode bias against its own 1.5 um table
test gmid-real-ss_hot-triode {nfet_01v8 of 1.5 um at ss_hot, L 2 um, VGS 0.955 V, VDS 0.255 V, VSB 0} -body {
    set table [gmid::at [gmid_built ss_hot nfet_1.5] 2 0.955 0.255 0]
    set op [gmid_operating_point ss_hot-triode 125 nfet 1.5 1 2 0.955 0.255 0]
    gmid_against "ss_hot nfet triode" 1.5 $table $op {id gds}
} -result {}

# the input pair's own points, off every grid: VDS 0.625 V and VSB 0.15 V over the tail node
foreach {corner temp gm_id} {ss_hot 125 15 ss_cold -40 21} {
    test gmid-real-$corner-gm-id "gm/ID $gm_id at $corner, L 0.5 um, VDS 0.625 V, VSB 0.15 V" -body {
        set table [gmid::at_gm_id [gmid_built $corner nfet_10] 0.5 $gm_id 0.625 0.15]
        set vgs [dict get $table vgs]
        puts [format "%s nfet gm/ID %s: VGS %.4f V" $corner $gm_id $vgs]
        set op [gmid_operating_point $corner-gm-id $temp nfet 60 6 0.5 $vgs 0.625 0.15]
        gmid_against "$corner nfet gm/ID $gm_id" 60 $table $op
    } -result {}
}
