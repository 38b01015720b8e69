# Runs every test file, plain Tcl ones in tclsh and layout ones in Magic,
# and closes with one line of counts.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "all.tcl: PDK_ROOT is not set"
    exit 1
}
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

set runs {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    lappend runs [list tclsh $file]
}
foreach file [lsort [glob -nocomplain -directory [file join $here magic] *.tcl]] {
    if {[file tail $file] eq "setup.tcl"} {
        continue
    }
    lappend runs [list magic -dnull -noconsole -rcfile $magicrc $file]
}
if {![llength $runs]} {
    puts stderr "all.tcl: no test files under $here"
    exit 1
}

set passed 0
set failed 0
foreach command $runs {
    set name [file tail [lindex $command end]]
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    puts $output

    # tcltest's own summary; a file that never reached it counts as failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
        if {$skip} {
            puts "all.tcl: $name skipped $skip tests, counted as failed"
        }
        if {$status && !$fail} {
            puts "all.tcl: $name exited with an error after its tests"
            incr failed
        }
    } else {
        puts "all.tcl: $name gave no tcltest summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
