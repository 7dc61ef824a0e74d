package require tcltest

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
tcltest::configure -testdir $here -verbose {body error}

# a case in misses.txt is a known miss: it still runs and is printed, and does not fail the run
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set handle [open $listing]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

set failed_names {}
set test_names {}
rename tcltest::test tcltest::RealTest
proc tcltest::test {name args} {
    lappend ::test_names $name
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::RealTest $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}
namespace eval :: { namespace import -force tcltest::test }

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set listed 0
set real 0
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        incr listed
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        incr real
    }
}

# misses of studies outside make test, such as the survivors of a random draw
dict for {name reason} $misses {
    if {$name ni $test_names} {
        puts "listed miss outside make test: $name ($reason)"
    }
}
set passed $tcltest::numTests(Passed)
puts "misses: $listed listed"
puts "$passed passed, $real failed"
exit [expr {$real > 0}]
