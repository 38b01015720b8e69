# npn13G2 stress and headroom benches: Vce, Vcb, Vbc, reverse Vbe and Ic per emitter

package require Tcl 8.6
if {[catch {package require ufrez::spice 1.0}]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require ufrez::spice 1.0
}

namespace eval ufrez::stress {
    namespace export cells read_fixture deck read_output measure pick worst report \
        parse_arguments main

    # most time points of a fixture's transient; ngspice stops a longer one
    # and the run fails
    variable step_limit 50000

    # analysis cards a fixture may not hold, since the bench runs its op
    variable other_analyses {.op .dc .ac .tf .noise .pz .sens .disto .pss .sp}

    # device values, in the deck's echo order
    variable values {vce vcb vbe_reverse ic_per_emitter_ma vce_min vbc}

    # each mode's figures: device value, figure, worse direction
    variable modes {
        stress {
            vce vce_max_v max
            vcb vcb_max_v max
            vbe_reverse vbe_reverse_max_v max
            ic_per_emitter_ma ic_per_emitter_max_ma max
        }
        headroom {
            vce_min vce_min_v min
            vbc vbc_max_v max
        }
    }
}

proc ufrez::stress::mode_figures {mode} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "unknown mode '$mode', not one of [join [dict keys $modes] {, }]"
    }
    return [dict get $modes $mode]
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


# A fixture's xdut nodes by the cell's ports, all lower case, and its
# analysis: the fixture's own .tran card, run to at most step_limit time
# points, or else an op
proc ufrez::stress::read_fixture {text file cell ports} {
    variable step_limit
    variable other_analyses
    set found {}
    set analysis op
    foreach card [ufrez::spice::cards $text] {
        set keyword [string tolower [lindex $card 0]]

        # the bench appends its own control block and .end
        if {$keyword in {.control .endc .end}} {
            error "fixture $file has its own $keyword line"
        }
        if {$keyword in $other_analyses} {
            error "fixture $file has a $keyword line, where only a .tran card or none may stand"
        }
        if {$keyword eq ".tran"} {
            if {$analysis ne "op"} {
                error "fixture $file has two .tran lines"
            }
            set analysis [list "stop after $step_limit" run]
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
    return [dict create ports $map analysis $analysis]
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
    variable values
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
    lappend lines {*}$analysis

    # extremes over the whole vector, so a transient reads the same way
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
            "let ic_per_emitter_ma_$index = vecmax(abs($save)) / $nx * 1000" \
            "let vce_min_$index = vecmin($c - $e)" \
            "let vbc_$index = vecmax($b - $c)"
        set echo "echo \"stress $cell [dict get $device name]"
        foreach name $values {
            append echo " $name \$&${name}_$index"
        }
        lappend lines "$echo\""
    }
    lappend lines "echo \"stress_cell $cell devices [llength $devices]\"" \
        "echo $ufrez::spice::marker" .endc .end
    return [join $lines \n]\n
}

# A cell's device results from its ngspice output: a list of dicts of
# cell, device and every device value
proc ufrez::stress::read_output {output cell devices} {
    variable values
    ufrez::spice::check $output
    set records [ufrez::spice::read_records $output stress 2]
    set counts [ufrez::spice::read_records $output stress_cell 1]

    if {![dict exists $counts $cell devices]} {
        error "$cell: no stress_cell line in the ngspice output"
    }

    # a count is written as digits, never 2.0 or 2e0
    set count [dict get $counts $cell devices]
    if {![regexp {^(0|[1-9][0-9]*)$} $count]} {
        error "$cell: the deck's device count '$count' is not a whole number"
    }
    if {$count != [llength $devices]} {
        error "$cell: the deck counts $count npn13G2, the netlist [llength $devices]"
    }
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    dict for {key -} $records {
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
        set record [dict get $records [list $cell $name]]
        set result [dict create cell $cell device $name]
        foreach value $values {
            if {![dict exists $record $value]} {
                error "$cell: stress line for $name has no $value"
            }
            dict set result $value [dict get $record $value]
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
        set text [ufrez::spice::read_text $fixture {stress fixture}]
        set setup [read_fixture $text $fixture $cell [dict get $netlist $cell ports]]
        set devices [ufrez::spice::npn_instances $netlist_file $cell]
        set deck [ufrez::spice::write_deck [file join $folder $cell] $cell \
            [deck $cell $header $netlist_file $text [dict get $setup ports] $devices \
                [dict get $setup analysis]]]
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

# The worst of one device value over all devices, the largest for max or
# the least for min, as a dict of value, cell and device; the first of
# equal values wins, and no device gives an empty dict
proc ufrez::stress::pick {results name direction} {
    if {$direction ni {max min}} {
        error "unknown direction '$direction', not max or min"
    }
    set best {}
    foreach result $results {
        if {[dict get $result device] eq ""} {
            continue
        }
        set label "[dict get $result cell] [dict get $result device]"
        if {![dict exists $result $name]} {
            error "$label: no $name"
        }
        set value [dict get $result $name]
        if {![ufrez::spice::is_number $value]} {
            error "$label: $name is not a number: '$value'"
        }
        if {$best ne ""} {
            set held [dict get $best value]
            if {$direction eq "max" ? $value <= $held : $value >= $held} {
                continue
            }
        }
        set best [dict create value $value \
            cell [dict get $result cell] device [dict get $result device]]
    }
    return $best
}

# Each figure of a mode with the device holding it
proc ufrez::stress::worst {results {mode stress}} {
    set worst [dict create]
    foreach {name figure direction} [mode_figures $mode] {
        set best [pick $results $name $direction]
        if {![dict size $best]} {
            error "no npn13G2 in any cell"
        }
        dict set worst $figure $best
    }
    return $worst
}

proc ufrez::stress::report {results {mode stress}} {
    variable values
    set worst [worst $results $mode]
    set lines {}
    foreach result $results {
        set cell [dict get $result cell]
        if {[dict get $result device] eq ""} {
            lappend lines "stress $cell has no npn13G2"
            continue
        }
        set line "stress $cell [dict get $result device]"
        foreach name $values {
            append line " $name [dict get $result $name]"
        }
        lappend lines $line
    }
    dict for {figure best} $worst {
        lappend lines [format "%s = %.5f" $figure [dict get $best value]]
    }
    dict for {figure best} $worst {
        lappend lines "worst $figure: [dict get $best cell] [dict get $best device]"
    }
    return [join $lines \n]
}

# The mode and fixture folder from stress.tcl ?MODE? ?FIXTURE_FOLDER?
proc ufrez::stress::parse_arguments {arguments} {
    variable modes
    set usage "usage: stress.tcl ?[join [dict keys $modes] |]? ?FIXTURE_FOLDER?"
    set mode stress
    set fixtures benches/stress
    if {[llength $arguments] && [dict exists $modes [lindex $arguments 0]]} {
        set arguments [lassign $arguments mode]
    }
    if {[llength $arguments] > 1} {
        error $usage
    }

    # a misspelt mode would otherwise pass as a folder
    if {[llength $arguments]} {
        set fixtures [lindex $arguments 0]
        if {![file isdirectory $fixtures]} {
            error "$usage ('$fixtures' is neither a mode nor a folder)"
        }
    }
    return [list $mode $fixtures]
}

proc ufrez::stress::main {arguments} {
    lassign [parse_arguments $arguments] mode fixtures
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set results [measure $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER) $fixtures \
        [file join $::env(SIGNOFF_DIR) $mode]]
    puts [report $results $mode]
}

package provide ufrez::stress 1.0

if {[info script] eq $::argv0} {
    if {[catch {ufrez::stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
    exit 0
}
