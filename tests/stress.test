package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ufrez::stress

set cases [file join $here cases]
set header [file join $cases stress_hand header.spice]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-stress-test-[pid]]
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

proc device {name vce vcb vbe_reverse ic vce_min vbc} {
    dict create cell cml_test device $name vce $vce vcb $vcb vbe_reverse $vbe_reverse \
        ic_per_emitter_ma $ic vce_min $vce_min vbc $vbc
}

# the values of a mild device, with one replaced
proc mild {name value_name value} {
    set result [device $name 1.0 0.5 -0.8 0.5 1.0 -0.5]
    dict set result $value_name $value
    return $result
}

proc worst_of {results figure {mode stress}} {
    set worst [dict get [ufrez::stress::worst $results $mode] $figure]
    list [dict get $worst value] [dict get $worst device]
}

proc run_script {folder arguments} {
    exec env SIGNOFF_NETLIST=[file join $folder netlist.spice] SIGNOFF_HEADER=$::header \
        SIGNOFF_DIR=[file join $::scratch script] \
        tclsh [file join $::root tcl ufrez stress.tcl] {*}$arguments
}

proc figure_lines {output} {
    lsearch -all -inline -regexp [split $output \n] { = }
}

proc measure_case {name} {
    ufrez::stress::measure [file join $::cases $name netlist.spice] $::header \
        [file join $::cases $name] [file join $::scratch $name]
}

proc result_of {results device} {
    foreach result $results {
        if {[dict get $result device] eq $device} {
            return $result
        }
    }
    error "no result for $device"
}

# largest of each figure
foreach {name figure} {
    vce vce_max_v vcb vcb_max_v vbe_reverse vbe_reverse_max_v
    ic_per_emitter_ma ic_per_emitter_max_ma
} {
    test worst-order-$name "$figure is found first or last" -body {
        set high [mild xhigh $name 0.9]
        set low [mild xlow $name 0.7]
        list [worst_of [list $high $low] $figure] [worst_of [list $low $high] $figure]
    } -result {{0.9 xhigh} {0.9 xhigh}}
}

test worst-past-limits {values just past each limit are reported and exceed it} -body {
    set outcomes {}
    foreach {name figure limit value} {
        vce vce_max_v 1.4 1.401 vcb vcb_max_v 3.8 3.801
        vbe_reverse vbe_reverse_max_v 1.0 1.001
        ic_per_emitter_ma ic_per_emitter_max_ma 3.5 3.501
    } {
        set worst [worst_of [list [mild xfine $name 0.1] [mild xover $name $value]] $figure]
        lappend outcomes [lindex $worst 1] [expr {[lindex $worst 0] > $limit}]
    }
    set outcomes
} -result {xover 1 xover 1 xover 1 xover 1}

test worst-under-limits {values just under each limit are reported as they are} -body {
    set results [list [device xunder 1.399 3.799 0.999 3.499 1.0 -0.5] \
        [device xsmall 0.2 0.2 -0.9 0.1 0.2 -0.9]]
    set lines [split [ufrez::stress::report $results] \n]
    lsearch -all -inline -regexp $lines { = }
} -result {{vce_max_v = 1.39900} {vcb_max_v = 3.79900} {vbe_reverse_max_v = 0.99900} {ic_per_emitter_max_ma = 3.49900}}

test report-worst-lines {worst device lines have no " = "} -body {
    set results [list [device xa 1.0 2.0 -0.5 1.0 0.9 -1.0] [device xb 1.1 1.0 -0.9 0.5 1.1 -0.1]]
    lsearch -all -inline [split [ufrez::stress::report $results] \n] worst*
} -result {{worst vce_max_v: cml_test xb} {worst vcb_max_v: cml_test xa} {worst vbe_reverse_max_v: cml_test xa} {worst ic_per_emitter_max_ma: cml_test xa}}

test worst-no-devices {no npn13G2 at all fails} -body {
    fails {ufrez::stress::worst [list [dict create cell cml_load_term device {}]]} {*no npn13G2*}
} -result failed

# headroom: least Vce, largest Vbc
foreach {name figure worse better} {
    vce_min vce_min_v 0.7 0.9
    vbc vbc_max_v -0.4 -1.3
} {
    test worst-order-$name "$figure is found first or last" -body {
        set worse_device [mild xworse $name $worse]
        set better_device [mild xbetter $name $better]
        list [worst_of [list $worse_device $better_device] $figure headroom] \
            [worst_of [list $better_device $worse_device] $figure headroom]
    } -result [list [list $worse xworse] [list $worse xworse]]
}

