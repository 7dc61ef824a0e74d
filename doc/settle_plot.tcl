source [file join [file dirname [file dirname [file normalize [info script]]]] lib rawfile.tcl]

# a figure that the settle bench printed
proc printed {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path has no number for $name"
    }
    return $value
}

# |vout less the bench's final line| in mV against the time from p2, for one step
proc error_trace {times outputs start final early end} {
    set drift [expr {($final - $early) / 100e-9}]
    set trace {}
    foreach time $times output $outputs {
        set from [expr {$time - $start}]
        if {$from < 0 || $from > 40e-9} continue
        set line [expr {$final + $drift * ($time - $end)}]
        lappend trace [expr {1e9 * $from}] [expr {1e3 * abs($output - $line)}]
    }
    if {[llength $trace] < 20} {
        error "fewer than ten points in the 40 ns after p2"
    }
    return $trace
}

# plot frame: 0 to 40 ns across, 1 uV to 300 mV up on a log scale
set width 640
set height 400
set left 70
set right 20
set top 40
set bottom 50
proc x_of {ns} {
    global width left right
    expr {$left + ($width - $left - $right) * $ns / 40.0}
}
proc y_of {mv} {
    global height top bottom
    set low -3.0
    set high [expr {log10(300.0)}]
    set value [expr {log10(max($mv, 1e-3))}]
    expr {$top + ($height - $top - $bottom) * ($high - $value) / ($high - $low)}
}
proc points {trace} {
    set text {}
    foreach {ns mv} $trace {
        lappend text [format "%.1f,%.1f" [x_of $ns] [y_of $mv]]
    }
    join $text " "
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/settle_plot.tcl SETTLE_RUN_FOLDER OUT.png"
    exit 1
}
lassign $argv folder out
set log [file join $folder run.log]
set plot [rawfile::read_real [file join $folder settle.raw]]
set names [dict get $plot names]
set time_index [lsearch $names time]
set vout_index [lsearch -regexp $names {^v\(vout\)$}]
if {$time_index < 0 || $vout_index < 0} {
    puts stderr "settle_plot: [file join $folder settle.raw] holds no time or v(vout)"
    exit 1
}
set times {}
set outputs {}
foreach row [dict get $plot data] {
    lappend times [lindex $row $time_index]
    lappend outputs [lindex $row $vout_index]
}
set rise [error_trace $times $outputs [printed $log start_pos] [printed $log final_pos] \
    [printed $log early_pos] 424e-9]
set fall [error_trace $times $outputs [printed $log start_neg] [printed $log final_neg] \
    [printed $log early_neg] 924e-9]
set rise_ns [printed $log settle_pos_ns]
set fall_ns [printed $log settle_neg_ns]
set corner [file tail $folder]

set draw [list -size ${width}x$height xc:white -font DejaVu-Sans -pointsize 12]

# grid and axes
lappend draw -stroke "#dddddd" -fill none
foreach mv {0.001 0.01 0.1 1 10 100} {
    lappend draw -draw [format "line %.1f,%.1f %.1f,%.1f" [x_of 0] [y_of $mv] [x_of 40] [y_of $mv]]
}
foreach ns {10 20 30} {
    lappend draw -draw [format "line %.1f,%.1f %.1f,%.1f" [x_of $ns] [y_of 300] [x_of $ns] [y_of 0.001]]
}
lappend draw -stroke black -draw [format "rectangle %.1f,%.1f %.1f,%.1f" [x_of 0] [y_of 300] [x_of 40] [y_of 0.001]]

# the 0.1% band and both settling times
lappend draw -stroke "#555555" -strokewidth 1 -draw [format "stroke-dasharray 6 4 line %.1f,%.1f %.1f,%.1f" \
    [x_of 0] [y_of 0.1] [x_of 40] [y_of 0.1]]
foreach ns [list $rise_ns $fall_ns] colour {"#1f5fbf" "#bf3f1f"} {
    lappend draw -stroke $colour -draw [format "stroke-dasharray 2 3 line %.1f,%.1f %.1f,%.1f" \
        [x_of $ns] [y_of 300] [x_of $ns] [y_of 0.001]]
}

# both steps
lappend draw -strokewidth 1.5 -stroke "#1f5fbf" -draw "polyline [points $rise]"
lappend draw -stroke "#bf3f1f" -draw "polyline [points $fall]"

# labels
lappend draw -stroke none -fill black
foreach mv {0.001 0.01 0.1 1 10 100} text {"1 uV" "10 uV" "0.1 mV" "1 mV" "10 mV" "100 mV"} {
    lappend draw -draw [format "text %.1f,%.1f '%s'" 8 [expr {[y_of $mv] + 4}] $text]
}
foreach ns {0 10 20 30 40} {
    lappend draw -draw [format "text %.1f,%.1f '%d'" [expr {[x_of $ns] - 6}] [expr {[y_of 0.001] + 16}] $ns]
}
lappend draw -draw [format "text %.1f,%.1f 'ns from p2'" [expr {[x_of 20] - 30}] [expr {$height - 10}]]
lappend draw -draw [format "text %d,%d '|vout - final| of sc_integrator after extraction at %s'" $left 24 $corner]
lappend draw -fill "#1f5fbf" -draw [format "text %.1f,%.1f 'vcm + 0.4 V, %.1f ns'" [expr {[x_of 26]}] [expr {[y_of 100]}] $rise_ns]
lappend draw -fill "#bf3f1f" -draw [format "text %.1f,%.1f 'vcm - 0.4 V, %.1f ns'" [expr {[x_of 26]}] [expr {[y_of 30]}] $fall_ns]
lappend draw -fill "#555555" -draw [format "text %.1f,%.1f '0.1%% of the step'" [expr {[x_of 26]}] [expr {[y_of 0.1] - 5}]]

if {[catch {exec magick {*}$draw $out 2>@1} message]} {
    puts stderr "settle_plot: magick failed: $message"
    exit 1
}
