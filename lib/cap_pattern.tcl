namespace eval cap_pattern {
    namespace export place centred neighbours count
}

proc cap_pattern::Units {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$name must be a whole number of units above zero, not '$value'"
    }
    if {$value % 2} {
        error "$name = $value units cannot be split over the two active rows"
    }
    return [expr {$value / 2}]
}

# rows are returned bottom row first, each a list of S (Cs), F (Cf) and D (dummy)
proc cap_pattern::place {ns nf} {
    set ks [Units "Cs" $ns]
    set kf [Units "Cf" $nf]
    if {($ks % 2) && ($kf % 2)} {
        error "Cs = $ns and Cf = $nf units leave no column on the axis for either\
               capacitor, so they cannot share one centroid"
    }

    # columns from the axis outwards, Cs innermost
    set half {}
    set centre {}
    if {$ks % 2} {
        set centre S
        incr ks -1
    } elseif {$kf % 2} {
        set centre F
        incr kf -1
    }
    for {set i 0} {$i < $ks / 2} {incr i} { lappend half S }
    for {set i 0} {$i < $kf / 2} {incr i} { lappend half F }

    set active [concat [lreverse $half] $centre $half]
    set dummies [lrepeat [expr {[llength $active] + 2}] D]
    set core [concat D $active D]
    return [list $dummies $core $core $dummies]
}

proc cap_pattern::count {rows letter} {
    set n 0
    foreach row $rows {
        foreach unit $row {
            if {$unit eq $letter} { incr n }
        }
    }
    return $n
}

# exact test in integers: twice the sum of positions equals count times (size - 1)
proc cap_pattern::centred {rows letter} {
    set nrows [llength $rows]
    set ncols [llength [lindex $rows 0]]
    set n 0
    set sumx 0
    set sumy 0
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            if {[lindex $rows $r $c] eq $letter} {
                incr n
                incr sumx $c
                incr sumy $r
            }
        }
    }
    if {$n == 0} {
        error "no unit '$letter' in the pattern"
    }
    return [expr {2 * $sumx == $n * ($ncols - 1) && 2 * $sumy == $n * ($nrows - 1)}]
}

proc cap_pattern::neighbours {rows r c} {
    set n 0
    foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
        set unit [lindex $rows [expr {$r + $dr}] [expr {$c + $dc}]]
        if {$unit in {S F D}} { incr n }
    }
    return $n
}
