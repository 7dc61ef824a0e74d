source [file join [file dirname [file normalize [info script]]] units.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] charge_model.tcl]
source [file join [file dirname [file normalize [info script]]] settle_model.tcl]
source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval prediction {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vcm 0.9

    # the integrator's nets as the charge model names them
    variable nodes {cs_top top cs_bot bottom sum sum vout out vin vin}
    variable mim_models {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}

    # the coeff bench: a cycle at vcm that is not measured, then one step of
    # each sign, and the output read at the end of each phase 2
    variable coeff_inputs {0.0 0.4 -0.4}
    variable phases {{top gnd bottom vin} {top sum bottom gnd}}

    # the settle bench: its load, its step and its band
    variable load 1e-12
    variable step 0.4
    variable band 1e-4
    variable long_phase 300e-9

    # bootstrapped switch: three 4 um fingers at l = 0.15 um, gate a boost
    # above the tracked side
    variable switch_width 12.0
    variable boost 1.45
}

# a figure that the bench printed, which must be there and be a number
proc prediction::printed {path name} {
    if {![file readable $path]} {
        error "no readable log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: '$line' holds no number"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        error "$path has no $name"
    }
    return $found
}

proc prediction::Read {path} {
    if {![file readable $path]} {
        error "no readable file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# process, temperature and capacitor level of a corner of the limits file
proc prediction::corner {name {limits ""}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff sc_integrator.limits.toml]
    }
    set text [Read $limits]
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?=\n\[|$)} $rest -> body
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> found] || $found ne $name} continue
        set entry [dict create name $name cap nom]
        foreach key {process temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
                error "$limits: corner $name has no $key"
            }
            dict set entry $key $value
        }
        if {[regexp -line {^cap\s*=\s*"([^"]+)"} $body -> level]} {
            dict set entry cap $level
        }
        return $entry
    }
    error "no corner '$name' in $limits"
}

# area capacitance and width offset of the MiM at a capacitor level, read
# from the kit's own parameter file with the corner factor at one
proc prediction::mim {level} {
    global env
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set, so the kit's MiM parameters cannot be read"
        }
    }
    set path [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous parameters_cap_$level.spice]
    set text [Read $path]
    set found {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base shift]} {
            error "$path: no parameter $name in the expected form"
        }
        lappend found [expr {[units::parse $base] + [units::parse $shift]}]
    }
    return $found
}

# every capacitor of a subcircuit and of the subcircuits under it, as
# {net net farads}, with the nets inside an instance named by its path
proc prediction::capacitors {path top mim} {
    set definitions {}
    set current ""
    foreach entry [netlist::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set definitions $current [dict create ports [lrange $words 2 end] lines {}]
                continue
            }
            .ends {
                set current ""
                continue
            }
        }
        if {$current ne ""} {
            dict with definitions $current {
                lappend lines [list $number $line]
            }
        }
    }
    if {![dict exists $definitions $top]} {
        error "$path has no subcircuit $top"
    }
    set found {}
    Expand $path $definitions $top {} "" $mim found
    return $found
}

proc prediction::Expand {path definitions name mapping prefix mim found_name} {
    upvar 1 $found_name found
    variable mim_models
    lassign $mim area offset
    set definition [dict get $definitions $name]
    foreach port [dict get $definition ports] {
        if {![dict exists $mapping $port]} {
            dict set mapping $port $port
        }
    }
    foreach entry [dict get $definition lines] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        set nets {}
        switch -- [string index $first 0] {
            c {
                if {[llength $words] < 4} {
                    error "$path:$number: unparsed capacitor: $line"
                }
                set text [lindex $words 3]
                regsub {^c=} $text "" text
                if {[catch {units::parse $text} value]} {
                    error "$path:$number: unparsed capacitance '$text'"
                }
                set nets [lrange $words 1 2]
            }
            x {
                set positional {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
                        dict set parameters $key $text
                    } else {
                        lappend positional $word
                    }
                }
                set model [lindex $positional end]
                set pins [lrange $positional 0 end-1]
                if {$model in $mim_models} {
                    foreach key {w l} {
                        if {![dict exists $parameters $key] || [catch {units::parse [dict get $parameters $key]} $key]} {
                            error "$path:$number: MiM without a readable $key: $line"
                        }
                    }
                    # the kit's model reads mult only for its mismatch, so m alone multiplies
                    set count 1.0
                    if {[dict exists $parameters m]} {
                        set count [units::parse [dict get $parameters m]]
                    }
                    set value [expr {$count * $area * ($w + 1e6 * $offset) * ($l + 1e6 * $offset)}]
                    set nets [lrange $pins 0 1]
                } elseif {[dict exists $definitions $model]} {
                    set ports [dict get $definitions $model ports]
                    if {[llength $ports] != [llength $pins]} {
                        error "$path:$number: [llength $pins] nets on $model, which has [llength $ports] ports"
                    }
                    set inner {}
                    foreach port $ports pin $pins {
                        dict set inner $port [Map $mapping $prefix $pin]
                    }
                    Expand $path $definitions $model $inner "$prefix$first/" $mim found
                    continue
                } else {
                    continue
                }
            }
            default {
                continue
            }
        }
        lassign $nets a b
        lappend found [list [Map $mapping $prefix $a] [Map $mapping $prefix $b] $value]
    }
}

