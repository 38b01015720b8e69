# Case for runner.test: every test passes, then the file exits with an error

package require tcltest
namespace import ::tcltest::*

test case-only {adds} -body {
    expr {1 + 2}
} -result 3

cleanupTests
exit 3
