source [file join $::root ricstray.tcl]

# the tool as a separate process, with its exit status, stdout and stderr apart
proc tool {args} {
    set folder [file join $::root build tests ricstray]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root ricstray.tcl] {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set handle [open $errors]
    set message [read $handle]
    close $handle
    return [dict create code $code output $output message $message]
}

proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# exit 1, a message on stderr and nothing on stdout
proc refused {result} {
    list [dict get $result code] [expr {[string trim [dict get $result message]] ne ""}] [dict get $result output]
}

set coeff_case {-cs 1p -cf 4p -cx 0.5p -cp 0.1p -gain 1000}
set sweep_case {-cs 1p -cf 4p -cp 0.3p -vin 10m}

test ricstray-coeff-one {coeff, one plate: 9.85% and the inverted coefficient} -body {
    set result [tool coeff {*}$coeff_case -plates one]
    set figures [figures [dict get $result output]]
    list [dict get $result code] [format %.2f [dict get $figures coeff_err_pct]] \
        [format %.4f [dict get $figures coeff]] [dict get $figures dc_gain]
} -result {0 9.85 -0.2746 -1000}

test ricstray-coeff-two {coeff, two plates: 0.14% low, DC gain A Cs/(Cs + Cp)} -body {
    set figures [figures [dict get [tool coeff {*}$coeff_case -plates two] output]]
    list [format %.2f [dict get $figures coeff_err_pct]] [format %.2f [dict get $figures gain_err_pct]] \
        [format %.3f [dict get $figures dc_gain]]
} -result {-0.14 0.14 909.091}

test ricstray-coeff-lines {coeff prints the case, then its figures, in this order} -body {
    set names {}
    foreach line [split [dict get [tool coeff {*}$coeff_case] output] \n] {
        lappend names [lindex $line 0]
    }
    set names
} -result {plates cs cf cx cp gain coeff coeff_err_pct gain_err_pct leak pole memory_cycles dc_gain}

test ricstray-coeff-pole {the pole with 0.3 pF of stray is 0.999675} -body {
    set figures [figures [dict get [tool coeff -cs 1p -cf 4p -cp 0.3p] output]]
    list [format %.6f [dict get $figures pole]] [expr {abs([dict get $figures leak] + [dict get $figures pole] - 1) < 1e-8}]
} -result {0.999675 1}

test ricstray-coeff-defaults {-cx 0.5p, -gain 1000 and -plates two are the defaults} -body {
    expr {[dict get [tool coeff -cs 1p -cf 4p -cp 0.1p] output] eq [dict get [tool coeff {*}$coeff_case -plates two] output]}
} -result 1

test ricstray-coeff-wiring {one plate at 250 fF with 2.5 fF of stray and an ideal gain is 1% off} -body {
    set figures [figures [dict get [tool coeff -cs 250f -cf 1p -cx 0 -cp 2.5f -gain 1t -plates one] output]]
    format %.6f [dict get $figures coeff_err_pct]
} -result 1.000000

test ricstray-sweep-first-cycle {sweep: 3.245 mV against 2.496 mV in the first cycle, both models} -body {
    set values {}
    foreach plates {one two} {
        set output [dict get [tool sweep {*}$sweep_case -cycles 400 -plates $plates] output]
        set row [lsearch -inline -regexp [split $output \n] {^1 }]
        lappend values [format %.3f [expr {1e3 * [lindex $row 1]}]] [format %.3f [expr {1e3 * [lindex $row 2]}]]
    }
    set values
} -result {-3.245 -3.245 2.496 2.496}

test ricstray-sweep-agree {sweep over 400 cycles: 400 rows and models within 1e-9} -body {
    set output [dict get [tool sweep {*}$sweep_case -cycles 400] output]
    set rows [lsearch -all -regexp [split $output \n] {^\d+ \S+ \S+$}]
    set figures [figures $output]
    list [llength $rows] [expr {[lindex [dict get $figures largest_rel_diff] 0] <= 1e-9}] \
        [lindex [split $output \n] [expr {[lindex $rows 0] - 1}]]
} -result {400 1 {cycle charge_model_v closed_form_v}}

# just inside and just past each limit, for both commands
foreach command {coeff sweep} {
    set base [expr {$command eq "coeff" ? {-cs 1p -cf 4p -cp 0.1p} : "$sweep_case -cycles 4"}]
    foreach {name inside outside} {cs 1a 0  cf 1a 0  gain 1a 0  cp 0 -1a  cx 0 -1a} {
        set arguments [dict replace $base -$name $inside]
        test ricstray-$command-$name-inside "$command takes -$name $inside" -body {
            set result [tool $command {*}$arguments]
            list [dict get $result code] [dict get $result message] [expr {[dict get $result output] ne ""}]
        } -result {0 {} 1}

        set arguments [dict replace $base -$name $outside]
        test ricstray-$command-$name-outside "$command refuses -$name $outside" -body {
            refused [tool $command {*}$arguments]
        } -result {1 1 {}}
    }
}

