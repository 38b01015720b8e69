package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here runner.tcl]

set cases [file join $here cases runner]
set logs [file join $root build test runner]
set magicrc [runner::magicrc]

proc read_log {name} {
    set handle [open [file join $::logs $name.log] r]
    set text [read $handle]
    close $handle
    return $text
}

proc report_line {name} {
    lsearch -inline $::printed "$name: *"
}

# all.tcl in its own tclsh with PDK_ROOT set to kit, or unset when kit is empty
proc all_tcl {kit} {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    if {$kit ne ""} {
        set ::env(PDK_ROOT) $kit
    }
    # exec adds its own line after the message on an error exit
    catch {exec [info nameofexecutable] [file join $::here all.tcl] < /dev/null 2>@1} output options
    set output [lindex [split $output \n] 0]
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved

    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list $code $output]
}

# every case once; the tests below read its report and logs
set printed {}
set outcome [catch {runner::run_all $cases $magicrc $logs {lappend ::printed}} counts]

test run-all {the case folder runs to its totals} -body {
    list $outcome $counts [lindex $printed end]
} -result {0 {8 5} {8 passed, 5 failed}}

test report-plain {only count lines and failed test names are printed} -body {
    lsearch -all -inline -not -regexp $printed {^(\S+: \d+ passed, \d+ failed.*|    \S+ FAILED|\d+ passed, \d+ failed)$}
} -result {}

test report-order {one line per file, plain tests before layout tests} -body {
    lmap line [lsearch -all -inline -regexp $printed {^\S+: }] {lindex [split $line :] 0}
} -result {argv.test fail.test late_exit.test no_summary.test pass.test skip.test layout.tcl}

# passing file
test pass-line {a passing file gives its counts and no log} -body {
    report_line pass.test
} -result {pass.test: 2 passed, 0 failed}

test pass-log {the file's output is in its log} -body {
    string match "*pass.test:\tTotal\t2\tPassed\t2\t*" [read_log pass.test]
} -result 1

# failing file
test fail-line {a failing file gives its counts and its log} -body {
    report_line fail.test
} -result "fail.test: 1 passed, 1 failed, log [file join $logs fail.test.log]"

test fail-name {the failed test is named under its file} -body {
    set index [lsearch $printed fail.test:*]
    lrange $printed $index+1 $index+1
} -result {{    case-wrong FAILED}}

test fail-only {passing tests are not named} -body {
    lsearch -all -inline $printed *case-right*
} -result {}

test fail-log {tcltest's account of the failure is in the log} -body {
    string match "*---- Result should have been*" [read_log fail.test]
} -result 1

# skips, exits and summaries
test skip-line {a skipped test counts as failed} -body {
    report_line skip.test
} -result "skip.test: 1 passed, 1 failed (1 skipped), log [file join $logs skip.test.log]"

test no-summary-line {a file that stops before tcltest's summary counts as failed} -body {
    report_line no_summary.test
} -result "no_summary.test: 0 passed, 1 failed (no tcltest summary), log [file join $logs no_summary.test.log]"

test late-exit-line {an error exit after passing tests counts as failed} -body {
    report_line late_exit.test
} -result "late_exit.test: 1 passed, 1 failed (error exit after its tests), log [file join $logs late_exit.test.log]"

test argv-line {a warning of unknown tcltest options counts as failed} -body {
    report_line argv.test
} -result "argv.test: 1 passed, 1 failed (tcltest warned of unknown options), log [file join $logs argv.test.log]"

# layout file in Magic
test layout-line {the layout case passes} -body {
    report_line layout.tcl
} -result {layout.tcl: 2 passed, 0 failed}

test layout-options {tcltest in Magic warns of no unknown option} -body {
    set log [read_log layout.tcl]
    list [string match *layout.tcl:\tTotal* $log] [string match "*unknown option*" $log]
} -result {1 0}

test layout-chatter {Magic's console output is in the log, not in the report} -body {
    list [string match "*Root cell box*" [read_log layout.tcl]] \
        [lsearch -all -inline $printed *Root*] [lsearch -all -inline $printed *Magic*]
} -result {1 {} {}}

# runs that cannot go ahead
test missing-tool {a tool that is not installed fails its file} -body {
    set result [runner::run {ufrez-no-such-tool case.tcl} [file join $logs missing.log]]
    lassign [dict get $result notes] start summary
    list [dict get $result passed] [dict get $result failed] $start $summary
} -result {0 1 {couldn't execute "ufrez-no-such-tool": no such file or directory} {no tcltest summary}}

test no-files {a folder without test files is an error} -body {
    runner::run_all [file join $cases none] $magicrc $logs {lappend ::unused}
} -returnCodes error -result "no test files under [file join $cases none]"

test all-no-kit {all.tcl stops without PDK_ROOT} -body {
    all_tcl ""
} -result {1 {all.tcl: PDK_ROOT is not set}}

test all-wrong-kit {all.tcl stops when the kit has no Magic startup file} -body {
    all_tcl /nonexistent/nokit
} -result {1 {all.tcl: no Magic startup file at /nonexistent/nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}}

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
