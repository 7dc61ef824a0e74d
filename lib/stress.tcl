source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval stress {
    namespace export read_netlist devices measure
}

# subcircuit name -> dict ports, instances {name nodes model}
proc stress::read_netlist {path} {
    # fewest words of each element kind; a mos line must name a kit fet
    set least {r 4 c 4 l 4 d 4 v 3 i 3 b 4 e 5 g 5 f 5 h 5 q 5 j 5 k 4}
    set cells {}
    set current ""
    foreach entry [netlist::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "$path:$number: .subckt inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} break
                lappend ports $word
            }
            if {$current eq "" || ![llength $ports]} {
                error "$path:$number: .subckt without a name or ports: $line"
            }
            dict set cells $current [dict create ports $ports instances {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error "$path:$number: .ends outside a subcircuit"
            }
            set current ""
            continue
        }
        if {$current eq ""} continue
        set letter [string index $first 0]
        if {$letter eq "x" || ($letter eq "m" && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]])} {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend plain $word
            }
            if {[llength $plain] < 2} {
                error "$path:$number: instance without nodes or model: $line"
            }
            dict with cells $current {
                lappend instances [list $first [lrange $plain 0 end-1] [lindex $plain end]]
            }
        } elseif {$first in {.param .model .option .options}} {
            continue
        } elseif {![dict exists $least $letter] || [llength $words] < [dict get $least $letter]} {
            error "$path:$number: unparsed line in $current: $line"
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $cells
}

# the top-level line of an instance in a deck: name -> {nodes model}
proc stress::deck_instance {path name} {
    set name [string tolower $name]
    foreach entry [netlist::lines $path] {
        set words [regexp -all -inline {\S+} [string tolower [lindex $entry 1]]]
        if {[lindex $words 0] eq $name} {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend plain $word
            }
            return [list [lrange $plain 0 end-1] [lindex $plain end]]
        }
    }
    error "deck $path has no instance $name"
}

proc stress::Node {node map prefix} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    return $prefix.$node
}

# port name -> node of an instance of a subcircuit, the counts checked
proc stress::PortMap {cells model nodes where} {
    if {![dict exists $cells $model]} {
        error "$where: no subcircuit $model in the netlist"
    }
    set ports [dict get $cells $model ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$where: $model has [llength $ports] ports, the instance gives [llength $nodes]"
    }
    set map {}
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    return $map
}

# every mos device at or under a cell, as {path kind d g s b} with global nodes
proc stress::Flatten {cells cell map prefix} {
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes model
        set path $prefix.$name
        set global {}
        foreach node $nodes {
            lappend global [Node $node $map $prefix]
        }
        if {[regexp {^sky130_fd_pr__([np])fet_} $model -> kind]} {
            if {[llength $global] != 4} {
                error "$path: a $model needs 4 nodes, not [llength $global]"
            }
            lappend found [list $path $kind {*}$global]
        } elseif {[dict exists $cells $model]} {
            set inner [PortMap $cells $model $global $path]
            lappend found {*}[Flatten $cells $model $inner $path]
        } elseif {![string match sky130_fd_pr__* $model]} {
            error "$path: no subcircuit $model in the netlist"
        }
    }
    return $found
}

# a flat extraction keeps no instance names and names the net n of x1 as
# x1_n, so the schematic says what x1 was: a kit fet is each finger with
# its gate, body and sides; a subcircuit is each device on a net of its own,
# at least one for each device of the schematic's
proc stress::FlatDevices {cells model map prefix part schematic path} {
    set drawn {}
    foreach file $schematic {
        set drawn [dict merge $drawn [read_netlist $file]]
    }
    if {![dict exists $drawn $model]} {
        error "$path: no subcircuit $model in $schematic"
    }
    set match {}
    foreach instance [dict get $drawn $model instances] {
        if {[lindex $instance 0] eq $part} {
            set match $instance
        }
    }
    if {$match eq ""} {
        error "$path: no instance $part in $model, flat or in the schematic"
    }
    lassign $match - nodes kind_model
    set found {}
    if {[regexp {^sky130_fd_pr__([np])fet_} $kind_model -> kind]} {
        lassign $nodes d g s b
        foreach instance [dict get $cells $model instances] {
            lassign $instance name flat flat_model
            if {![regexp {^sky130_fd_pr__([np])fet_} $flat_model -> flat_kind]} continue
            lassign $flat fd fg fs fb
            if {$flat_kind eq $kind && $fg eq $g && $fb eq $b && [lsort [list $fd $fs]] eq [lsort [list $d $s]]} {
                lappend found [list $prefix.$part.$name $kind {*}[lmap node $flat {Node $node $map $prefix}]]
            }
        }
    } else {
        if {![dict exists $drawn $kind_model]} {
            error "$path: no subcircuit $kind_model in $schematic"
        }
        set ports [dict get $drawn $kind_model ports]
        set least [llength [Flatten $drawn $kind_model [dict create {*}[concat {*}[lmap port $ports {list $port $port}]]] $part]]
        foreach instance [dict get $cells $model instances] {
            lassign $instance name flat flat_model
            if {![regexp {^sky130_fd_pr__([np])fet_} $flat_model -> kind]} continue
            if {[lsearch -glob $flat ${part}_*] < 0} continue
            lappend found [list $prefix.$part.$name $kind {*}[lmap node $flat {Node $node $map $prefix}]]
        }
        if {[llength $found] < $least} {
            error "$path: [llength $found] devices on nets of $part in the flat $model, fewer than the $least of $kind_model"
        }
    }
    if {![llength $found]} {
        error "$path: no device of $part in the flat $model"
    }
    return $found
}

