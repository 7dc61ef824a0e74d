namespace eval units {
    namespace export parse format

    # largest first, with meg ahead of m so that 10meg is not read as milli
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 {} 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# a SPICE number with at most one scale suffix and nothing after it
proc units::parse {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }

    # scan, because expr takes a leading zero for octal
    set value [expr {[scan $mantissa %g] * [dict get $scales [string tolower $suffix]]}]
    set digits [regsub {[eE].*$} $mantissa ""]
    if {$value in {Inf -Inf} || ($value == 0 && [regexp {[1-9]} $digits])} {
        error "'$text' is out of range"
    }
    return $value
}

proc units::format {value} {
    variable scales
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    }
    if {$size < 1e-18 || $size >= 999.9995e12} {
        return [::format %.6g $value]
    }

    set larger {}
    foreach {suffix scale} $scales {
        if {$size >= $scale} {
            set mantissa [::format %.6g [expr {$value / $scale}]]

            # rounding can carry 999.9999 up to 1000, which the larger suffix shows as 1
            if {abs($mantissa) >= 1000} {
                lassign $larger suffix scale
                set mantissa [::format %.6g [expr {$value / $scale}]]
            }
            return $mantissa$suffix
        }
        set larger [list $suffix $scale]
    }
}