proc prediction::Map {mapping prefix net} {
    if {[dict exists $mapping $net]} {
        return [dict get $mapping $net]
    }
    if {$net in {0 gnd}} {
        return 0
    }
    return "$prefix$net"
}

# the capacitors on the four nets of the charge model, others summed to gnd,
# as {name farads node node}; a capacitor with neither end on them is left out
proc prediction::network {found} {
    variable nodes
    set sums {}
    foreach capacitor $found {
        lassign $capacitor a b value
        set ends {}
        foreach net [list $a $b] {
            lappend ends [expr {[dict exists $nodes $net] ? [dict get $nodes $net] : "gnd"}]
        }
        set ends [lsort $ends]
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        if {"gnd" in $ends && ("vin" in $ends)} continue
        set key [join $ends -]
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $value}]
    }
    set network {}
    dict for {key value} $sums {
        lassign [split $key -] a b
        lappend network [list $key $value $a $b]
    }
    # without Cs the model integrates nothing and says so by its figures,
    # but without Cf the summing node has no charge to hold
    if {![dict exists $sums out-sum]} {
        error "no capacitor between out and sum: not the integrator's netlist"
    }
    return $network
}

proc prediction::Value {network key} {
    foreach capacitor $network {
        if {[lindex $capacitor 0] eq $key} {
            return [lindex $capacitor 1]
        }
    }
    return 0.0
}

# the sizer's operating point at each output level of one corner
proc prediction::levels {path corner} {
    set header {}
    set rows {}
    set number 0
    foreach line [split [string trimright [Read $path]] \n] {
        incr number
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {[lindex $words 0] ne "corner"} {
                error "$path:$number: the header must start with corner, not '$line'"
            }
            set header $words
            foreach name {vout_v gain_db gm_us cin_ff tail_ua fold_ua fold_pole_mhz mirror_pole_mhz cout_ff fold_cap_ff mirror_cap_ff} {
                if {$name ni $header} {
                    error "$path: the header has no $name"
                }
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] words where the header has [llength $header]"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        if {[lindex $words 0] ne $corner} continue
        set row {}
        foreach name $header word $words {
            dict set row $name $word
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path has fewer than two levels for corner $corner"
    }
    set rows [lsort -command [list prediction::By vout_v] $rows]
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        if {[dict get $above vout_v] <= [dict get $below vout_v]} {
            error "$path gives corner $corner the level [dict get $above vout_v] V twice"
        }
    }
    return $rows
}

proc prediction::By {name first second} {
    expr {[dict get $first $name] < [dict get $second $name] ? -1 : [dict get $first $name] > [dict get $second $name]}
}

# a figure at an output level, linear between the two levels around it
proc prediction::at {rows name vout} {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$vout < [dict get $first vout_v] - 1e-9 || $vout > [dict get $last vout_v] + 1e-9} {
        error "an output of [format %.4f $vout] V is outside the sizer's levels"
    }
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        set low [dict get $below vout_v]
        set high [dict get $above vout_v]
        if {$vout <= $high || $above eq $last} {
            set share [expr {($vout - $low) / ($high - $low)}]
            return [expr {[dict get $below $name] + $share * ([dict get $above $name] - [dict get $below $name])}]
        }
    }
}

# summing node against the output, both from vcm: the integral of 1/A
# from vcm to the output, the gain taken level by level
proc prediction::transfer {rows vo} {
    variable vcm
    set pieces 16
    set width [expr {$vo / $pieces}]
    set total 0.0
    for {set index 0} {$index <= $pieces} {incr index} {
        set weight [expr {$index == 0 || $index == $pieces ? 1 : ($index % 2 ? 4 : 2)}]
        set gain [expr {pow(10, [at $rows gain_db [expr {$vcm + $index * $width}]] / 20.0)}]
        set total [expr {$total + $weight / $gain}]
    }
    return [expr {-$total * $width / 3.0}]
}

