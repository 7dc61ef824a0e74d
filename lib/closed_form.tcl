namespace eval closed_form {
    namespace export coefficient coefficient_error gain_error leak pole memory dc_gain wiring_rule recursion
}

proc closed_form::Plates {plates} {
    if {$plates ni {one two}} {
        error "plates must be one or two, not '$plates'"
    }
}

# terms of vo[n]*left = vo[n-1]*right + input*vin[n], charge conserved at the
# summing node; the one-plate circuit has its single stray in the input term
# and inverts
proc closed_form::Terms {plates cs cf cx cp gain} {
    Plates $plates
    set left [expr {$cf + ($cf + $cx + $cs + $cp) / $gain}]
    set right [expr {$cf + ($cf + $cx) / $gain}]
    set input [expr {$plates eq "one" ? -($cs + $cp) : $cs}]
    return [list $left $right $input]
}

proc closed_form::coefficient {plates cs cf cx cp gain} {
    lassign [Terms $plates $cs $cf $cx $cp $gain] left right input
    expr {$input / $left}
}

# relative error of the coefficient's magnitude against cs/cf, written out in
# ratios to cf because the difference of two near-equal ratios keeps few digits
# and the gain term in farads falls below double range at a very high gain
proc closed_form::coefficient_error {plates cs cf cx cp gain} {
    Plates $plates
    set ratio [expr {$cs / $cf}]
    set stray [expr {$plates eq "one" ? $cp / $cf : 0.0}]
    set correction [expr {(1.0 + ($cx + $cs + $cp) / $cf) / $gain}]
    expr {($stray - $ratio * $correction) / ($ratio * (1.0 + $correction))}
}

proc closed_form::gain_error {cs cf cx cp gain} {
    expr {(1.0 + ($cx + $cs + $cp) / $cf) / $gain}
}

proc closed_form::leak {cs cf cx cp gain} {
    expr {($cs + $cp) / ($gain * $cf + $cf + $cx + $cs + $cp)}
}

proc closed_form::pole {plates cs cf cx cp gain} {
    lassign [Terms $plates $cs $cf $cx $cp $gain] left right
    expr {$right / $left}
}

# 1/(1 - pole), taken as 1/leak since 1 - pole is the leak exactly and the
# subtraction would keep few digits at a high gain
proc closed_form::memory {cs cf cx cp gain} {
    expr {1.0 / [leak $cs $cf $cx $cp $gain]}
}

proc closed_form::dc_gain {plates cs cf cx cp gain} {
    Plates $plates
    expr {$plates eq "one" ? -$gain : $gain * $cs / ($cs + $cp)}
}

# one-plate error of 2 fF of wiring and a 0.2% top-plate stray, ideal amplifier
proc closed_form::wiring_rule {cs} {
    expr {0.002 + 2e-15 / $cs}
}

proc closed_form::recursion {plates cs cf cx cp gain inputs} {
    set coefficient [coefficient $plates $cs $cf $cx $cp $gain]
    set pole [pole $plates $cs $cf $cx $cp $gain]
    set output 0.0
    set outputs {}
    foreach vin $inputs {
        set output [expr {$pole * $output + $coefficient * $vin}]
        lappend outputs $output
    }
    return $outputs
}
