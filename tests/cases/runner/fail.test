# Case for runner.test: one test fails

package require tcltest
namespace import ::tcltest::*

test case-right {adds} -body {
    expr {1 + 2}
} -result 3

test case-wrong {a result that differs} -body {
    expr {2 + 2}
} -result 5

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
