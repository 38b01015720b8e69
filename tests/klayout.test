# The KLayout scripts' guards: each fails with its message on stderr

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-klayout-test-[pid]]
file mkdir $scratch
set kit_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# klayout -zz on one of our scripts; gives exit status, stdout and stderr
proc klayout_run {environment script args} {
    set errors [file join $::scratch stderr.txt]
    set command [list env -u KLAYOUT_PATH TMPDIR=$::scratch {*}$environment klayout -zz]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    lappend command -r [file join $::root klayout $script]
    set status [catch {exec {*}$command < /dev/null 2> $errors} output]
    set handle [open $errors]
    set stderr [read $handle]
    close $handle
    return [list $status $output $stderr]
}

# a layout written by a short pya script into the scratch folder
proc layout_file {name body} {
    set script [file join $::scratch $name.py]
    set handle [open $script w]
    puts $handle "import pya\nlayout = pya.Layout()\n$body\nlayout.write(\"[file join $::scratch $name.gds]\")"
    close $handle
    exec klayout -zz -r $script < /dev/null
    return [file join $::scratch $name.gds]
}

test npn-no-kit {without the kit's PCell library the device script fails and writes nothing} -body {
    set folder [file join $scratch devices]
    lassign [klayout_run {} npn13g2.py out $folder nx 1] status output stderr
    list $status [string match "*npn13g2.py: no PCell npn13G2 in library SG13_dev*" $stderr] \
        [llength [glob -nocomplain -directory $folder *.gds]]
} -result {1 1 0}

test npn-with-kit {with the kit's library the device script writes the device and its terminals} -body {
    set folder [file join $scratch devices_kit]
    lassign [klayout_run [list KLAYOUT_PATH=$kit_path] npn13g2.py out $folder nx 1] status
    list $status [file exists [file join $folder npn13G2_Nx1.gds]] [file exists [file join $folder npn13G2_Nx1.pins]]
} -result {0 1 1}

test merge-no-cells {an empty cell list fails} -body {
    lassign [klayout_run {} merge.py out [file join $scratch merged.gds] cells "" folder $scratch] status output stderr
    list $status [string match "*merge.py: no cells given*" $stderr] [file exists [file join $scratch merged.gds]]
} -result {1 1 0}

test merge-missing-gds {a cell without its GDS fails and names it} -body {
    lassign [klayout_run {} merge.py out [file join $scratch merged.gds] cells nokit_cell folder $scratch] status output stderr
    list $status [string match "*merge.py: no GDS for cell nokit_cell*" $stderr]
} -result {1 1}

test merge-wrong-cell {a GDS that holds another cell fails} -body {
    layout_file nokit_other {layout.create_cell("nokit_elsewhere")}
    file rename -force [file join $scratch nokit_other.gds] [file join $scratch nokit_named.gds]
    lassign [klayout_run {} merge.py out [file join $scratch merged.gds] cells nokit_named folder $scratch] status output stderr
    list $status [string match "*merge.py: *holds no cell nokit_named*" $stderr]
} -result {1 1}

test extblock-bare-resistor {a PolyRes shape without pSD or SalBlock fails} -body {
    set source [layout_file bare_resistor {
cell = layout.create_cell("nokit_resistor")
cell.shapes(layout.layer(128, 0)).insert(pya.Box(0, 0, 1000, 4000))}]
    lassign [klayout_run {} extblock.py src $source dst [file join $scratch blocked.gds]] status output stderr
    list $status [string match "*extblock.py: nokit_resistor has PolyRes but no pSD or SalBlock*" $stderr] \
        [file exists [file join $scratch blocked.gds]]
} -result {1 1 0}

test extblock-resistor {a resistor with pSD and SalBlock gets EXTBlock over both} -body {
    set source [layout_file resistor {
cell = layout.create_cell("nokit_resistor")
cell.shapes(layout.layer(128, 0)).insert(pya.Box(0, 0, 1000, 4000))
cell.shapes(layout.layer(14, 0)).insert(pya.Box(-200, -200, 1200, 4200))
cell.shapes(layout.layer(28, 0)).insert(pya.Box(-100, 500, 1100, 3500))}]
    set result [file join $scratch extblock.gds]
    lassign [klayout_run {} extblock.py src $source dst $result] status
    set script [file join $scratch read.py]
    set handle [open $script w]
    puts $handle "import pya\nlayout = pya.Layout()\nlayout.read(\"$result\")\ncell = layout.cell(\"nokit_resistor\")\nprint(pya.Region(cell.shapes(layout.layer(111, 0))).bbox())"
    close $handle
    list $status [exec klayout -zz -r $script < /dev/null]
} -result {0 {(-200,-200;1200,4200)}}

file delete -force $scratch
cleanupTests
