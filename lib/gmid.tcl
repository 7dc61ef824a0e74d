namespace eval gmid {
    namespace export table load grid at at_gm_id

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable header {l_um vsb_v vds_v quantity}
    variable quantities {id gm gds cgg vdsat}
    variable names {id_a_per_um gm_s_per_um gds_s_per_um cgg_f_per_um vdsat_v}

    # a request this close to an end of an axis counts as on it, so 0.1 + 0.2 still reaches 0.3
    variable slack 1e-9

    # grids(table) holds the axes and texts(table,l,vsb,vds,quantity) a row's
    # values as read; rows(table,l,vsb,vds) is made from them when first
    # asked, the points along the vgs axis, each as vgs and then the
    # quantities in their order
    variable grids
    variable texts
    variable rows
}

proc gmid::table {corner device {folder {}}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root build gmid]
    }
    return [load [file join $folder $corner $device.csv]]
}

proc gmid::load {path} {
    variable header
    variable names
    variable grids
    variable texts
    set path [file normalize $path]
    if {[info exists grids($path)]} {
        return $path
    }
    if {![file exists $path]} {
        error "no gm/ID table $path; make tables builds it"
    }

    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # the header names the four key columns and then gives the vgs axis
    set first [split [lindex $lines 0] ,]
    if {[lrange $first 0 3] ne $header || [llength $first] < 5} {
        error "gm/ID table $path: header is '[lindex $lines 0]', expected '[join $header ,]' and the VGS values"
    }
    set gates {}
    foreach value [lrange $first 4 end] {
        if {![Number $value]} {
            error "gm/ID table $path: the header's VGS '$value' is not a number"
        }
        if {$gates ne "" && $value <= [lindex $gates end]} {
            error "gm/ID table $path: the header's VGS values must rise, and $value follows [lindex $gates end]"
        }
        lappend gates [expr {double($value)}]
    }
    set count [llength $gates]
    if {[llength $lines] < 2} {
        error "gm/ID table $path has no rows"
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cuts {}
        set at -1
        for {set k 0} {$k < 4} {incr k} {
            set at [string first , $line [expr {$at + 1}]]
            if {$at < 0} {
                error "gm/ID table $path line $number: [llength [split $line ,]] cells, at least 5 expected"
            }
            lappend cuts $at
        }
        lassign [split [string range $line 0 [lindex $cuts 3]-1] ,] l vsb vds name
        set values [string range $line [lindex $cuts 3]+1 end]
        set key {}
        foreach value [list $l $vsb $vds] {
            if {![Number $value]} {
                error "gm/ID table $path line $number: '$value' is not a number"
            }
            lappend key [expr {double($value)}]
        }
        set quantity [lsearch -exact $names $name]
        if {$quantity < 0} {
            error "gm/ID table $path line $number: '$name' is not one of [join $names {, }]"
        }
        set quantity [lindex $::gmid::quantities $quantity]
        set cells [expr {[string length $values] - [string length [string map {, {}} $values]] + 1}]
        if {$cells != $count} {
            error "gm/ID table $path line $number: $cells values, $count expected"
        }
        if {[regexp {[^-+.0-9eE,]|[eE]\+?[0-9]{3}|,,|^,|,$} $values]} {
            foreach value [split $values ,] {
                if {![Number $value]} {
                    error "gm/ID table $path line $number: '$value' is not a number"
                }
            }
        }
        lassign $key l vsb vds
        if {[info exists texts($path,$l,$vsb,$vds,$quantity)]} {
            error "gm/ID table $path line $number repeats L, VSB, VDS = [join $key {, }] of $name"
        }
        set texts($path,$l,$vsb,$vds,$quantity) $values
        set seen_l($l) 1
        set seen_vsb($vsb) 1
        set seen_vds($vds) 1
    }

    set grid {}
    set blocks 1
    foreach axis {l vsb vgs vds} {
        if {$axis eq "vgs"} {
            dict set grid vgs $gates
            continue
        }
        set values [lsort -real [array names seen_$axis]]
        dict set grid $axis $values
        set blocks [expr {$blocks * [llength $values]}]
    }
    set needed [expr {$blocks * [llength $names]}]
    if {$number - 1 != $needed} {
        error "gm/ID table $path has [expr {$number - 1}] rows, and its grid of\
            [join [lmap axis {l vsb vds} {llength [dict get $grid $axis]}] { by }] (L, VSB, VDS)\
            with [llength $names] quantities needs $needed"
    }
    set grids($path) $grid
    return $path
}