# devices under each instance path (x1 or x1.x2), top-level nodes by the deck;
# the schematic's files, when given, read a flat extraction
proc stress::devices {netlist deck paths {schematic ""}} {
    set cells [read_netlist $netlist]
    set found {}
    foreach path $paths {
        set parts [split [string tolower $path] .]
        lassign [deck_instance $deck [lindex $parts 0]] nodes model

        # gnd is ngspice's other name for node 0, which the raw file does not hold
        set nodes [lmap node $nodes {expr {$node eq "gnd" ? 0 : $node}}]
        set prefix [lindex $parts 0]
        set flat {}
        foreach part [lrange $parts 1 end] {
            set map [PortMap $cells $model $nodes $path]
            set match {}
            foreach instance [dict get $cells $model instances] {
                if {[lindex $instance 0] eq $part} {
                    set match $instance
                }
            }
            if {$match eq "" && $schematic ne "" && $part eq [lindex $parts end]} {
                set flat [FlatDevices $cells $model $map $prefix $part $schematic $path]
                break
            }
            if {$match eq ""} {
                error "$path: no instance $part in $model"
            }
            set inner {}
            foreach node [lindex $match 1] {
                lappend inner [Node $node $map $prefix]
            }
            set nodes $inner
            set model [lindex $match 2]
            set prefix $prefix.$part
        }
        if {[llength $flat]} {
            lappend found {*}$flat
            continue
        }
        # a path may end on a kit fet itself, such as a plain reset switch
        if {[regexp {^sky130_fd_pr__([np])fet_} $model -> kind]} {
            if {[llength $nodes] != 4} {
                error "$path: a $model needs 4 nodes, not [llength $nodes]"
            }
            lappend found [list [string tolower $path] $kind {*}$nodes]
            continue
        }
        set under [Flatten $cells $model [PortMap $cells $model $nodes $path] $prefix]
        if {![llength $under]} {
            error "$path: $model holds no mos device"
        }
        lappend found {*}$under
    }
    return $found
}

# largest terminal-pair voltage and junction biases over a transient; the
# substrate node, when given, also checks each pfet's n-well against it
proc stress::measure {raw devices {substrate ""}} {
    set names [dict get $raw names]
    set column {}
    set index 0
    foreach name $names {
        dict set column $name $index
        incr index
    }
    set nodes {}
    foreach device $devices {
        lappend nodes {*}[lrange $device 2 5]
    }
    if {$substrate ne ""} {
        lappend nodes $substrate
    }
    set where {}
    foreach node [lsort -unique $nodes] {
        if {$node eq "0"} continue
        if {![dict exists $column v($node)]} {
            error "raw file has no voltage of node $node"
        }
        dict set where $node [dict get $column v($node)]
    }
    set time [dict get $column time]

    set best [dict create stress {-1 {}} forward {-1e9 {}} reverse {-1e9 {}}]
    foreach row [dict get $raw data] {
        set volts {0 0.0}
        dict for {node place} $where {
            dict set volts $node [lindex $row $place]
        }
        set now [lindex $row $time]
        foreach device $devices {
            lassign $device path kind d g s b
            set vd [dict get $volts $d]
            set vg [dict get $volts $g]
            set vs [dict get $volts $s]
            set vb [dict get $volts $b]
            foreach pair {gs gd ds} x [list $vg $vg $vd] y [list $vs $vd $vs] {
                set value [expr {abs($x - $y)}]
                if {$value > [lindex [dict get $best stress] 0]} {
                    dict set best stress [list $value "$path $pair at $now"]
                }
            }
            if {$kind eq "n"} {
                set junctions [list db [expr {$vb - $vd}] sb [expr {$vb - $vs}]]
            } else {
                set junctions [list db [expr {$vd - $vb}] sb [expr {$vs - $vb}]]
                if {$substrate ne ""} {
                    lappend junctions well [expr {[dict get $volts $substrate] - $vb}]
                }
            }
            foreach {junction value} $junctions {
                if {$value > [lindex [dict get $best forward] 0]} {
                    dict set best forward [list $value "$path $junction at $now"]
                }
                if {-$value > [lindex [dict get $best reverse] 0]} {
                    dict set best reverse [list [expr {-$value}] "$path $junction at $now"]
                }
            }
        }
    }
    return $best
}

# ?-substrate NODE? RAW NETLIST DECK INSTANCE ..., as a dict
proc stress::arguments {argv script} {
    set substrate ""
    set schematic ""
    while {[lindex $argv 0] in {-substrate -schematic} && [llength $argv] > 1} {
        set value [lindex $argv 1]
        if {[lindex $argv 0] eq "-substrate"} {
            set substrate [string tolower $value]
        } else {
            lappend schematic $value
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 4} {
        error "usage: $script ?-substrate NODE? ?-schematic FILE ...? RAW NETLIST DECK INSTANCE ..."
    }
    lassign $argv raw netlist deck
    return [dict create substrate $substrate schematic $schematic raw $raw netlist $netlist \
        deck $deck instances [lrange $argv 3 end]]
}

proc stress::main {argv} {
    set parsed [arguments $argv stress.tcl]
    dict with parsed {}
    set devices [devices $netlist $deck $instances $schematic]
    report [measure [rawfile::read_real $raw] $devices $substrate] [llength $devices]
}

proc stress::report {best count} {
    lassign [dict get $best stress] value at
    puts [format "stress_max_v = %.4f" $value]
    puts "stress worst: $at"
    lassign [dict get $best forward] value at
    puts [format "junction_fwd_v = %.4f" $value]
    puts "junction forward worst: $at"
    lassign [dict get $best reverse] value at
    puts [format "junction_rev_v = %.4f" $value]
    puts "junction reverse worst: $at"
    puts "devices: $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
