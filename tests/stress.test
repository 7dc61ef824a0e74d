source [file join $::root lib stress.tcl]

set stress_cells [file join $::root tests cases stress_cells.spice]

# pair: 1.5 V gate-source on xone at 20 ns, 1.7 V drain-source on xtwo at 60 ns
set pair_sources {
vd1 d1 0 0.75
vg1 g1 0 pwl(0 0 19n 0 20n 1.5 21n 1.5 22n 0)
vs1 s1 0 0
vd2 d2 0 pwl(0 0 59n 0 60n 1.7 61n 1.7 62n 0)
vg2 g2 0 0.85
vs2 s2 0 0
}

# deck around the stand-in cells, run in its own folder
proc stress_sim {name netlist body {control {write stress.raw}}} {
    set folder [file join $::root build tests stress $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "stress stand-in $name"
    puts $handle ".include $netlist"
    puts $handle $body
    puts $handle ".control\ntran 0.1n 100n\n$control\n.endc\n.end"
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1}
    cd $here
    return [list $folder $deck [file join $folder stress.raw]]
}

# lib/stress.tcl as a script, stdout and stderr apart
proc stress_post {folder args} {
    set errors [file join $folder post.err]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root lib stress.tcl] {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set handle [open $errors]
    set message [read $handle]
    close $handle

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^(stress|junction forward|junction reverse) worst: (\S+) (\w+) at (\S+)$} $line -> kind path pair time]} {
            dict set figures [lindex $kind end] [list $path $pair $time]
        }
    }
    return [dict create code $code figures $figures output $output message $message]
}

proc nanoseconds {time} {
    format %.0f [expr {$time * 1e9}]
}

# max of a [[spec]] row of the signoff configuration
proc spec_max {name} {
    set handle [open [file join $::root signoff sc_integrator.toml]]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set row {}
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            lappend rows $row
            set row {}
            if {$line eq "\[\[spec\]\]"} {
                set row {table spec}
            }
            continue
        }
        if {[dict exists $row table] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set row $key $value
        }
    }
    lappend rows $row
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return [dict get $row max]
        }
    }
    error "no spec row $name"
}

# a failed run: exit code, a stress figure printed, stdout, and the expected message
proc failure {run pattern} {
    list [dict get $run code] [regexp -line {^stress_max_v} [dict get $run output]] \
        [dict get $run output] [regexp $pattern [dict get $run message]]
}

