# Runs every test file, plain Tcl ones in tclsh and layout ones in Magic,
# and closes with one line of counts. Each file's output goes to
# build/test/NAME.log.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here runner.tcl]

if {[catch {runner::magicrc} magicrc]} {
    puts stderr "all.tcl: $magicrc"
    exit 1
}

# one line per file as it finishes, also under make
chan configure stdout -buffering line
if {[catch {runner::run_all $here $magicrc [file join $root build test] puts} counts]} {
    puts stderr "all.tcl: $counts"
    exit 1
}
exit [expr {[lindex $counts 1] > 0}]
