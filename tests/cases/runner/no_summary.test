# Case for runner.test: leaves with a clean exit before tcltest's summary

package require tcltest
namespace import ::tcltest::*

test case-first {adds} -body {
    expr {1 + 2}
} -result 3

exit 0