test stress-worst-order {the larger of two stresses is named, in either order of the devices} -body {
    lassign [stress_sim worst-order $stress_cells "
xab d1 g1 s1 d2 g2 s2 0 pair
xba d1 g1 s1 d2 g2 s2 0 pair_swapped
$pair_sources"] folder deck raw
    set found {}
    foreach instance {xab xba} {
        set figures [dict get [stress_post $folder $raw $stress_cells $deck $instance] figures]
        lassign [dict get $figures stress] path pair time
        lappend found [dict get $figures stress_max_v] $path $pair [nanoseconds $time]
    }
    set found
} -result {1.7000 xab.xtwo ds 60 1.7000 xba.xtwo ds 60}

test stress-peak-mid-run {the peak of the run is kept, not the last point} -body {
    lassign [stress_sim peak-mid-run $stress_cells {
xdut d g s 0 one_nfet
vd d 0 0.2
vg g 0 pwl(0 0 40n 1.6 100n 1.2)
vs s 0 0
}] folder deck raw
    set figures [dict get [stress_post $folder $raw $stress_cells $deck xdut] figures]
    lassign [dict get $figures stress] path pair time
    list [dict get $figures stress_max_v] $pair [nanoseconds $time]
} -result {1.6000 gs 40}

test stress-past-limit {1.99 V gate-drain is printed as such and fails the stress row} -body {
    lassign [stress_sim past-limit $stress_cells {
xdut d g s 0 one_nfet
vd d 0 0
vg g 0 1.99
vs s 0 1.0
}] folder deck raw
    set figures [dict get [stress_post $folder $raw $stress_cells $deck xdut] figures]
    set value [dict get $figures stress_max_v]
    list [expr {abs($value - 1.99) <= 1e-3}] [lindex [dict get $figures stress] 1] \
        [expr {$value > [spec_max stress]}]
} -result {1 gd 1}

test stress-inside-limit {1.97 V gate-drain stays under the stress row} -body {
    lassign [stress_sim inside-limit $stress_cells {
xdut d g s 0 one_nfet
vd d 0 0
vg g 0 1.97
vs s 0 1.0
}] folder deck raw
    set figures [dict get [stress_post $folder $raw $stress_cells $deck xdut] figures]
    set value [dict get $figures stress_max_v]
    list [expr {abs($value - 1.97) <= 1e-3}] [expr {$value < [spec_max stress]}]
} -result {1 1}

test junction-nfet-source {nfet body above its source is forward bias, 0.31 over and 0.29 under 0.3 V} -body {
    lassign [stress_sim nfet-source $stress_cells {
xover d g 0 b_over one_nfet
xunder d g 0 b_under one_nfet
vd d 0 1.0
vg g 0 0
vb_over b_over 0 0.31
vb_under b_under 0 0.29
}] folder deck raw
    set over [dict get [stress_post $folder $raw $stress_cells $deck xover] figures]
    set under [dict get [stress_post $folder $raw $stress_cells $deck xunder] figures]
    list [dict get $over junction_fwd_v] [lindex [dict get $over forward] 1] \
        [dict get $under junction_fwd_v] [expr {[dict get $under junction_fwd_v] < 0.3}]
} -result {0.3100 sb 0.2900 1}

test junction-pfet-drain {pfet drain above its body is forward bias, the same voltages on an nfet are not} -body {
    lassign [stress_sim pfet-drain $stress_cells {
xp d 0 s b one_pfet
xn d 0 s b one_nfet
vd d 0 1.2
vs s 0 1.0
vb b 0 1.0
}] folder deck raw
    set pfet [dict get [stress_post $folder $raw $stress_cells $deck xp] figures]
    set nfet [dict get [stress_post $folder $raw $stress_cells $deck xn] figures]
    list [dict get $pfet junction_fwd_v] [lindex [dict get $pfet forward] 1] \
        [dict get $nfet junction_fwd_v] [dict get $nfet junction_rev_v] [lindex [dict get $nfet reverse] 1]
} -result {0.2000 db 0.0000 0.2000 db}

test junction-pfet-well {a substrate above the pfet body forward-biases the n-well} -body {
    lassign [stress_sim pfet-well $stress_cells {
xp w 0 w w one_pfet
vw w 0 1.0
vsub sub 0 1.25
}] folder deck raw
    set with [dict get [stress_post $folder -substrate sub $raw $stress_cells $deck xp] figures]
    set without [dict get [stress_post $folder $raw $stress_cells $deck xp] figures]
    list [dict get $with junction_fwd_v] [lindex [dict get $with forward] 1] [dict get $without junction_fwd_v]
} -result {0.2500 well 0.0000}

test junction-pfet-limit {pfet drain or source 0.31 V above the n-well reads over 0.3 V, 0.29 V reads under} -body {
    lassign [stress_sim pfet-limit $stress_cells {
xdrain_over d_over 0 w w one_pfet
xdrain_under d_under 0 w w one_pfet
xsource_over w 0 s_over w one_pfet
xsource_under w 0 s_under w one_pfet
vw w 0 1.0
vd_over d_over 0 1.31
vd_under d_under 0 1.29
vs_over s_over 0 1.31
vs_under s_under 0 1.29
}] folder deck raw
    set found {}
    foreach instance {xdrain_over xdrain_under xsource_over xsource_under} {
        set figures [dict get [stress_post $folder $raw $stress_cells $deck $instance] figures]
        set value [dict get $figures junction_fwd_v]
        lappend found $value [lindex [dict get $figures forward] 1] [expr {$value > 0.3}]
    }
    set found
} -result {0.3100 db 1 0.2900 db 0 0.3100 sb 1 0.2900 sb 0}

test junction-nfet-drain {nfet drain 0.31 V below the substrate reads over 0.3 V, 0.29 V reads under} -body {
    lassign [stress_sim nfet-drain $stress_cells {
xover d_over 0 0 0 one_nfet
xunder d_under 0 0 0 one_nfet
vd_over d_over 0 -0.31
vd_under d_under 0 -0.29
}] folder deck raw
    set over [dict get [stress_post $folder $raw $stress_cells $deck xover] figures]
    set under [dict get [stress_post $folder $raw $stress_cells $deck xunder] figures]
    list [dict get $over junction_fwd_v] [lindex [dict get $over forward] 1] \
        [expr {[dict get $over junction_fwd_v] > 0.3}] \
        [dict get $under junction_fwd_v] [lindex [dict get $under forward] 1] \
        [expr {[dict get $under junction_fwd_v] < 0.3}]
} -result {0.3100 db 1 0.2900 db 1}

# both drains pulled under the substrate at 40 ns, xone by 0.2 V and xtwo by 0.35 V
test junction-worst-order {the larger of two forward biases at one time is named, in either order of the devices} -body {
    lassign [stress_sim junction-order $stress_cells {
xab d1 g 0 d2 g 0 0 pair
xba d1 g 0 d2 g 0 0 pair_swapped
vd1 d1 0 pwl(0 0 39n 0 40n -0.2 41n -0.2 42n 0)
vd2 d2 0 pwl(0 0 39n 0 40n -0.35 41n -0.35 42n 0)
vg g 0 0
}] folder deck raw
    set found {}
    foreach instance {xab xba} {
        set figures [dict get [stress_post $folder $raw $stress_cells $deck $instance] figures]
        lassign [dict get $figures forward] path junction time
        lappend found [dict get $figures junction_fwd_v] $path $junction [nanoseconds $time]
    }
    set found
} -result {0.3500 xab.xtwo db 40 0.3500 xba.xtwo db 40}

# pfet sources over a 1.0 V n-well, 0.35 V and 0.2 V high at 20 ns and 60 ns, in both orders
test junction-peak-order {the larger of two forward peaks of one device is kept, first or second} -body {
    lassign [stress_sim junction-peaks $stress_cells {
xfirst w 0 s_first w one_pfet
xsecond w 0 s_second w one_pfet
vw w 0 1.0
vs_first s_first 0 pwl(0 1.0 19n 1.0 20n 1.35 21n 1.35 22n 1.0 59n 1.0 60n 1.2 61n 1.2 62n 1.0)
vs_second s_second 0 pwl(0 1.0 19n 1.0 20n 1.2 21n 1.2 22n 1.0 59n 1.0 60n 1.35 61n 1.35 62n 1.0)
}] folder deck raw
    set found {}
    foreach instance {xfirst xsecond} {
        set figures [dict get [stress_post $folder $raw $stress_cells $deck $instance] figures]
        lassign [dict get $figures forward] path junction time
        lappend found [dict get $figures junction_fwd_v] $path $junction [nanoseconds $time]
    }
    set found
} -result {0.3500 xfirst.xdev sb 20 0.3500 xsecond.xdev sb 60}

test stress-nested {xdut.xsub reaches the nested device through the ports of outer} -body {
    lassign [stress_sim nested $stress_cells {
xdut n1 n2 n3 outer
v1 n1 0 1.0
v2 n2 0 1.9
v3 n3 0 0.2
}] folder deck raw
    set nested [dict get [stress_post $folder $raw $stress_cells $deck xdut.xsub] figures]
    set whole [dict get [stress_post $folder $raw $stress_cells $deck xdut] figures]
    list [stress::devices $stress_cells $deck xdut.xsub] \
        [dict get $nested stress_max_v] [lrange [dict get $nested stress] 0 1] \
        [dict get $whole stress_max_v] [lrange [dict get $whole stress] 0 1]
} -result {{{xdut.xsub.xdev n n1 xdut.mid n3 0}} 1.4500 {xdut.xsub.xdev gs} 1.7000 {xdut.xother gd}}

test stress-fail-missing-node {a raw file without a device node fails} -body {
    lassign [stress_sim missing-node $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources" \
        {write stress.raw v(d1) v(g1) v(s1)}] folder deck raw
    failure [stress_post $folder $raw $stress_cells $deck xab] {no voltage of node d2}
} -result {1 0 {} 1}

test stress-fail-unparsed {a line inside a subcircuit that is no element fails} -body {
    lassign [stress_sim unparsed $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources"] folder deck raw
    set garbled [file join $::root tests cases stress_garbage.spice]
    failure [stress_post $folder $raw $garbled $deck xab] {unparsed line in pair: garbage here}
} -result {1 0 {} 1}

test stress-fail-no-instance {an instance the deck does not hold fails} -body {
    lassign [stress_sim no-instance $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources"] folder deck raw
    failure [stress_post $folder $raw $stress_cells $deck xnone] {no instance xnone}
} -result {1 0 {} 1}

test stress-fail-truncated {a binary raw file cut short fails} -body {
    lassign [stress_sim truncated $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources"] folder deck raw
    set handle [open $raw rb]
    set bytes [read $handle]
    close $handle
    set cut [file join $folder cut.raw]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $bytes 0 end-100]
    close $handle
    failure [stress_post $folder $cut $stress_cells $deck xab] {cut short}
} -result {1 0 {} 1}

test stress-fail-no-raw {a missing raw file fails} -body {
    lassign [stress_sim no-raw $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources"] folder deck raw
    failure [stress_post $folder [file join $folder absent.raw] $stress_cells $deck xab] {no readable raw file}
} -result {1 0 {} 1}

test stress-fail-no-mos {a subcircuit without a mos device fails} -body {
    lassign [stress_sim no-mos $stress_cells {
xempty a 0 no_mos
va a 0 1.0
}] folder deck raw
    failure [stress_post $folder $raw $stress_cells $deck xempty] {no_mos holds no mos device}
} -result {1 0 {} 1}

test stress-ascii-binary {ascii and binary raw files of one run give the same figures} -body {
    lassign [stress_sim ascii-binary $stress_cells "xab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources" \
        "write stress.raw\nset filetype=ascii\nwrite ascii.raw"] folder deck raw
    set binary [dict get [stress_post $folder $raw $stress_cells $deck xab] figures]
    set ascii [dict get [stress_post $folder [file join $folder ascii.raw] $stress_cells $deck xab] figures]
    set differ {}
    foreach name {stress_max_v junction_fwd_v junction_rev_v} {
        if {[dict get $binary $name] != [dict get $ascii $name]} {
            lappend differ $name
        }
    }
    foreach name {stress forward reverse} {
        lassign [dict get $binary $name] path pair time
        lassign [dict get $ascii $name] ascii_path ascii_pair ascii_time
        if {$path ne $ascii_path || $pair ne $ascii_pair || abs($time - $ascii_time) > 1e-18} {
            lappend differ $name
        }
    }

    # every value, not only the worst
    set first [rawfile::read_real $raw]
    set second [rawfile::read_real [file join $folder ascii.raw]]
    if {[dict get $first names] ne [dict get $second names] || [dict get $first points] != [dict get $second points]} {
        lappend differ header
    }
    foreach row [dict get $first data] other [dict get $second data] {
        foreach x $row y $other {
            if {abs($x - $y) > 1e-12 * max(abs($x), 1e-9)} {
                lappend differ data
                break
            }
        }
    }
    lsort -unique $differ
} -result {}

test stress-m-line {a kit fet written as an m line is a device, and a parameter line is read past} -body {
    set deck [file join $::root build tests stress m-line.sp]
    file mkdir [file dirname $deck]
    set handle [open $deck w]
    puts $handle "m-line stand-in\nxdut d g s 0 with_param\n.end"
    close $handle
    stress::devices [file join $::root tests cases stress_lines.spice] $deck xdut
} -result {{xdut.m1 n d g s 0}}

test stress-fail-junk-words {a junk line of three words inside a subcircuit fails} -body {
    list [catch {stress::read_netlist [file join $::root tests cases stress_junk.spice]} message] \
        [regexp {unparsed line in junk: garbage here now} $message]
} -result {1 1}

test stress-fail-ports-mid-path {a port count that differs part way down a path fails} -body {
    set deck [file join $::root build tests stress ports-mid-path.sp]
    file mkdir [file dirname $deck]
    set handle [open $deck w]
    puts $handle "ports stand-in\nxdut n1 n3 outer\n.end"
    close $handle
    list [catch {stress::devices $stress_cells $deck xdut.xsub} message] \
        [regexp {outer has 3 ports, the instance gives 2} $message]
} -result {1 1}

test raw-padded-header {a raw file from ngspice -r, whose point count is padded with spaces, is read} -body {
    set folder [file join $::root build tests stress padded]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder batch.sp]
    set handle [open $deck w]
    puts $handle "padded stand-in\n.include $stress_cells\nxab d1 g1 s1 d2 g2 s2 0 pair\n$pair_sources\n.tran 0.1n 100n\n.end"
    close $handle
    set raw [file join $folder batch.raw]
    catch {exec ngspice -b -r $raw $deck 2>@1}
    set handle [open $raw rb]
    set padded [regexp -line {^No\. Points: \d+ +$} [read $handle]]
    close $handle
    set data [rawfile::read_real $raw]
    list $padded [expr {[dict get $data points] > 100}] [lindex [dict get $data names] 0]
} -result {1 1 time}

test stress-device-path {a path that ends on a kit fet names that device alone} -body {
    lassign [stress_sim device-path $stress_cells {
xdut n1 n2 n3 outer
v1 n1 0 1.0
v2 n2 0 1.9
v3 n3 0 0.2
}] folder deck raw
    set figures [dict get [stress_post $folder $raw $stress_cells $deck xdut.xother] figures]
    list [stress::devices $stress_cells $deck xdut.xother] [dict get $figures stress_max_v] \
        [lrange [dict get $figures stress] 0 1]
} -result {{{xdut.xother n n2 n3 n3 0}} 1.7000 {xdut.xother gd}}

# ngspice takes gnd for node 0, and no v(gnd) is written
test stress-top-gnd {a deck that writes its ground as gnd reads as one that writes 0} -body {
    set found {}
    foreach ground {0 gnd} {
        lassign [stress_sim top-$ground $stress_cells "
xdut d g s $ground one_nfet
vd d 0 0.2
vg g $ground pwl(0 0 40n 1.6 100n 1.2)
vs s 0 0.5
"] folder deck raw
        set run [stress_post $folder $raw $stress_cells $deck xdut]
        set figures [dict get $run figures]
        lappend found [dict get $run code] [stress::devices $stress_cells $deck xdut] \
            [dict get $figures stress_max_v] [dict get $figures junction_rev_v]
    }
    set found
} -result {0 {{xdut.xdev n d g s 0}} 1.4000 0.5000 0 {{xdut.xdev n d g s 0}} 1.4000 0.5000}

# a flat extraction read through the schematic's two files
set flat_cells [file join $::root tests cases stress_flat.spice]
set flat_deck [file join $::root tests cases stress_flat_deck.sp]
set flat_schematic [list [file join $::root tests cases stress_flat_schematic.spice] \
    [file join $::root tests cases stress_flat_switch.spice]]

test stress-flat-subckt {a subcircuit's devices are those on its own nets, xa and not xab} -body {
    stress::devices $flat_cells $flat_deck xdut.xa $flat_schematic
} -result {{xdut.xa.x0 n na xdut.xa_g nb 0} {xdut.xa.x1 n xdut.xa_g nvdd xdut.xa_top 0}}

test stress-flat-kit-fet {a kit fet is each finger with its gate, body and two sides, in either order} -body {
    stress::devices $flat_cells $flat_deck xdut.xr $flat_schematic
} -result {{xdut.xr.x3 n na ng nb 0} {xdut.xr.x4 n nb ng na 0}}

test stress-flat-fewer {fewer devices on a subcircuit's nets than its schematic holds fails} -body {
    list [catch {stress::devices $flat_cells $flat_deck xdut.xb $flat_schematic} message] $message
} -result {1 {xdut.xb: 1 devices on nets of xb in the flat top, fewer than the 2 of sw}}

test stress-flat-no-finger {a kit fet of the schematic with no finger in the extraction fails} -body {
    list [catch {stress::devices $flat_cells $flat_deck xdut.xq $flat_schematic} message] $message
} -result {1 {xdut.xq: no device of xq in the flat top}}

test stress-flat-not-drawn {an instance in neither the extraction nor the schematic fails} -body {
    list [catch {stress::devices $flat_cells $flat_deck xdut.x9 $flat_schematic} message] $message
} -result {1 {xdut.x9: no instance x9 in top, flat or in the schematic}}

test stress-flat-no-schematic {a flat extraction without the schematic fails} -body {
    list [catch {stress::devices $flat_cells $flat_deck xdut.xa} message] $message
} -result {1 {xdut.xa: no instance xa in top}}

test stress-flat-missing-file {a schematic file that is not there fails} -body {
    catch {stress::devices $flat_cells $flat_deck xdut.xa [list [file join $::root tests cases nofile.spice]]} message
    string match {*no readable netlist*} $message
} -result 1

test stress-arguments-schematic {-schematic may be given twice, before or after -substrate} -body {
    dict get [stress::arguments {-schematic a.spice -substrate VSS -schematic b.spice r.raw n.spice d.sp xdut.x1} t] schematic
} -result {a.spice b.spice}
