source [file join [file dirname [file dirname [file normalize [info script]]]] lib prediction.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/coeff_predict.tcl GAIN_FILE"
        }
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set simulated [prediction::printed [file join $env(SIGNOFF_DIR) run.log] coeff_dev_pct]
        set predicted [prediction::coeff $env(SIGNOFF_NETLIST) [lindex $argv 0] $env(SIGNOFF_CORNER)]
    } message]} {
        puts stderr "coeff_predict: $message"
        exit 1
    }
    set dev [dict get $predicted coeff_dev_pct]
    puts [format "predict_delta_pct = %.4f" [expr {abs($dev - $simulated)}]]
    puts [format "predicted_dev_pct = %.4f" $dev]
    puts [format "coeff predicted from cs %.2f fF, cf %.2f fF and %.2f dB at vcm" \
        [expr {1e15 * [dict get $predicted cs]}] [expr {1e15 * [dict get $predicted cf]}] [dict get $predicted gain_db]]
}
