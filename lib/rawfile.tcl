namespace eval rawfile {
    namespace export read_real
}

# returns a dict: names (lower case, in file order), points, and data, the
# points one after another, each a list of one value per name
proc rawfile::read_real {path} {
    if {![file readable $path]} {
        error "no readable raw file $path"
    }
    set handle [open $path rb]
    set header {}
    set variables {}
    set count -1
    set points -1
    set format ""
    while {[gets $handle line] >= 0} {
        set line [string trimright $line]
        if {$line in {Binary: Values:}} {
            set format [string trimright $line :]
            break
        }
        if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            if {[string trim $flags] ne "real"} {
                close $handle
                error "raw file $path holds '$flags' data, only real data is read"
            }
            continue
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $variables]} {
                close $handle
                error "raw file $path: variable $index is out of order"
            }
            lappend variables [string tolower $name]
        }
    }
    if {$format eq "" || $count < 1 || $points < 1 || [llength $variables] != $count} {
        close $handle
        error "raw file $path: header is incomplete or garbled"
    }

    set data {}
    if {$format eq "Binary"} {
        set bytes [read $handle]
        close $handle
        set need [expr {8 * $count * $points}]
        if {[string length $bytes] < $need} {
            error "raw file $path is cut short: [string length $bytes] of $need bytes"
        }
        set stride [expr {8 * $count}]
        for {set p 0} {$p < $points} {incr p} {
            binary scan $bytes @[expr {$p * $stride}]q$count row
            lappend data $row
        }
    } else {
        set words [regexp -all -inline {\S+} [read $handle]]
        close $handle
        set per [expr {$count + 1}]
        if {[llength $words] != $per * $points} {
            error "raw file $path: [llength $words] values where [expr {$per * $points}] were expected"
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
    return [dict create names $variables points $points data $data]
}
