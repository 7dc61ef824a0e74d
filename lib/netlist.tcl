namespace eval netlist {
    variable models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable sizes {w l nf}
}

# lines joined across "+" continuations, each with the number of its first
# line; blank lines and comments are dropped
proc netlist::lines {path} {
    if {![file readable $path]} {
        error "no readable netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set joined {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "$path:$number: continuation with nothing to continue"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

proc netlist::fail {path number message} {
    error "$path:$number: $message"
}

proc netlist::parse {path number line} {
    variable models
    variable sizes
    set positional {}
    set parameters {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            set key [string tolower $key]
            if {$value eq ""} {
                fail $path $number "$key has no value"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters] > 0} {
            fail $path $number "'$word' follows the parameters"
        } else {
            lappend positional $word
        }
    }

    set name [lindex $positional 0]
    set model [lindex $positional end]
    set nodes [lrange $positional 1 end-1]
    if {[llength $positional] < 2} {
        fail $path $number "$name has no model"
    }
    if {$model ni $models} {
        fail $path $number "$name has unknown model '$model'"
    }
    if {[llength $nodes] != 4} {
        fail $path $number "$name has [llength $nodes] nodes, a MOSFET has 4"
    }

    set device [dict create name $name model $model nodes $nodes line $number]
    foreach key $sizes {
        if {![dict exists $parameters $key]} {
            fail $path $number "$name has no $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            fail $path $number "$name has $key=$value, not a number"
        }
        if {$value <= 0} {
            fail $path $number "$name has $key=$value, not above zero"
        }
        if {$key eq "nf" && ![string is integer -strict $value]} {
            fail $path $number "$name has nf=$value, not a whole number"
        }
        dict set device $key $value
    }
    return $device
}

# a list of dicts: name model nodes (d g s b) w l nf line; w is the total width
proc netlist::devices {path subckt} {
    set devices {}
    set opened 0
    foreach entry [lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$opened} {
            if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
                set opened $number
            }
            continue
        }
        if {$first eq ".ends"} {
            return $devices
        }
        if {$first eq ".subckt"} {
            fail $path $number "a .subckt inside $subckt"
        }
        if {[string index $first 0] ni {x m}} {
            fail $path $number "'[lindex $words 0]' is no transistor"
        }
        lappend devices [parse $path $number $line]
    }
    if {$opened} {
        fail $path $opened ".subckt $subckt is never closed"
    }
    error "$path: no .subckt $subckt"
}

# the one device of that name
proc netlist::device {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}