# what the coeff bench will print, from the charge model over its sequence
proc prediction::coeff {netlist gain_file corner_name {limits ""}} {
    variable coeff_inputs
    variable phases
    variable vcm
    set corner [corner $corner_name $limits]
    set rows [levels $gain_file $corner_name]
    set network [network [capacitors $netlist sc_integrator [mim [dict get $corner cap]]]]
    lappend network [list cin [expr {1e-15 * [at $rows cin_ff $vcm]}] sum gnd]
    set outputs [charge_model::run_network $network $phases $coeff_inputs [list prediction::transfer $rows]]
    lassign $outputs out1 out2 out3
    set rise [expr {$out2 - $out1}]
    set fall [expr {$out3 - $out2}]
    set coefficient [expr {($rise - $fall) / 0.8}]
    return [dict create coeff $coefficient coeff_dev_pct [expr {100 * ($coefficient / 0.25 - 1)}] \
        cs [Value $network bottom-top] cf [Value $network out-sum] \
        gain_db [at $rows gain_db $vcm] outputs $outputs]
}

# on-resistance of a bootstrapped switch at vcm from the tables: the gate a
# boost above the channel, 10 mV across it
proc prediction::switch_resistance {corner_name {tables ""}} {
    variable vcm
    variable boost
    variable switch_width
    set table [gmid::table $corner_name nfet_10 $tables]
    set point [gmid::at $table 0.15 $boost 0.01 $vcm]
    return [expr {0.01 / ([dict get $point id] * $switch_width)}]
}

# wiring capacitance of a net inside the OTA, by its flat or its
# hierarchical name; a schematic has none
proc prediction::wiring {found net} {
    set total 0.0
    foreach capacitor $found {
        lassign $capacitor a b value
        if {$a eq $b} continue
        if {$a in [list xota_$net xota/$net] || $b in [list xota_$net xota/$net]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# the settling integration's network for a corner, from the netlist's
# capacitors and the sizer's operating point at vcm; the wiring on the fold
# nodes and the mirror gate lowers the sizer's poles in proportion
proc prediction::settle_params {netlist gain_file corner_name lag resistance {limits ""}} {
    variable vcm
    variable load
    variable step
    variable band
    variable long_phase
    set corner [corner $corner_name $limits]
    set rows [levels $gain_file $corner_name]
    set found [capacitors $netlist sc_integrator [mim [dict get $corner cap]]]
    set network [network $found]
    set fold_cap [expr {1e-15 * [at $rows fold_cap_ff $vcm]}]
    set mirror_cap [expr {1e-15 * [at $rows mirror_cap_ff $vcm]}]
    set fold_wiring [expr {([wiring $found fl] + [wiring $found fr]) / 2.0}]
    set mirror_wiring [wiring $found mir]
    set sums [dict create top 0.0 bottom 0.0 sum 0.0 out 0.0]
    foreach capacitor $network {
        lassign $capacitor key value a b
        if {$key in {bottom-top out-sum out-top sum-top}} continue
        foreach node [list $a $b] {
            if {[dict exists $sums $node]} {
                dict set sums $node [expr {[dict get $sums $node] + $value}]
            }
        }
    }
    set tail [expr {1e-6 * [at $rows tail_ua $vcm]}]
    set fold [expr {1e-6 * [at $rows fold_ua $vcm]}]
    return [dict create \
        cs [Value $network bottom-top] \
        cf [expr {[Value $network out-sum] + [Value $network out-top]}] \
        cl [expr {$load + [dict get $sums out] + 1e-15 * [at $rows cout_ff $vcm]}] \
        cx [expr {[dict get $sums sum] + 1e-15 * [at $rows cin_ff $vcm]}] \
        ctop [dict get $sums top] cbot [dict get $sums bottom] \
        gm [expr {1e-6 * [at $rows gm_us $vcm]}] \
        gain [expr {pow(10, [at $rows gain_db $vcm] / 20.0)}] \
        islew_up $tail islew_down [expr {min($tail, $fold)}] \
        fold_pole [expr {1e6 * [at $rows fold_pole_mhz $vcm] * $fold_cap / ($fold_cap + $fold_wiring)}] \
        mirror_pole [expr {1e6 * [at $rows mirror_pole_mhz $vcm] * $mirror_cap / ($mirror_cap + $mirror_wiring)}] \
        rtop $resistance rbot $resistance delay $lag tend $long_phase vstep $step band $band]
}

proc prediction::settle {netlist gain_file corner_name lag {tables ""} {limits ""}} {
    corner $corner_name $limits
    set resistance [switch_resistance $corner_name $tables]
    set params [settle_params $netlist $gain_file $corner_name $lag $resistance $limits]
    set result [settle_model::both $params]
    dict set result ron_ohm $resistance
    return $result
}
