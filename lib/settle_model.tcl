namespace eval settle_model {
    namespace export run both

    variable keys {cs cf cl cx ctop cbot gm gain islew_up islew_down fold_pole mirror_pole
        rtop rbot delay tend vstep band}
    variable positive {cs cf cl cx ctop cbot gm gain islew_up islew_down fold_pole mirror_pole
        rtop rbot tend band}

    # the step is this share of the fastest time constant that the tanh
    # current has to follow, and never shorter than tend over longest
    variable share 0.05
    variable longest 50000
}

proc settle_model::Check {params} {
    variable keys
    variable positive

    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "settle_model: unknown key '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "settle_model: key '$key' is missing"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value] || !($value == $value && abs($value) < Inf)} {
            error "settle_model: key '$key' is not a number: '$value'"
        }
    }
    foreach key $positive {
        if {[dict get $params $key] <= 0} {
            error "settle_model: key '$key' must be above zero, not [dict get $params $key]"
        }
    }

    set delay [dict get $params delay]
    set tend [dict get $params tend]
    if {$delay < 0} {
        error "settle_model: key 'delay' must not be negative, not $delay"
    }
    if {$delay >= $tend} {
        error "settle_model: key 'delay' must be less than tend = $tend, not $delay"
    }
}

proc settle_model::Multiply {left right} {
    set columns {}
    for {set column 0} {$column < [llength [lindex $right 0]]} {incr column} {
        set values {}
        foreach row $right {
            lappend values [lindex $row $column]
        }
        lappend columns $values
    }

    set product {}
    foreach row $left {
        set line {}
        foreach column $columns {
            set sum 0.0
            foreach a $row b $column {
                set sum [expr {$sum + $a * $b}]
            }
            lappend line $sum
        }
        lappend product $line
    }
    return $product
}

# scaling and squaring over a taylor series
proc settle_model::Exponential {matrix} {
    set size [llength $matrix]
    set norm 0.0
    foreach row $matrix {
        set total 0.0
        foreach value $row {
            set total [expr {$total + abs($value)}]
        }
        set norm [expr {max($norm, $total)}]
    }
    set squarings 0
    while {$norm > 0.25} {
        set norm [expr {$norm / 2.0}]
        incr squarings
    }
    set scale [expr {2.0 ** -$squarings}]

    set scaled {}
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        set unit {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$scale * [lindex $matrix $i $j]}]
            lappend unit [expr {$i == $j ? 1.0 : 0.0}]
        }
        lappend scaled $row
        lappend identity $unit
    }

    set sum $identity
    set term $identity
    for {set k 1} {$k <= 16} {incr k} {
        set product [Multiply $term $scaled]
        set term {}
        set next {}
        foreach sum_row $sum product_row $product {
            set divided {}
            set line {}
            foreach a $sum_row b $product_row {
                set b [expr {$b / $k}]
                lappend divided $b
                lappend line [expr {$a + $b}]
            }
            lappend term $divided
            lappend next $line
        }
        set sum $next
    }

    for {set i 0} {$i < $squarings} {incr i} {
        set sum [Multiply $sum $sum]
    }
    return $sum
}

