# npn13G2 stress bench: largest Vce, Vcb, reverse Vbe and Ic per emitter

package require Tcl 8.6
if {[catch {package require ufrez::spice 1.0}]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require ufrez::spice 1.0
}

namespace eval ufrez::stress {
    namespace export cells fixture_ports deck read_output measure worst report main

    # the deck's name for each device figure, and the figure it feeds
    variable figures {
        vce vce_max_v
        vcb vcb_max_v
        vbe_reverse vbe_reverse_max_v
        ic_per_emitter_ma ic_per_emitter_max_ma
    }
}

# Cells of a netlist: every subcircuit no other one instantiates
proc ufrez::stress::cells {netlist} {
    set used {}
    dict for {cell body} $netlist {
        foreach instance [dict get $body instances] {
            lappend used [string tolower [dict get $instance subckt]]
        }
    }
    set cells {}
    foreach cell [dict keys $netlist] {
        if {[string tolower $cell] ni $used} {
            lappend cells $cell
        }
    }
    return $cells
}

proc ufrez::stress::read_fixture {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "no stress fixture $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# The fixture's xdut nodes by the cell's ports, all lower case
proc ufrez::stress::fixture_ports {text file cell ports} {
    set found {}
    foreach card [ufrez::spice::cards $text] {
        set keyword [string tolower [lindex $card 0]]

        # the bench appends its own control block and .end
        if {$keyword in {.control .endc .end}} {
            error "fixture $file has its own $keyword line"
        }
        if {$keyword eq "xdut"} {
            if {$found ne ""} {
                error "fixture $file has two xdut lines"
            }
            set found [ufrez::spice::instance $card]
        }
    }
    if {$found eq ""} {
        error "fixture $file has no xdut line"
    }
    if {![string equal -nocase [dict get $found subckt] $cell]} {
        error "fixture $file makes xdut a [dict get $found subckt], not $cell"
    }
    set nodes [dict get $found nodes]
    if {[llength $nodes] != [llength $ports]} {
        error "fixture $file gives xdut [llength $nodes] nodes for the [llength $ports] ports of $cell ($ports)"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map [string tolower $port] [string tolower $node]
    }
    return $map
}

# A cell's net as an ngspice vector expression
proc ufrez::stress::probe {net ports} {
    if {$net eq "0"} {
        return 0
    }
    if {[dict exists $ports $net]} {
        set node [dict get $ports $net]
        if {$node in {0 gnd}} {
            return 0
        }
        return v($node)
    }
    return v(xdut.$net)
}

proc ufrez::stress::deck {cell header netlist fixture_text ports devices {analysis op}} {
    variable figures
    set lines [list "* stress $cell" \
        ".include \"[file normalize $header]\"" \
        ".include \"[file normalize $netlist]\"" \
        "" [string trimright $fixture_text] "" \
        .control "set num_threads=1"]

    set saves {}
    foreach device $devices {
        lappend saves @q.xdut.[dict get $device name].qnpn13g2\[ic\]
    }
    if {[llength $saves]} {
        lappend lines "save all [join $saves]"
    }
    lappend lines $analysis

    # maxima over the whole vector, so a transient reads the same way
    set index 0
    foreach device $devices save $saves {
        incr index
        foreach terminal {c b e} {
            set $terminal [probe [dict get $device $terminal] $ports]
        }
        set nx [dict get $device nx]
        lappend lines \
            "let vce_$index = vecmax($c - $e)" \
            "let vcb_$index = vecmax($c - $b)" \
            "let vbe_reverse_$index = vecmax($e - $b)" \
            "let ic_per_emitter_ma_$index = vecmax(abs($save)) / $nx * 1000"
        set echo "echo \"stress $cell [dict get $device name]"
        foreach {name -} $figures {
            append echo " $name \$&${name}_$index"
        }
        lappend lines "$echo\""
    }
    lappend lines "echo \"stress_cell $cell devices [llength $devices]\"" \
        "echo $ufrez::spice::marker" .endc .end
    return [join $lines \n]\n
}

# A cell's device results from its ngspice output: a list of dicts of
# cell, device and the four figures
proc ufrez::stress::read_output {output cell devices} {
    variable figures
    ufrez::spice::check $output
    set records [ufrez::spice::read_records $output stress 2]
    set counts [ufrez::spice::read_records $output stress_cell 1]

    if {![dict exists $counts $cell devices]} {
        error "$cell: no stress_cell line in the ngspice output"
    }
    if {[dict get $counts $cell devices] != [llength $devices]} {
        error "$cell: the deck counts [dict get $counts $cell devices] npn13G2, the netlist [llength $devices]"
    }
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    dict for {key values} $records {
        lassign $key record_cell name
        if {$record_cell ne $cell || $name ni $names} {
            error "$cell: stress line for unknown device '$key'"
        }
    }

    set results {}
    foreach name $names {
        if {![dict exists $records [list $cell $name]]} {
            error "$cell: no stress line for npn13G2 $name"
        }
        set values [dict get $records [list $cell $name]]
        set result [dict create cell $cell device $name]
        foreach {figure -} $figures {
            if {![dict exists $values $figure]} {
                error "$cell: stress line for $name has no $figure"
            }
            dict set result $figure [dict get $values $figure]
        }
        lappend results $result
    }
    return $results
}

# Runs one deck for each cell and gives back the results of every device
proc ufrez::stress::measure {netlist_file header fixtures folder} {
    if {![file isfile $header] || ![file readable $header]} {
        error "cannot read header $header"
    }
    set netlist [ufrez::spice::read_netlist $netlist_file]
    set results {}
    foreach cell [cells $netlist] {
        set fixture [file join $fixtures $cell.sp]
        set text [read_fixture $fixture]
        set ports [fixture_ports $text $fixture $cell [dict get $netlist $cell ports]]
        set devices [ufrez::spice::npn_instances $netlist_file $cell]
        set deck [ufrez::spice::write_deck [file join $folder $cell] $cell \
            [deck $cell $header $netlist_file $text $ports $devices]]
        set output [ufrez::spice::run $deck]
        if {[catch {read_output $output $cell $devices} found]} {
            error "$found (log [file rootname $deck].log)"
        }
        if {![llength $found]} {
            lappend results [dict create cell $cell device {}]
        }
        lappend results {*}$found
    }
    return $results
}

# The largest of each figure over all devices, with the device holding it;
# the first of equal values wins
proc ufrez::stress::worst {results} {
    variable figures
    set worst [dict create]
    foreach result $results {
        if {[dict get $result device] eq ""} {
            continue
        }
        foreach {name figure} $figures {
            set value [dict get $result $name]
            if {![ufrez::spice::is_number $value]} {
                error "[dict get $result cell] [dict get $result device]: $name is not a number: '$value'"
            }
            if {![dict exists $worst $figure] || $value > [dict get $worst $figure value]} {
                dict set worst $figure [dict create value $value \
                    cell [dict get $result cell] device [dict get $result device]]
            }
        }
    }
    if {![dict size $worst]} {
        error "no npn13G2 in any cell"
    }
    return $worst
}

proc ufrez::stress::report {results} {
    variable figures
    set worst [worst $results]
    set lines {}
    foreach result $results {
        set cell [dict get $result cell]
        if {[dict get $result device] eq ""} {
            lappend lines "stress $cell has no npn13G2"
            continue
        }
        set line "stress $cell [dict get $result device]"
        foreach {name -} $figures {
            append line " $name [dict get $result $name]"
        }
        lappend lines $line
    }
    foreach {- figure} $figures {
        lappend lines [format "%s = %.5f" $figure [dict get $worst $figure value]]
    }
    foreach {- figure} $figures {
        lappend lines "worst $figure: [dict get $worst $figure cell] [dict get $worst $figure device]"
    }
    return [join $lines \n]
}

proc ufrez::stress::main {arguments} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set fixtures benches/stress
    if {[llength $arguments] == 1} {
        set fixtures [lindex $arguments 0]
    } elseif {[llength $arguments]} {
        error "usage: stress.tcl ?FIXTURE_FOLDER?"
    }
    set results [measure $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER) $fixtures \
        [file join $::env(SIGNOFF_DIR) stress]]
    puts [report $results]
}

package provide ufrez::stress 1.0

if {[info script] eq $::argv0} {
    if {[catch {ufrez::stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
    exit 0
}
