set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib rawfile.tcl]

set body_biases {0 0.1 0.2 0.3 0.4 0.9 1.3}
# vds runs finer up to 0.4 V, where the cascodes sit near the knee at the ends of the swing
set gate_spans {{0 1.8 0.01}}
set drain_spans {{0 0.4 0.01} {0.45 1.8 0.05}}

set header {l_um vsb_v vds_v quantity}
set quantities {id gm gds cgg vdsat}
set column_names {id_a_per_um gm_s_per_um gds_s_per_um cgg_f_per_um vdsat_v}

proc fail {message} {
    puts stderr "tables: $message"
    exit 1
}

# the corner's process, temperature, res and cap from the [[corner]] blocks
proc corner_settings {limits name} {
    set handle [open $limits]
    set corners {}
    set current {}
    set inside 0
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    close $handle

    foreach corner $corners {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            foreach key {process temp} {
                if {![dict exists $corner $key]} {
                    fail "corner $name in $limits has no $key"
                }
            }
            return $corner
        }
    }
    fail "no corner $name in $limits"
}

# the same includes that signoff writes for the corner, so the tables see what sign-off simulates
proc model_lines {kit corner} {
    set process [dict get $corner process]
    set res nom
    set cap nom
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
    }
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
    }
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]

    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice

    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file $files {
        set path [file join $kit $file]
        if {![file readable $path]} {
            fail "model file $path is missing"
        }
        lappend lines ".include $path"
    }
    return $lines
}

proc instance {i j} {
    return x${i}_$j
}

proc deck {device corner_name corner kit} {
    global lengths body_biases gate_spans drain_spans width quantities
    set model sky130_fd_pr__${device}_01v8

    # the pfet's source stays at 0, so its gate and drain go negative and its body positive
    set sign [expr {$device eq "pfet" ? -1 : 1}]

    set lines [list "* gm/ID sweep of ${device}_01v8 at $corner_name,\
        [dict get $corner process] [dict get $corner temp] C, W = $width um"]
    lappend lines {*}[model_lines $kit $corner]
    lappend lines ".temp [dict get $corner temp]" "vg g 0 0" "vd d 0 0"
    for {set j 0} {$j < [llength $body_biases]} {incr j} {
        lappend lines "vb$j b$j 0 [expr {-$sign * [lindex $body_biases $j]}]"
    }

    set saves {v(g) v(d)}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $body_biases]} {incr j} {
            set name [instance $i $j]
            lappend lines "$name d g 0 b$j $model w=$width l=[lindex $lengths $i] nf=1"
            foreach quantity $quantities {
                lappend saves "@m.$name.m$model\[$quantity\]"
            }
        }
    }
    foreach save $saves {
        lappend lines ".save $save"
    }

    lappend lines .control "set filetype=binary"
    lassign [lindex $gate_spans 0] gate_from gate_to gate_step
    set part 0
    foreach span $drain_spans {
        lassign $span from to step
        lappend lines "dc vg [expr {$sign * $gate_from}] [expr {$sign * $gate_to}] [expr {$sign * $gate_step}]\
            vd [expr {$sign * $from}] [expr {$sign * $to}] [expr {$sign * $step}]" \
            "write run$part.raw"
        incr part
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc grid {spans} {
    set values {}
    foreach span $spans {
        lassign $span from to step
        set count [expr {round(($to - $from) / $step)}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend values [format %.4g [expr {$from + $k * $step}]]
        }
    }
    return $values
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the raw files' points, inner vg, one file for each vds span, checked
# against the grid that the deck asked for
proc read_sweep {raws device} {
    global lengths body_biases gate_spans drain_spans quantities
    set model sky130_fd_pr__${device}_01v8
    set gates [grid $gate_spans]
    set drains [grid $drain_spans]
    set data {}
    set names {}
    foreach raw $raws span $drain_spans {
        set run [rawfile::read_real $raw]
        set expected [expr {[llength $gates] * [llength [grid [list $span]]]}]
        if {[dict get $run points] != $expected} {
            fail "$raw holds [dict get $run points] points, $expected expected"
        }
        if {$names ne "" && [dict get $run names] ne $names} {
            fail "$raw saves other vectors than [lindex $raws 0]"
        }
        set names [dict get $run names]
        lappend data {*}[dict get $run data]
    }
    set raw [join $raws " and "]

    set columns {}
    foreach name {v(g) v(d)} {
        set k [lsearch -exact $names $name]
        if {$k < 0} {
            fail "$raw has no $name"
        }
        dict set columns $name $k
    }
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $body_biases]} {incr j} {
            # ngspice files the saved id as a current and vdsat as a voltage
            foreach quantity $quantities {
                set device_name "@m.[instance $i $j].m$model\[$quantity\]"
                set k [lsearch -exact $names $device_name]
                if {$k < 0} {
                    set k [lsearch -exact $names "i($device_name)"]
                }
                if {$k < 0} {
                    set k [lsearch -exact $names "v($device_name)"]
                }
                if {$k < 0} {
                    fail "$raw has no $device_name"
                }
                dict set columns $i,$j,$quantity $k
            }
        }
    }

    set gate_column [dict get $columns v(g)]
    set drain_column [dict get $columns v(d)]
    set point 0
    foreach drain $drains {
        foreach gate $gates {
            set row [lindex $data $point]
            if {abs(abs([lindex $row $gate_column]) - $gate) > 1e-9 ||
                abs(abs([lindex $row $drain_column]) - $drain) > 1e-9} {
                fail "$raw point $point is at vg [lindex $row $gate_column], vd [lindex $row $drain_column],\
                    not |vgs| $gate, |vds| $drain"
            }
            incr point
        }
    }
    return [list $columns $data $gates $drains]
}