# states vb vt vx vo w1 w2, with the lag currents as w = i/gm in volts; the
# linearized pair is in the matrix, and only the rest of the tanh, u(vx), is
# driven from outside through the fold lag
proc settle_model::Matrix {params bottom} {
    dict with params {}
    set gt [expr {1.0 / $rtop}]
    set gb [expr {$bottom ? 1.0 / $rbot : 0.0}]
    set fold [expr {1.0 / (2 * acos(-1) * $fold_pole)}]
    set mirror [expr {1.0 / (2 * acos(-1) * $mirror_pole)}]

    # inverses of the two capacitance blocks
    set plates [expr {$cbot * $ctop + $cs * ($cbot + $ctop)}]
    set p11 [expr {($ctop + $cs) / $plates}]
    set p12 [expr {$cs / $plates}]
    set p22 [expr {($cbot + $cs) / $plates}]
    set output [expr {$cx * $cl + $cf * ($cx + $cl)}]
    set q11 [expr {($cl + $cf) / $output}]
    set q12 [expr {$cf / $output}]
    set q22 [expr {($cx + $cf) / $output}]

    set half [expr {$gm / 2.0}]
    set leak [expr {$gm / $gain}]
    set matrix [list \
        [list [expr {-$p11 * $gb}] [expr {-$p12 * $gt}] [expr {$p12 * $gt}] 0.0 0.0 0.0] \
        [list [expr {-$p12 * $gb}] [expr {-$p22 * $gt}] [expr {$p22 * $gt}] 0.0 0.0 0.0] \
        [list 0.0 [expr {$q11 * $gt}] [expr {-$q11 * $gt}] [expr {-$q12 * $leak}] \
            [expr {$q12 * $half}] [expr {$q12 * $half}]] \
        [list 0.0 [expr {$q12 * $gt}] [expr {-$q12 * $gt}] [expr {-$q22 * $leak}] \
            [expr {$q22 * $half}] [expr {$q22 * $half}]] \
        [list 0.0 0.0 [expr {-1.0 / $fold}] 0.0 [expr {-1.0 / $fold}] 0.0] \
        [list 0.0 0.0 0.0 0.0 [expr {1.0 / $mirror}] [expr {-1.0 / $mirror}]]]
    set drive [list 0.0 0.0 0.0 0.0 [expr {1.0 / $fold}] 0.0]
    return [list $matrix $drive]
}

# one step of h taken exactly for u linear in time across it: the state and
# u, u' are joined into one 8 by 8 matrix, whose exponential gives
# x(h) = E x(0) + start u(0) + end u(h)
proc settle_model::Step {matrix drive step} {
    set joined {}
    foreach row $matrix entry $drive {
        set line {}
        foreach value $row {
            lappend line [expr {$value * $step}]
        }
        lappend joined [concat $line [list [expr {$entry * $step}] 0.0]]
    }
    lappend joined [list 0.0 0.0 0.0 0.0 0.0 0.0 0.0 $step]
    lappend joined [list 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0]
    set exponential [Exponential $joined]

    set transition {}
    set start {}
    set end {}
    foreach row [lrange $exponential 0 5] {
        lappend transition [lrange $row 0 5]
        set constant [lindex $row 6]
        set slope [expr {[lindex $row 7] / $step}]
        lappend start [expr {$constant - $slope}]
        lappend end $slope
    }
    return [list $transition $start $end]
}

proc settle_model::Steps {params} {
    variable share
    variable longest
    dict with params {}

    set beta [expr {$cf / ($cf + $cs + $cx + $ctop)}]
    set loaded [expr {$cl + $cf * ($cs + $cx + $ctop) / ($cf + $cs + $cx + $ctop)}]
    set series [expr {$cs * ($ctop + $cx + $cf * $cl / ($cf + $cl)) / ($cs + $ctop + $cx + $cf * $cl / ($cf + $cl))}]
    set fastest [tcl::mathfunc::min \
        [expr {$loaded / ($beta * $gm)}] \
        [expr {1.0 / (2 * acos(-1) * $fold_pole)}] \
        [expr {1.0 / (2 * acos(-1) * $mirror_pole)}] \
        [expr {($rtop + $rbot) * $series}]]
    expr {max($share * $fastest, $tend / $longest)}
}

