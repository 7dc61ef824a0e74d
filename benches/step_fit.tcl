source [file join [file dirname [info script]] swing.tcl]

namespace eval step_fit {}

# slope of a least-squares line through the values, at unit spacing
proc step_fit::slope {values} {
    set count [llength $values]
    if {$count < 3} {
        error "a block of [expr {$count - 1}] cycles is too short for a fit"
    }
    set mean_x [expr {($count - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    set x 0
    foreach y $values {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        incr x
    }
    set slope [expr {$sxy / $sxx}]
    set squares 0.0
    set x 0
    foreach y $values {
        set squares [expr {$squares + ($y - $mean_y - $slope * ($x - $mean_x)) ** 2}]
        incr x
    }
    return [list $slope [expr {sqrt($squares / $count)}]]
}

# runs of clear cycles at one constant input, each with the read before it
proc step_fit::blocks {cycles} {
    set blocks {}
    set block {}
    set input ""
    for {set k 1} {$k < [llength $cycles]} {incr k} {
        set cycle [lindex $cycles $k]
        set here [dict get $cycle input]
        if {![dict get $cycle clear] || abs($here) < 1e-3} {
            set here ""
        }
        if {$input ne "" && ($here eq "" || abs($here - $input) > 1e-3)} {
            lappend blocks [list $input $block]
            set block {}
        }
        if {$here ne "" && ($input eq "" || abs($here - $input) > 1e-3)} {
            set block [list [dict get [lindex $cycles $k-1] out]]
        }
        if {$here ne ""} {
            lappend block [dict get $cycle out]
        }
        set input $here
    }
    if {$input ne ""} {
        lappend blocks [list $input $block]
    }
    return $blocks
}

# each block's slope is coefficient x input + step, solved from two blocks of opposite sign
proc step_fit::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: step_fit.tcl RAW"
    }
    lassign [swing::cycles [rawfile::read_real [lindex $argv 0]]] cycles
    set blocks [blocks $cycles]
    if {[llength $blocks] != 2 || [lindex $blocks 0 0] * [lindex $blocks 1 0] >= 0} {
        error "[llength $blocks] blocks of constant input where two of opposite sign were expected"
    }
    lassign $blocks first second
    lassign $first input_1 values_1
    lassign $second input_2 values_2
    lassign [slope $values_1] slope_1 rms_1
    lassign [slope $values_2] slope_2 rms_2
    set coefficient [expr {($slope_2 - $slope_1) / ($input_2 - $input_1)}]
    set step [expr {$slope_1 - $coefficient * $input_1}]

    puts [format "cycles_fitted = %d" [expr {[llength $values_1] + [llength $values_2] - 2}]]
    puts [format "coeff_fit = %.6f" $coefficient]
    puts [format "step_fit_mv = %.4f" [expr {1000 * $step}]]
    puts [format "fit_rms_uv = %.2f" [expr {1e6 * max($rms_1, $rms_2)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {step_fit::main $argv} message]} {
        puts stderr "step_fit: $message"
        exit 1
    }
}
