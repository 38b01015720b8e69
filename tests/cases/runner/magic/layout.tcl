# Case for runner.test: a short layout test in Magic through the layout
# tests' own setup

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] magic setup.tcl]

test case-argv {tcltest gets none of Magic's command line} -body {
    set ::argv
} -result {}

# box prints its size on Magic's console
test case-tech {Magic runs with the kit's tech} -body {
    box 0 0 1 1
    tech name
} -result ihp-sg13g2

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
