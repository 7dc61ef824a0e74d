set ricstray_root [file dirname [file normalize [info script]]]
source [file join $ricstray_root lib units.tcl]
source [file join $ricstray_root lib closed_form.tcl]
source [file join $ricstray_root lib charge_model.tcl]
source [file join $ricstray_root lib ota_sizer.tcl]
source [file join $ricstray_root lib strays.tcl]
source [file join $ricstray_root lib prediction.tcl]

namespace eval ricstray {
    # required options, then optional ones with their defaults
    variable commands {
        coeff {{cs cf cp} {cx 0.5p gain 1000 plates two}}
        sweep {{cs cf cp vin cycles} {cx 0.5p gain 1000 plates two}}
        ota {{fclk settle cload} {out design}}
        predict {{netlist gain corner} {lag 1n}}
    }
    variable usage "usage: tclsh ricstray.tcl coeff -cs C -cf C -cp C \[-cx C -gain A -plates one|two\]
       tclsh ricstray.tcl sweep -cs C -cf C -cp C -vin V -cycles N \[-cx C -gain A -plates one|two\]
       tclsh ricstray.tcl ota -fclk F -settle E -cload from_coeff|C \[-out FOLDER\]
       tclsh ricstray.tcl strays NETLIST \[NET ...\]
       tclsh ricstray.tcl predict -netlist FILE -gain FILE -corner NAME \[-lag T\]"
}

proc ricstray::Value {command name text} {
    if {$command eq "predict" && $name in {netlist gain}} {
        if {![file readable $text]} {
            error "-$name: no readable file '$text'"
        }
        return $text
    }
    switch -- $name {
        plates {
            if {$text ni {one two}} {
                error "-plates must be one or two, not '$text'"
            }
            return $text
        }
        out - corner {
            return $text
        }
        cload {
            if {$text eq "from_coeff"} {
                return $text
            }
        }
        cycles {
            if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
                error "-cycles must be a whole number of at least 1, not '$text'"
            }
            return [scan $text %d]
        }
    }

    if {[catch {units::parse $text} value]} {
        error "-$name: $value"
    }
    switch -- $name {
        cs - cf - gain - fclk - cload {
            if {$value <= 0} {
                error "-$name must be above zero, not '$text'"
            }
        }
        settle {
            if {$value <= 0 || $value >= 1} {
                error "-settle must lie between 0 and 1, not '$text'"
            }
        }
        cp - cx - lag {
            if {$value < 0} {
                error "-$name must not be below zero, not '$text'"
            }
        }
    }
    return $value
}

proc ricstray::Options {command arguments} {
    variable commands
    lassign [dict get $commands $command] required defaults
    set known [concat $required [dict keys $defaults]]

    set given {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || $name ni $known} {
            error "$command: unknown option '$flag'"
        }
        if {[dict exists $given $name]} {
            error "$command: -$name given twice"
        }

        # a negative -vin starts with a dash, so only an option name counts as missing
        set next [lindex $arguments 0]
        if {![llength $arguments] || ([string index $next 0] eq "-" && [string range $next 1 end] in $known)} {
            error "$command: -$name has no value"
        }
        set arguments [lassign $arguments text]
        dict set given $name $text
    }

    foreach name $required {
        if {![dict exists $given $name]} {
            error "$command: -$name is required"
        }
    }
    set options {}
    foreach name $known {
        if {[dict exists $given $name]} {
            dict set options $name [Value $command $name [dict get $given $name]]
        } else {
            dict set options $name [Value $command $name [dict get $defaults $name]]
        }
    }
    return $options
}

proc ricstray::Case {options} {
    set lines [list "plates = [dict get $options plates]"]
    foreach name {cs cf cx cp} {
        lappend lines "$name = [units::format [dict get $options $name]]"
    }
    lappend lines [format "gain = %.9g" [dict get $options gain]]
    return $lines
}

proc ricstray::Finite {figures} {
    foreach value $figures {
        if {$value in {Inf -Inf NaN} || $value != $value} {
            error "the figures of this case are out of the range of double precision"
        }
    }
}

proc ricstray::coeff {options} {
    dict with options {}
    set coefficient [closed_form::coefficient $plates $cs $cf $cx $cp $gain]
    set coefficient_error [expr {100 * [closed_form::coefficient_error $plates $cs $cf $cx $cp $gain]}]
    set gain_error [expr {100 * [closed_form::gain_error $cs $cf $cx $cp $gain]}]
    set leak [closed_form::leak $cs $cf $cx $cp $gain]
    set pole [closed_form::pole $plates $cs $cf $cx $cp $gain]
    set memory [closed_form::memory $cs $cf $cx $cp $gain]
    set dc_gain [closed_form::dc_gain $plates $cs $cf $cx $cp $gain]
    Finite [list $coefficient $coefficient_error $gain_error $leak $pole $memory $dc_gain]

    set lines [Case $options]
    lappend lines \
        [format "coeff = %.9g" $coefficient] \
        [format "coeff_err_pct = %.9g" $coefficient_error] \
        [format "gain_err_pct = %.9g" $gain_error] \
        [format "leak = %.9g" $leak] \
        [format "pole = %.9g" $pole] \
        [format "memory_cycles = %.9g" $memory] \
        [format "dc_gain = %.9g" $dc_gain]
    return [join $lines \n]
}

