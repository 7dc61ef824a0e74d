# ricstray.tcl strays on stand-in extractions

proc strays_run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root ricstray.tcl] strays {*}$args} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $code $output
}

proc strays_case {name} {
    file join $::root tests cases strays_$name.spice
}

test strays-known {known sums to vss, vdd and vcm, both orders of a capacitor's nets, devices passed over} -body {
    strays_run [strays_case known]
} -result {0 {cs_bot_stray_ff = 15.000
cs_top_stray_ff = 4.000
sum_stray_ff = 3.000
cs_bot_to_vin_ff = 2.000
cs_bot_to_vout_ff = 1.000
cs_bot_to_sum_ff = 0.750
cs_top_to_sum_ff = 6.000}}

test strays-listed-pair-once {a coupling between two listed nets is printed once, its two pieces added} -body {
    lassign [strays_run [strays_case known]] code output
    list [regexp -all {cs_bot_to_sum_ff|sum_to_cs_bot_ff} $output] [regexp {cs_bot_to_sum_ff = 0\.750} $output]
} -result {1 1}

test strays-missing-net {a netlist with no capacitor on cs_top stops with a message} -body {
    strays_run [strays_case no_top]
} -result {1 {ricstray: net cs_top has no capacitor in the netlist}}

test strays-unparsed {a line of an unknown element kind stops with its line number} -body {
    lassign [strays_run [strays_case unparsed]] code output
    list $code [string match {ricstray: *strays_unparsed.spice:11: unparsed line: Q1 cs_bot vss} $output]
} -result {1 1}

test strays-garbled-value {a capacitance that is no number stops} -body {
    lassign [strays_run [strays_case garbled]] code output
    list $code [string match {ricstray: *strays_garbled.spice:8: unparsed capacitance 'three'*} $output]
} -result {1 1}

test strays-unreadable {a netlist that is not there stops} -body {
    strays_run [file join $::root tests cases nofile.spice]
} -result [list 1 "ricstray: no readable netlist [file join $::root tests cases nofile.spice]"]

test strays-no-argument {strays without a netlist stops with the usage} -body {
    lassign [strays_run] code output
    list $code [string match {ricstray: strays takes one extracted netlist*} $output]
} -result {1 1}

test strays-named-nets {nets named after the netlist replace the three, in their order} -body {
    strays_run [strays_case no_top] sum cs_bot
} -result {0 {sum_stray_ff = 3.000
cs_bot_stray_ff = 15.000
sum_to_cs_bot_ff = 6.750
cs_bot_to_vin_ff = 2.000
cs_bot_to_vout_ff = 1.000}}
