source [file join $::root ricstray.tcl]

# the ota command as its own process, read back later by sizer_finish
proc sizer_start {name args} {
    set folder [file join $::root build tests ota $name]
    file delete -force $folder
    file mkdir $folder
    set command [list [info nameofexecutable] [file join $::root ricstray.tcl] ota {*}$args -out $folder]
    set channel [open |[list {*}$command 2> [file join $folder stderr.txt]] r]
    return [list $channel $folder]
}

proc sizer_finish {run} {
    lassign $run channel folder
    set output [read $channel]
    set code 0
    if {[catch {close $channel} failure options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
    }
    return [dict create code $code output $output message [sizer_read [file join $folder stderr.txt]]]
}

proc sizer_read {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

proc sizer_ready {} {
    if {$::sizer_failure ne ""} {
        error $::sizer_failure
    }
}

# empty when within the fraction, else both values
proc sizer_apart {name value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ""
    }
    return "$name $value, not $expected"
}

proc sizer_keep {name command code result operation} {
    set ::$name $result
}

# tables, then the committed case; the command runs in this process, since a
# second process would spend most of the file's time loading the tables again,
# and its design and figures are kept on their way out so that it sizes once
set sizer_failure ""
set sizer_again [file join $::root build tests ota again]
if {[catch {exec timeout 900 make -C $::root -j4 tables 2>@1} sizer_output]} {
    set sizer_failure "make tables failed: $sizer_output"
} else {
    set sizer_fast_run [sizer_start fast -fclk 10g -settle 1e-3 -cload from_coeff]
    file delete -force $sizer_again
    trace add execution ota_sizer::size leave [list sizer_keep sizer_design]
    trace add execution ota_sizer::predict leave [list sizer_keep sizer_figures]
    if {[catch {
        ricstray::ota [ricstray::Options ota [list -fclk 10meg -settle 1e-3 -cload from_coeff -out $sizer_again]]
    } sizer_output]} {
        set sizer_failure "the committed case fails: $sizer_output"
    }
    trace remove execution ota_sizer::size leave [list sizer_keep sizer_design]
    trace remove execution ota_sizer::predict leave [list sizer_keep sizer_figures]
    set sizer_fast [sizer_finish $sizer_fast_run]
}

# worst
foreach {sense expected} {largest ss_hot least tt} {
    test ota_sizer-worst-$sense "the $sense figure is the same corner in either order" -body {
        list [ota_sizer::worst {tt 1 ss_hot 3 ff_cold 2} $sense] [ota_sizer::worst {ff_cold 2 ss_hot 3 tt 1} $sense]
    } -result [list $expected $expected]
}

test ota_sizer-worst-tie {the first listed wins a tie} -body {
    list [ota_sizer::worst {tt 2 ss_hot 2}] [ota_sizer::worst {ss_hot 2 tt 2}]
} -result {tt ss_hot}

test ota_sizer-worst-empty {no corners fail} -body {
    ota_sizer::worst {}
} -returnCodes error -result {no corner to choose from}

# tail margins
test ota_sizer-tail-inside {51 mV over vdsat passes, at rest and unbalanced} -body {
    list [ota_sizer::tail_check 0.051 0.060] [ota_sizer::tail_check 0.060 0.051]
} -result {{} {}}

foreach {position rest unbalanced} {rest 0.049 0.060 imbalance 0.060 0.049} {
    test ota_sizer-tail-past-$position "49 mV over vdsat with the pair at $position fails" -body {
        ota_sizer::tail_check $rest $unbalanced
    } -returnCodes error -result "the tail keeps 49.0 mV over vdsat at ss_cold with the pair at $position, under the 50 mV it needs"
}

# clock limit
test ota_sizer-fclk-limit {within 5% of the largest -fclk that sizes, 1.1 times it fails on the input pair and 0.9 times it sizes} -body {
    sizer_ready
    set low 10e6
    set high 10e9
    while {$high > 1.05 * $low} {
        set middle [expr {sqrt($low * $high)}]
        if {[catch {ota_sizer::size $middle 1e-3 from_coeff}]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    puts [format "ota sizer: -fclk sizes up to %.4g Hz" $low]
    list [catch {ota_sizer::size [expr {1.1 * $low}] 1e-3 from_coeff} message] \
        [string match "the input pair * gm = * at ss_hot, which -fclk *" $message] \
        [catch {ota_sizer::size [expr {0.9 * $low}] 1e-3 from_coeff}]
} -result {1 1 0}

test ota_sizer-command-fast {-fclk 10g exits 1 on the input pair, with nothing on stdout} -body {
    sizer_ready
    list [dict get $sizer_fast code] [string match "ricstray: the input pair cannot give gm = *" [dict get $sizer_fast message]] \
        [dict get $sizer_fast output]
} -result {1 1 {}}

# committed files
test ota_sizer-command-again {the committed arguments write design/ota_fc.spice and .predict again, byte for byte} -body {
    sizer_ready
    set differ {}
    foreach name {ota_fc.spice ota_fc.predict} {
        if {[sizer_read [file join $sizer_again $name]] ne [sizer_read [file join $::root design $name]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

# written netlist
test ota_sizer-netlist-lengths {every device has w, l and nf; pair at 0.5, tail 1, fold 2, cascodes and mirror 1} -body {
    sizer_ready
    set lengths {}
    set bare {}
    foreach line [split [sizer_read [file join $sizer_again ota_fc.spice]] \n] {
        if {[string index $line 0] ne "x"} {
            continue
        }
        if {[regexp { w=[0-9.]+ l=([0-9.]+) nf=[0-9]+ } $line -> length]} {
            dict set lengths [lindex $line 0] $length
        } else {
            lappend bare [lindex $line 0]
        }
    }
    list $bare [lmap name {xm1 xm2 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm13} {dict get $lengths $name}]
} -result {{} {0.5 0.5 1 2 2 1 1 1 1 1 1}}

test ota_sizer-predict-gain {the gain at 0.9 V at ss_hot is the ss_hot row of the written prediction} -body {
    sizer_ready
    set gain [format %.4g [expr {20 * log10([dict get [ota_sizer::Point ss_hot $sizer_design 0.9] gain])}]]
    set lines [split [sizer_read [file join $sizer_again ota_fc.predict]] \n]
    set row [lsearch -inline -index 0 $lines ss_hot]
    set written [lindex $row [lsearch [lindex $lines 1] gain_db]]
    expr {$written eq $gain ? "same" : "$written written, $gain computed"}
} -result same

# a load past the one from the coefficient needs more gm
test ota_sizer-larger-load {5% more load than from_coeff gives a wider input pair} -body {
    sizer_ready
    set larger [ota_sizer::size 10e6 1e-3 [expr {1.05 * [dict get $sizer_design load]}]]
    set widths [lmap design [list $sizer_design $larger] {lindex [dict get $design sizes input] 0}]
    expr {[lindex $widths 1] > [lindex $widths 0] ? "wider" : "widths $widths"}
} -result wider

# 3 pF is past the pair at 10 MHz, and its message should give the gm that the load asks
test ota_sizer-load-message {-cload 3p fails, naming about 3 pF over the load times the committed gm} -body {
    sizer_ready
    set code [catch {ota_sizer::size 10e6 1e-3 3e-12} message]
    if {![regexp {gm = (\S+) S} $message -> gm]} {
        error "no gm in '$message'"
    }
    set asked [expr {[dict get $sizer_design gm] * 3e-12 / [dict get $sizer_design load]}]
    list $code [sizer_apart gm $gm $asked 0.1]
} -result {1 {}}

# missing table
test ota_sizer-missing-table {without tables the sizer names make tables} -setup {
    set sizer_root $gmid::root
    set gmid::root [file join $::root build tests ota no-tables]
} -body {
    ota_sizer::size 10e6 1e-3 from_coeff
} -cleanup {
    set gmid::root $sizer_root
} -returnCodes error -match glob -result {no gm/ID table */build/tests/ota/no-tables/build/gmid/ss_hot/nfet_10.csv; make tables builds it}

# a finger width or a triode width that make tables does not sweep
foreach {name variable value table} {
    finger finger {nfet 12 pfet 20} nfet_12
    triode nfet_triode {2 2} nfet_2
} {
    test ota_sizer-unswept-$name "a $name width without a table stops the sizer on $table" -setup {
        sizer_ready
        set sizer_kept [set ota_sizer::$variable]
        set ota_sizer::$variable $value
    } -body {
        ota_sizer::predict [ota_sizer::size 10e6 1e-3 from_coeff]
    } -cleanup {
        set ota_sizer::$variable $sizer_kept
    } -returnCodes error -match glob -result "no gm/ID table */build/gmid/*/$table.csv; make tables builds it"
}

# quantization to whole fingers: nfet 10 um, pfet 20 um
foreach {name device width expected} {
    under nfet 29.9 {30 3}
    whole nfet 30 {30 3}
    within nfet 30.00001 {30 3}
    over nfet 30.1 {40 4}
    below nfet 4 {10 1}
    pfet-over pfet 180.5 {200 10}
} {
    test ota_sizer-fingers-$name "$width um of $device draws [lindex $expected 1] fingers" -body {
        ota_sizer::Fingers $device $width
    } -result $expected
}

foreach {name device width message} {
    zero nfet 0 {a nfet width must be a positive number of um, not '0'}
    garbled pfet 12um {a pfet width must be a positive number of um, not '12um'}
    device nokit 10 {no finger width for device 'nokit'}
} {
    test ota_sizer-fingers-$name "a width of '$width' for $device fails" -body {
        ota_sizer::Fingers $device $width
    } -returnCodes error -result $message
}

# every drawn finger is as wide as a table that make tables sweeps
test ota_sizer-netlist-fingers {each device's w over nf is its type's finger width, or a triode width} -body {
    sizer_ready
    set wrong {}
    foreach line [split [sizer_read [file join $sizer_again ota_fc.spice]] \n] {
        if {![regexp {^(x\S+) .* sky130_fd_pr__(\w+)_01v8 w=(\S+) l=(\S+) nf=(\d+) } $line -> name device w l nf]} {
            continue
        }
        set finger [expr {$w / $nf}]
        set allowed [list [dict get $ota_sizer::finger $device] [lindex [set ota_sizer::${device}_triode] 0]]
        if {[lsearch -real $allowed $finger] < 0} {
            lappend wrong "$name $w/$nf"
        }
    }
    set wrong
} -result {}

# by hand at tt
test ota_sizer-hand-tt {the tt ugf is gm / (2 pi CL) and the slew rate the tail current over CL} -body {
    sizer_ready
    set point [ota_sizer::Point tt $sizer_design 0.9]
    set load [dict get $sizer_design load]
    set figures [dict get $sizer_figures tt]
    concat [sizer_apart ugf [expr {1e6 * [dict get $figures ugf_mhz]}] \
            [expr {[dict get $point input gm] / (2 * acos(-1) * $load)}] 1e-6] \
        [sizer_apart slew [expr {1e6 * [dict get $figures slew_v_per_us]}] [expr {[dict get $point tail] / $load}] 1e-6]
} -result {}
