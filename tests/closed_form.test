source [file join $::root lib closed_form.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the essay's integrator: 1 pF sampled into 4 pF, 0.5 pF at the OTA input
set essay {1e-12 4e-12 0.5e-12}

test closed-one-plate-tenth {one plate, a stray of a tenth, A = 1000: 9.85%} -body {
    format %.2f [expr {100 * [closed_form::coefficient_error one {*}$essay 0.1e-12 1000]}]
} -result 9.85

test closed-two-plate-tenth {two plates, a stray of a tenth, A = 1000: 0.14% low} -body {
    format %.2f [expr {100 * [closed_form::coefficient_error two {*}$essay 0.1e-12 1000]}]
} -result -0.14

test closed-first-cycle {10 mV in with 0.3 pF of stray: 3.245 mV and 2.496 mV in the first cycle} -body {
    list [format %.3f [expr {-1e3 * [lindex [closed_form::recursion one {*}$essay 0.3e-12 1000 0.01] 0]}]] \
        [format %.3f [expr {1e3 * [lindex [closed_form::recursion two {*}$essay 0.3e-12 1000 0.01] 0]}]]
} -result {3.245 2.496}

test closed-pole {the pole with 0.3 pF of stray is 0.999675 for both arrangements} -body {
    list [format %.6f [closed_form::pole one {*}$essay 0.3e-12 1000]] \
        [format %.6f [closed_form::pole two {*}$essay 0.3e-12 1000]]
} -result {0.999675 0.999675}

test closed-wiring-crossing {the 2 fF rule is 1% at 250 fF} -body {
    close_to [closed_form::wiring_rule 250e-15] 0.01 1e-12
} -result 1

test closed-wiring-sides {just below 250 fF the rule is above 1%, just above it below} -body {
    list [expr {[closed_form::wiring_rule 249.9e-15] > 0.01}] [expr {[closed_form::wiring_rule 250.1e-15] < 0.01}]
} -result {1 1}

test closed-wiring-is-one-plate {the rule is the one-plate error at an ideal gain} -body {
    set errors {}
    foreach cs {10e-15 100e-15 250e-15 10e-12} {
        set cp [expr {2e-15 + 0.002 * $cs}]
        lappend errors [close_to [closed_form::coefficient_error one $cs [expr {4 * $cs}] 0.0 $cp 1e15] \
            [closed_form::wiring_rule $cs] 1e-9]
    }
    set errors
} -result {1 1 1 1}

test closed-one-plate-inverts {the one-plate coefficient is negative, the two-plate one positive} -body {
    list [expr {[closed_form::coefficient one {*}$essay 0.1e-12 1000] < 0}] \
        [expr {[closed_form::coefficient two {*}$essay 0.1e-12 1000] > 0}]
} -result {1 1}

test closed-error-definition {the written-out error is |coeff|/(cs/cf) - 1} -body {
    set far {}
    foreach plates {one two} {
        foreach cp {0.0 0.1e-12 1e-12} {
            foreach gain {100 1000 1e4} {
                set direct [expr {abs([closed_form::coefficient $plates {*}$essay $cp $gain]) / 0.25 - 1}]
                if {![close_to [closed_form::coefficient_error $plates {*}$essay $cp $gain] $direct 1e-9]} {
                    lappend far $plates/$cp/$gain
                }
            }
        }
    }
    set far
} -result {}

test closed-error-high-gain {at A = 1e300 the two-plate error still equals its gain error} -body {
    close_to [expr {-[closed_form::coefficient_error two {*}$essay 0.1e-12 1e300]}] \
        [closed_form::gain_error {*}$essay 0.1e-12 1e300] 1e-3
} -result 1

test closed-gain-error {(1 + (Cx + Cs + Cp)/Cf)/A is 0.14% at a stray of a tenth} -body {
    close_to [closed_form::gain_error {*}$essay 0.1e-12 1000] 0.0014 1e-12
} -result 1

test closed-gain-error-figure-3 {at A = 1e4 the equations give 0.01375, 0.01450 and 0.01625%} -body {
    set values {}
    foreach cp {0.0 0.3e-12 1e-12} {
        lappend values [format %.5f [expr {100 * [closed_form::gain_error {*}$essay $cp 1e4]}]]
    }
    set values
} -result {0.01375 0.01450 0.01625}

test closed-gain-error-within-one-percent {above A = 1000 the gain error is the two-plate error to 1%} -body {
    set far {}
    foreach cp {0.0 0.3e-12 1e-12} {
        foreach gain {1000 1e4 1e5} {
            set exact [expr {-[closed_form::coefficient_error two {*}$essay $cp $gain]}]
            if {![close_to [closed_form::gain_error {*}$essay $cp $gain] $exact 0.01]} {
                lappend far $cp/$gain
            }
        }
    }
    set far
} -result {}

test closed-sensitivities {d coeff / d Cp is near 1/Cf for one plate and Cs/(A Cf^2) for two} -body {
    set step 1e-15
    foreach plates {one two} {
        set slope($plates) [expr {abs([closed_form::coefficient $plates {*}$essay [expr {0.1e-12 + $step}] 1000]
            - [closed_form::coefficient $plates {*}$essay 0.1e-12 1000]) / $step}]
    }
    list [close_to $slope(one) [expr {1 / 4e-12}] 0.005] [close_to $slope(two) [expr {1e-12 / (1000 * 16e-24)}] 0.005] \
        [close_to [expr {$slope(one) / $slope(two)}] 4000 0.005]
} -result {1 1 1}

test closed-leak-pole {pole and leak add up to 1, and the leak is the same for both} -body {
    set leak [closed_form::leak {*}$essay 0.3e-12 1000]
    list [close_to [expr {$leak + [closed_form::pole one {*}$essay 0.3e-12 1000]}] 1 1e-15] \
        [close_to [expr {$leak + [closed_form::pole two {*}$essay 0.3e-12 1000]}] 1 1e-15] \
        [close_to $leak [expr {1.3 / 4005.8}] 1e-12]
} -result {1 1 1}

test closed-memory {the memory is 1/(1 - pole): 4001.5 cycles at a 0.1% stray, 2003.25 at a stray equal to Cs} -body {
    set pole [closed_form::pole two {*}$essay 1e-12 1000]
    list [format %.1f [closed_form::memory {*}$essay 1e-15 1000]] \
        [format %.2f [closed_form::memory {*}$essay 1e-12 1000]] \
        [close_to [closed_form::memory {*}$essay 1e-12 1000] [expr {1 / (1 - $pole)}] 1e-9]
} -result {4001.5 2003.25 1}

test closed-dc-gain {DC gain -A for one plate, A Cs/(Cs + Cp) = 500 for two at a stray equal to Cs} -body {
    list [format %.9g [closed_form::dc_gain one {*}$essay 1e-12 1000.0]] \
        [format %.9g [closed_form::dc_gain two {*}$essay 1e-12 1000.0]]
} -result {-1000 500}

test closed-dc-gain-steady {the DC gain is the coefficient over the leak} -body {
    set far {}
    foreach plates {one two} {
        foreach cp {0.0 0.3e-12 1e-12} {
            set steady [expr {[closed_form::coefficient $plates {*}$essay $cp 1000] / [closed_form::leak {*}$essay $cp 1000]}]
            if {![close_to [closed_form::dc_gain $plates {*}$essay $cp 1000] $steady 1e-12]} {
                lappend far $plates/$cp
            }
        }
    }
    set far
} -result {}

test closed-recursion-steps {each cycle is the pole times the last output plus coefficient times vin} -body {
    set outputs [closed_form::recursion two {*}$essay 0.3e-12 1000 {0.01 -0.02 0.0}]
    set coefficient [closed_form::coefficient two {*}$essay 0.3e-12 1000]
    set pole [closed_form::pole two {*}$essay 0.3e-12 1000]
    set first [expr {0.01 * $coefficient}]
    set second [expr {$pole * $first - 0.02 * $coefficient}]
    list [llength $outputs] [close_to [lindex $outputs 0] $first 1e-15] [close_to [lindex $outputs 1] $second 1e-15] \
        [close_to [lindex $outputs 2] [expr {$pole * $second}] 1e-15]
} -result {3 1 1 1}

test closed-recursion-empty {no input, no output} -body {
    closed_form::recursion two {*}$essay 0.3e-12 1000 {}
} -result {}

test closed-plates-refused {a plates value other than one or two is refused} -body {
    list [catch {closed_form::coefficient three {*}$essay 0.1e-12 1000} message] $message \
        [catch {closed_form::dc_gain {} {*}$essay 0.1e-12 1000}] [catch {closed_form::coefficient_error One {*}$essay 0.1e-12 1000}]
} -result {1 {plates must be one or two, not 'three'} 1 1}
