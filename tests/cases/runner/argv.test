# Case for runner.test: tcltest finds an option that is not its own in
# ::argv, as it would under Magic

set ::argv {-noconsole yes}
set ::argc 2
package require tcltest
namespace import ::tcltest::*

test case-sum {adds} -body {
    expr {1 + 2}
} -result 3

# cleanupTests clears the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
