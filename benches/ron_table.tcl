proc ron_table {folder netlist corner out} {
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    set rows {}
    foreach {-> whole fraction value} [regexp -all -inline -line {^ron_(\d)p(\d)\s*=\s*(\S+)} $log] {
        # nan and inf pass string is double, so the number's form is checked
        if {![regexp {^[0-9.]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "ron_${whole}p$fraction = '$value' is not a resistance"
        }
        lappend rows [list $whole.$fraction $value]
    }
    if {[llength $rows] != 11} {
        error "[llength $rows] ron figures in [file join $folder run.log], 11 expected"
    }

    set handle [open $netlist]
    set cells [read $handle]
    close $handle
    # a run on the schematic goes beside the drawn cell's, not over it
    set name $corner
    if {![string match "*extracted by Magic*" $cells]} {
        append name .schematic
    }

    file mkdir $out
    set path [file join $out $name.csv]
    set handle [open $path w]
    puts $handle "vin_v,ron_ohm"
    foreach row [lsort -real -index 0 $rows] {
        puts $handle [join $row ,]
    }
    close $handle
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        ron_table $env(SIGNOFF_DIR) $env(SIGNOFF_NETLIST) $env(SIGNOFF_CORNER) build/ron
    } message]} {
        puts stderr "ron_table: $message"
        exit 1
    }
}
