source [file join $::root lib units.tcl]

proc same {value expected} {
    expr {abs($value - $expected) <= 1e-12 * abs($expected)}
}

# accepted forms
foreach {text expected} {
    1p 1e-12  0.5p 5e-13  .5p 5e-13  10meg 1e7  10m 1e-2  1e-3 1e-3  4000f 4e-12
    1k 1e3  2t 2e12  3g 3e9  7u 7e-6  9n 9e-9  6a 6e-18  1 1.0  -10m -1e-2  +2p 2e-12
    1MEG 1e6  1Meg 1e6  1P 1e-12  1M 1e-3  2.5e-3k 2.5  1. 1.0  09p 9e-12  0 0.0
} {
    test units-parse-$text "'$text' reads as $expected" -body {
        same [units::parse $text] $expected
    } -result 1
}

# refused forms
foreach {label text} {
    double-suffix 1pp  leading-suffix p1  empty {}  bare-exponent 1e  nan nan  inf inf
    infinity Infinity  unknown-suffix 1mil  meg-cut-short 1me  space-before { 1p}
    space-inside {1 p}  newline-after "1p\n"  point-only .  two-signs --1p  hex 0x10
    fraction-exponent 1e-3.5  two-points 1.2.3  comma 1,5  word ten
} {
    test units-refuse-$label "'$text' is refused" -body {
        units::parse $text
    } -returnCodes error -match glob -result {* is not a number}
}

# just inside and just past each limit
test units-exponent-given {1e0 has its exponent digit} -body {
    units::parse 1e0
} -result 1.0

test units-exponent-missing {1e has none} -body {
    units::parse 1e
} -returnCodes error -result {'1e' is not a number}

test units-largest {1e308 is kept} -body {
    same [units::parse 1e308] 1e308
} -result 1

test units-overflow {1e309 is past double range} -body {
    units::parse 1e309
} -returnCodes error -result {'1e309' is out of range}

test units-overflow-suffix {1e295t is kept, 1e297t is past double range only after its suffix} -body {
    list [same [units::parse 1e295t] 1e307] [catch {units::parse 1e297t} message] $message
} -result {1 1 {'1e297t' is out of range}}

test units-smallest {1e-300 is kept} -body {
    same [units::parse 1e-300] 1e-300
} -result 1

test units-underflow {1e-400 would read as zero and is refused} -body {
    units::parse 1e-400
} -returnCodes error -result {'1e-400' is out of range}

test units-zero-exponent {0e-400 is zero, not an underflow} -body {
    units::parse 0e-400
} -result 0.0

test units-meg-and-m {meg is a million and m a thousandth} -body {
    list [same [units::parse 2meg] 2e6] [same [units::parse 2m] 2e-3]
} -result {1 1}

# printing back
foreach {value expected} {
    1e-12 1p  5e-13 500f  1e7 10meg  1e-2 10m  4e-12 4p  1e3 1k  1.0 1  0.0 0  -1e-2 -10m
    2.5e-13 250f  3.3e-18 3.3a  1.5e12 1.5t  123456.7 123.457k  1e-20 1e-20  1e15 1e+15
} {
    test units-format-$expected "$value prints as $expected" -body {
        units::format $value
    } -result $expected
}

test units-format-carry {a mantissa that rounds up to 1000 takes the next suffix} -body {
    list [units::format 999.9999999e-12] [units::format 0.9999999999] [units::format -999.99999e3]
} -result {1n 1 -1meg}

test units-round-trip {what is printed reads back within the six digits printed} -body {
    set far {}
    foreach value {1e-12 4.7e-13 -3.3e-3 2.2e6 9.99999e-16 1.23456789e-9 7e12 5e-18} {
        set back [units::parse [units::format $value]]
        if {abs($back - $value) > 5e-6 * abs($value)} {
            lappend far $value
        }
    }
    set far
} -result {}
