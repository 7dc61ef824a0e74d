source [file join $::root benches mc_spread.tcl]

# a coeff run folder with one sample folder a value; {} leaves the figure out
proc mc_folder {name values} {
    set folder [file join $::root build tests mc_spread $name]
    file delete -force $folder
    file mkdir $folder
    set index 0
    foreach value $values {
        incr index
        set run [file join $folder tt_sample_$index]
        file mkdir $run
        set handle [open [file join $run run.log] w]
        puts $handle "coeff = 0.2495"
        if {$value ne "{}"} {
            puts $handle "coeff_dev_pct = $value"
        }
        close $handle
    }
    return $folder
}

proc mc_script {folder count} {
    set code [catch {exec [info nameofexecutable] [file join $::root benches mc_spread.tcl] $folder $count 2>@1} output]
    list $code $output
}

test mc-spread-hand {-0.1, -0.2 and -0.3: mean -0.2, sigma 0.1 with n - 1, so -0.5 and 0.1 at three sigma} -body {
    set figures [spread [spread_read [mc_folder hand {-0.1 -0.2 -0.3}] 3]]
    lmap name {samples mean sigma low high least greatest} {format %.6f [dict get $figures $name]}
} -result {3.000000 -0.200000 0.100000 -0.500000 0.100000 -0.300000 -0.100000}

test mc-spread-orders {the least and the greatest do not depend on the order of the samples} -body {
    set first [spread [spread_read [mc_folder rising {-0.3 -0.1 0.2 0.05}] 4]]
    set second [spread [spread_read [mc_folder falling {0.2 0.05 -0.1 -0.3}] 4]]
    list [dict get $first least] [dict get $first greatest] [dict get $second least] [dict get $second greatest] \
        [expr {abs([dict get $first sigma] - [dict get $second sigma]) < 1e-12}]
} -result {-0.3 0.2 -0.3 0.2 1}

test mc-spread-script {the script prints the spread of its folder} -body {
    lassign [mc_script [mc_folder script {-0.1 -0.2 -0.3}] 3] code output
    list $code [regexp -line {^coeff_dev_3sigma_pct = 0.3000$} $output] [regexp -line {^samples = 3$} $output]
} -result {0 1 1}

foreach {case values count message} {
    fewer {-0.1 -0.2} 3 {*holds 2 sample runs where 3 were asked for}
    more {-0.1 -0.2 -0.3} 2 {*holds 3 sample runs where 2 were asked for}
    no-figure {-0.1 {} -0.3} 3 {*has no coeff_dev_pct}
    garbled {-0.1 1.2.3 -0.3} 3 {*'coeff_dev_pct = 1.2.3' holds no number}
    inf {-0.1 inf -0.3} 3 {*'coeff_dev_pct = inf' holds no number}
    one {-0.1} 1 {a spread needs at least two samples, not 1}
} {
    test mc-spread-refuse-$case "refused: $case" -body {
        spread [spread_read [mc_folder $case $values] $count]
    } -returnCodes error -match glob -result $message
}

test mc-spread-usage {a count that is not a positive whole number stops the script} -body {
    set folder [mc_folder usage {-0.1 -0.2}]
    list [lindex [mc_script $folder 0] 0] [lindex [mc_script $folder 2x] 0] [lindex [mc_script $folder 2] 0]
} -result {1 1 0}