test headroom-past-limits {values just past each limit are reported and break it} -body {
    set least [worst_of [list [mild xfine vce_min 0.6] [mild xover vce_min 0.499]] vce_min_v headroom]
    set largest [worst_of [list [mild xfine vbc 0.1] [mild xover vbc 0.301]] vbc_max_v headroom]
    list $least [expr {[lindex $least 0] < 0.5}] $largest [expr {[lindex $largest 0] > 0.3}]
} -result {{0.499 xover} 1 {0.301 xover} 1}

test headroom-inside-limits {values just inside each limit are reported as they are} -body {
    set results [list [device xinside 1.0 0.5 -0.8 0.5 0.501 0.299] \
        [device xeasy 1.2 0.5 -0.8 0.5 1.2 -0.6]]
    set worst [ufrez::stress::worst $results headroom]
    list [figure_lines [ufrez::stress::report $results headroom]] \
        [expr {[dict get $worst vce_min_v value] >= 0.5}] [expr {[dict get $worst vbc_max_v value] <= 0.3}]
} -result {{{vce_min_v = 0.50100} {vbc_max_v = 0.29900}} 1 1}

test headroom-report-lines {headroom prints its two figures and devices, and no breakdown figure} -body {
    set results [list [device xa 1.0 2.0 -0.5 1.0 0.9 -1.0] [device xb 1.1 1.0 -0.9 0.5 1.1 -0.1]]
    set lines [split [ufrez::stress::report $results headroom] \n]
    list [figure_lines [join $lines \n]] [lsearch -all -inline $lines worst*]
} -result {{{vce_min_v = 0.90000} {vbc_max_v = -0.10000}} {{worst vce_min_v: cml_test xa} {worst vbc_max_v: cml_test xb}}}

test headroom-not-number {a garbled value fails in the picking too} -body {
    list [fails {ufrez::stress::worst [list [mild xa vce_min 0.5V]] headroom} {*vce_min is not a number*}] \
        [fails {ufrez::stress::worst [list [mild xa vbc {}]] headroom} {*vbc is not a number*}]
} -result {failed failed}

test headroom-missing-value {a result without a headroom value fails} -body {
    fails {ufrez::stress::worst [list [dict remove [mild xa vbc 0] vbc]] headroom} {*xa: no vbc*}
} -result failed

test pick-not-finite {an overflow or a non-finite value fails in the picking, the largest double does not} -body {
    set outcomes {}
    foreach value {1e999 -1e999 Inf nan} {
        lappend outcomes [fails {ufrez::stress::pick [list [mild xa vce 1.0] [mild xb vce $value]] vce max} "*xb: vce is not a number: '$value'"]
    }
    lappend outcomes [dict get [ufrez::stress::pick [list [mild xa vce 1.0] [mild xb vce 1.7976931348623157e308]] vce max] device]
} -result {failed failed failed failed xb}

test pick-ties {the first of equal values wins, in both directions} -body {
    set first [mild xfirst vbc 0.2]
    set second [mild xsecond vbc 0.2]
    list [dict get [ufrez::stress::pick [list $first $second] vbc max] device] \
        [dict get [ufrez::stress::pick [list $first $second] vbc min] device]
} -result {xfirst xfirst}

test pick-direction {an unknown direction fails} -body {
    fails {ufrez::stress::pick [list [mild xa vbc 0]] vbc largest} {*unknown direction*}
} -result failed

test worst-unknown-mode {an unknown mode fails} -body {
    fails {ufrez::stress::worst [list [mild xa vbc 0]] headrom} {*unknown mode*}
} -result failed

# deck text
test deck-probes {ports go to the fixture's nodes, inner nets into xdut} -body {
    set devices [list [dict create name xq1 c c b b e e bn vee nx 2]]
    set ports [dict create c c b b vee 0]
    set deck [ufrez::stress::deck stress_hand $header netlist.spice "xdut c b 0 stress_hand" $ports $devices]
    lsearch -all -inline [split $deck \n] {let *}
} -result {{let vce_1 = vecmax(v(c) - v(xdut.e))} {let vcb_1 = vecmax(v(c) - v(b))} {let vbe_reverse_1 = vecmax(v(xdut.e) - v(b))} {let ic_per_emitter_ma_1 = vecmax(abs(@q.xdut.xq1.qnpn13g2[ic])) / 2 * 1000} {let vce_min_1 = vecmin(v(c) - v(xdut.e))} {let vbc_1 = vecmax(v(b) - v(c))}}

