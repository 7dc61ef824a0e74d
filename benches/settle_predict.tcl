source [file join [file dirname [file dirname [file normalize [info script]]]] lib prediction.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/settle_predict.tcl GAIN_FILE"
        }
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_CORNER} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
        set simulated [prediction::printed $log settle_ns]
        set lag [expr {1e-9 * [prediction::printed $log lag_ns]}]
        if {$simulated <= 0 || $lag < 0} {
            error "$log: settle_ns $simulated and lag_ns [expr {1e9 * $lag}] cannot be timed from"
        }
        set predicted [prediction::settle $env(SIGNOFF_NETLIST) [lindex $argv 0] $env(SIGNOFF_CORNER) $lag]
    } message]} {
        puts stderr "settle_predict: $message"
        exit 1
    }
    set settle [dict get $predicted settle_ns]
    puts [format "predict_delta_pct = %.3f" [expr {100 * abs($settle - $simulated) / $simulated}]]
    puts [format "predicted_settle_ns = %.3f" $settle]
    puts [format "predicted_settle_pos_ns = %.3f" [dict get $predicted settle_pos_ns]]
    puts [format "predicted_settle_neg_ns = %.3f" [dict get $predicted settle_neg_ns]]
    puts [format "settle predicted with switches of %.1f ohm and p2d %.3f ns after p2" \
        [dict get $predicted ron_ohm] [expr {1e9 * $lag}]]
}
