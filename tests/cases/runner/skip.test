# Case for runner.test: one test is skipped

package require tcltest
namespace import ::tcltest::*

test case-run {adds} -body {
    expr {1 + 2}
} -result 3

test case-skipped {needs a constraint nobody sets} -constraints never -body {
    expr {1 + 2}
} -result 3

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
