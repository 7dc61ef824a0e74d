source [file join $::root lib rawfile.tcl]

# two transients of one rc deck, the second from another start, appended into one file
proc rawfile_two_plots {name format} {
    set folder [file join $::root build tests rawfile $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "rawfile $name
.param start=0.5
r1 a 0 1k
c1 a 0 1n
.ic v(a)={start}
.control
set filetype=$format
set appendwrite
tran 10n 1u
write two.raw
alterparam start=1.5
reset
tran 10n 1u
write two.raw
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1}
    cd $here
    return [file join $folder two.raw]
}

proc rawfile_column {plot name} {
    set index [lsearch -exact [dict get $plot names] $name]
    lmap row [dict get $plot data] {lindex $row $index}
}

test rawfile-two-plots {both plots of an appended file are read, each from its own start} -body {
    set found {}
    foreach format {binary ascii} {
        set plots [rawfile::read_plots [rawfile_two_plots two-$format $format]]
        lappend found [llength $plots]
        foreach plot $plots {
            set a [rawfile_column $plot v(a)]
            lappend found [format %.3f [lindex $a 0]] [format %.3f [lindex $a end]]
        }
    }
    set found
} -result {2 0.500 0.184 1.500 0.552 2 0.500 0.184 1.500 0.552}

test rawfile-one-expected {read_real refuses a file of two plots} -body {
    list [catch {rawfile::read_real [rawfile_two_plots one-expected binary]} message] \
        [regexp {holds 2 plots, where one was expected} $message]
} -result {1 1}

test rawfile-second-cut {a file whose second plot is cut short fails} -body {
    set raw [rawfile_two_plots second-cut binary]
    set handle [open $raw rb]
    set bytes [read $handle]
    close $handle
    set cut [file join [file dirname $raw] cut.raw]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $bytes 0 end-100]
    close $handle
    list [catch {rawfile::read_plots $cut} message] [regexp {cut short: .* in plot 2} $message]
} -result {1 1}

test rawfile-second-garbled {a second plot whose header stops before its values fails} -body {
    set raw [rawfile_two_plots second-garbled ascii]
    set handle [open $raw rb]
    set text [read $handle]
    close $handle
    set second [string first "\nTitle:" $text]
    set cut [file join [file dirname $raw] garbled.raw]
    set handle [open $cut wb]
    puts -nonewline $handle "[string range $text 0 $second]Title: rawfile\nNo. Variables: 2\n"
    close $handle
    list [catch {rawfile::read_plots $cut} message] [regexp {header of plot 2 is incomplete} $message]
} -result {1 1}
