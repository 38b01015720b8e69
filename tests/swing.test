package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ufrez::spice

set header [file join $here cases stress_hand header.spice]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-swing-test-[pid]]
file mkdir $scratch

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

# benches/swing.sp on the schematics at tt, 25 C and 3.3 V, with the closing
# marker that ufrez::spice::run expects; the deck's own include is made whole
# so that a changed copy runs from the scratch folder too
proc swing_run {name {changes {}}} {
    set bench [file join $::root benches]
    set text [string map [list ".include stress/" ".include [file join $bench stress]/"] \
        [ufrez::spice::read_text [file join $bench swing.sp] {swing deck}]]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder swing_bench.sp] w]
    puts -nonewline $handle [string map $changes $text]
    close $handle

    set lines [list "* swing at tt" ".include \"$::header\"" .control "set num_threads=1" .endc]
    foreach cell {cml_latch cml_bias} {
        lappend lines ".include \"[file join $::root cells $cell $cell.spice]\""
    }
    lappend lines ".include \"[file join $folder swing_bench.sp]\"" \
        .control "echo $ufrez::spice::marker" .endc .end
    ufrez::spice::run [ufrez::spice::write_deck $folder swing [join $lines \n]\n]
}

# I x RL by hand. The bias bench's unit tail carries 1.85 mA at tt, 25 C and
# 3.3 V. The load is rppd w = 4 um, l = 2.04 um: 260 ohm/sq over the kit's
# 4.006 um effective width, plus two heads of 35e-6 ohm m / 4 um (rzspec).
test swing-hand {the least swing at tt is the tail current times the load within 10 %} -body {
    set load [expr {260.0 * 2.04 / 4.006 + 2 * 35e-6 / 4e-6}]
    set expected [expr {1.85e-3 * $load}]
    set swing [dict get [ufrez::spice::read_values [swing_run hand] swing_min_v] swing_min_v]
    if {abs($swing - $expected) > 0.10 * $expected} {
        return "swing $swing V against $expected V by hand"
    }
    return "within 10 %"
} -result {within 10 %}

test swing-least-greatest {the bench's least and largest swing are the least and largest of its four} -body {
    set output [swing_run order]
    set values [ufrez::spice::read_values $output \
        {swing_q_track swing_q_hold swing_qn_track swing_qn_hold swing_min_v swing_max_v}]
    set four {}
    foreach name {swing_q_track swing_q_hold swing_qn_track swing_qn_hold} {
        lappend four [dict get $values $name]
    }
    set four [lsort -real $four]
    list [expr {[dict get $values swing_min_v] == [lindex $four 0]}] \
        [expr {[dict get $values swing_max_v] == [lindex $four end]}] \
        [expr {[lindex $four end] > [lindex $four 0]}]
} -result {1 1 1}

test swing-step-limit {a transient stopped at the deck's step limit fails} -body {
    fails {swing_run limit {"stop after 50000" "stop after 100"}} {*simulation interrupted*}
} -result failed

file delete -force $scratch
cleanupTests
