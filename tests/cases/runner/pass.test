# Case for runner.test: every test passes

package require tcltest
namespace import ::tcltest::*

test case-sum {adds} -body {
    expr {1 + 2}
} -result 3

test case-join {joins} -body {
    join {a b} -
} -result a-b

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
