source [file join [file dirname [info script]] .. lib stress.tcl]

namespace eval swing {
    # the deck's clock, with vout read 1 ns before phase 2 ends and vin late in phase 1
    variable period 100e-9
    variable read_at 124e-9
    variable sample_at 70e-9

    # coefficient and the coeff_err row's max
    variable nominal 0.25
    variable limit_pct 0.5
}

proc swing::Column {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} {
        error "raw file has no $name"
    }
    set values {}
    foreach row [dict get $raw data] {
        lappend values [lindex $row $index]
    }
    return $values
}

# linear between the two points around the time
proc swing::At {times values time} {
    set i [lsearch -sorted -real -bisect $times $time]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# vout at each cycle's read, its vin - vcm in phase 1, and whether rst stayed
# low since the read before
proc swing::cycles {raw} {
    variable period
    variable read_at
    variable sample_at
    set times [Column $raw time]
    set vout [Column $raw v(vout)]
    set vin [Column $raw v(vin)]
    set vcm [Column $raw v(vcm)]
    set rst [Column $raw v(rst)]

    set high [expr {[tcl::mathfunc::max {*}$rst] / 2}]
    set last [lindex $times end]
    set found {}
    for {set k 0} {$read_at + $k * $period <= $last * (1 + 1e-9)} {incr k} {
        set read [expr {$read_at + $k * $period}]
        set sample [expr {$sample_at + $k * $period}]
        set input [expr {[At $times $vin $sample] - [At $times $vcm $sample]}]
        set clear [expr {$k > 0}]
        set from [expr {$read - $period}]
        foreach time $times value $rst {
            if {$time >= $from && $time <= $read && $value > $high} {
                set clear 0
                break
            }
        }
        lappend found [dict create out [At $times $vout $read] input $input clear $clear]
    }
    if {![llength $found]} {
        error "the transient ends before the first read"
    }
    return [list $found [At $times $vcm 0]]
}

# a level is a clear cycle at the run's largest input followed by a clear, smaller
# one of the opposite sign, so that travel between levels is never taken for one
proc swing::levels {cycles} {
    variable nominal
    set full 0
    foreach cycle $cycles {
        set full [expr {max($full, abs([dict get $cycle input]))}]
    }
    set levels {}
    for {set k 1} {$k < [llength $cycles] - 1} {incr k} {
        set first [lindex $cycles $k]
        set second [lindex $cycles $k+1]
        set d1 [dict get $first input]
        set d2 [dict get $second input]
        if {![dict get $first clear] || ![dict get $second clear]} continue
        if {abs($d1) < $full - 1e-3 || $d1 * $d2 >= 0 || abs($d2) >= abs($d1) - 1e-3} continue
        set before [dict get [lindex $cycles $k-1] out]
        set middle [dict get $first out]
        set after [dict get $second out]
        set points [list $before $middle $after]
        set centre [expr {([tcl::mathfunc::max {*}$points] + [tcl::mathfunc::min {*}$points]) / 2}]
        set coefficient [expr {(($middle - $before) - ($after - $middle)) / ($d1 - $d2)}]
        set error [expr {100 * abs($coefficient / $nominal - 1)}]
        lappend levels [list $centre $error]
    }
    return [lsort -real -index 0 $levels]
}

# ends of the widest interval around vcm in which every level is within the limit
proc swing::interval {levels vcm} {
    variable limit_pct
    set below {}
    set above {}
    foreach level $levels {
        if {[lindex $level 0] < $vcm} {
            set below [linsert $below 0 $level]
        } else {
            lappend above $level
        }
    }
    if {![llength $below] || ![llength $above]} {
        error "levels on one side of vcm only: [llength $below] below, [llength $above] above"
    }
    set ends {}
    foreach side [list $below $above] {
        set end $vcm
        foreach level $side {
            if {[lindex $level 1] > $limit_pct} break
            set end [lindex $level 0]
        }
        lappend ends $end
    }
    return $ends
}

# the worse of two stress measurements, item by item
proc swing::worse {first second} {
    dict for {item value} $second {
        if {[lindex $value 0] > [lindex [dict get $first $item] 0]} {
            dict set first $item $value
        }
    }
    return $first
}

proc swing::main {argv} {
    set parsed [stress::arguments $argv swing.tcl]
    dict with parsed {}
    set rawpath $raw

    # every run of the deck is a plot of its own, and levels, ends and stress
    # are taken over all of them; nothing is printed before all is measured
    set plots [rawfile::read_plots $rawpath]
    set devices [stress::devices $netlist $deck $instances $schematic]
    set levels {}
    set best {}
    foreach plot $plots {
        lassign [cycles $plot] cycles vcm
        lappend levels {*}[levels $cycles]
        set measured [stress::measure $plot $devices $substrate]
        if {$best eq ""} {
            set best $measured
        } else {
            set best [worse $best $measured]
        }
    }
    set levels [lsort -real -index 0 $levels]
    lassign [interval $levels $vcm] low high

    set number 0
    foreach level $levels {
        incr number
        puts [format "level_%02d_v = %.4f" $number [lindex $level 0]]
        puts [format "level_%02d_err_pct = %.4f" $number [lindex $level 1]]
    }
    puts [format "swing_low_v = %.4f" $low]
    puts [format "swing_high_v = %.4f" $high]
    puts [format "swing_vpp = %.4f" [expr {$high - $low}]]
    stress::report $best [llength $devices]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::main $argv} message]} {
        puts stderr "swing: $message"
        exit 1
    }
}
