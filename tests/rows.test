# the datasheet's table of rows, from a config and values written here
proc rows_run {name lines args} {
    set folder [file join $::root build tests rows $name]
    file delete -force $folder
    file mkdir $folder
    set values [file join $folder values.csv]
    set handle [open $values w]
    puts $handle "row,where,value,unit,netlist"
    puts $handle [join $lines \n]
    close $handle
    set out [file join $folder rows.rst]
    set code [catch {exec python3 [file join $::root doc rows.py] [file join $::root tests cases rows_config.toml] \
        "a test" $out {*}$args $values 2>@1} output]
    set text ""
    if {[file exists $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    list $code $text $output
}

# least margin of a row, the last cell of its block
proc rows_margin {text row} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $row"]
    string range [lindex $lines [expr {$start + 10}]] 7 end
}

test rows-margins {a min row and a max row, each just inside and just past its limit} -body {
    lassign [rows_run margins {gain,tt,60.1,dB,layout gain,ss_cold,59.9,dB,layout err,tt,0.49,%,layout err,ss_cold,0.51,%,layout}] code text
    list $code [rows_margin $text gain] [rows_margin $text err]
} -result {0 {-0.1 (ss_cold)} {-0.01 (ss_cold)}}

test rows-worst-both-orders {the least margin is found whichever corner comes first} -body {
    lassign [rows_run first {err,tt,0.2,%,layout err,ff_hot,0.4,%,layout gain,tt,70,dB,layout}] code first
    lassign [rows_run second {err,ff_hot,0.4,%,layout err,tt,0.2,%,layout gain,tt,70,dB,layout}] code second
    list [rows_margin $first err] [rows_margin $second err]
} -result {{0.1 (ff_hot)} {0.1 (ff_hot)}}

test rows-later-file {a later values file replaces the rows that it holds} -body {
    set folder [file join $::root build tests rows later]
    file mkdir $folder
    set later [file join $folder later.csv]
    set handle [open $later w]
    puts $handle "row,where,value,unit,netlist\nerr,tt,0.3,%,layout"
    close $handle
    lassign [rows_run later_base {err,tt,0.1,%,layout gain,tt,70,dB,layout}] code base
    set values [file join $::root build tests rows later_base values.csv]
    exec python3 [file join $::root doc rows.py] [file join $::root tests cases rows_config.toml] "a test" \
        [file join $folder rows.rst] $values $later
    set handle [open [file join $folder rows.rst]]
    set text [read $handle]
    close $handle
    rows_margin $text err
} -result {0.2 (tt)}

test rows-garbled {a value that is no number stops the generator} -body {
    lassign [rows_run garbled {err,tt,0.1.2,%,layout gain,tt,70,dB,layout}] code text output
    list $code [string match "*'0.1.2' of row err is not a number*" $output]
} -result {1 1}

test rows-missing {a row of the config with no figure stops the generator} -body {
    lassign [rows_run missing {err,tt,0.1,%,layout}] code text output
    list $code [string match "*no values file has a figure of row gain*" $output]
} -result {1 1}
