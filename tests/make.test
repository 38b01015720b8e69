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

# the parallel recipes under a one-thread OpenMP setting and a two-core mask
test make-cores-one-thread {OMP_NUM_THREADS=1 under taskset -c 0,1 gives the rate bench and the router 2 cores} -body {
    set environment [list OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1 PDK_ROOT=$::env(PDK_ROOT)]
    set counts {}
    foreach {goal pattern} {
        build/report/cml_latch_rate_tt.txt {ffrate.tcl tt \S+ \S+\s+\\?\s*(\S+) >}
        build/block/ufrez_block.odb {BLOCK_THREADS=(\S+) }
    } {
        set status [catch {exec env {*}$environment taskset -c 0,1 make --always-make \
            --no-print-directory -n -C $root $goal < /dev/null 2>@1} output]
        if {$status || ![regexp $pattern $output -> count]} {
            lappend counts "$goal: $output"
        } else {
            lappend counts $count
        }
    }
    set counts
} -result {2 2}

# an nproc ahead on PATH that prints no number
test make-no-core-count {a core count that nproc cannot give stops the build} -body {
    set bin [file join $scratch garbled_nproc]
    file mkdir $bin
    set handle [open [file join $bin nproc] w]
    puts $handle "#!/bin/sh\necho many"
    close $handle
    file attributes [file join $bin nproc] -permissions 0755
    set status [catch {exec env PATH=$bin:$::env(PATH) PDK_ROOT=$::env(PDK_ROOT) \
        make --no-print-directory -n -C $root all < /dev/null 2>@1} output]
    list $status [string match "*cannot count the cores: nproc gave 'many'*" $output]
} -result {1 1}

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