# a decimal number, finite and without hex, binary or blanks
proc gmid::Number {value} {
    return [expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]{1,3})?$} $value]
        && abs(double($value)) != Inf}]
}

# the points of one block along the vgs axis, made from its rows on first use
proc gmid::Block {table l vsb vds} {
    variable rows
    variable texts
    variable quantities
    if {[info exists rows($table,$l,$vsb,$vds)]} {
        return $rows($table,$l,$vsb,$vds)
    }
    foreach quantity $quantities {
        set $quantity [split $texts($table,$l,$vsb,$vds,$quantity) ,]
        if {[catch {::tcl::mathop::+ {*}[set $quantity]}]} {
            error "gm/ID table $table holds a value that is not a number in its $quantity row at\
                   L $l um, VSB $vsb V, VDS $vds V"
        }
    }
    set points {}
    foreach vgs [dict get [grid $table] vgs] a $id b $gm c $gds d $cgg e $vdsat {
        lappend points $vgs $a $b $c $d $e
    }
    set rows($table,$l,$vsb,$vds) $points
    return $points
}

proc gmid::grid {table} {
    variable grids
    if {![info exists grids($table)]} {
        error "no gm/ID table $table is loaded"
    }
    return $grids($table)
}

proc gmid::Length {table l} {
    variable slack
    set lengths [dict get [grid $table] l]
    if {![string is double -strict $l]} {
        error "L '$l' is not a number"
    }
    foreach length $lengths {
        if {abs($length - $l) <= $slack} {
            return $length
        }
    }
    error "L $l um is not in gm/ID table $table, which has L = [join $lengths {, }] um"
}

# the two grid values around the value and the weight of the upper one
proc gmid::Bracket {table axis name value} {
    variable slack
    set values [dict get [grid $table] $axis]
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$value < $first - $slack || $value > $last + $slack} {
        error "$name $value is outside gm/ID table $table, which spans $first to $last"
    }
    if {[llength $values] == 1} {
        return [list $first $first 0.0 0 0]
    }
    set i [lsearch -real -bisect $values $value]
    set i [expr {min(max($i, 0), [llength $values] - 2)}]
    set low [lindex $values $i]
    set high [lindex $values $i+1]
    set weight [expr {min(max(($value - $low) / ($high - $low), 0.0), 1.0)}]
    return [list $low $high $weight $i [expr {$i + 1}]]
}

proc gmid::at {table l vgs vds vsb} {
    set l [Length $table $l]
    set vgs_bracket [Bracket $table vgs VGS $vgs]
    set vds_bracket [Bracket $table vds VDS $vds]
    set vsb_bracket [Bracket $table vsb VSB $vsb]
    return [Point $table $l $vgs_bracket $vds_bracket $vsb_bracket]
}

proc gmid::Point {table l vgs_bracket vds_bracket vsb_bracket} {
    variable quantities
    lassign $vgs_bracket - - t i j
    lassign $vds_bracket vds_low vds_high u
    lassign $vsb_bracket vsb_low vsb_high w
    set sums {0.0 0.0 0.0 0.0 0.0}
    foreach vsb [list $vsb_low $vsb_high] vsb_weight [list [expr {1 - $w}] $w] {
        foreach vds [list $vds_low $vds_high] vds_weight [list [expr {1 - $u}] $u] {
            set weight [expr {$vsb_weight * $vds_weight}]
            set points [Block $table $l $vsb $vds]
            set low [lrange $points [expr {6 * $i + 1}] [expr {6 * $i + 5}]]
            set high [lrange $points [expr {6 * $j + 1}] [expr {6 * $j + 5}]]
            set sums [lmap sum $sums a $low b $high {expr {$sum + $weight * ((1 - $t) * $a + $t * $b)}}]
        }
    }
    set result {}
    foreach quantity $quantities sum $sums {
        dict set result $quantity $sum
    }
    return $result
}

