source [file join $::root lib prediction.tcl]

proc prediction_case {name} {
    file join $::root tests cases prediction_$name
}

proc prediction_folder {name} {
    set folder [file join $::root build tests prediction $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc prediction_log {name lines} {
    set folder [prediction_folder $name]
    set handle [open [file join $folder run.log] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

# max of a [[spec]] row of the locked limits
proc prediction_row_max {name} {
    set handle [open [file join $::root signoff sc_integrator.limits.toml]]
    set text [read $handle]
    close $handle
    if {![regexp "name = \"$name\"\\s+figure = \"\[^\"\]*\"\\s+max = (\\S+)" $text -> max]} {
        error "no $name row"
    }
    return $max
}

# the ideal-gain deck, run once; each gain's part of the output is kept as the run.log of its own folder
proc prediction_deck {} {
    global prediction_deck_runs
    if {[info exists prediction_deck_runs]} {
        return $prediction_deck_runs
    }
    set folder [prediction_folder ideal_gain]
    file copy [prediction_case ideal_gain.sp] [file join $folder run.sp]
    set here [pwd]
    cd $folder
    try {
        catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output
    } finally {
        cd $here
    }
    set parts {}
    set gain ""
    foreach line [split $output \r\n] {
        if {[regexp {^gain = (\S+)$} $line -> gain]} {
            dict set parts $gain {}
        }
        if {$gain ne ""} {
            dict lappend parts $gain $line
        }
    }
    set runs {}
    dict for {gain lines} $parts {
        set run [prediction_log ideal_gain_$gain $lines]
        dict set runs $gain [list [prediction::printed [file join $run run.log] coeff_dev_pct] $run]
    }
    set prediction_deck_runs $runs
    return $runs
}

# a post script as signoff runs it, from the project root; gives its exit code, figures and output
proc prediction_post {script folder netlist corner arguments {unset {}}} {
    set command [list env]
    foreach name $unset {
        lappend command -u $name
    }
    lappend command SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner \
        [info nameofexecutable] [file join $::root benches ${script}_predict.tcl] {*}$arguments
    set here [pwd]
    cd $::root
    try {
        set code [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $here
    }
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

set prediction_netlist [prediction_case ideal_gain.spice]
set prediction_sizer_gain [file join $::root design ota_fc.gain]

# ideal gain: deck against the charge model

test prediction-ideal-gain-same-capacitors {the deck and the netlist hold the same seven capacitors} -body {
    set sides {}
    foreach path [list [prediction_case ideal_gain.sp] $prediction_netlist] {
        set found {}
        foreach entry [netlist::lines $path] {
            lassign [regexp -all -inline {\S+} [string tolower [lindex $entry 1]]] name a b value
            if {[string index $name 0] ne "c"} continue
            set nets [lsort [lmap net [list $a $b] {expr {$net eq "0" ? "vss" : $net}}]]
            lappend found [list $name {*}$nets [units::parse $value]]
        }
        lappend sides [lsort $found]
    }
    list [llength [lindex $sides 0]] [expr {[lindex $sides 0] eq [lindex $sides 1]}]
} -result {7 1}

foreach {gain file model deck} {398 gain_398 -0.38849 -0.38855 1000 gain_60db -0.21188 -0.21190} {
    test prediction-ideal-gain-$gain "at A = $gain the charge model reads $model and the deck $deck, within 0.005 points" -body {
        set simulated [lindex [dict get [prediction_deck] $gain] 0]
        set predicted [dict get [prediction::coeff $prediction_netlist [prediction_case $file.gain] tt] coeff_dev_pct]
        list [format %.5f $predicted] [expr {abs($predicted - $simulated) <= 0.005}]
    } -result [list $model 1]
}

# a 70 dB prediction against the 60 dB run

# the gain term (Cf + Cd + Cs + Cc + Ctop + Cx)/(A (Cf + Cd)) falls by 0.0889 points
# from 60 to 70 dB, and the pole's leak that the bench's sequence adds,
# (Cs + Cc + Ctop)/(2 A D) with D = (Cf + Cd)(1 + gain term), takes 0.0087 of it
# back; every capacitor over Cf alone, cs_bot's too, would give 0.0940 instead
test prediction-r2-2-gain-70db {70 dB against the 60 dB run reads 0.0801, within 0.015, and fails the coeff_predict row} -body {
    set run [lindex [dict get [prediction_deck] 1000] 1]
    lassign [prediction_post coeff $run $prediction_netlist tt [list [prediction_case gain_70db.gain]]] code figures
    set delta [dict get $figures predict_delta_pct]
    list $code [expr {abs($delta - 0.0801) <= 0.015}] [expr {$delta > [prediction_row_max coeff_predict]}]
} -result {0 1 1}

# just inside and just past each row

foreach {case offset reading inside} {
    plus_0p049 0.049 0.0490 1
    minus_0p051 -0.051 0.0510 0
    minus_0p049 -0.049 0.0490 1
    plus_0p051 0.051 0.0510 0
} {
    test prediction-coeff-limit-$case "a simulated deviation $offset points from the prediction reads $reading and [expr {$inside ? {meets} : {fails}}] the coeff_predict row" -body {
        set predicted [dict get [prediction::coeff $prediction_netlist $prediction_sizer_gain tt] coeff_dev_pct]
        set run [prediction_log coeff_$case [list [format "coeff_dev_pct = %.10f" [expr {$predicted + $offset}]]]]
        lassign [prediction_post coeff $run $prediction_netlist tt [list $prediction_sizer_gain]] code figures
        set delta [dict get $figures predict_delta_pct]
        list $code $delta [expr {$delta < [prediction_row_max coeff_predict]}]
    } -result [list 0 $reading $inside]
}

proc prediction_settle {} {
    global prediction_settle_ns
    if {![info exists prediction_settle_ns]} {
        if {[catch {exec make -C $::root build/gmid/tt/nfet_10.csv 2>@1} output]} {
            error "make build/gmid/tt/nfet_10.csv failed: $output"
        }
        set prediction_settle_ns [dict get [prediction::settle $::prediction_netlist $::prediction_sizer_gain tt 1e-9] settle_ns]
    }
    return $prediction_settle_ns
}

# the figure is relative to the simulated time, so each simulated time is the
# prediction over 1 -+ the share; lag_ns is the deck's 1 ns bottom-plate delay
foreach {case share reading inside} {
    above_9p9 0.099 9.900 1
    above_10p1 0.101 10.100 0
    below_9p9 -0.099 9.900 1
    below_10p1 -0.101 10.100 0
} {
    test prediction-settle-limit-$case "a simulated time that reads $reading % from the prediction [expr {$inside ? {meets} : {fails}}] the settle_predict row" -body {
        set predicted [prediction_settle]
        set simulated [expr {$predicted / (1 - $share)}]
        set run [prediction_log settle_$case [list [format "settle_ns = %.9f" $simulated] "lag_ns = 1"]]
        lassign [prediction_post settle $run $prediction_netlist tt [list $prediction_sizer_gain]] code figures
        set delta [dict get $figures predict_delta_pct]
        list $code $delta [expr {$delta < [prediction_row_max settle_predict]}] \
            [expr {[dict get $figures predicted_settle_ns] eq [format %.3f $predicted]}]
    } -result [list 0 $reading $inside 1]
}

test prediction-settle-scale {a simulated time 10.1% above the prediction reads 9.173 and meets the row, one 9.9% below reads 10.988 and fails it} -body {
    set predicted [prediction_settle]
    set readings {}
    foreach {case factor} {scale_above 1.101 scale_below 0.901} {
        set run [prediction_log settle_$case [list [format "settle_ns = %.9f" [expr {$predicted * $factor}]] "lag_ns = 1"]]
        lassign [prediction_post settle $run $prediction_netlist tt [list $prediction_sizer_gain]] code figures
        lappend readings [dict get $figures predict_delta_pct]
    }
    lappend readings {*}[lmap reading $readings {expr {$reading < [prediction_row_max settle_predict]}}]
} -result {9.173 10.988 1 0}

# bad input to the post scripts

set prediction_good_log {{coeff_dev_pct = -0.2} {settle_ns = 20} {lag_ns = 1}}
foreach {case script log netlist corner arguments unset message} [list \
    coeff-no-log coeff {} $prediction_netlist tt [list $prediction_sizer_gain] {} {no readable log *run.log} \
    coeff-no-figure coeff {{coeff = 0.2495}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*has no coeff_dev_pct} \
    coeff-garbled-figure coeff {{coeff_dev_pct = 1.2.3}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*'coeff_dev_pct = 1.2.3' holds no number} \
    coeff-inf-figure coeff {{coeff_dev_pct = inf}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*'coeff_dev_pct = inf' holds no number} \
    coeff-nan-figure coeff {{coeff_dev_pct = nan}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*'coeff_dev_pct = nan' holds no number} \
    coeff-no-gain-file coeff $prediction_good_log $prediction_netlist tt [list [prediction_case gain_none.gain]] {} {no readable file *prediction_gain_none.gain} \
    coeff-no-corner-rows coeff $prediction_good_log $prediction_netlist tt [list [prediction_case gain_no_tt.gain]] {} {*has fewer than two levels for corner tt} \
    coeff-garbled-gain coeff $prediction_good_log $prediction_netlist tt [list [prediction_case gain_garbled.gain]] {} {*:11: '6O' is not a number} \
    coeff-no-cin-column coeff $prediction_good_log $prediction_netlist tt [list [prediction_case gain_no_cin.gain]] {} {*: the header has no cin_ff} \
    coeff-no-subckt coeff $prediction_good_log [prediction_case no_subckt.spice] tt [list $prediction_sizer_gain] {} {*has no subcircuit sc_integrator} \
    coeff-no-cf coeff $prediction_good_log [prediction_case no_cf.spice] tt [list $prediction_sizer_gain] {} {no capacitor between out and sum: *} \
    coeff-nocorner coeff $prediction_good_log $prediction_netlist nocorner [list $prediction_sizer_gain] {} {no corner 'nocorner' in *} \
    coeff-no-pdk-root coeff $prediction_good_log $prediction_netlist tt [list $prediction_sizer_gain] PDK_ROOT {PDK_ROOT is not set*} \
    coeff-no-argument coeff $prediction_good_log $prediction_netlist tt {} {} {usage: tclsh benches/coeff_predict.tcl GAIN_FILE} \
    coeff-two-arguments coeff $prediction_good_log $prediction_netlist tt [list $prediction_sizer_gain $prediction_sizer_gain] {} {usage: *} \
    settle-no-log settle {} $prediction_netlist tt [list $prediction_sizer_gain] {} {no readable log *run.log} \
    settle-no-figure settle {{lag_ns = 1}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*has no settle_ns} \
    settle-no-lag settle {{settle_ns = 20}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*has no lag_ns} \
    settle-garbled-lag settle {{settle_ns = 20} {lag_ns = 1.2.3}} $prediction_netlist tt [list $prediction_sizer_gain] {} {*'lag_ns = 1.2.3' holds no number} \
    settle-nocorner settle $prediction_good_log $prediction_netlist nocorner [list $prediction_sizer_gain] {} {no corner 'nocorner' in *} \
    settle-no-pdk-root settle $prediction_good_log $prediction_netlist tt [list $prediction_sizer_gain] PDK_ROOT {PDK_ROOT is not set*} \
    settle-no-argument settle $prediction_good_log $prediction_netlist tt {} {} {usage: tclsh benches/settle_predict.tcl GAIN_FILE} \
] {
    test prediction-fail-$case "$script post, $case: no figure, exit 1 and a message" -body {
        if {$log eq ""} {
            set run [prediction_folder fail_$case]
        } else {
            set run [prediction_log fail_$case $log]
        }
        lassign [prediction_post $script $run $netlist $corner $arguments $unset] code figures output
        list $code [dict exists $figures predict_delta_pct] [string match "${script}_predict: $message" [string trim $output]]
    } -result {1 0 1}
}

# bad input to the procs

foreach {case netlist gain corner message} [list \
    no-subckt [prediction_case no_subckt.spice] $prediction_sizer_gain tt {*has no subcircuit sc_integrator} \
    no-cf [prediction_case no_cf.spice] $prediction_sizer_gain tt {no capacitor between out and sum: *} \
    nocorner $prediction_netlist $prediction_sizer_gain nocorner {no corner 'nocorner' in *} \
    no-corner-rows $prediction_netlist [prediction_case gain_no_tt.gain] tt {*has fewer than two levels for corner tt} \
    garbled-gain $prediction_netlist [prediction_case gain_garbled.gain] tt {*:11: '6O' is not a number} \
    repeated-level $prediction_netlist [prediction_case gain_repeated.gain] tt {*gives corner tt the level 0.55 V twice} \
] {
    test prediction-coeff-error-$case "prediction::coeff refuses $case" -body {
        prediction::coeff $netlist $gain $corner
    } -returnCodes error -match glob -result $message
}

# one_plate_bottom leaves Cs between vcm and cs_bot, so the bench's own rows
# must still get their figures while the prediction reads no coefficient
test prediction-no-cs {a netlist without Cs predicts a coefficient of zero, and the post script still prints} -body {
    set run [prediction_log no_cs {{coeff_dev_pct = -0.2}}]
    lassign [prediction_post coeff $run [prediction_case no_coupling.spice] tt [list $prediction_sizer_gain]] code figures
    list $code [dict get $figures predicted_dev_pct] [dict get $figures predict_delta_pct]
} -result {0 -100.0000 99.8000}

# a tenth of the sizer's 962.57 fF and 551.24 fF of node capacitance, so both
# poles of 178.24 MHz and 338.24 MHz fall by 1/1.1
foreach {case file} {flat wiring.spice hierarchy wiring_hierarchy.spice} {
    test prediction-wiring-$case "wiring on the fold nodes and the mirror gate lowers both poles, $case names" -body {
        set params [prediction::settle_params [prediction_case $file] [prediction_case gain_60db.gain] tt 1e-9 100]
        list [format %.2f [expr {[dict get $params fold_pole] / 1e6}]] [format %.2f [expr {[dict get $params mirror_pole] / 1e6}]]
    } -result {162.04 307.49}
}

test prediction-wiring-none {a netlist without the OTA's nets keeps the sizer's poles} -body {
    set params [prediction::settle_params $prediction_netlist [prediction_case gain_60db.gain] tt 1e-9 100]
    list [format %.2f [expr {[dict get $params fold_pole] / 1e6}]] [format %.2f [expr {[dict get $params mirror_pole] / 1e6}]]
} -result {178.24 338.24}

test prediction-settle-error-nocorner {prediction::settle refuses a corner that the limits do not name} -body {
    prediction::settle $prediction_netlist $prediction_sizer_gain nocorner 1e-9
} -returnCodes error -match glob -result {no corner 'nocorner' in *}

test prediction-mim-mult {a MiM with mult=2 counts once, as the kit's subcircuit reads mult only for its mismatch} -body {
    set found [prediction::capacitors [prediction_case mim_mult.spice] sc_integrator [prediction::mim nom]]
    set cs 0.0
    foreach capacitor $found {
        if {[lrange $capacitor 0 1] eq {cs_top cs_bot}} {
            set cs [expr {$cs + [lindex $capacitor 2]}]
        }
    }
    format %.3f [expr {1e15 * $cs}]
} -result 206.045

test prediction-printed-garbled {prediction::printed refuses a garbled figure} -body {
    prediction::printed [file join [prediction_log printed_garbled {{coeff_dev_pct = 1.2.3}}] run.log] coeff_dev_pct
} -returnCodes error -match glob -result {*'coeff_dev_pct = 1.2.3' holds no number}

# by hand

# 180 dB still leaves (Cf + Cd + (Cs + Cc)/2)/(A (Cf + Cd)) = 1.12e-9, so the ratio
# is held to 1e-12 once that share is taken out
test prediction-hand-coupling {at 180 dB the coefficient is (Cs + Cc)/(Cf + Cd) less the 1.12e-9 that the gain leaves} -body {
    set coeff [dict get [prediction::coeff [prediction_case hand_coupling.spice] [prediction_case gain_180db.gain] tt] coeff]
    set cs [expr {979.7e-15 + 48e-15}]
    set cf [expr {3918.7e-15 + 196e-15}]
    set share [expr {($cf + $cs / 2) / (1e9 * $cf)}]
    list [format %.3g [expr {$coeff / ($cs / $cf) - 1}]] \
        [expr {abs($coeff / ($cs / $cf) - 1 + $share) <= 1e-12}]
} -result {-1.12e-09 1}

# phase 2 holds the charge of sum and the top plate: -Cs vin + (Cf + Cx) vx' - Cf vo'
# = (Cs + Cx + Cf) vx - Cf vo with vx = -vo/A, so a cycle gives vo = p vo' + (Cs/D) vin
# with D = Cf + (Cs + Cx + Cf)/A and p = 1 - Cs/(A D); over the bench's 0, +0.4 and
# -0.4 V the coefficient is (Cs/D)(3 - p)/2 = (Cs/D)(1 + Cs/(2 A D)), the gain term
# Cf/D = 1/(1 + (Cf + Cs + Cx)/(A Cf)) with the pole's leak added
test prediction-hand-gain {at 60 dB with 190 fF on sum the error is -0.11721%, the gain term alone -0.12968%} -body {
    set coeff [dict get [prediction::coeff [prediction_case hand_sum.spice] [prediction_case gain_60db.gain] tt] coeff]
    set cs 979.7e-15
    set cf 3918.7e-15
    set cx 190e-15
    set gain 1000.0
    set d [expr {$cf + ($cs + $cx + $cf) / $gain}]
    set hand [expr {($cf / $d) * (1 + $cs / (2 * $gain * $d)) - 1}]
    set term [expr {1 / (1 + ($cf + $cs + $cx) / ($gain * $cf)) - 1}]
    set model [expr {$coeff / ($cs / $cf) - 1}]
    list [format %.5f [expr {100 * $hand}]] [format %.5f [expr {100 * $term}]] \
        [expr {abs($model / $hand - 1) <= 0.01}]
} -result {-0.11721 -0.12968 1}
