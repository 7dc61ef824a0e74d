source [file join [file dirname [info script]] units.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval strays {
    # the switched plates and the summing node, and the nets that hold still
    variable listed {cs_bot cs_top sum}
    variable quiet {vss vdd vcm}
    # fewest words of an element line that is not a capacitor
    variable least {x 3 r 4 d 3 m 5 l 4}
}

# capacitors of the first subcircuit, or of the whole file when it has none,
# as a list of {a b farads}; devices (the MiM and the fets among them) are
# not strays and are passed over
proc strays::read {path} {
    variable least
    set found {}
    set seen 0
    foreach entry [netlist::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        switch -- $first {
            .subckt {
                if {$seen} break
                continue
            }
            .ends {
                set seen 1
                continue
            }
            .end - .param - .option - .options - .include - .lib {
                continue
            }
        }
        set letter [string index $first 0]
        if {$letter eq "c"} {
            if {[llength $words] < 4} {
                error "$path:$number: unparsed line: $line"
            }
            lassign $words - a b text
            regsub {^c=} $text "" text
            if {[catch {units::parse $text} value] || ![string is double -strict $value]} {
                error "$path:$number: unparsed capacitance '$text': $line"
            }
            lappend found [list $a $b $value]
        } elseif {[dict exists $least $letter] && [llength $words] >= [dict get $least $letter]} {
            continue
        } else {
            error "$path:$number: unparsed line: $line"
        }
    }
    return $found
}

# each listed net's capacitance to the quiet nets, and every other coupling
# of a listed net by the net at its other end, a pair of listed nets once
proc strays::sum {capacitors listed} {
    variable quiet
    set totals {}
    set couplings {}
    set present {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        foreach {here there} [list $a $b $b $a] {
            if {$here ni $listed} continue
            dict set present $here 1
            if {$there eq $here} continue
            if {$there in $quiet} {
                if {![dict exists $totals $here]} {
                    dict set totals $here 0.0
                }
                dict set totals $here [expr {[dict get $totals $here] + $value}]
            } elseif {$there in $listed && [lsearch $listed $there] < [lsearch $listed $here]} {
                continue
            } else {
                set key [list $here $there]
                if {![dict exists $couplings $key]} {
                    dict set couplings $key 0.0
                }
                dict set couplings $key [expr {[dict get $couplings $key] + $value}]
            }
        }
    }
    foreach net $listed {
        if {![dict exists $present $net]} {
            error "net $net has no capacitor in the netlist"
        }
        if {![dict exists $totals $net]} {
            dict set totals $net 0.0
        }
    }
    return [list $totals $couplings]
}

proc strays::report {path {listed ""}} {
    if {![llength $listed]} {
        set listed $::strays::listed
    }
    lassign [sum [read $path] $listed] totals couplings
    set lines {}
    foreach net $listed {
        lappend lines [format "%s_stray_ff = %.3f" $net [expr {[dict get $totals $net] * 1e15}]]
    }
    foreach net $listed {
        set mine {}
        dict for {key value} $couplings {
            if {[lindex $key 0] eq $net} {
                lappend mine [list [lindex $key 1] $value]
            }
        }
        foreach item [lsort -real -decreasing -index 1 $mine] {
            lassign $item other value
            lappend lines [format "%s_to_%s_ff = %.3f" $net $other [expr {$value * 1e15}]]
        }
    }
    return [join $lines \n]
}