# each of the grid columns around vds and vsb is solved at the asked gm/ID and
# the answers are blended, because at a fixed gm/ID the current density hardly
# moves with vsb, while at a fixed vgs it moves exponentially in weak inversion
proc gmid::at_gm_id {table l gm_id vds vsb} {
    set l [Length $table $l]
    if {![string is double -strict $gm_id]} {
        error "gm/ID '$gm_id' is not a number"
    }
    lassign [Bracket $table vds VDS $vds] vds_low vds_high u
    lassign [Bracket $table vsb VSB $vsb] vsb_low vsb_high w

    set result [dict create id 0.0 gm 0.0 gds 0.0 cgg 0.0 vdsat 0.0 vgs 0.0]
    foreach vsb_grid [list $vsb_low $vsb_high] vsb_weight [list [expr {1 - $w}] $w] {
        foreach vds_grid [list $vds_low $vds_high] vds_weight [list [expr {1 - $u}] $u] {
            set weight [expr {$vsb_weight * $vds_weight}]
            if {$weight == 0} {
                continue
            }
            dict for {name value} [Solve $table $l $gm_id $vds_grid $vsb_grid] {
                dict set result $name [expr {[dict get $result $name] + $weight * $value}]
            }
        }
    }

    set gds [dict get $result gds]
    if {$gds <= 0} {
        error "gm/ID table $table has no output conductance at gm/ID $gm_id, L $l um, VDS $vds V and VSB $vsb V"
    }
    dict set result gain [expr {[dict get $result gm] / $gds}]
    return $result
}

# gm/ID falls as vgs rises, so the search runs down from the top of the vgs
# axis and stops where gm/ID stops rising, which keeps leakage-dominated
# points at the bottom of the axis out of the answer
proc gmid::Solve {table l gm_id vds vsb} {
    variable quantities
    variable slack
    set gates [dict get [grid $table] vgs]
    set points [Block $table $l $vsb $vds]
    set currents [lmap {- value - - - -} $points {set value}]
    set transconductances [lmap {- - value - - -} $points {set value}]
    set where "at the grid point L $l um, VDS $vds V, VSB $vsb V"

    set top [expr {[llength $gates] - 1}]
    if {[lindex $currents $top] <= 0} {
        error "gm/ID table $table has no drain current $where"
    }
    set ratios [lrepeat [llength $gates] {}]
    lset ratios $top [expr {[lindex $transconductances $top] / [lindex $currents $top]}]
    set bottom $top
    while {$bottom > 0 && [lindex $currents $bottom-1] > 0} {
        set ratio [expr {[lindex $transconductances $bottom-1] / [lindex $currents $bottom-1]}]
        if {$ratio <= [lindex $ratios $bottom]} {
            break
        }
        incr bottom -1
        lset ratios $bottom $ratio
    }
    if {$bottom == $top} {
        error "gm/ID does not fall as VGS rises at the top of gm/ID table $table $where"
    }
    set lowest [lindex $ratios $top]
    set highest [lindex $ratios $bottom]
    if {$gm_id < $lowest * (1 - $slack) || $gm_id > $highest * (1 + $slack)} {
        error "gm/ID $gm_id is outside the [format %.6g $lowest] to [format %.6g $highest]\
            that gm/ID table $table gives $where"
    }
    set gm_id [expr {min(max($gm_id, $lowest), $highest)}]

    # gm and id are both linear across a segment, so gm = gm/ID * id is solved in closed form
    for {set k $top} {$k > $bottom} {incr k -1} {
        if {$gm_id <= [lindex $ratios $k-1]} {
            break
        }
    }
    set i [expr {$k - 1}]
    set current_rise [expr {[lindex $currents $k] - [lindex $currents $i]}]
    set transconductance_rise [expr {[lindex $transconductances $k] - [lindex $transconductances $i]}]
    set denominator [expr {$transconductance_rise - $gm_id * $current_rise}]
    if {$denominator == 0} {
        set t 0.0
    } else {
        set t [expr {($gm_id * [lindex $currents $i] - [lindex $transconductances $i]) / $denominator}]
    }
    set t [expr {min(max($t, 0.0), 1.0)}]

    set result [dict create vgs [expr {(1 - $t) * [lindex $gates $i] + $t * [lindex $gates $k]}]]
    set low [lrange $points [expr {6 * $i + 1}] [expr {6 * $i + 5}]]
    set high [lrange $points [expr {6 * $k + 1}] [expr {6 * $k + 5}]]
    foreach quantity $quantities a $low b $high {
        dict set result $quantity [expr {(1 - $t) * $a + $t * $b}]
    }
    return $result
}
