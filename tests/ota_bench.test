# the ota_dc deck on a stand-in, with what signoff adds: vdd and the project root
proc ota_run {name netlist} {
    set folder [file join $::root build tests ota $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches ota_dc.sp]]
    set lines [split [string map [list {$ROOT} $::root] [read $source]] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    # progress lines end in a carriage return, and the next line follows it
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc ota_case {name} {
    file join $::root tests cases ota_$name.spice
}

proc ota_within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ota_near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# min of a [[spec]] row of the locked limits
proc ota_spec_min {name} {
    set handle [open [file join $::root signoff sc_integrator.limits.toml]]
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

set ota_pi [expr {acos(-1)}]
set ota_load 2.2e-12

test ota-gain-meets {a 62 dB stand-in reads 62 and meets the ota_gain min} -body {
    lassign [ota_run gain-meets [ota_case 62db]] figures
    set gain [dict get $figures gain_db]
    list [ota_within $gain 62 0.1] [expr {$gain >= [ota_spec_min ota_gain]}]
} -result {1 1}

test ota-gain-below {a 59.5 dB stand-in reads 59.5 and fails the ota_gain min} -body {
    lassign [ota_run gain-below [ota_case 59p5db]] figures
    set gain [dict get $figures gain_db]
    list [ota_within $gain 59.5 0.1] [expr {$gain < [ota_spec_min ota_gain]}]
} -result {1 1}

test ota-levels-low-end {54, 62 and 58 dB at 0.45, 0.9 and 1.35 V read under their own names} -body {
    lassign [ota_run levels-low-end [ota_case low_end]] figures
    set gains [list [dict get $figures gain_lo_db] [dict get $figures gain_db] [dict get $figures gain_hi_db]]
    list [ota_within [lindex $gains 0] 54 0.1] [ota_within [lindex $gains 1] 62 0.1] \
        [ota_within [lindex $gains 2] 58 0.1] [lsearch -real $gains [tcl::mathfunc::min {*}$gains]]
} -result {1 1 1 0}

test ota-levels-high-end {58, 62 and 54 dB at 0.45, 0.9 and 1.35 V read under their own names} -body {
    lassign [ota_run levels-high-end [ota_case high_end]] figures
    set gains [list [dict get $figures gain_lo_db] [dict get $figures gain_db] [dict get $figures gain_hi_db]]
    list [ota_within [lindex $gains 0] 58 0.1] [ota_within [lindex $gains 1] 62 0.1] \
        [ota_within [lindex $gains 2] 54 0.1] [lsearch -real $gains [tcl::mathfunc::min {*}$gains]]
} -result {1 1 1 2}

test ota-one-pole {ugf and phase margin of one pole are gm/(2 pi CL) and 90 degrees} -body {
    lassign [ota_run one-pole [ota_case 62db]] figures
    set ugf [expr {1e-3 / (2 * $ota_pi * $ota_load) / 1e6}]
    list [ota_near [dict get $figures ugf_mhz] $ugf 0.02] [ota_near [dict get $figures pm_deg] 90 0.02]
} -result {1 1}

# |A| = 1 is a quadratic in f squared
test ota-two-pole {ugf and phase margin of two poles against the hand calculation} -body {
    lassign [ota_run two-pole [ota_case two_pole]] figures
    set gain [expr {1e-3 * 1e3 * 1e-3 * 1.258925e6}]
    set first [expr {1 / (2 * $ota_pi * 1.258925e6 * $ota_load)}]
    set second 100e6
    set a [expr {1 / ($first * $first * $second * $second)}]
    set b [expr {1 / ($first * $first) + 1 / ($second * $second)}]
    set c [expr {1 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - 180 / $ota_pi * (atan($ugf / $first) + atan($ugf / $second))}]
    list [ota_near [dict get $figures ugf_mhz] [expr {$ugf / 1e6}] 0.02] \
        [ota_near [dict get $figures pm_deg] $margin 0.02]
} -result {1 1}

test ota-five-ports {a stand-in without ibias prints no gain_db and an error} -body {
    lassign [ota_run five-ports [ota_case five_ports]] figures output
    list [dict exists $figures gain_db] [regexp -nocase {error} $output]
} -result {0 1}

test ota-no-crossing {a gain still above 0 dB at 1 GHz prints no ugf_mhz and no pm_deg} -body {
    lassign [ota_run no-crossing [ota_case fast]] figures
    list [ota_within [dict get $figures gain_db] 62 0.1] [dict exists $figures ugf_mhz] \
        [dict exists $figures pm_deg]
} -result {1 0 0}

test ota-level-fails {a level whose operating point fails prints nothing under its name} -body {
    lassign [ota_run level-fails [ota_case no_high]] figures
    list [dict exists $figures gain_db] [dict exists $figures gain_lo_db] [dict exists $figures gain_hi_db]
} -result {1 1 0}

test ota-cpu-seconds {the bench prints the cpu time of its ngspice} -body {
    lassign [ota_run cpu-seconds [ota_case 62db]] figures output
    list [regexp -line {^cpu_s = \d+\.\d\d$} [string map {\r \n} $output]] \
        [string is double -strict [dict get $figures cpu_s]]
} -result {1 1}
