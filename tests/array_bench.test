proc array_run {netlist} {
    set folder [file join $::root build tests array]
    file mkdir $folder
    set deck [file join $folder [file rootname [file tail $netlist]].sp]
    set source [open [file join $::root benches array.sp]]
    set lines [split [read $source] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test array-known {every pair of nets is read under its own name} -body {
    lassign [array_run [file join $::root tests cases array_known.spice]] figures
    set wrong {}
    foreach {name expected} {
        cs_ff 1000 cf_ff 4010 cs_bot_sum_ff 1 cs_bot_vout_ff 2 cs_bot_vss_ff 3
        cs_top_sum_ff 4 cs_top_vout_ff 5 cs_top_vss_ff 6 sum_vss_ff 7 vout_vss_ff 8
        ratio_dev_pct -0.2493766 ratio_err_pct 0.2493766
    } {
        if {![dict exists $figures $name] || ![near [dict get $figures $name] $expected 1e-5]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test array-garbled {a cell without its vss port prints no figure and an error} -body {
    lassign [array_run [file join $::root tests cases array_four_ports.spice]] figures output
    list [dict exists $figures cs_ff] [dict exists $figures ratio_err_pct] [regexp -nocase {error} $output]
} -result {0 0 1}

test array-missing {a missing netlist prints no figure and an error} -body {
    lassign [array_run [file join $::root tests cases no_such_array.spice]] figures output
    list [dict exists $figures cs_ff] [regexp -nocase {error|could not|can't} $output]
} -result {0 1}
