source [file join $::root lib cap_pattern.tcl]

test pattern-counts {2 and 8 units give 2 Cs, 8 Cf and 18 dummies} -body {
    set rows [cap_pattern::place 2 8]
    list [cap_pattern::count $rows S] [cap_pattern::count $rows F] [cap_pattern::count $rows D]
} -result {2 8 18}

test pattern-drawing {the 4 by 7 pattern of the architecture, bottom row first} -body {
    cap_pattern::place 2 8
} -result {{D D D D D D D} {D F F S F F D} {D F F S F F D} {D D D D D D D}}

test pattern-centroids {both centroids exactly at the array centre} -body {
    set rows [cap_pattern::place 2 8]
    list [cap_pattern::centred $rows S] [cap_pattern::centred $rows F]
} -result {1 1}

test pattern-centroid-fails {an off-centre unit is seen by the centroid test} -body {
    cap_pattern::centred {{D D D} {S F F} {D D D}} S
} -result 0

test pattern-neighbours {every active unit has four neighbours} -body {
    set rows [cap_pattern::place 2 8]
    set short {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            if {[lindex $rows $r $c] ne "D" && [cap_pattern::neighbours $rows $r $c] != 4} {
                lappend short $r,$c
            }
        }
    }
    set short
} -result {}

test pattern-neighbours-edge {a corner unit counts two neighbours} -body {
    cap_pattern::neighbours [cap_pattern::place 2 8] 0 0
} -result 2

test pattern-more-cs {8 Cs and 2 Cf, the larger capacitor given first} -body {
    set rows [cap_pattern::place 8 2]
    list [lindex $rows 1] [cap_pattern::centred $rows S] [cap_pattern::centred $rows F]
} -result {{D S S F S S D} 1 1}

test pattern-halved {4 Cf units, as the cf_halved fault draws} -body {
    lindex [cap_pattern::place 2 4] 1
} -result {D F S F D}

test pattern-even-columns {4 and 8 units put the axis between two Cs columns} -body {
    set rows [cap_pattern::place 4 8]
    list [lindex $rows 1] [cap_pattern::centred $rows S] [cap_pattern::centred $rows F]
} -result {{D F F S S F F D} 1 1}

test pattern-odd-cs {3 and 8 cannot be placed} -body {
    cap_pattern::place 3 8
} -returnCodes error -result {Cs = 3 units cannot be split over the two active rows}

test pattern-odd-cf {2 and 7 cannot be placed} -body {
    cap_pattern::place 2 7
} -returnCodes error -result {Cf = 7 units cannot be split over the two active rows}

test pattern-no-axis {2 and 6 leave no column on the axis} -body {
    cap_pattern::place 2 6
} -returnCodes error -match glob -result {Cs = 2 and Cf = 6 units leave no column*}

test pattern-one-each {one column each cannot share the axis} -body {
    cap_pattern::place 2 2
} -returnCodes error -match glob -result {Cs = 2 and Cf = 2 units leave no column*}

foreach {label value} {zero 0 negative -2 fraction 2.5 word two empty {}} {
    test pattern-garbled-$label "a count of '$value' is refused" -body {
        cap_pattern::place $value 8
    } -returnCodes error -match glob -result {Cs must be a whole number*}
}

test pattern-garbled-cf {a negative Cf count is refused} -body {
    cap_pattern::place 2 -8
} -returnCodes error -match glob -result {Cf must be a whole number*}
