# the swing deck and its post on a stand-in, as signoff runs them
proc swing_run {name netlist} {
    set folder [file join $::root build tests swing $name]
    file delete -force $folder
    file mkdir $folder
    set netlist [swing_flatten $netlist [file join $folder netlist.spice]]
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches swing.sp]]
    set lines [split [string map [list {$ROOT} $::root] [read $source]] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} output
    cd $::root
    set post [string map [list {$SIGNOFF_DIR} $folder {$SIGNOFF_NETLIST} $netlist] [swing_post_command]]
    catch {exec sh -c $post 2>@1} posted
    cd $here
    append output \n $posted

    # progress lines end in a carriage return, and the next line follows it
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

# signoff hands the post one netlist, so a case's .include is written in place
proc swing_flatten {netlist flat} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            set inner [open [file join [file dirname $netlist] $name]]
            lappend lines [read $inner]
            close $inner
        } else {
            lappend lines $line
        }
    }
    set handle [open $flat w]
    puts $handle [join $lines \n]
    close $handle
    return $flat
}

# the post line of the swing bench in the signoff configuration
proc swing_post_command {} {
    set handle [open [file join $::root signoff sc_integrator.toml]]
    set text [read $handle]
    close $handle
    foreach block [split [regsub -all -line {^\s*\[\[} $text \x00] \x00] {
        if {[regexp -line {^\s*name\s*=\s*"swing"\s*$} $block]
                && [regexp -line {^\s*post\s*=\s*"(.*)"\s*$} $block -> command]} {
            return $command
        }
    }
    error "no post for the swing bench"
}

proc swing_case {name} {
    file join $::root tests cases swing_$name.spice
}

proc swing_params {name} {
    set handle [open [swing_case $name]]
    set text [read $handle]
    close $handle
    set params {}
    foreach {-> param value} [regexp -all -inline {(\w+)=(-?[\d.]+)} $text] {
        dict set params $param $value
    }
    return $params
}

proc swing_within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# level figures in order, as {centre error}
proc swing_levels {figures} {
    set levels {}
    for {set number 1} {[dict exists $figures [format level_%02d_v $number]]} {incr number} {
        lappend levels [list [dict get $figures [format level_%02d_v $number]] \
            [dict get $figures [format level_%02d_err_pct $number]]]
    }
    return $levels
}

# the edges by hand, against the ends and the width that the bench reads; an
# edge beyond the walk reads as the walk's outermost level, 0.45 V or 1.35 V
proc swing_edges {name} {
    set hand [swing_params edges_$name]
    lassign [swing_run edges-$name [swing_case edges_$name]] figures
    set low [expr {max([dict get $hand low_edge], 0.45)}]
    set high [expr {min([dict get $hand high_edge], 1.35)}]
    list [swing_within [dict get $figures swing_low_v] $low 0.025] \
        [swing_within [dict get $figures swing_high_v] $high 0.025] \
        [swing_within [dict get $figures swing_vpp] [expr {$high - $low}] 0.025]
}

test swing-levels-walk {6 levels at the planned centres, 25 mV apart from 0.5 V down and from 1.3 V up} -body {
    lassign [swing_run flat [swing_case flat]] figures
    set near {}
    foreach level [swing_levels $figures] planned {0.45 0.475 0.5 1.3 1.325 1.35} {
        lappend near [swing_within [lindex $level 0] $planned 0.002]
    }
    set near
} -result {1 1 1 1 1 1}

test swing-edges-even {edges at 0.445 V and 1.355 V are read within 25 mV} -body {
    swing_edges 445_1355
} -result {1 1 1}

test swing-edges-low-near {edges at 0.475 V and 1.385 V: the low one within 25 mV, the high one beyond the walk as 1.35 V} -body {
    swing_edges 475_1385
} -result {1 1 1}

test swing-edges-high-near {edges at 0.418 V and 1.316 V: the high one within 25 mV, the low one beyond the walk as 0.45 V} -body {
    swing_edges 418_1316
} -result {1 1 1}

test swing-flat {a coefficient 0.3% low everywhere reads 0.3 at every level and the whole walk as the swing} -body {
    lassign [swing_run flat [swing_case flat]] figures
    set good 1
    foreach level [swing_levels $figures] {
        set good [expr {$good && [swing_within [lindex $level 1] 0.3 0.005]}]
    }
    set levels [swing_levels $figures]
    set walk [expr {[lindex $levels end 0] - [lindex $levels 0 0]}]

    # three figures, each printed to 0.1 mV
    list $good [swing_within [dict get $figures swing_vpp] $walk 1.5e-4]
} -result {1 1}

test swing-injection {10 mV more injected each cycle moves the levels and none of their errors} -body {
    lassign [swing_run flat [swing_case flat]] plain
    lassign [swing_run flat-injection [swing_case flat_injection]] injected
    set moved 1
    set same 1
    foreach one [swing_levels $plain] other [swing_levels $injected] {
        set moved [expr {$moved && abs([lindex $one 0] - [lindex $other 0]) > 0.005}]
        set same [expr {$same && [swing_within [lindex $one 1] [lindex $other 1] 0.001]}]
    }
    list [llength [swing_levels $injected]] $moved $same
} -result {6 1 1}

# the stand-in's reset gate sits at 0 V, so its gate to vout is the largest
# pair, near 1.4 V at the top of the walk
test swing-stress-reset {the stress post covers the reset switch, gate to vout at the top of the walk} -body {
    lassign [swing_run flat [swing_case flat]] figures output
    list [regexp {stress worst: xdut\.xreset gs} $output] \
        [expr {abs([dict get $figures stress_max_v] - 1.4) < 0.01}] [dict exists $figures junction_fwd_v]
} -result {1 1 1}

test swing-no-switches {a stand-in without the switches prints no swing_vpp and an error} -body {
    lassign [swing_run no-switches [swing_case no_switches]] figures output
    list [dict exists $figures swing_vpp] [dict exists $figures stress_max_v] \
        [regexp {swing: xdut\.xs1: 0 devices on nets of xs1 in the flat sc_integrator, fewer than the [0-9]+ of bootsw} $output]
} -result {0 0 1}

test swing-seven-ports {a stand-in without ibias prints no swing_vpp and an error} -body {
    lassign [swing_run seven-ports [swing_case seven_ports]] figures output
    list [dict exists $figures swing_vpp] [regexp -nocase {error} $output]
} -result {0 1}

# the two runs of the deck are measured apart and the worse of each item kept
test swing-worse-order {the worse stress, forward and reverse bias of two runs are kept, in either order} -body {
    source [file join $::root benches swing.tcl]
    set low {stress {1.5 {xs1.xsw1 gd at 1e-7}} forward {0.10 {xs2.xin sb at 2e-7}} reverse {2.0 {xs1.xin db at 3e-7}}}
    set high {stress {1.7 {xs2.xsw1 gs at 4e-7}} forward {0.05 {xs1.xin db at 5e-7}} reverse {3.0 {xs2.xin db at 6e-7}}}
    set first [swing::worse $low $high]
    set second [swing::worse $high $low]
    list [dict get $first stress] [dict get $first forward] [dict get $first reverse] [expr {$first eq $second}]
} -result {{1.7 {xs2.xsw1 gs at 4e-7}} {0.10 {xs2.xin sb at 2e-7}} {3.0 {xs2.xin db at 6e-7}} 1}
