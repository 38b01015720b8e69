# The Makefile's refusals: each names what is wrong

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-make-test-[pid]]
file mkdir $scratch

# make -n of a goal in the project root with extra variables; gives exit
# status and output
proc dry_run_goal {goal args} {
    global root
    set status [catch {exec env {*}$args make --no-print-directory -n -C $root $goal < /dev/null 2>@1} output]
    return [list $status $output]
}

proc dry_run {args} {
    dry_run_goal all {*}$args
}

# A real make of a goal in a fresh copy of what the device step needs;
# gives exit status, output and the copy's folder
proc copy_make {name environment args} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach item {Makefile klayout cells} {
        file copy [file join $root $item] $copy
    }
    set status [catch {exec env {*}$environment make --no-print-directory -C $copy {*}$args < /dev/null 2>@1} output]
    return [list $status $output $copy]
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

test make-empty-cells {an empty cell list stops the build} -body {
    lassign [dry_run PDK_ROOT=$::env(PDK_ROOT) CELLS=] status output
    list $status [string match "*CELLS is empty*" $output]
} -result {1 1}

test make-blank-cells {a cell list of blanks stops the build} -body {
    lassign [dry_run PDK_ROOT=$::env(PDK_ROOT) "CELLS= "] status output
    list $status [string match "*CELLS is empty*" $output]
} -result {1 1}

test make-clean-no-kit {clean needs no kit} -body {
    lassign [dry_run_goal clean PDK_ROOT=] status output
    list $status $output
} -result {0 {rm -rf build}}

test make-clean-and-build-no-kit {clean with a build goal still needs the kit} -body {
    lassign [dry_run_goal "clean all" PDK_ROOT=] status output
    list $status [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

test make-klayout-guard {a device step without the kit's PCell library fails the build} -body {
    lassign [copy_make guard {} devices "KLAYOUT=klayout -zz"] status output copy
    list $status [string match "*no PCell npn13G2 in library SG13_dev*" $output] \
        [llength [glob -nocomplain -directory [file join $copy build devices] *.gds]]
} -result {1 1 0}

# A folder named like the kit's temporary file stands for another build's
# file in a shared TMPDIR.
test make-own-tmpdir {the device step keeps to its own temporary folder} -body {
    set shared [file join $scratch shared_tmp]
    file mkdir [file join $shared via_stack_code_pre.py]
    lassign [copy_make tmpdir [list TMPDIR=$shared PDK_ROOT=$::env(PDK_ROOT)] devices] status output copy
    list $status [llength [glob -nocomplain -directory [file join $copy build devices] *.gds]]
} -result {0 4}

file delete -force $scratch

cleanupTests
