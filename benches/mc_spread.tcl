source [file join [file dirname [file dirname [file normalize [info script]]]] lib prediction.tcl]

# coeff_dev_pct of every mismatch sample of a coeff run, and their spread
proc spread_read {folder count} {
    set logs [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]]
    if {[llength $logs] != $count} {
        error "$folder holds [llength $logs] sample runs where $count were asked for"
    }
    set values {}
    foreach run $logs {
        lappend values [prediction::printed [file join $run run.log] coeff_dev_pct]
    }
    return $values
}

# mean and standard deviation with n - 1, least and greatest
proc spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two samples, not $count"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    set mean [expr {$total / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set sorted [lsort -real $values]
    return [dict create samples $count mean $mean sigma $sigma \
        low [expr {$mean - 3 * $sigma}] high [expr {$mean + 3 * $sigma}] \
        least [lindex $sorted 0] greatest [lindex $sorted end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 2 || ![regexp {^[1-9][0-9]*$} [lindex $argv 1]]} {
            error "usage: tclsh benches/mc_spread.tcl FOLDER COUNT"
        }
        set figures [spread [spread_read [lindex $argv 0] [lindex $argv 1]]]
    } message]} {
        puts stderr "mc_spread: $message"
        exit 1
    }
    dict with figures {}
    puts "samples = $samples"
    puts [format "coeff_dev_mean_pct = %.4f" $mean]
    puts [format "coeff_dev_sigma_pct = %.4f" $sigma]
    puts [format "coeff_dev_3sigma_pct = %.4f" [expr {3 * $sigma}]]
    puts [format "mean less and plus three sigma: %.4f %% and %.4f %%" $low $high]
    puts [format "least and greatest sample: %.4f %% and %.4f %%" $least $greatest]
}
