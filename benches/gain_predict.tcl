proc figures {path} {
    if {![file readable $path]} {
        error "no readable log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(gain(?:_lo|_hi)?_db)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
                error "$path: '$line' holds no number"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc prediction {path corner} {
    if {![file readable $path]} {
        error "no readable prediction $path; tclsh ricstray.tcl ota writes it"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {[lindex $words 0] ne "corner"} {
                error "$path:$number: the header must start with corner, not '$line'"
            }
            set header $words
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path:$number: [llength $words] words where the header has [llength $header]"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        if {[lindex $words 0] eq $corner} {
            set row {}
            foreach name $header word $words {
                dict set row $name $word
            }
            return $row
        }
    }
    error "$path has no prediction for corner $corner"
}

# largest magnitude of simulated less predicted gain, with the level it is at
proc gain_delta {simulated predicted} {
    set worst -1
    set where ""
    foreach name {gain_db gain_lo_db gain_hi_db} {
        foreach {side values} [list simulated $simulated predicted $predicted] {
            if {![dict exists $values $name]} {
                error "no $name among the $side gains"
            }
        }
        set delta [expr {[dict get $simulated $name] - [dict get $predicted $name]}]
        if {abs($delta) > $worst} {
            set worst [expr {abs($delta)}]
            set where [list $name $delta]
        }
    }
    return [list $worst {*}$where]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set simulated [figures [file join $env(SIGNOFF_DIR) run.log]]
        set predicted [prediction design/ota_fc.predict $env(SIGNOFF_CORNER)]
        lassign [gain_delta $simulated $predicted] worst name delta
    } message]} {
        puts stderr "gain_predict: $message"
        exit 1
    }
    puts [format "gain_delta_db = %.3f" $worst]
    puts [format "gain delta largest at %s: simulated less predicted %.3f dB" $name $delta]
}
