# Test runner for all.tcl: each file's output goes to its own log

namespace eval runner {}

# the kit's Magic startup file
proc runner::magicrc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $file]} {
        error "no Magic startup file at $file"
    }
    return $file
}

# plain Tcl tests in tclsh, layout tests in Magic
proc runner::commands {folder magicrc} {
    set commands {}
    foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
        lappend commands [list tclsh $file]
    }
    foreach file [lsort [glob -nocomplain -directory [file join $folder magic] *.tcl]] {
        if {[file tail $file] eq "setup.tcl"} {
            continue
        }
        lappend commands [list magic -dnull -noconsole -rcfile $magicrc $file]
    }
    return $commands
}

# Runs one test file with its output in log and gives back a dict: name,
# log, passed, failed, notes and failures (the names of failed tests).
proc runner::run {command log} {
    file mkdir [file dirname $log]
    set handle [open $log w]
    puts $handle "# $command"
    close $handle

    set status [catch {exec {*}$command < /dev/null >>& $log} message options]
    set handle [open $log a]
    if {$status} {
        puts $handle "# $message"
    }
    close $handle
    set handle [open $log r]
    set output [read $handle]
    close $handle

    set result [dict create name [file tail [lindex $command end]] log $log \
        passed 0 failed 0 notes {} failures {}]

    # tool missing or killed
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        dict lappend result notes $message
    }

    # tcltest's own summary; a file that never reached it counts as failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        dict set result passed $pass
        dict set result failed [expr {$fail + $skip}]
        if {$skip} {
            dict lappend result notes "$skip skipped"
        }
        if {$status && !$fail} {
            dict lappend result notes "error exit after its tests"
            dict incr result failed
        }
    } else {
        dict lappend result notes "no tcltest summary"
        dict incr result failed
    }

    # Magic's own options reaching tcltest can change what it runs
    if {[regexp -line {^WARNING: unknown option .*: should be one of } $output]} {
        dict lappend result notes "tcltest warned of unknown options"
        dict incr result failed
    }

    foreach {-> test} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        dict lappend result failures $test
    }
    return $result
}

# a file's report: its counts line, then one line per failed test
proc runner::lines {result} {
    dict with result {
        set line "$name: $passed passed, $failed failed"
        if {[llength $notes]} {
            append line " ([join $notes {, }])"
        }
        if {$failed} {
            append line ", log $log"
        }
        set lines [list $line]
        foreach test $failures {
            lappend lines "    $test FAILED"
        }
    }
    return $lines
}

# Runs every test file of folder, hands each report line to the command
# prefix report and gives back the totals {passed failed}.
proc runner::run_all {folder magicrc log_folder report} {
    set commands [commands $folder $magicrc]
    if {![llength $commands]} {
        error "no test files under $folder"
    }

    set passed 0
    set failed 0
    foreach command $commands {
        set log [file join $log_folder [file tail [lindex $command end]].log]
        set result [run $command $log]
        foreach line [lines $result] {
            {*}$report $line
        }
        incr passed [dict get $result passed]
        incr failed [dict get $result failed]
    }
    {*}$report "$passed passed, $failed failed"
    return [list $passed $failed]
}