# a row for each L, VSB, VDS and quantity, its values along the VGS axis of the header
proc table_text {picks data gates drains} {
    global lengths body_biases quantities column_names width header
    set lines [list [join [concat $header $gates] ,]]
    set count [llength $gates]
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        set l [lindex $lengths $i]
        for {set j 0} {$j < [llength $body_biases]} {incr j} {
            set vsb [lindex $body_biases $j]
            set first 0
            foreach vds $drains {
                set rows [lrange $data $first [expr {$first + $count - 1}]]
                incr first $count
                foreach quantity $quantities name $column_names {
                    set column [dict get $picks $i,$j,$quantity]
                    set scale [expr {$quantity eq "vdsat" ? 1.0 : double($width)}]
                    set values [lmap row $rows {format %.6e [expr {[lindex $row $column] / $scale}]}]
                    lappend lines [join [list $l $vsb $vds $name {*}$values] ,]
                }
            }
        }
    }
    return [join $lines \n]\n
}

set lengths [lassign $argv corner_name device width out]
if {[llength $lengths] == 0 || $device ni {nfet pfet}} {
    fail "usage: tclsh gmid/tables.tcl CORNER nfet|pfet WIDTH OUT.csv L..."
}
foreach value [list $width {*}$lengths] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "width and lengths are in um and positive, not '$value'"
    }
}
if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
    fail "PDK_ROOT and PDK must be set"
}
set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech combined]
set corner [corner_settings [file join $root signoff sc_integrator.limits.toml] $corner_name]

set out [file normalize $out]
set folder [file rootname $out]
file delete -force $folder $out
file mkdir $folder
write_file [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
write_file [file join $folder run.sp] [deck $device $corner_name $corner $kit]

# a hung deck fails the build instead of stalling it
cd $folder
if {[catch {exec timeout 300 ngspice -b run.sp > run.log 2>@1} message]} {
    fail "ngspice failed in $folder: $message"
}
set log [open run.log]
set text [read $log]
close $log
foreach line [split $text \n] {
    if {[regexp -nocase {error|fatal|could not|cannot} $line]} {
        fail "ngspice in $folder: $line"
    }
}

set raws {}
for {set part 0} {$part < [llength $drain_spans]} {incr part} {
    lappend raws run$part.raw
}
lassign [read_sweep $raws $device] columns data gates drains

# a failed run leaves no table behind that make would take as built
write_file $out.part [table_text $columns $data $gates $drains]
file rename -force $out.part $out
file delete {*}$raws
