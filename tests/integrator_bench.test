# the coeff and settle decks on a stand-in, with what signoff adds: vdd and the project root
proc integrator_run {bench name netlist} {
    set folder [file join $::root build tests $bench $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches $bench.sp]]
    set lines [split [string map [list {$ROOT} $::root] [read $source]] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    # progress lines end in a carriage return, and the next line follows it;
    # the run folder is the working one, as under signoff, for what the deck writes
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc integrator_case {name} {
    file join $::root tests cases integrator_$name.spice
}

proc integrator_within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# min or max of a [[spec]] row of a configuration file under signoff/
proc integrator_spec_bound {file name key} {
    set handle [open [file join $::root signoff $file]]
    set text [read $handle]
    close $handle
    foreach row [lrange [split [regsub -all -line {^\s*\[\[spec\]\]\s*$} $text \x00] \x00] 1 end] {
        set row [lindex [split $row \[] 0]
        if {[regexp -line "^\\s*name\\s*=\\s*\"$name\"" $row]
                && [regexp -line "^\\s*$key\\s*=\\s*(\\S+)" $row -> bound]} {
            return $bound
        }
    }
    error "no $key for spec $name in $file"
}

# max of a [[spec]] row of the locked limits
proc integrator_spec_max {name} {
    integrator_spec_bound sc_integrator.limits.toml $name max
}

# the .param values of a case file, in seconds and volts
proc integrator_params {name} {
    set handle [open [integrator_case $name]]
    set text [read $handle]
    close $handle
    set params {}
    foreach {-> param value suffix} [regexp -all -inline {(\w+)=(-?[\d.]+)(n|m)?} $text] {
        dict set params $param [expr {$value * [dict get {{} 1 n 1e-9 m 1e-3} $suffix]}]
    }
    return $params
}

test integrator-coeff-high-inside {0.25 x 1.0049 reads 0.49 and meets the coeff_err max} -body {
    lassign [integrator_run coeff high-inside [integrator_case coeff_high_0p49]] figures
    set error [dict get $figures coeff_err_pct]
    list [integrator_within $error 0.49 0.005] [expr {$error < [integrator_spec_max coeff_err]}] \
        [integrator_within [dict get $figures coeff_dev_pct] 0.49 0.005]
} -result {1 1 1}

test integrator-coeff-high-past {0.25 x 1.0051 reads 0.51 and fails the coeff_err max} -body {
    lassign [integrator_run coeff high-past [integrator_case coeff_high_0p51]] figures
    set error [dict get $figures coeff_err_pct]
    list [integrator_within $error 0.51 0.005] [expr {$error > [integrator_spec_max coeff_err]}] \
        [integrator_within [dict get $figures coeff_dev_pct] 0.51 0.005]
} -result {1 1 1}

test integrator-coeff-low-inside {0.25 x 0.9951 reads 0.49, meets the coeff_err max and deviates by -0.49} -body {
    lassign [integrator_run coeff low-inside [integrator_case coeff_low_0p49]] figures
    set error [dict get $figures coeff_err_pct]
    list [integrator_within $error 0.49 0.005] [expr {$error < [integrator_spec_max coeff_err]}] \
        [integrator_within [dict get $figures coeff_dev_pct] -0.49 0.005]
} -result {1 1 1}

test integrator-coeff-low-past {0.25 x 0.9949 reads 0.51, fails the coeff_err max and deviates by -0.51} -body {
    lassign [integrator_run coeff low-past [integrator_case coeff_low_0p51]] figures
    set error [dict get $figures coeff_err_pct]
    list [integrator_within $error 0.51 0.005] [expr {$error > [integrator_spec_max coeff_err]}] \
        [integrator_within [dict get $figures coeff_dev_pct] -0.51 0.005]
} -result {1 1 1}

# out2 - out1 is the step up, so the injection shows there
test integrator-coeff-injection {10 mV injected each cycle moves out2 by 10 mV, the coefficient not at all, and reads as step_mv} -body {
    lassign [integrator_run coeff injection [integrator_case coeff_injection]] figures
    set rise [expr {[dict get $figures out2] - [dict get $figures out1]}]
    list [integrator_within [expr {$rise - 0.4 * 0.251225}] 0.01 1e-5] \
        [integrator_within [dict get $figures coeff_err_pct] 0.49 0.005] \
        [integrator_within [dict get $figures step_mv] 10 0.01]
} -result {1 1 1}

# the step row's bounds, met just inside and failed just past, at both signs
foreach {case expected inside} {step_1p99 1.99 1 step_2p01 2.01 0 step_minus_1p99 -1.99 1 step_minus_2p01 -2.01 0} {
    test integrator-coeff-$case "a constant step of $expected mV reads so, and [expr {$inside ? {meets} : {fails}}] the step row" -body {
        lassign [integrator_run coeff $case [integrator_case coeff_$case]] figures
        set step [dict get $figures step_mv]
        set within [expr {$step >= [integrator_spec_bound sc_integrator.toml step min] && $step <= [integrator_spec_bound sc_integrator.toml step max]}]
        list [integrator_within $step $expected 0.002] $within \
            [integrator_within [dict get $figures coeff_err_pct] 0 0.005]
    } -result [list 1 $inside 1]
}

test integrator-coeff-inverted {-0.27 reads a coeff_err of 208 and a coeff_mag_err of +8} -body {
    lassign [integrator_run coeff inverted [integrator_case coeff_inverted]] figures
    list [integrator_within [dict get $figures coeff] -0.27 1e-5] \
        [integrator_within [dict get $figures coeff_err_pct] 208 0.005] \
        [integrator_within [dict get $figures coeff_mag_err_pct] 8 0.005]
} -result {1 1 1}

test integrator-coeff-gain {a sum net that moves a thousandth of vout the other way reads a gain of 1000} -body {
    lassign [integrator_run coeff gain [integrator_case coeff_high_0p49]] figures
    integrator_within [dict get $figures gain_in_circuit] 1000 1
} -result 1

# 1.8 V on 1.8 kohm, and the bench's 10 uA from vdd sunk by the stand-in
test integrator-coeff-idd-1p01 {1.8 kohm from vdd to vss and the 10 uA ibias read 1.01 mA} -body {
    lassign [integrator_run coeff idd [integrator_case coeff_high_0p49]] figures
    set hand [expr {1000 * (1.8 / 1.8e3 + 10e-6)}]
    list [format %.2f $hand] [integrator_within [dict get $figures idd_ma] $hand [expr {0.005 * $hand}]]
} -result {1.01 1}

test integrator-coeff-no-sum {a stand-in without the sum net prints no coeff and an error} -body {
    lassign [integrator_run coeff no-sum [integrator_case coeff_no_sum]] figures output
    list [dict exists $figures coeff] [regexp -nocase {error} $output]
} -result {0 1}

test integrator-coeff-seven-ports {a stand-in without ibias prints no coeff and an error} -body {
    lassign [integrator_run coeff seven-ports [integrator_case seven_ports]] figures output
    list [dict exists $figures coeff] [regexp -nocase {error} $output]
} -result {0 1}

# each step begins at p2's 50% rise and enters the band its settling time later
test integrator-settle-slow-fall {20 ns up and 30 ns down read 20, 30 and a settle_ns of 30} -body {
    set hand [integrator_params settle_20_30]
    lassign [integrator_run settle slow-fall [integrator_case settle_20_30]] figures
    list [integrator_within [dict get $figures settle_pos_ns] [expr {1e9 * [dict get $hand rise_settling]}] 0.5] \
        [integrator_within [dict get $figures settle_neg_ns] [expr {1e9 * [dict get $hand fall_settling]}] 0.5] \
        [integrator_within [dict get $figures settle_ns] 30 0.5]
} -result {1 1 1}

test integrator-settle-slow-rise {30 ns up and 20 ns down read 30, 20 and a settle_ns of 30} -body {
    set hand [integrator_params settle_30_20]
    lassign [integrator_run settle slow-rise [integrator_case settle_30_20]] figures
    list [integrator_within [dict get $figures settle_pos_ns] [expr {1e9 * [dict get $hand rise_settling]}] 0.5] \
        [integrator_within [dict get $figures settle_neg_ns] [expr {1e9 * [dict get $hand fall_settling]}] 0.5] \
        [integrator_within [dict get $figures settle_ns] 30 0.5]
} -result {1 1 1}

test integrator-settle-drift {a 0.3 uV/ns drift after settling still reads 20 and 30 ns, and the drift} -body {
    lassign [integrator_run settle drift [integrator_case settle_drift]] figures
    list [integrator_within [dict get $figures settle_pos_ns] 20 0.5] \
        [integrator_within [dict get $figures settle_neg_ns] 30 0.5] \
        [integrator_within [dict get $figures drift_pos_uv_per_ns] 0.3 0.003] \
        [integrator_within [dict get $figures drift_neg_uv_per_ns] 0.3 0.003]
} -result {1 1 1 1}

test integrator-settle-lag {p2d 1 ns behind p2 reads a lag of 1 ns} -body {
    lassign [integrator_run settle lag [integrator_case settle_20_30]] figures
    integrator_within [dict get $figures lag_ns] 1.0 0.01
} -result 1

test integrator-settle-no-p2 {a stand-in without the p2 net prints no settle_ns and an error} -body {
    lassign [integrator_run settle no-p2 [integrator_case settle_no_p2]] figures output
    list [dict exists $figures settle_ns] [regexp -nocase {error} $output]
} -result {0 1}

test integrator-settle-seven-ports {a stand-in without ibias prints no settle_ns and an error} -body {
    lassign [integrator_run settle seven-ports [integrator_case seven_ports]] figures output
    list [dict exists $figures settle_ns] [regexp -nocase {error} $output]
} -result {0 1}

# a window that never leaves the band gives its last time outside as 0, before the start
test integrator-settle-no-fall {a vout that steps up but never down prints no settle_ns and an error} -body {
    lassign [integrator_run settle no-fall [integrator_case settle_no_fall]] figures output
    list [dict exists $figures settle_ns] [regexp -nocase {error} $output]
} -result {0 1}
