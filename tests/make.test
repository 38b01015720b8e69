# The Makefile's refusals: each names what is wrong

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# make -n in the project root with extra variables; gives exit status and output
proc dry_run {args} {
    global root
    set status [catch {exec env {*}$args make -n -C $root all < /dev/null 2>@1} output]
    return [list $status $output]
}

test make-unknown-cell {a cell the release lacks stops the build} -body {
    lassign [dry_run PDK_ROOT=$::env(PDK_ROOT) CELLS=nokit_cell] status output
    list $status [string match "*unknown cell: nokit_cell*" $output]
} -result {1 1}

test make-missing-source {a planned cell with no layout source stops the build} -body {
    lassign [dry_run PDK_ROOT=$::env(PDK_ROOT) CELLS=rzsum] status output
    list $status [string match "*no layout source*rzsum*" $output]
} -result {1 1}

test make-no-pdk {an empty PDK_ROOT stops the build} -body {
    lassign [dry_run PDK_ROOT=] status output
    list $status [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

test make-wrong-pdk {a PDK_ROOT without the kit stops the build} -body {
    lassign [dry_run PDK_ROOT=/nonexistent/nokit] status output
    list $status [string match "*holds no ihp-sg13g2 kit*" $output]
} -result {1 1}

test make-built-cells {the drawn cells dry-run cleanly} -body {
    lindex [dry_run PDK_ROOT=$::env(PDK_ROOT)] 0
} -result 0

cleanupTests
