source [file join $::root lib netlist.tcl]

proc netlist_case {name} {
    return [file join $::root tests cases netlist_$name.spice]
}

proc netlist_error {name} {
    catch {netlist::devices [netlist_case $name] pair} message
    return [string map [list [netlist_case $name] CASE] $message]
}

test netlist-good {a good file read whole, the other subcircuit and the continuation handled} -body {
    lmap device [netlist::devices [netlist_case good] pair] {
        dict map {key value} $device {set value}
    }
} -result {{name xm1 model sky130_fd_pr__nfet_01v8 nodes {fl inp tail vss} line 8 w 64.5 l 0.5 nf 3} {name xm6 model sky130_fd_pr__pfet_01v8 nodes {fl vb vdd vdd} line 10 w 230.0 l 2 nf 10}}

test netlist-ota {every device of the committed OTA, with the tail's size} -body {
    set devices [netlist::devices [file join $::root design ota_fc.spice] ota_fc]
    set tail [netlist::device $devices xm5]
    list [llength $devices] [dict get $tail nodes] [dict get $tail w] [dict get $tail l] [dict get $tail nf]
} -result {20 {tail ibias vss vss} 100 1 10}

test netlist-no-w {a device without w fails on its line} -body {
    netlist_error no_w
} -result {CASE:4: xm5 has no w}

test netlist-nf-zero {nf=0 fails} -body {
    netlist_error nf_zero
} -result {CASE:3: xm5 has nf=0, not above zero}

test netlist-w-text {w=abc fails} -body {
    netlist_error w_text
} -result {CASE:3: xm5 has w=abc, not a number}

test netlist-unknown-model {a model that the layout does not draw fails} -body {
    netlist_error unknown_model
} -result {CASE:3: xm5 has unknown model 'sky130_fd_pr__nfet_01v8_lvt'}

test netlist-few-nodes {a device with three nodes fails} -body {
    netlist_error few_nodes
} -result {CASE:3: xm5 has 3 nodes, a MOSFET has 4}

test netlist-garbled {a parameter among the nodes fails} -body {
    netlist_error garbled
} -result {CASE:3: 'vss' follows the parameters}

test netlist-open {a .subckt never closed fails on its opening line} -body {
    netlist_error open
} -result {CASE:2: .subckt pair is never closed}

test netlist-missing {a subcircuit that is not there fails} -body {
    catch {netlist::devices [netlist_case good] nothing} message
    string map [list [netlist_case good] CASE] $message
} -result {CASE: no .subckt nothing}

# the tail's drawn width, after its netlist width is quartered in a copy of the tree
proc netlist_pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc netlist_copy {folder} {
    file delete -force $folder
    file mkdir $folder $folder/design
    foreach item {Makefile lib layout} {
        file copy [file join $::root $item] $folder
    }
    set handle [open [file join $::root design ota_fc.spice]]
    set text [read $handle]
    close $handle
    if {![regsub {(\nxm5 [^\n]*) w=100 } $text {\1 w=25 } text]} {
        error "no xm5 of w=100 in design/ota_fc.spice"
    }
    set handle [open $folder/design/ota_fc.spice w]
    puts -nonewline $handle $text
    close $handle
}

# sum of the widths of the devices with gate ibias on the node that the
# inp devices share with them, read from Magic's flat extraction of the GDS
proc netlist_tail_width {folder} {
    set script $folder/extract.tcl
    set handle [open $script w]
    puts $handle "gds read $folder/build/gds/ota_fc.gds"
    puts $handle "load ota_fc"
    puts $handle "extract all"
    puts $handle "ext2spice lvs"
    puts $handle "ext2spice hierarchy off"
    puts $handle "ext2spice -o $folder/extracted.spice"
    puts $handle "quit -noprompt"
    close $handle
    file mkdir $folder/extract
    exec sh -c "cd $folder/extract && magic -dnull -noconsole -rcfile [netlist_pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null > magic.log 2>&1"

    set handle [open $folder/extracted.spice]
    set devices {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .* w=(\S+)} $line -> d g s w]} {
            lappend devices [list $d $g $s $w]
        }
    }
    close $handle
    set tail {}
    foreach device $devices {
        lassign $device d g s
        if {$g eq "inp"} {
            lappend tail $d $s
        }
    }
    set total 0
    foreach device $devices {
        lassign $device d g s w
        if {$g eq "ibias" && ($d in $tail || $s in $tail)} {
            set total [expr {$total + $w}]
        }
    }
    return $total
}

test netlist-tail-drawn {a quartered tail width in the netlist is the width drawn} -body {
    set folder [file join $::root build tests netlist tail]
    netlist_copy $folder
    exec make -s -C $folder build/gds/ota_fc.gds PDK_ROOT=[netlist_pdk_root]
    netlist_tail_width $folder
} -result 25.0