test deck-echo {the device line echoes every value} -body {
    set devices [list [dict create name xq1 c c b b e e bn vee nx 2]]
    set ports [dict create c c b b vee 0]
    set deck [ufrez::stress::deck stress_hand $header netlist.spice "xdut c b 0 stress_hand" $ports $devices]
    lsearch -all -inline [split $deck \n] {echo "stress *}
} -result {{echo "stress stress_hand xq1 vce $&vce_1 vcb $&vcb_1 vbe_reverse $&vbe_reverse_1 ic_per_emitter_ma $&ic_per_emitter_ma_1 vce_min $&vce_min_1 vbc $&vbc_1"}}

# fixtures with a transient
test fixture-analysis {a .tran card makes the bench run it to at most the step limit, and none gives an op} -body {
    set plain [ufrez::stress::read_fixture "xdut c b stress_tran\nvc c 0 1" plain.sp stress_tran {C B}]
    set timed [ufrez::stress::read_fixture "xdut c b stress_tran\nvc c 0 1\n.tran 10p\n+ 3n" timed.sp stress_tran {C B}]
    list [dict get $plain analysis] [dict get $timed analysis] [dict get $timed ports]
} -result [list op [list "stop after $ufrez::stress::step_limit" run] {c c b b}]

test fixture-analysis-wrong {two .tran cards, or an analysis card of another kind, fail} -body {
    set outcomes {}
    foreach {card pattern} {
        {.tran 1p 2n} {*two .tran lines}
        .op {*has a .op line*}
        {.dc vc 0 1 0.1} {*has a .dc line*}
        {.ac dec 10 1 1g} {*has a .ac line*}
    } {
        set text "xdut c b stress_tran\n.tran 1p 1n\n$card"
        lappend outcomes [fails {ufrez::stress::read_fixture $text fixture.sp stress_tran {C B}} $pattern]
    }
    set outcomes
} -result {failed failed failed failed}

test fixture-latch {the cml_latch fixture is a transient on every port of the cell} -body {
    set netlist [ufrez::spice::read_netlist [file join $root cells cml_latch cml_latch.spice]]
    set file [file join $root benches stress cml_latch.sp]
    set setup [ufrez::stress::read_fixture [ufrez::spice::read_text $file fixture] $file cml_latch \
        [dict get $netlist cml_latch ports]]
    list [lindex [dict get $setup analysis] end] [dict get $setup ports]
} -result {run {d d d_n d_n ck ck ck_n ck_n q q q_n q_n vb vb vcc vcc vee 0}}

test deck-tran {a transient deck sets the step limit before it runs, and has no op} -body {
    set devices [list [dict create name xq c c b b e 0 bn 0 nx 1]]
    set deck [ufrez::stress::deck stress_tran $header netlist.spice "xdut c b stress_tran\n.tran 10p 3n" \
        [dict create c c b b] $devices [list "stop after 7" run]]
    lsearch -all -inline -regexp [split $deck \n] {^(op|run|stop .*)$}
} -result {{stop after 7} run}

# garbled ngspice output
set two_devices [list [dict create name xq1 nx 1] [dict create name xq2 nx 2]]
set good [join {
    {stress cml_test xq1 vce 1.02 vcb 0.31 vbe_reverse -0.88 ic_per_emitter_ma 0.98 vce_min 0.97 vbc -0.29}
    {stress cml_test xq2 vce 0.52 vcb 0.11 vbe_reverse -0.85 ic_per_emitter_ma 1.5 vce_min 0.51 vbc -0.12}
    {stress_cell cml_test devices 2}
    ufrez_deck_done
} \n]

test output-good {a full output gives every device} -body {
    set results [ufrez::stress::read_output $good cml_test $two_devices]
    list [llength $results] [dict get [lindex $results 1] ic_per_emitter_ma] \
        [dict get [lindex $results 0] vce_min] [dict get [lindex $results 0] vbc]
} -result {2 1.5 0.97 -0.29}

test output-headroom-not-number {a garbled vce_min or vbc fails} -body {
    list [fails {ufrez::stress::read_output [string map {0.97 0.97V} $good] cml_test $two_devices} {*vce_min is not a number*}] \
        [fails {ufrez::stress::read_output [string map {-0.12 nan} $good] cml_test $two_devices} {*vbc is not a number*}]
} -result {failed failed}

test output-headroom-missing {a device line without vce_min or vbc fails} -body {
    list [fails {ufrez::stress::read_output [string map {{ vce_min 0.51} {}} $good] cml_test $two_devices} {*xq2 has no vce_min*}] \
        [fails {ufrez::stress::read_output [string map {{ vbc -0.29} {}} $good] cml_test $two_devices} {*xq1 has no vbc*}]
} -result {failed failed}

test output-not-number {a device line with a non-number fails} -body {
    fails {ufrez::stress::read_output [string map {0.31 nan} $good] cml_test $two_devices} {*vcb is not a number*}
} -result failed

test output-empty-value {a device line with an empty value fails} -body {
    set output [string map {{vcb 0.31 } {vcb  }} $good]
    fails {ufrez::stress::read_output $output cml_test $two_devices} {*stress line*}
} -result failed

test output-missing-device {a missing device line fails and names the device} -body {
    set output [join [lrange [split $good \n] 1 end] \n]
    fails {ufrez::stress::read_output $output cml_test $two_devices} {*no stress line for npn13G2 xq1*}
} -result failed

test output-cut {output cut before the closing marker fails} -body {
    set output [join [lrange [split $good \n] 0 end-1] \n]
    fails {ufrez::stress::read_output $output cml_test $two_devices} {*cut short*}
} -result failed

test output-error-line {an Error line fails} -body {
    fails {ufrez::stress::read_output "Error: unknown subckt: xdut\n$good" cml_test $two_devices} {*unknown subckt*}
} -result failed

test output-count {a device count unlike the netlist's fails} -body {
    fails {ufrez::stress::read_output $good cml_test [lrange $two_devices 0 0]} {*counts 2*netlist 1*}
} -result failed

test output-count-whole {a device count that is not written as a whole number fails} -body {
    set outcomes {}
    foreach {count pattern} {
        2.0 {*device count '2.0' is not a whole number*}
        2e0 {*device count '2e0' is not a whole number*}
        -2 {*device count '-2' is not a whole number*}
        +2 {*device count '+2' is not a whole number*}
        02 {*devices is not a number: '02'*}
    } {
        set output [string map [list {devices 2} "devices $count"] $good]
        lappend outcomes [fails {ufrez::stress::read_output $output cml_test $two_devices} $pattern]
    }
    set outcomes
} -result {failed failed failed failed failed}

test output-count-zero {a cell with no npn13G2 counts 0} -body {
    ufrez::stress::read_output "stress_cell cml_test devices 0\nufrez_deck_done\n" cml_test {}
} -result {}

test output-not-finite {a device value that overflows to Inf fails} -body {
    list [fails {ufrez::stress::read_output [string map {1.02 1e999} $good] cml_test $two_devices} {*vce is not a number*}] \
        [fails {ufrez::stress::read_output [string map {-0.85 -1e999} $good] cml_test $two_devices} {*vbe_reverse is not a number*}]
} -result {failed failed}

test output-name-twice {a device line giving a value twice fails and names it} -body {
    set output [string map {{vce 1.02 } {vce 1.0 vce 1.2 }} $good]
    fails {ufrez::stress::read_output $output cml_test $two_devices} {*cml_test xq1* gives vce twice}
} -result failed

# inputs
test measure-no-fixture {a cell without a fixture fails} -body {
    fails {ufrez::stress::measure [file join $cases stress_hand netlist.spice] $header \
        [file join $cases stress_sign] [file join $scratch nofixture]} {*cannot read stress fixture*stress_hand.sp*}
} -result failed

test measure-no-netlist {an unreadable netlist fails} -body {
    fails {ufrez::stress::measure [file join $scratch none.spice] $header \
        [file join $cases stress_hand] [file join $scratch nonetlist]} {*cannot read netlist*none.spice*}
} -result failed

# through ngspice
test ngspice-reverse-sign {only Ve above Vb counts as reverse} -body {
    set results [measure_case stress_sign]
    set worst [dict get [ufrez::stress::worst $results] vbe_reverse_max_v]
    list [format %.3f [dict get [result_of $results xrev] vbe_reverse]] \
        [format %.3f [dict get [result_of $results xfwd] vbe_reverse]] \
        [format %.3f [dict get $worst value]] [dict get $worst device]
} -result {0.900 -0.900 0.900 xrev}

test ngspice-per-emitter {4 mA in an Nx=2 device is 2 mA per emitter} -body {
    set results [measure_case stress_current]
    format %.2f [dict get [lindex $results 0] ic_per_emitter_ma]
} -result 2.00

test ngspice-no-npn {a cell with no npn13G2 still runs and says so} -body {
    set results [measure_case stress_plain]
    list $results [fails {ufrez::stress::report $results} {*no npn13G2 in any cell*}]
} -result {{{cell stress_plain device {}}} failed}

test ngspice-hand {one device against the hand calculation} -body {
    set result [lindex [measure_case stress_hand] 0]
    set ic [dict get $result ic_per_emitter_ma]
    set vce [dict get $result vce]
    set vce_min [dict get $result vce_min]
    set vbc [dict get $result vbc]
    list [expr {$ic >= 0.75 && $ic <= 1.0}] [expr {$vce >= 2.1 && $vce <= 2.2}] \
        [expr {$vce_min == $vce}] [expr {$vce_min >= 2.1 && $vce_min <= 2.2}] \
        [expr {abs($vbc - (1.20 - 2.5)) <= 0.001}]
} -result {1 1 1 1 1}

test ngspice-tran {a fixture's transient is run, and its extremes are the whole run's} -body {
    set result [lindex [measure_case stress_tran] 0]
    list [format %.3f [dict get $result vce]] [format %.3f [dict get $result vce_min]]
} -result {2.000 1.000}

test ngspice-tran-fails {a fixture whose transient stops short fails} -body {
    fails {ufrez::stress::measure [file join $cases stress_tran netlist.spice] $header \
        [file join $cases stress_tran_fail] [file join $scratch tran_fail]} {*simulation(s) aborted*}
} -result failed

test ngspice-tran-step-limit {a transient with more time points than the step limit fails} -body {
    set saved $ufrez::stress::step_limit
    set ufrez::stress::step_limit 20
    try {
        fails {ufrez::stress::measure [file join $cases stress_tran netlist.spice] $header \
            [file join $cases stress_tran] [file join $scratch tran_limit]} {*simulation interrupted*}
    } finally {
        set ufrez::stress::step_limit $saved
    }
} -result failed

# arguments
test arguments-forms {mode and fixture folder, each optional, in that order} -body {
    set folder [file join $cases stress_hand]
    list [ufrez::stress::parse_arguments {}] [ufrez::stress::parse_arguments headroom] \
        [ufrez::stress::parse_arguments stress] \
        [expr {[ufrez::stress::parse_arguments [list $folder]] eq [list stress $folder]}] \
        [expr {[ufrez::stress::parse_arguments [list headroom $folder]] eq [list headroom $folder]}]
} -result {{stress benches/stress} {headroom benches/stress} {stress benches/stress} 1 1}

test arguments-wrong {a wrong mode, a wrong order or an extra argument fails} -body {
    set folder [file join $cases stress_hand]
    set outcomes {}
    foreach arguments [list headrom Headroom [list headrom $folder] [list $folder headroom] \
        [list headroom $folder $folder] [list headroom stress]] {
        lappend outcomes [fails {ufrez::stress::parse_arguments $arguments} {usage: stress.tcl ?stress|headroom? ?FIXTURE_FOLDER?*}]
    }
    set outcomes
} -result {failed failed failed failed failed failed}

test script-main {the script prints exactly the four figures and exits 0} -body {
    set output [run_script [file join $cases stress_hand] [list [file join $cases stress_hand]]]
    list [regexp -all -line {^(vce_max_v|vcb_max_v|vbe_reverse_max_v|ic_per_emitter_max_ma) = [-0-9.]+$} $output] \
        [llength [figure_lines $output]]
} -result {4 4}

test script-headroom {headroom prints exactly its two figures, with worst lines} -body {
    set folder [file join $cases stress_hand]
    set output [run_script $folder [list headroom $folder]]
    set lines [split $output \n]
    list [regexp -all -line {^(vce_min_v|vbc_max_v) = [-0-9.]+$} $output] \
        [llength [figure_lines $output]] [lsearch -all -inline $lines worst*] \
        [lsearch -inline $lines {vbc_max_v = *}]
} -result {2 2 {{worst vce_min_v: stress_hand xq1} {worst vbc_max_v: stress_hand xq1}} {vbc_max_v = -1.30000}}

test script-wrong-mode {a wrong mode makes the script exit 1 with its usage} -body {
    set folder [file join $cases stress_hand]
    set status [catch {run_script $folder [list headrom $folder]} message options]
    list $status [lindex [dict get $options -errorcode] 0] [string match {*usage: stress.tcl*} $message]
} -result {1 CHILDSTATUS 1}

test script-failure {the script exits 1 with a message when a fixture is missing} -body {
    set status [catch {exec env SIGNOFF_NETLIST=[file join $cases stress_hand netlist.spice] \
        SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $scratch script_failure] \
        tclsh [file join $root tcl ufrez stress.tcl] [file join $cases stress_sign]} message options]
    list $status [lindex [dict get $options -errorcode] 0] [string match {*cannot read stress fixture*} $message]
} -result {1 CHILDSTATUS 1}

file delete -force $scratch
cleanupTests
