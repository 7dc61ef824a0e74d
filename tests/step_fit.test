# the step_fit deck on a stand-in, and its post on the raw file it writes
proc step_fit_run {name netlist {changes {}}} {
    set folder [file join $::root build tests step_fit $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches step_fit.sp]]
    set text [string map [list {$ROOT} $::root] [read $source]]
    close $source
    set text [string map $changes $text]
    set lines [split $text \n]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1}
    cd $here
    set code [catch {exec tclsh [file join $::root benches step_fit.tcl] [file join $folder step_fit.raw] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $code $figures $output]
}

proc step_fit_case {name} {
    file join $::root tests cases integrator_$name.spice
}

# by hand: each cycle moves vout by 0.251225 x input + the step
test step_fit-plus {a step of +1.5 mV and a coefficient of 0.251225 are read back from 16 cycles} -body {
    lassign [step_fit_run plus [step_fit_case step_fit_plus]] code figures
    list $code [dict get $figures cycles_fitted] \
        [expr {abs([dict get $figures step_fit_mv] - 1.5) < 0.01}] \
        [expr {abs([dict get $figures coeff_fit] - 0.251225) < 2e-5}]
} -result {0 16 1 1}

test step_fit-minus {a step of -1.5 mV reads negative, with the same coefficient} -body {
    lassign [step_fit_run minus [step_fit_case step_fit_minus]] code figures
    list $code [expr {abs([dict get $figures step_fit_mv] + 1.5) < 0.01}] \
        [expr {abs([dict get $figures coeff_fit] - 0.251225) < 2e-5}]
} -result {0 1 1}

test step_fit-no-raw {a run that writes no raw file prints no figure and fails} -body {
    lassign [step_fit_run no-raw [step_fit_case step_fit_plus] {"write step_fit.raw" "echo no raw"}] code figures output
    list $code [dict exists $figures step_fit_mv] [regexp {no readable raw file} $output]
} -result {1 0 1}

test step_fit-one-sign {a raw file with vin held at vcm - 0.2 V throughout fails on its blocks} -body {
    lassign [step_fit_run one-sign [step_fit_case step_fit_plus] \
        {"vvin vin 0 pwl(0 0.9 205n 0.9 206n 0.7 1005n 0.7 1006n 1.1)" "vvin vin 0 0.7"}] code figures output
    list $code [dict exists $figures step_fit_mv] [regexp {where two of opposite sign were expected} $output]
} -result {1 0 1}
