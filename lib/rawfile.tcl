namespace eval rawfile {
    namespace export read_real read_plots
}

# a file of one plot, as a dict: names (lower case, in file order), points,
# and data, the points one after another, each a list of one value per name
proc rawfile::read_real {path} {
    set plots [read_plots $path]
    if {[llength $plots] != 1} {
        error "raw file $path holds [llength $plots] plots, where one was expected"
    }
    return [lindex $plots 0]
}

# every plot of a file, in order, each a dict as read_real gives; ngspice
# appends one plot after another under set appendwrite
proc rawfile::read_plots {path} {
    if {![file readable $path]} {
        error "no readable raw file $path"
    }
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle

    set plots {}
    set at 0
    set length [string length $bytes]
    while {[string trim [string range $bytes $at end]] ne ""} {
        set number [expr {[llength $plots] + 1}]
        set variables {}
        set count -1
        set points -1
        set format ""
        while {$at < $length} {
            set end [string first \n $bytes $at]
            if {$end < 0} {
                set end $length
            }
            set line [string trimright [string range $bytes $at [expr {$end - 1}]]]
            set at [expr {$end + 1}]
            if {$line in {Binary: Values:}} {
                set format [string trimright $line :]
                break
            }
            if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} continue
            if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} continue
            if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
                if {[string trim $flags] ne "real"} {
                    error "raw file $path holds '$flags' data, only real data is read"
                }
                continue
            }
            if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
                if {$index != [llength $variables]} {
                    error "raw file $path: variable $index is out of order"
                }
                lappend variables [string tolower $name]
            }
        }
        if {$format eq "" || $count < 1 || $points < 1 || [llength $variables] != $count} {
            error "raw file $path: header of plot $number is incomplete or garbled"
        }

        set data {}
        if {$format eq "Binary"} {
            set need [expr {8 * $count * $points}]
            if {$length - $at < $need} {
                error "raw file $path is cut short: [expr {$length - $at}] of $need bytes in plot $number"
            }
            set stride [expr {8 * $count}]
            for {set p 0} {$p < $points} {incr p} {
                binary scan $bytes @[expr {$at + $p * $stride}]q$count row
                lappend data $row
            }
            incr at $need
        } else {
            # the values run to the next plot's title or to the end
            set next [string first "\nTitle:" $bytes $at]
            if {$next < 0} {
                set next $length
            }
            set words [regexp -all -inline {\S+} [string range $bytes $at [expr {$next - 1}]]]
            set at [expr {$next + 1}]
            set per [expr {$count + 1}]
            if {[llength $words] != $per * $points} {
                error "raw file $path: [llength $words] values where [expr {$per * $points}] were expected in plot $number"
            }
            for {set p 0} {$p < $points} {incr p} {
                set row [lrange $words [expr {$p * $per + 1}] [expr {($p + 1) * $per - 1}]]
                foreach value $row {
                    if {![string is double -strict $value]} {
                        error "raw file $path: '$value' is not a number"
                    }
                }
                lappend data $row
            }
        }
        lappend plots [dict create names $variables points $points data $data]
    }
    if {![llength $plots]} {
        error "raw file $path: header of plot 1 is incomplete or garbled"
    }
    return $plots
}
