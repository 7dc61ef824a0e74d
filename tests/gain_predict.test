source [file join $::root benches gain_predict.tcl]

set predict_file [file join $::root tests cases gain_predict.predict]

# a run.log with the three gains
proc gain_log {name gain low high} {
    set folder [file join $::root build tests gain_predict $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle "No. of Data Rows : 1"
    foreach figure {gain_db gain_lo_db gain_hi_db} value [list $gain $low $high] {
        if {$value ne ""} {
            puts $handle "$figure = $value"
        }
    }
    close $handle
    return $folder
}

# the script as signoff runs it, from the project root
proc gain_post {folder corner predict} {
    set copy [file join $folder root]
    file mkdir [file join $copy design]
    file copy -force $predict [file join $copy design ota_fc.predict]
    set here [pwd]
    cd $copy
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=$corner \
        [info nameofexecutable] [file join $::root benches gain_predict.tcl] 2>@1} output]
    cd $here
    set value ""
    regexp -line {^gain_delta_db = (\S+)$} $output -> value
    return [list $code $value $output]
}

proc gain_row_max {} {
    set handle [open [file join $::root signoff sc_integrator.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {name = "gain_predict"\s+figure = "ota_dc.gain_delta_db"\s+max = (\S+)} $text -> max]} {
        error "no gain_predict row"
    }
    return $max
}

test gain-predict-inside {2.9 dB above the prediction stays under the row} -body {
    lassign [gain_post [gain_log inside 72.9 60.0 58.0] tt $predict_file] code value
    list $code $value [expr {$value < [gain_row_max]}]
} -result {0 2.900 1}

test gain-predict-past {3.1 dB above the prediction fails the row} -body {
    lassign [gain_post [gain_log past 73.1 60.0 58.0] tt $predict_file] code value
    list $code $value [expr {$value > [gain_row_max]}]
} -result {0 3.100 1}

test gain-predict-below {3.1 dB below the prediction reads as a magnitude too} -body {
    lassign [gain_post [gain_log below 70.0 56.9 58.0] tt $predict_file] code value output
    list $code $value [regexp {gain_lo_db: simulated less predicted -3.100} $output]
} -result {0 3.100 1}

test gain-predict-largest-order {the largest of unequal gaps is taken in either order} -body {
    set first [lindex [gain_post [gain_log order-a 71.0 62.0 58.5] tt $predict_file] 1]
    set second [lindex [gain_post [gain_log order-b 70.5 61.0 60.0] tt $predict_file] 1]
    list $first $second
} -result {2.000 2.000}

test gain-predict-corner {each corner is held to its own row} -body {
    lindex [gain_post [gain_log corner 66.5 55.0 54.0] ss_hot $predict_file] 1
} -result 0.500

test gain-predict-by-hand {the gap is simulated less predicted, worked out by hand} -body {
    gain_delta {gain_db 71.4 gain_lo_db 66.9 gain_hi_db 64.6} {gain_db 70.9 gain_lo_db 65.6 gain_hi_db 60.0}
} -result {4.599999999999994 gain_hi_db 4.599999999999994}

test gain-predict-fail-missing-gain {a log without gain_hi_db prints no figure} -body {
    lassign [gain_post [gain_log missing 70.0 60.0 ""] tt $predict_file] code value output
    list $code $value [regexp {no gain_hi_db among the simulated gains} $output]
} -result {1 {} 1}

test gain-predict-fail-no-corner {a corner the prediction lacks prints no figure} -body {
    lassign [gain_post [gain_log no-corner 70.0 60.0 58.0] ff_cold $predict_file] code value output
    list $code $value [regexp {no prediction for corner ff_cold} $output]
} -result {1 {} 1}

test gain-predict-fail-garbled {a word in the prediction's row prints no figure} -body {
    lassign [gain_post [gain_log garbled 70.0 60.0 58.0] tt \
        [file join $::root tests cases gain_predict_garbled.predict]] code value output
    list $code $value [regexp {'sixty' is not a number} $output]
} -result {1 {} 1}

test gain-predict-fail-no-file {a missing prediction prints no figure} -body {
    lassign [gain_post [gain_log no-file 70.0 60.0 58.0] tt $predict_file] code
    set folder [file join $::root build tests gain_predict no-file]
    file delete [file join $folder root design ota_fc.predict]
    set here [pwd]
    cd [file join $folder root]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt \
        [info nameofexecutable] [file join $::root benches gain_predict.tcl] 2>@1} output]
    cd $here
    list $code [regexp {^gain_delta_db} $output] [regexp {no readable prediction} $output]
} -result {1 0 1}
