# the clock deck on a stand-in, with what signoff adds: vdd and the project root
proc clock_run {name netlist} {
    set folder [file join $::root build tests clock $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches clock.sp]]
    set lines [split [string map [list {$ROOT} $::root] [read $source]] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc clock_case {name} {
    file join $::root tests cases clock_$name.spice
}

proc clock_within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# min of a [[spec]] row of the signoff configuration
proc clock_spec_min {name} {
    set handle [open [file join $::root signoff sc_integrator.toml]]
    set text [read $handle]
    close $handle
    foreach row [lrange [split [regsub -all -line {^\s*\[\[spec\]\]\s*$} $text \x00] \x00] 1 end] {
        set row [lindex [split $row \[] 0]
        if {[regexp -line "^\\s*name\\s*=\\s*\"$name\"" $row]
                && [regexp -line {^\s*min\s*=\s*(\S+)} $row -> min]} {
            return $min
        }
    }
    error "no min for spec $name"
}

# edge times of a case file, in ns
proc clock_edges {name} {
    set handle [open [clock_case $name]]
    set text [read $handle]
    close $handle
    set edges {}
    foreach {-> edge value} [regexp -all -inline {(\w+)=(-?[\d.]+)n} $text] {
        dict set edges $edge $value
    }
    return $edges
}

test clock-gap-below {a 1.4 ns gap from p1d to p2d reads 1.4 and fails the clock_gap min} -body {
    lassign [clock_run gap-below [clock_case gap_1p4]] figures
    set gap [dict get $figures gap_ns]
    list [clock_within $gap 1.4 0.02] [expr {$gap < [clock_spec_min clock_gap]}]
} -result {1 1}

test clock-gap-above {a 1.6 ns gap from p2d to p1d reads 1.6 and meets the clock_gap min} -body {
    lassign [clock_run gap-above [clock_case gap_1p6]] figures
    set gap [dict get $figures gap_ns]
    list [clock_within $gap 1.6 0.02] [expr {$gap >= [clock_spec_min clock_gap]}]
} -result {1 1}

test clock-gap-overlap {p2d rising 0.5 ns before p1d falls reads -0.5, not 0.5} -body {
    lassign [clock_run gap-overlap [clock_case overlap]] figures
    clock_within [dict get $figures gap_ns] -0.5 0.02
} -result 1

# eight gaps of the case file, all in one period
test clock-gap-by-hand {gap_ns is the smallest of the eight gaps worked out from the edges} -body {
    set results {}
    foreach name {nominal gap_1p4 gap_1p6} {
        set edges [clock_edges $name]
        set gaps {}
        foreach one {p1 p1d} two {p2 p2d} {
            foreach other {p2 p2d} {
                lappend gaps [expr {[dict get $edges ${other}_rise] - [dict get $edges ${one}_fall]}]
            }
            foreach other {p1 p1d} {
                lappend gaps [expr {[dict get $edges ${other}_rise] - [dict get $edges ${two}_fall]}]
            }
        }
        set hand [tcl::mathfunc::min {*}$gaps]
        lassign [clock_run by-hand-$name [clock_case $name]] figures
        lappend results [clock_within [dict get $figures gap_ns] $hand 0.02]
    }
    set results
} -result {1 1 1}

test clock-delay-p1-short {p1d 0.6 ns and p2d 0.9 ns behind read 0.6} -body {
    lassign [clock_run delay-p1-short [clock_case lag_p1_short]] figures
    clock_within [dict get $figures delay_ns] 0.6 0.02
} -result 1

test clock-delay-p2-short {p1d 0.9 ns and p2d 0.6 ns behind read 0.6} -body {
    lassign [clock_run delay-p2-short [clock_case lag_p2_short]] figures
    clock_within [dict get $figures delay_ns] 0.6 0.02
} -result 1

test clock-phase2 {phase2_ns is the 46 ns that p2 is high} -body {
    lassign [clock_run phase2 [clock_case nominal]] figures
    clock_within [dict get $figures phase2_ns] 46 0.02
} -result 1

test clock-skew-p1b {p1_b 0.3 ns late among 0.1 ns skews reads 0.3} -body {
    lassign [clock_run skew-p1b [clock_case skew_p1b]] figures
    clock_within [dict get $figures skew_ns] 0.3 0.02
} -result 1

test clock-skew-p2db {p2d_b 0.3 ns early among 0.1 ns skews reads 0.3} -body {
    lassign [clock_run skew-p2db [clock_case skew_p2db]] figures
    clock_within [dict get $figures skew_ns] 0.3 0.02
} -result 1

test clock-twelve-ports {a stand-in without p2d_b prints no gap_ns and an error} -body {
    lassign [clock_run twelve-ports [clock_case twelve_ports]] figures output
    list [dict exists $figures gap_ns] [regexp -nocase {error} $output]
} -result {0 1}

test clock-cpu-seconds {the bench prints the cpu time of its ngspice} -body {
    lassign [clock_run cpu-seconds [clock_case nominal]] figures output
    list [regexp -line {^cpu_s = \d+\.\d\d$} [string map {\r \n} $output]] \
        [string is double -strict [dict get $figures cpu_s]]
} -result {1 1}

test clock-rst-delay {rst_buf of the stand-in follows rst with no delay} -body {
    lassign [clock_run rst-delay [clock_case nominal]] figures
    clock_within [dict get $figures rst_delay_ns] 0.0 0.02
} -result 1