# largest of |a - b| / max(|a|, |b|) and of |a - b| over the cycles, each
# with its cycle; two zero outputs differ by nothing
proc ricstray::largest_difference {first second} {
    set relative 0.0
    set relative_cycle 0
    set absolute 0.0
    set absolute_cycle 0
    set cycle 0
    foreach a $first b $second {
        incr cycle
        set difference [expr {abs($a - $b)}]
        set size [expr {max(abs($a), abs($b))}]
        set ratio [expr {$size > 0 ? $difference / $size : 0.0}]
        if {$ratio > $relative} {
            set relative $ratio
            set relative_cycle $cycle
        }
        if {$difference > $absolute} {
            set absolute $difference
            set absolute_cycle $cycle
        }
    }
    return [list $relative $relative_cycle $absolute $absolute_cycle]
}

proc ricstray::sweep {options} {
    dict with options {}
    set inputs [lrepeat $cycles $vin]
    set bookkeeping [charge_model::run $plates $cs $cf $cx $cp $gain $inputs]
    set recursion [closed_form::recursion $plates $cs $cf $cx $cp $gain $inputs]
    Finite [concat $bookkeeping $recursion]
    lassign [largest_difference $bookkeeping $recursion] relative relative_cycle absolute absolute_cycle

    set lines [Case $options]
    lappend lines "vin = [units::format $vin]" "cycles = $cycles" \
        "cycle charge_model_v closed_form_v"
    set cycle 0
    foreach a $bookkeeping b $recursion {
        lappend lines [format "%d %.12e %.12e" [incr cycle] $a $b]
    }
    lappend lines \
        [format "largest_rel_diff = %.3e at cycle %d" $relative $relative_cycle] \
        [format "largest_abs_diff_v = %.3e at cycle %d" $absolute $absolute_cycle]
    return [join $lines \n]
}

# sizes the OTA, writes its netlist and prediction into the out folder, and
# prints the prediction of every corner
proc ricstray::ota {options} {
    dict with options {}
    set command [format "tclsh ricstray.tcl ota -fclk %s -settle %s -cload %s" \
        [units::format $fclk] [units::format $settle] \
        [expr {$cload eq "from_coeff" ? $cload : [units::format $cload]}]]
    set design [ota_sizer::size $fclk $settle $cload]
    set figures [ota_sizer::predict $design]
    file mkdir $out
    set files [list [file join $out ota_fc.spice] [ota_sizer::netlist $design $command] \
        [file join $out ota_fc.predict] [ota_sizer::prediction $figures $command] \
        [file join $out ota_fc.gain] [ota_sizer::level_table [ota_sizer::levels $design] $command]]
    foreach {path text} $files {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }

    set lines [list [format "load = %s" [units::format [dict get $design load]]] \
        [format "beta = %.4g" [dict get $design beta]] \
        [format "gm_ss_hot = %s" [units::format [dict get $design gm]]] \
        [format "fold_ratio = %d" [dict get $design fold_ratio]] \
        [format "tail_margin_rest_v = %.4f" [lindex [dict get $design tail_margins] 0]] \
        [format "tail_margin_imbalance_v = %.4f" [lindex [dict get $design tail_margins] 1]]]
    dict for {role size} [dict get $design sizes] {
        lassign $size width length fingers
        lappend lines "$role w=$width l=$length nf=$fingers"
    }
    lappend lines [string trimright [ota_sizer::prediction $figures $command]]
    return [join $lines \n]
}

# what the coeff and settle benches will print for a netlist at a corner
proc ricstray::predict {options} {
    dict with options {}
    set coefficient [prediction::coeff $netlist $gain $corner]
    set settling [prediction::settle $netlist $gain $corner $lag]
    set deviation [dict get $coefficient coeff_dev_pct]
    return [join [list "corner = $corner" \
        [format "coeff = %.6f" [dict get $coefficient coeff]] \
        [format "coeff_dev_pct = %.4f" $deviation] \
        [format "coeff_err_pct = %.4f" [expr {abs($deviation)}]] \
        [format "settle_pos_ns = %.3f" [dict get $settling settle_pos_ns]] \
        [format "settle_neg_ns = %.3f" [dict get $settling settle_neg_ns]] \
        [format "settle_ns = %.3f" [dict get $settling settle_ns]] \
        [format "ron_ohm = %.1f" [dict get $settling ron_ohm]] \
        [format "lag_ns = %.3f" [expr {1e9 * $lag}]]] \n]
}

proc ricstray::main {arguments} {
    variable commands
    variable usage
    set arguments [lassign $arguments command]

    # everything is worked out before the first line is printed, so an error leaves stdout empty
    if {[catch {
        if {$command eq ""} {
            error "no command given\n$usage"
        }
        if {$command eq "strays"} {
            if {![llength $arguments]} {
                error "strays takes one extracted netlist and the nets to read, cs_bot cs_top sum if none are named\n$usage"
            }
            set text [strays::report [lindex $arguments 0] [lrange $arguments 1 end]]
        } elseif {![dict exists $commands $command]} {
            error "unknown command '$command', known: [join [list {*}[dict keys $commands] strays] {, }]\n$usage"
        } else {
            set text [$command [Options $command $arguments]]
        }
    } message]} {
        puts stderr "ricstray: $message"
        return 1
    }
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ricstray::main $argv]
}