test ricstray-sweep-one-cycle {sweep takes one cycle and prints one row} -body {
    set result [tool sweep {*}$sweep_case -cycles 1]
    list [dict get $result code] [llength [lsearch -all -regexp [split [dict get $result output] \n] {^\d+ \S+ \S+$}]]
} -result {0 1}

test ricstray-sweep-zero-cycles {sweep refuses no cycles} -body {
    refused [tool sweep {*}$sweep_case -cycles 0]
} -result {1 1 {}}

# every error path
foreach {label arguments} {
    no-command {}
    unknown-command {frobnicate -cs 1p}
    ota-no-settle {ota -fclk 10meg -cload from_coeff -out build/tests/ota/refused}
    ota-settle-one {ota -fclk 10meg -settle 1 -cload from_coeff -out build/tests/ota/refused}
    ota-garbled-load {ota -fclk 10meg -settle 1e-3 -cload 2pp -out build/tests/ota/refused}
    bod-not-written {bod -vref 0.9 -trip 1.62}
    strays-schematic-only {strays design/cap_array.spice}
    predict-no-netlist {predict -netlist x.spice -gain design/ota_fc.gain -corner tt}
    predict-no-gain-file {predict -netlist tests/cases/prediction_ideal_gain.spice -gain x.gain -corner tt}
    predict-no-corner {predict -netlist tests/cases/prediction_ideal_gain.spice -gain design/ota_fc.gain}
    predict-nocorner {predict -netlist tests/cases/prediction_ideal_gain.spice -gain design/ota_fc.gain -corner nocorner}
    predict-garbled-lag {predict -netlist tests/cases/prediction_ideal_gain.spice -gain design/ota_fc.gain -corner tt -lag 1nn}
    predict-negative-lag {predict -netlist tests/cases/prediction_ideal_gain.spice -gain design/ota_fc.gain -corner tt -lag -1n}
    predict-unknown-option {predict -netlist tests/cases/prediction_ideal_gain.spice -gain design/ota_fc.gain -corner tt -cs 1p}
    predict-schematic-only {predict -netlist design/cap_array.spice -gain design/ota_fc.gain -corner tt}
    coeff-unknown-option {coeff -cs 1p -cf 4p -cp 0.1p -foo 1}
    coeff-sweep-option {coeff -cs 1p -cf 4p -cp 0.1p -cycles 4}
    coeff-bare-word {coeff cs 1p -cf 4p -cp 0.1p}
    coeff-missing-last {coeff -cs 1p -cf 4p -cp}
    coeff-missing-middle {coeff -cs -cf 4p -cp 0.1p}
    coeff-no-cs {coeff -cf 4p -cp 0.1p}
    coeff-no-cp {coeff -cs 1p -cf 4p}
    coeff-twice {coeff -cs 1p -cs 2p -cf 4p -cp 0.1p}
    coeff-double-suffix {coeff -cs 1pp -cf 4p -cp 0.1p}
    coeff-leading-suffix {coeff -cs 1p -cf p4 -cp 0.1p}
    coeff-empty {coeff -cs 1p -cf 4p -cp {}}
    coeff-bare-exponent {coeff -cs 1p -cf 4p -cp 0.1p -gain 1e}
    coeff-nan {coeff -cs 1p -cf 4p -cp 0.1p -cx nan}
    coeff-inf {coeff -cs 1p -cf 4p -cp 0.1p -gain inf}
    coeff-underflow {coeff -cs 1e-400 -cf 4p -cp 0.1p}
    coeff-negative-cs {coeff -cs -1p -cf 4p -cp 0.1p}
    coeff-negative-gain {coeff -cs 1p -cf 4p -cp 0.1p -gain -1000}
    coeff-plates-three {coeff -cs 1p -cf 4p -cp 0.1p -plates three}
    coeff-plates-capital {coeff -cs 1p -cf 4p -cp 0.1p -plates One}
    coeff-plates-empty {coeff -cs 1p -cf 4p -cp 0.1p -plates {}}
    coeff-out-of-range {coeff -cs 1p -cf 1e10 -cp 0.1p -gain 1e300}
    sweep-no-vin {sweep -cs 1p -cf 4p -cp 0.3p -cycles 4}
    sweep-no-cycles {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m}
    sweep-missing-vin {sweep -cs 1p -cf 4p -cp 0.3p -cycles 4 -vin}
    sweep-vin-garbled {sweep -cs 1p -cf 4p -cp 0.3p -vin 10mv -cycles 4}
    sweep-vin-inf {sweep -cs 1p -cf 4p -cp 0.3p -vin -inf -cycles 4}
    sweep-negative-cycles {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles -1}
    sweep-fraction-cycles {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 1.5}
    sweep-word-cycles {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles ten}
    sweep-suffix-cycles {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 1k}
    sweep-plates-both {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 4 -plates both}
    sweep-negative-cp {sweep -cs 1p -cf 4p -cp -0.3p -vin 10m -cycles 4}
    sweep-unknown-option {sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 4 -fclk 10meg}
    sweep-out-of-range {sweep -cs 4p -cf 1p -cp 0 -vin 1e308 -cycles 3 -gain 1e10}
} {
    test ricstray-refuse-$label "refused: $arguments" -body {
        refused [tool {*}$arguments]
    } -result {1 1 {}}
}