# time and vo at every step
proc settle_model::Trace {params} {
    Check $params
    dict with params {}
    set up [expr {$islew_up / $gm}]
    set down [expr {$islew_down / $gm}]
    set target [Steps $params]

    # the bottom plate floats up to delay, which falls on a step boundary
    set phases {}
    if {$delay > 0} {
        set count [expr {int(ceil($delay / $target))}]
        lappend phases 0 $count [expr {double($delay) / $count}]
    }
    set count [expr {int(ceil(($tend - $delay) / $target))}]
    lappend phases 1 $count [expr {($tend - $delay) / $count}]

    lassign [list $vstep 0.0 0.0 0.0 0.0 0.0] vb vt vx vo w1 w2
    set u 0.0
    set time 0.0
    set times [list $time]
    set outputs [list $vo]
    foreach {bottom count step} $phases {
        lassign [Matrix $params $bottom] matrix drive
        lassign [Step $matrix $drive $step] transition start end
        lassign [concat {*}$transition] \
            e00 e01 e02 e03 e04 e05 e10 e11 e12 e13 e14 e15 e20 e21 e22 e23 e24 e25 \
            e30 e31 e32 e33 e34 e35 e40 e41 e42 e43 e44 e45 e50 e51 e52 e53 e54 e55
        lassign $start s0 s1 s2 s3 s4 s5
        lassign $end f0 f1 f2 f3 f4 f5
        set first $time

        for {set n 1} {$n <= $count} {incr n} {
            # vx at the end of the step depends on u there: newton on
            # v = base + f2 u(v), which has one root while f2 u' < 1
            set base [expr {$e20 * $vb + $e21 * $vt + $e22 * $vx + $e23 * $vo + $e24 * $w1 + $e25 * $w2 + $s2 * $u}]
            set v [expr {$base + $f2 * $u}]
            for {set round 0} {1} {incr round} {
                set limit [expr {$v < 0 ? $up : $down}]
                set slope [expr {tanh($v / $limit)}]
                set next [expr {$v - $limit * $slope}]
                set change [expr {($v - $base - $f2 * $next) / (1.0 - $f2 * $slope * $slope)}]
                set v [expr {$v - $change}]
                if {abs($change) <= 1e-15 + 1e-12 * abs($v)} {
                    break
                }
                if {$round > 50} {
                    error "settle_model: the summing node did not converge at t = [expr {$first + $n * $step}] s"
                }
            }
            set limit [expr {$v < 0 ? $up : $down}]
            set next [expr {$v - $limit * tanh($v / $limit)}]

            lassign [list \
                [expr {$e00 * $vb + $e01 * $vt + $e02 * $vx + $e03 * $vo + $e04 * $w1 + $e05 * $w2 + $s0 * $u + $f0 * $next}] \
                [expr {$e10 * $vb + $e11 * $vt + $e12 * $vx + $e13 * $vo + $e14 * $w1 + $e15 * $w2 + $s1 * $u + $f1 * $next}] \
                [expr {$e30 * $vb + $e31 * $vt + $e32 * $vx + $e33 * $vo + $e34 * $w1 + $e35 * $w2 + $s3 * $u + $f3 * $next}] \
                [expr {$e40 * $vb + $e41 * $vt + $e42 * $vx + $e43 * $vo + $e44 * $w1 + $e45 * $w2 + $s4 * $u + $f4 * $next}] \
                [expr {$e50 * $vb + $e51 * $vt + $e52 * $vx + $e53 * $vo + $e54 * $w1 + $e55 * $w2 + $s5 * $u + $f5 * $next}]] \
                vb vt vo w1 w2
            set vx $v
            set u $next

            set time [expr {$first + $n * $step}]
            lappend times $time
            lappend outputs $vo
        }
    }
    return [list $times $outputs]
}

# last exit from the band around the value at tend, between steps by a line
proc settle_model::run {params} {
    lassign [Trace $params] times outputs
    set band [dict get $params band]
    set final [lindex $outputs end]

    for {set n [expr {[llength $outputs] - 1}]} {$n >= 0} {incr n -1} {
        set deviation [expr {[lindex $outputs $n] - $final}]
        if {abs($deviation) > $band} {
            break
        }
    }
    if {$n < 0} {
        error "settle_model: vo never leaves the band of $band V around its final value $final V"
    }

    set edge [expr {$deviation > 0 ? $band : -$band}]
    set later [expr {[lindex $outputs $n+1] - $final}]
    set start [lindex $times $n]
    set step [expr {[lindex $times $n+1] - $start}]
    set crossing [expr {$start + $step * ($deviation - $edge) / ($deviation - $later)}]
    return [dict create settle_ns [expr {1e9 * $crossing}] final_v $final]
}

proc settle_model::both {params} {
    Check $params
    set size [expr {abs([dict get $params vstep])}]
    set positive [dict get [run [dict replace $params vstep $size]] settle_ns]
    set negative [dict get [run [dict replace $params vstep [expr {-$size}]]] settle_ns]
    dict create settle_pos_ns $positive settle_neg_ns $negative \
        settle_ns [expr {max($positive, $negative)}]
}
