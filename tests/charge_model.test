source [file join $::root ricstray.tcl]

proc agree {plates cs cf cx cp gain inputs} {
    set bookkeeping [charge_model::run $plates $cs $cf $cx $cp $gain $inputs]
    set recursion [closed_form::recursion $plates $cs $cf $cx $cp $gain $inputs]
    lindex [ricstray::largest_difference $bookkeeping $recursion] 0
}

set essay {1e-12 4e-12 0.5e-12}

test charge-standalone {the charge model loads and runs alone, with no closed form and no other file} -body {
    set child [interp create]
    $child eval [list source [file join $::root lib charge_model.tcl]]
    set first [$child eval {lindex [charge_model::run two 1e-12 4e-12 0.5e-12 0.3e-12 1000 0.01] 0}]
    set alone [$child eval {namespace exists closed_form}]
    interp delete $child
    set handle [open [file join $::root lib charge_model.tcl]]
    set text [read $handle]
    close $handle
    list [format %.3f [expr {1e3 * $first}]] $alone [regexp -line {^\s*source\s} $text] [string match *closed_form* $text]
} -result {2.496 0 0 0}

test charge-first-cycle {10 mV in with 0.3 pF of stray: 3.245 mV (inverted) and 2.496 mV} -body {
    list [format %.3f [expr {1e3 * [lindex [charge_model::run one {*}$essay 0.3e-12 1000 0.01] 0]}]] \
        [format %.3f [expr {1e3 * [lindex [charge_model::run two {*}$essay 0.3e-12 1000 0.01] 0]}]]
} -result {-3.245 2.496}

test charge-ideal-gain {at A = 1e12 each cycle adds Cs/Cf vin for two plates and -(Cs + Cp)/Cf vin for one} -body {
    set two [charge_model::run two {*}$essay 0.3e-12 1e12 {0.01 0.01 -0.04}]
    set one [charge_model::run one {*}$essay 0.3e-12 1e12 {0.01 0.01 -0.04}]
    set far {}
    foreach value $two expected {0.0025 0.005 -0.005} {
        if {abs($value - $expected) > 1e-12} { lappend far two:$value }
    }
    foreach value $one expected {-0.00325 -0.0065 0.0065} {
        if {abs($value - $expected) > 1e-12} { lappend far one:$value }
    }
    set far
} -result {}

test charge-stray-insensitive {0.3 pF moves the two-plate first step by under 0.01%, the one-plate one by 30%} -body {
    foreach plates {one two} {
        set without [lindex [charge_model::run $plates {*}$essay 0.0 1000 0.01] 0]
        set with [lindex [charge_model::run $plates {*}$essay 0.3e-12 1000 0.01] 0]
        set shift($plates) [expr {abs($with / $without - 1)}]
    }
    list [expr {$shift(two) < 1e-4}] [format %.3f $shift(one)]
} -result {1 0.300}

test charge-no-input {no input leaves every output at zero} -body {
    lsort -unique [charge_model::run two {*}$essay 0.3e-12 1000 [lrepeat 50 0.0]]
} -result 0.0

test charge-one-output-a-cycle {one output for each input, none for none} -body {
    list [llength [charge_model::run one {*}$essay 0.3e-12 1000 [lrepeat 17 0.01]]] \
        [charge_model::run one {*}$essay 0.3e-12 1000 {}]
} -result {17 {}}

test charge-plates-refused {a plates value other than one or two is refused} -body {
    charge_model::run both {*}$essay 0.3e-12 1000 0.01
} -returnCodes error -result {plates must be one or two, not 'both'}

# any sequence, as the coefficient prediction will give it a bench's own
test charge-sequence-sine {a sine of 37 cycles' period over 400 cycles agrees to 1e-9} -body {
    set inputs {}
    for {set n 0} {$n < 400} {incr n} {
        lappend inputs [expr {0.4 * sin(2 * acos(-1) * $n / 37.0 + 0.3)}]
    }
    list [expr {[agree two {*}$essay 0.3e-12 1000 $inputs] <= 1e-9}] \
        [expr {[agree one {*}$essay 0.3e-12 1000 $inputs] <= 1e-9}]
} -result {1 1}

test charge-sequence-alternating {a full-scale input of alternating sign agrees to 1e-9} -body {
    set inputs {}
    for {set n 0} {$n < 400} {incr n} {
        lappend inputs [expr {$n % 2 ? -0.4 : 0.4}]
    }
    list [expr {[agree two {*}$essay 1e-12 398 $inputs] <= 1e-9}] \
        [expr {[agree one {*}$essay 1e-12 398 $inputs] <= 1e-9}]
} -result {1 1}

test charge-sequence-steps {steps of the coeff bench kind, +0.4 V, -0.4 V and rest, agree to 1e-9} -body {
    set inputs [concat [lrepeat 100 0.4] [lrepeat 100 -0.4] [lrepeat 100 0.0] [lrepeat 100 0.1]]
    expr {[agree two 979.6e-15 3.918e-12 0.45e-12 14.77e-15 1000 $inputs] <= 1e-9}
} -result 1

# every case of tests/cases/sweep_cases.txt over 400 cycles
set handle [open [file join $::root tests cases sweep_cases.txt]]
set lines [lsearch -all -inline -not [split [read $handle] \n] {}]
close $handle
set columns [lindex $lines 0]
foreach line [lrange $lines 1 end] {
    set case {}
    foreach column $columns word $line {
        dict set case $column $word
    }
    test sweep-case-[dict get $case name] "[dict get $case name]: charge model and closed form agree to 1e-9 over 400 cycles" -body {
        set numbers {}
        foreach column {cs cf cx cp gain} {
            lappend numbers [units::parse [dict get $case $column]]
        }
        set inputs [lrepeat 400 [units::parse [dict get $case vin]]]
        expr {[agree [dict get $case plates] {*}$numbers $inputs] <= 1e-9}
    } -result 1
}