test ricstray-predict {predict prints the coeff bench's figures as the charge model gives them, and both settling times} -body {
    cd $::root
    set result [tool predict -netlist tests/cases/prediction_ideal_gain.spice \
        -gain tests/cases/prediction_gain_60db.gain -corner tt -lag 1n]
    set printed [figures [dict get $result output]]
    set direct [prediction::coeff [file join $::root tests cases prediction_ideal_gain.spice] \
        [file join $::root tests cases prediction_gain_60db.gain] tt]
    list [dict get $result code] \
        [expr {abs([dict get $printed coeff_dev_pct] - [dict get $direct coeff_dev_pct]) < 1e-4}] \
        [expr {[dict get $printed settle_ns] == max([dict get $printed settle_pos_ns], [dict get $printed settle_neg_ns])}] \
        [dict get $printed lag_ns]
} -result {0 1 1 1.000}

test ricstray-negative-vin {a negative -vin is a value, not a missing one} -body {
    set result [tool sweep -cs 1p -cf 4p -cp 0.3p -vin -10m -cycles 2]
    set row [lsearch -inline -regexp [split [dict get $result output] \n] {^1 }]
    list [dict get $result code] [dict get [figures [dict get $result output]] vin] [expr {[lindex $row 1] < 0}]
} -result {0 -10m 1}

test ricstray-messages {the messages name what is wrong} -body {
    list [dict get [tool coeff -cs 1p -cf 4p -cp] message] \
        [dict get [tool coeff -cs 1pp -cf 4p -cp 0.1p] message] \
        [dict get [tool coeff -cs 1p -cf 4p -cp -1a] message] \
        [dict get [tool sweep {*}$sweep_case -cycles 0] message] \
        [dict get [tool bod] message]
} -match glob -result [list "ricstray: coeff: -cp has no value\n" \
    "ricstray: -cs: '1pp' is not a number\n" \
    "ricstray: -cp must not be below zero, not '-1a'\n" \
    "ricstray: -cycles must be a whole number of at least 1, not '0'\n" \
    "ricstray: unknown command 'bod'*"]

# the largest difference, with the largest first and last, and two zeros
test ricstray-largest-first {the largest relative and absolute differences in the first cycle} -body {
    ricstray::largest_difference {1.0 1.0 1.0} {1.1 1.0 1.01}
} -match regexp -result {^0\.0909\d* 1 0\.1000\d* 1$}

test ricstray-largest-last {the largest relative and absolute differences in the last cycle} -body {
    ricstray::largest_difference {1.0 1.0 1.0} {1.01 1.0 1.1}
} -match regexp -result {^0\.0909\d* 3 0\.1000\d* 3$}

test ricstray-largest-apart {the relative and the absolute picks fall in different cycles, both ways round} -body {
    lassign [ricstray::largest_difference {1e-3 1.0} {2e-3 1.01}] - relative - absolute
    lassign [ricstray::largest_difference {1.0 1e-3} {1.01 2e-3}] - swapped_relative - swapped_absolute
    list [list $relative $absolute] [list $swapped_relative $swapped_absolute]
} -result {{1 2} {2 1}}

test ricstray-largest-symmetric {swapping the models gives the same differences} -body {
    expr {[ricstray::largest_difference {0.5 -0.2 3.0} {0.52 -0.25 3.1}] eq [ricstray::largest_difference {0.52 -0.25 3.1} {0.5 -0.2 3.0}]}
} -result 1

test ricstray-largest-zeros {two zero outputs differ by nothing} -body {
    ricstray::largest_difference {0.0 0.0} {0.0 0.0}
} -result {0.0 0 0.0 0}
