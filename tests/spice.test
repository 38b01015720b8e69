package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require ufrez::spice

set cases [file join $here cases]
set sample [file join $cases spice_netlist netlist.spice]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-spice-test-[pid]]
file mkdir $scratch

proc write_file {name text} {
    set file [file join $::scratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

set clean "Circuit: * test\nNo. of Data Rows : 1\nx = 1.5e-03\nufrez_deck_done\n"

# output checks
test check-clean {output with the marker and no error passes} -body {
    ufrez::spice::check $clean
} -result {}

test check-cut {output without the closing marker fails} -body {
    fails {ufrez::spice::check "x = 1.5e-03\n"} {*cut short*}
} -result failed

test check-error-lines {each error form fails and is named} -body {
    set outcomes {}
    foreach line {
        {Error: unknown subckt: xdut}
        {error: bad node}
        {op simulation(s) aborted}
        {Simulation interrupted due to error!}
        {Warning: could not find a valid modelname}
        {Error: no such vector v(foo)}
        {meas tdelay failed!}
    } {
        lappend outcomes [fails {ufrez::spice::check "$line\nufrez_deck_done"} "*$line*"]
    }
    lsort -unique $outcomes
} -result failed

test check-stepping-recovered {a failed gmin step that a later step completes passes} -body {
    ufrez::spice::check "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nx = 1\nufrez_deck_done\n"
} -result {}

test check-stepping-unrecovered {a failed step with nothing completed after it fails} -body {
    fails {ufrez::spice::check "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nx = 1\nufrez_deck_done\n"} {*no stepping completed*}
} -result failed

test check-stepping-order {a completed step before the failed one does not clear it} -body {
    fails {ufrez::spice::check "Note: True gmin stepping completed\nWarning: source stepping failed\nufrez_deck_done\n"} {*no stepping completed*}
} -result failed

test check-stderr {stderr needs no marker but fails on its own error lines} -body {
    list [ufrez::spice::check "Note: Starting dynamic gmin stepping\n" 0] \
        [fails {ufrez::spice::check "Error: unknown subckt: xdut\n" 0} {*unknown subckt*}]
} -result {{} failed}

# values and records
test values-read {name = number lines are read} -body {
    ufrez::spice::read_values $clean {x}
} -result {x 1.5e-03}

test values-missing {a wanted name that is absent is named} -body {
    fails {ufrez::spice::read_values $clean {x gain_db}} {*no value for gain_db*}
} -result failed

test values-not-number {a value that is not a number fails} -body {
    fails {ufrez::spice::read_values "gain_db = nan\n"} {*gain_db*not a number*}
} -result failed

test records-read {echo records by two keys} -body {
    ufrez::spice::read_records "stress cell xq1 vce 1.02 ic 0.98\nstress_cell cell devices 1\n" stress 2
} -result {{cell xq1} {vce 1.02 ic 0.98}}

test records-odd {a record with a missing value fails} -body {
    fails {ufrez::spice::read_records "stress cell xq1 vce 1.02 ic\n" stress 2} {*unreadable stress line*}
} -result failed

test records-garbled {a record value that is not a number fails} -body {
    fails {ufrez::spice::read_records "stress cell xq1 vce 1.0.2\n" stress 2} {*vce is not a number*}
} -result failed

# netlist parsing
test netlist-continuation {continuation lines, Nx in any case, Nx default} -body {
    ufrez::spice::npn_instances $sample cml_sample
} -result [list \
    {name xqref c net_c b vb e net_e bn vee nx 2} \
    {name xq2 c vcc b vb e net_e2 bn vee nx 3} \
    {name xq3 c vcc b net_c e net_e3 bn vee nx 1}]

test netlist-no-npn {a cell with no npn13G2 gives none} -body {
    ufrez::spice::npn_instances $sample cml_plain
} -result {}

test netlist-hierarchy {npn13G2 inside a subcircuit of the same file} -body {
    ufrez::spice::npn_instances $sample cml_pair
} -result [list \
    {name xleft.xq c in b mid e xleft.e bn vee nx 4} \
    {name xright.xq c mid b out e xright.e bn vee nx 4}]

test netlist-ports {ports stop at parameters} -body {
    dict get [ufrez::spice::read_netlist $sample] cml_sample ports
} -result {VB VCC VEE}

test netlist-unreadable {a missing netlist file fails} -body {
    fails {ufrez::spice::npn_instances [file join $scratch none.spice] cml_sample} {*cannot read netlist*none.spice*}
} -result failed

test netlist-no-cell {a cell the file lacks fails} -body {
    fails {ufrez::spice::npn_instances $sample cml_latch} {*no .subckt cml_latch*}
} -result failed

test netlist-bad-nx {an Nx that is not a whole number fails} -body {
    set file [write_file bad_nx.spice ".subckt bad A B C\nXQ A B C 0 npn13G2 Nx={n}\n.ends bad\n"]
    fails {ufrez::spice::npn_instances $file bad} {*xq*Nx*}
} -result failed

test netlist-open-subckt {a .subckt without .ends fails} -body {
    set file [write_file open.spice ".subckt open A B\nR1 A B 1k\n"]
    fails {ufrez::spice::read_netlist $file} {*no .ends*}
} -result failed

# ngspice runs
test run-values {a deck runs in its folder and its values are read} -body {
    set deck [ufrez::spice::write_deck [file join $scratch divider] divider \
        "* divider\nv1 in 0 2\nr1 in out 1k\nr2 out 0 1k\n.control\nset num_threads=1\nop\nlet half = v(out)\nprint half\necho ufrez_deck_done\n.endc\n.end\n"]
    set output [ufrez::spice::run $deck]
    list [expr {[dict get [ufrez::spice::read_values $output half] half] == 1.0}] \
        [file exists [file join $scratch divider .spiceinit]] [file exists [file join $scratch divider divider.log]]
} -result {1 1 1}

test run-error {an ngspice error fails the run} -body {
    set deck [ufrez::spice::write_deck [file join $scratch broken] broken \
        "* broken\nv1 in 0 2\nr1 in 0 1k\n.control\nop\nprint v(nowhere)\necho ufrez_deck_done\n.endc\n.end\n"]
    fails {ufrez::spice::run $deck} {*nowhere*}
} -result failed

test run-unclosed {a deck that never echoes the marker fails} -body {
    set deck [ufrez::spice::write_deck [file join $scratch unclosed] unclosed \
        "* unclosed\nv1 in 0 2\nr1 in 0 1k\n.control\nop\n.endc\n.end\n"]
    fails {ufrez::spice::run $deck} {*cut short*}
} -result failed

test run-timeout {a run past its time-out is stopped and fails} -body {
    set deck [ufrez::spice::write_deck [file join $scratch slow] slow \
        "* slow\nv1 in 0 2\nr1 in 0 1k\n.control\nop\necho ufrez_deck_done\n.endc\n.end\n"]
    fails {ufrez::spice::run $deck 0} {*ran past 0 s*}
} -result failed

test run-line-limit {a run past the line limit is stopped and fails} -setup {
    set saved $ufrez::spice::line_limit
    set ufrez::spice::line_limit 3
} -body {
    set deck [ufrez::spice::write_deck [file join $scratch chatty] chatty \
        "* chatty\nv1 in 0 2\nr1 in 0 1k\n.control\nop\necho a\necho b\necho c\necho d\necho ufrez_deck_done\n.endc\n.end\n"]
    fails {ufrez::spice::run $deck} {*more than 3 lines*}
} -cleanup {
    set ufrez::spice::line_limit $saved
} -result failed

file delete -force $scratch
cleanupTests
