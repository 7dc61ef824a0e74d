source [file join $::root lib units.tcl]
source [file join $::root lib settle_model.tcl]

set settle_typical {cs 1.0e-12 cf 4.0e-12 cl 1.1e-12 cx 0.2e-12 ctop 16e-15 cbot 22e-15 gm 0.75e-3
    gain 4000 islew_up 43e-6 islew_down 43e-6 fold_pole 180e6 mirror_pole 340e6 rtop 200 rbot 200
    delay 1e-9 tend 300e-9 vstep 0.4 band 1e-4}

proc settle_deck {name} {
    file join $::root tests cases settle_model_$name.sp
}

# the model's keys from the deck's .param lines
proc settle_params {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set params {}
    foreach line [regexp -all -inline -line {^\.param\s.*$} $text] {
        foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            if {$name in $settle_model::keys} {
                dict set params $name [units::parse $value]
            }
        }
    }
    return $params
}

proc settle_spice {name} {
    set folder [file join $::root build tests settle_model $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    file copy [settle_deck $name] $deck

    # progress lines end in a carriage return, and the next line follows it
    catch {exec ngspice -b $deck 2>@1} output
    set handle [open [file join $folder run.out] w]
    puts $handle $output
    close $handle
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

# fold and mirror pole over beta*fu
proc settle_multiples {params} {
    dict with params {}
    set feedback [expr {$cf + $cs + $cx + $ctop}]
    set beta [expr {$cf / $feedback}]
    set loaded [expr {$cl + $cf * ($cs + $cx + $ctop) / $feedback}]
    set crossing [expr {$beta * $gm / (2 * acos(-1) * $loaded)}]
    list [format %.1f [expr {$fold_pole / $crossing}]] [format %.1f [expr {$mirror_pole / $crossing}]]
}

proc settle_near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc settle_against_spice {name} {
    set params [settle_params [settle_deck $name]]
    lassign [settle_spice $name] figures output
    if {![dict exists $figures settle_pos_ns] || ![dict exists $figures settle_neg_ns]} {
        error "no settling figures from ngspice for $name:\n$output"
    }
    set model [settle_model::both $params]
    list {*}[settle_multiples $params] \
        [settle_near [dict get $model settle_pos_ns] [dict get $figures settle_pos_ns] 0.05] \
        [settle_near [dict get $model settle_neg_ns] [dict get $figures settle_neg_ns] 0.05]
}

test settle-standalone {the settling model loads and runs alone, with no other file} -body {
    set child [interp create]
    $child eval [list source [file join $::root lib settle_model.tcl]]
    set settle [$child eval [list settle_model::run $settle_typical]]
    set alone [$child eval {namespace exists units}]
    interp delete $child
    set handle [open [file join $::root lib settle_model.tcl]]
    set text [read $handle]
    close $handle
    list [expr {[dict get $settle settle_ns] > 10 && [dict get $settle settle_ns] < 50}] $alone \
        [regexp -line {^\s*source\s} $text]
} -result {1 0 0}

# fold at the multiple and mirror at twice it, both signs in one deck
test settle-spice-poles-2p5 {poles at 2.5 and 5 times beta*fu, 0.5 kohm switches: both signs within 5% of ngspice} -body {
    settle_against_spice poles_2p5
} -result {2.5 5.0 1 1}

test settle-spice-poles-4 {poles at 4 and 8 times beta*fu, 0.5 kohm switches: both signs within 5% of ngspice} -body {
    settle_against_spice poles_4
} -result {4.0 8.0 1 1}

test settle-spice-poles-10 {poles at 10 and 20 times beta*fu, 0.5 kohm switches: both signs within 5% of ngspice} -body {
    settle_against_spice poles_10
} -result {10.0 20.0 1 1}

test settle-spice-slew {8 uA each way, slewing for most of the step: both signs within 5% of ngspice} -body {
    set slewing [dict get [settle_model::both [settle_params [settle_deck slew]]] settle_ns]
    set linear [dict get [settle_model::both [settle_params [settle_deck poles_4]]] settle_ns]
    concat [settle_against_spice slew] [expr {$slewing > 2 * $linear}]
} -result {4.0 8.0 1 1 1}

test settle-spice-slew-unequal {8 uA up and 20 uA down: each sign within 5% of ngspice} -body {
    settle_against_spice slew_unequal
} -result {4.0 8.0 1 1}

# a positive step pulls the summing node down, which the up current limits
test settle-slower-positive {with less current up the positive step is slower and is the one taken} -body {
    set result [settle_model::both [dict replace $settle_typical islew_up 8e-6 islew_down 20e-6 tend 200e-9]]
    dict with result {}
    list [expr {$settle_pos_ns > 1.2 * $settle_neg_ns}] [expr {$settle_ns == $settle_pos_ns}]
} -result {1 1}

test settle-slower-negative {with less current down the negative step is slower and is the one taken} -body {
    set result [settle_model::both [dict replace $settle_typical islew_up 20e-6 islew_down 8e-6 tend 200e-9]]
    dict with result {}
    list [expr {$settle_neg_ns > 1.2 * $settle_pos_ns}] [expr {$settle_ns == $settle_neg_ns}]
} -result {1 1}

test settle-sign-given {a negative vstep given to both still gives the positive step as settle_pos_ns} -body {
    set params [dict replace $settle_typical islew_up 8e-6 islew_down 20e-6 tend 200e-9]
    expr {[settle_model::both $params] eq [settle_model::both [dict replace $params vstep -0.4]]}
} -result 1

test settle-missing-key {a missing key is named} -body {
    settle_model::run [dict remove $settle_typical cbot]
} -returnCodes error -result {settle_model: key 'cbot' is missing}

test settle-missing-key-both {both names a missing vstep} -body {
    settle_model::both [dict remove $settle_typical vstep]
} -returnCodes error -result {settle_model: key 'vstep' is missing}

test settle-garbled-number {a garbled number is named} -body {
    settle_model::run [dict replace $settle_typical gm 0.75e-3x]
} -returnCodes error -result {settle_model: key 'gm' is not a number: '0.75e-3x'}

test settle-not-finite {a value that is not finite is refused} -body {
    settle_model::run [dict replace $settle_typical gain Inf]
} -returnCodes error -result {settle_model: key 'gain' is not a number: 'Inf'}

test settle-zero-capacitance {a zero capacitance is refused} -body {
    settle_model::run [dict replace $settle_typical ctop 0]
} -returnCodes error -result {settle_model: key 'ctop' must be above zero, not 0}

test settle-negative-resistance {a negative switch resistance is refused} -body {
    settle_model::run [dict replace $settle_typical rbot -200]
} -returnCodes error -result {settle_model: key 'rbot' must be above zero, not -200}

test settle-negative-delay {a negative delay is refused} -body {
    settle_model::run [dict replace $settle_typical delay -1e-9]
} -returnCodes error -result {settle_model: key 'delay' must not be negative, not -1e-9}

test settle-delay-past-end {a delay at tend is refused} -body {
    settle_model::run [dict replace $settle_typical delay 300e-9]
} -returnCodes error -result {settle_model: key 'delay' must be less than tend = 300e-9, not 300e-9}

test settle-unknown-key {a misspelt key is refused} -body {
    settle_model::run [dict replace $settle_typical rbott 200]
} -returnCodes error -result {settle_model: unknown key 'rbott'}

test settle-never-leaves {a band of 1 V around a 0.1 V step is never left, which is an error} -body {
    settle_model::run [dict replace $settle_typical band 1.0 tend 50e-9]
} -returnCodes error -match glob -result {settle_model: vo never leaves the band of 1.0 V around its final value *}

# at t = 0 the bottom plate falls by 0.4 V through Cs into cs_top, cx, ctop
# and cf in series with cl, which kicks vo to -0.1509 V; the final value is
# 0.1 V / (1 + 1/(A beta)) = 0.09997 V, so vo moves 0.2509 V, and with beta =
# 0.7669, cl_eff = 2.0325 pF and tau = 3.534 ns it settles at
# tau ln(0.2509 V / 0.1 mV) = 27.66 ns
test settle-single-pole {with tiny switches, no delay, far poles and no slewing the settling is 27.66 ns within 1%} -body {
    set params [dict replace $settle_typical rtop 1 rbot 1 delay 0 fold_pole 45.04e9 mirror_pole 45.04e9 \
        islew_up 1 islew_down 1 tend 100e-9]
    dict with params {}
    set kick [expr {-$cf / ($cf + $cl) * $cs * $vstep / ($cs + $ctop + $cx + $cf * $cl / ($cf + $cl))}]
    set beta [expr {$cf / ($cf + $cs + $cx + $ctop)}]
    set final [expr {$cs / $cf * $vstep / (1 + 1 / ($gain * $beta))}]
    set loaded [expr {$cl + $cf * ($cs + $cx + $ctop) / ($cf + $cs + $cx + $ctop)}]
    set tau [expr {$loaded / ($beta * $gm)}]
    set hand [expr {1e9 * $tau * log(($final - $kick) / $band)}]
    set model [settle_model::run $params]
    list [format %.2f $hand] [settle_multiples $params] [settle_near [dict get $model settle_ns] $hand 0.01] \
        [settle_near [dict get $model final_v] $final 1e-6]
} -result {27.66 {1000.1 1000.1} 1 1}
