source [file join $::root benches ron_table.tcl]

# the ron deck on a stand-in, with what signoff adds: vdd and the project root
proc ron_run {name netlist} {
    set folder [file join $::root build tests ron $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set source [open [file join $::root benches ron.sp]]
    set lines [split [string map [list {$ROOT} $::root] [read $source]] \n]
    close $source
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.8"
    puts $handle ".include $netlist"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    # progress lines end in a carriage return, and the next line follows it
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \r\n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc stand_in {name} {
    file join $::root tests cases $name.spice
}

# a run.log of the ron figures, in the order given
proc ron_log {name levels {values {}}} {
    set folder [file join $::root build tests ron_table $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle "No. of Data Rows : 61218"
    foreach level $levels {
        if {[dict exists $values $level]} {
            set value [dict get $values $level]
        } else {
            set value [format %.6e [expr {100 + 100 * [string map {p .} $level]}]]
        }
        puts $handle [format "ron_%-16s=  %s" $level $value]
    }
    puts $handle "ron_max_ohm = 2.400000e+02"
    close $handle
    return $folder
}

set ron_levels {1p0 0p4 1p4 0p7 0p5 1p2 0p9 0p6 1p3 0p8 1p1}

test ron-levels {each level reads the stand-in's resistance at its v(a)} -body {
    lassign [ron_run levels [stand_in ron_rising]] figures
    list [near [dict get $figures ron_0p4] 140 0.005] [near [dict get $figures ron_1p1] 210 0.005]
} -result {1 1}

test ron-max-rising {ron_max_ohm is the 1.4 V figure when ron rises with v(a)} -body {
    lassign [ron_run max-rising [stand_in ron_rising]] figures
    list [near [dict get $figures ron_max_ohm] 240 0.005] \
        [expr {[dict get $figures ron_max_ohm] == [dict get $figures ron_1p4]}]
} -result {1 1}

test ron-max-falling {ron_max_ohm is the 0.4 V figure when ron falls with v(a)} -body {
    lassign [ron_run max-falling [stand_in ron_falling]] figures
    list [near [dict get $figures ron_max_ohm] 260 0.005] \
        [expr {[dict get $figures ron_max_ohm] == [dict get $figures ron_0p4]}]
} -result {1 1}

test ron-five-ports {a stand-in without clk_b prints no ron_max_ohm and an error} -body {
    lassign [ron_run five-ports [stand_in ron_five_ports]] figures output
    list [dict exists $figures ron_max_ohm] [regexp -nocase {error} $output]
} -result {0 1}

test ron-cpu-seconds {the bench prints the cpu time of its ngspice} -body {
    lassign [ron_run cpu-seconds [stand_in ron_rising]] figures output
    list [regexp -line {^cpu_s = \d+\.\d\d$} [string map {\r \n} $output]] \
        [expr {[dict get $figures cpu_s] >= 0}]
} -result {1 1}

test ron-table-schematic {11 figures give 11 rows sorted by level, named for the schematic} -body {
    set folder [ron_log schematic $ron_levels]
    set path [ron_table $folder [stand_in ron_rising] tt [file join $folder out]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [file tail $path] [file exists [file join $folder out tt.csv]] $text
} -result [list tt.schematic.csv 0 "vin_v,ron_ohm
0.4,1.400000e+02
0.5,1.500000e+02
0.6,1.600000e+02
0.7,1.700000e+02
0.8,1.800000e+02
0.9,1.900000e+02
1.0,2.000000e+02
1.1,2.100000e+02
1.2,2.200000e+02
1.3,2.300000e+02
1.4,2.400000e+02
"]

test ron-table-extracted {a netlist extracted by magic gives CORNER.csv} -body {
    set folder [ron_log extracted $ron_levels]
    set path [ron_table $folder [stand_in ron_extracted] ss_hot [file join $folder out]]
    list [file tail $path] [file exists [file join $folder out ss_hot.schematic.csv]]
} -result {ss_hot.csv 0}

test ron-table-ten {10 figures fail} -body {
    set folder [ron_log ten [lrange $ron_levels 0 end-1]]
    ron_table $folder [stand_in ron_rising] tt [file join $folder out]
} -returnCodes error -match glob -result {10 ron figures in *, 11 expected}

test ron-table-zero {a figure of 0 fails} -body {
    set folder [ron_log zero $ron_levels {0p9 0.000000e+00}]
    ron_table $folder [stand_in ron_rising] tt [file join $folder out]
} -returnCodes error -result {ron_0p9 = '0.000000e+00' is not a resistance}

test ron-table-nan {a figure of nan fails} -body {
    set folder [ron_log nan $ron_levels {1p2 nan}]
    ron_table $folder [stand_in ron_rising] tt [file join $folder out]
} -returnCodes error -result {ron_1p2 = 'nan' is not a resistance}
