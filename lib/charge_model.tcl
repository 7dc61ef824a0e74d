namespace eval charge_model {
    namespace export run
}

# capacitors as {name value node_a node_b}, and for each phase the nodes that
# its switches join to a net (vin, gnd or sum); sum and out are never switched
proc charge_model::Circuit {plates cs cf cx cp} {
    set amplifier [list [list cf $cf sum out] [list cx $cx sum gnd]]
    switch -- $plates {
        one {
            set capacitors [list [list cs $cs top gnd] [list cp $cp top gnd]]
            set phase1 {top vin}
            set phase2 {top sum}
        }
        two {
            set capacitors [list [list cs $cs left right] [list cp $cp right gnd]]
            set phase1 {left vin right gnd}
            set phase2 {left gnd right sum}
        }
        default {
            error "plates must be one or two, not '$plates'"
        }
    }
    return [list [concat $capacitors $amplifier] $phase1 $phase2]
}

proc charge_model::Net {phase node} {
    if {[dict exists $phase $node]} {
        return [dict get $phase $node]
    }
    return $node
}

# voltage of a net with the summing node at vx and the OTA holding vo = -A*vx
proc charge_model::Voltage {net vx vin gain} {
    switch -- $net {
        gnd { return 0.0 }
        vin { return $vin }
        sum { return $vx }
        out { return [expr {0.0 - $gain * $vx}] }
    }
    error "no voltage for net '$net'"
}

# charge on the plates that sit on the summing node in this phase
proc charge_model::Charge {capacitors state phase} {
    set charge 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name value a b
        lassign [dict get $state $name] va vb
        if {[Net $phase $a] eq "sum"} {
            set charge [expr {$charge + $value * ($va - $vb)}]
        }
        if {[Net $phase $b] eq "sum"} {
            set charge [expr {$charge + $value * ($vb - $va)}]
        }
    }
    return $charge
}

proc charge_model::Place {capacitors phase vx vin gain} {
    set state {}
    foreach capacitor $capacitors {
        lassign $capacitor name value a b
        dict set state $name [list \
            [Voltage [Net $phase $a] $vx $vin $gain] \
            [Voltage [Net $phase $b] $vx $vin $gain]]
    }
    return $state
}

# one value of vin a cycle; returns vo at the end of each phase 2
proc charge_model::run {plates cs cf cx cp gain inputs} {
    lassign [Circuit $plates $cs $cf $cx $cp] capacitors phase1 phase2

    # discharged at the start
    set state {}
    foreach capacitor $capacitors {
        dict set state [lindex $capacitor 0] {0.0 0.0}
    }

    set outputs {}
    foreach vin $inputs {
        # phase 1: plates switched to a source follow it, the rest keep their voltages
        foreach capacitor $capacitors {
            lassign $capacitor name value a b
            lassign [dict get $state $name] va vb
            if {[dict exists $phase1 $a]} {
                set va [Voltage [dict get $phase1 $a] 0.0 $vin 0.0]
            }
            if {[dict exists $phase1 $b]} {
                set vb [Voltage [dict get $phase1 $b] 0.0 $vin 0.0]
            }
            dict set state $name [list $va $vb]
        }

        # phase 2: the joined plates keep their charge, which is linear in vx,
        # so two trial voltages give the one that conserves it
        set held [Charge $capacitors $state $phase2]
        set at_zero [Charge $capacitors [Place $capacitors $phase2 0.0 $vin $gain] $phase2]
        set at_one [Charge $capacitors [Place $capacitors $phase2 1.0 $vin $gain] $phase2]
        set vx [expr {($held - $at_zero) / ($at_one - $at_zero)}]
        set state [Place $capacitors $phase2 $vx $vin $gain]

        lappend outputs [lindex [dict get $state cf] 1]
    }
    return $outputs
}

# voltage of a net of the network: vx on sum, vo on out
proc charge_model::Level {net vin vx vo} {
    switch -- $net {
        gnd { return 0.0 }
        vin { return $vin }
        sum { return $vx }
        out { return $vo }
    }
    error "no voltage for net '$net'"
}

proc charge_model::Set {capacitors phase vin vx vo} {
    set state {}
    foreach capacitor $capacitors {
        lassign $capacitor name value a b
        dict set state $name [list \
            [Level [Net $phase $a] $vin $vx $vo] \
            [Level [Net $phase $b] $vin $vx $vo]]
    }
    return $state
}

# the output that holds the charge of the sum island, with vx = transfer(vo);
# the charge falls as vo rises, so a secant search converges in a few steps
proc charge_model::Solve {capacitors phase vin held transfer start} {
    set lower [expr {$start - 0.2}]
    set upper [expr {$start + 0.2}]
    set f_lower [expr {[Charge $capacitors [Set $capacitors $phase $vin [{*}$transfer $lower] $lower] $phase] - $held}]
    set f_upper [expr {[Charge $capacitors [Set $capacitors $phase $vin [{*}$transfer $upper] $upper] $phase] - $held}]
    for {set pass 0} {$pass < 60} {incr pass} {
        if {$f_upper == $f_lower} break
        set vo [expr {$upper - $f_upper * ($upper - $lower) / ($f_upper - $f_lower)}]
        set f [expr {[Charge $capacitors [Set $capacitors $phase $vin [{*}$transfer $vo] $vo] $phase] - $held}]
        lassign [list $upper $f_upper $vo $f] lower f_lower upper f_upper
        if {abs($upper - $lower) < 1e-15} {
            return $vo
        }
    }
    if {abs($upper - $lower) > 1e-12} {
        error "the charge of the summing node was not met within 60 steps"
    }
    return $upper
}

# named capacitors between nodes that each phase joins to gnd, vin or sum,
# besides sum and out themselves; the amplifier holds vx = transfer(vo), so
# every phase conserves the charge of the plates on sum. Every capacitor is
# discharged at the start, as after a reset at vcm, and vo is returned at the
# end of the last phase of each cycle.
proc charge_model::run_network {capacitors phases inputs transfer} {
    set state {}
    foreach capacitor $capacitors {
        dict set state [lindex $capacitor 0] {0.0 0.0}
    }
    set vo 0.0
    set outputs {}
    foreach vin $inputs {
        foreach phase $phases {
            set held [Charge $capacitors $state $phase]
            set vo [Solve $capacitors $phase $vin $held $transfer $vo]
            set state [Set $capacitors $phase $vin [{*}$transfer $vo] $vo]
        }
        lappend outputs $vo
    }
    return $outputs
}
