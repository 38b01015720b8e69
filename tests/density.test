# Current density of the block's power grid

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ufrez density.tcl]
set cases [file join $root tests cases density]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-density-test-[pid]]
file mkdir $scratch

proc write_case {name text} {
    set file [file join $::scratch $name]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# a copy of the case folder with one file replaced
proc folder_with {name text} {
    set folder [file join $::scratch folder[incr ::folders]]
    file mkdir $folder
    foreach file {em_VCC.rpt em_VEE.rpt grid_VCC.spice grid_VEE.spice} {
        file copy -force [file join $::cases $file] $folder
    }
    file copy -force [file join $::cases grid.def] [file join $folder ufrez_block.def]
    if {$name ne ""} {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}
set folders 0

set header "Node0 Layer,Node0 X location,Node0 Y location,Node1 Layer,Node1 X location,Node1 Y location,Current\n"
set grid [ufrez::density::read_def [file join $cases grid.def] {VCC VEE}]
set points [ufrez::density::read_points [file join $cases points.txt]]

proc ratios_of {net text} {
    set segments [ufrez::density::read_em [write_case em.rpt $::header$text]]
    return [ufrez::density::grid_ratios $net $segments $::grid]
}

proc rounded {ratios} {
    set result {}
    foreach ratio $ratios {
        lappend result [format %.4f [lindex $ratio 0]]
    }
    return $result
}

# limits
test stripe-past-limit {a 2 um Metal4 stripe with 4.004 mA is past 2 mA/um} -body {
    rounded [ratios_of VCC "Metal4,2.0,5.0,Metal4,2.0,10.0,4.004e-03\n"]
} -result 1.0010

test stripe-under-limit {the same stripe with 3.996 mA is under} -body {
    rounded [ratios_of VCC "Metal4,2.0,5.0,Metal4,2.0,10.0,3.996e-03\n"]
} -result 0.9990

test via-past-limit {a via1 array of 25 cuts with 10.01 mA is past 0.4 mA a cut, whichever way it flows} -body {
    rounded [ratios_of VCC "Metal2,2.1,30.24,Metal1,2.0,30.24,-1.001e-02\n"]
} -result 1.0010

test via-under-limit {the same array with 9.99 mA is under} -body {
    rounded [ratios_of VCC "Metal1,2.0,30.24,Metal2,2.1,30.24,9.99e-03\n"]
} -result 0.9990

test rail-segments-left-out {the analysis's own Metal1 segments are not judged, the point currents are} -body {
    rounded [ratios_of VCC "Metal1,5.0,30.24,Metal1,9.0,30.24,9.0e-03\n"]
} -result {}

test rail-hand {one point current between two stacks: 2 mA at x = 10 splits by distance to the cut arrays' edges} -body {
    set ratios [ufrez::density::rail_ratios VCC $grid $points]
    set left [expr {2.0 * (28.945 - 10.0) / (28.945 - 3.055)}]
    set right [expr {2.0 - $left}]
    list [rounded $ratios] [format %.4f [expr {$left / 2.52}]] [format %.4f [expr {$right / 2.52}]]
} -result {{0.5808 0.2129} 0.5808 0.2129}

test rail-beyond-stack {a point current beyond the last stack goes whole to it} -body {
    rounded [ufrez::density::rail_ratios VEE $grid $points]
} -result 0.7937

test rail-past-limit {2.52 mA into a 2.52 um rail just outside a stack is the limit, a little more past it} -body {
    set more [ufrez::density::read_points [write_case more.txt "width cml_latch 27.36\npoint cml_latch VEE 0.7 4.7 2.523\n"]]
    set less [ufrez::density::read_points [write_case less.txt "width cml_latch 27.36\npoint cml_latch VEE 0.7 4.7 2.517\n"]]
    list [rounded [ufrez::density::rail_ratios VEE $grid $more]] [rounded [ufrez::density::rail_ratios VEE $grid $less]]
} -result {1.0012 0.9988}

test rail-flipped-cell {a cell turned end for end puts its point current at the mirrored x} -body {
    set text [string map {"( 0 0 ) N" "( 0 0 ) FN"} [case_text grid.def]]
    set flipped [ufrez::density::read_def [write_case flipped.def $text] {VCC VEE}]
    rounded [ufrez::density::rail_ratios VCC $flipped $points]
} -result [list [format %.4f [expr {2.0 * (28.945 - 17.36) / (28.945 - 3.055) / 2.52}]] \
               [format %.4f [expr {2.0 * (17.36 - 3.055) / (28.945 - 3.055) / 2.52}]]]

# worst of unequal values, in both orders
test worst-first {the larger of two ratios is picked when it comes first} -body {
    ufrez::density::worst {{0.7 b} {0.5 a}}
} -result {0.7 b}

test worst-second {and when it comes second} -body {
    ufrez::density::worst {{0.5 a} {0.7 b}}
} -result {0.7 b}

test worst-stripes-both-orders {two unequal stripe segments give the larger in either order} -body {
    set one "Metal4,2.0,5.0,Metal4,2.0,10.0,1.0e-03\n"
    set two "Metal4,30.0,5.0,Metal4,30.0,10.0,3.0e-03\n"
    list [format %.4f [lindex [ufrez::density::worst [ratios_of VCC $one$two]] 0]] \
        [format %.4f [lindex [ufrez::density::worst [ratios_of VCC $two$one]] 0]]
} -result {0.7500 0.7500}

test worst-rail-spans-both-orders {two point currents on one rail add, in either order} -body {
    set forward [ufrez::density::read_points [write_case forward.txt \
        "width cml_latch 27.36\npoint cml_latch VCC 10 10 2.0\npoint cml_latch VCC 20 20 1.0\n"]]
    set backward [ufrez::density::read_points [write_case backward.txt \
        "width cml_latch 27.36\npoint cml_latch VCC 20 20 1.0\npoint cml_latch VCC 10 10 2.0\n"]]
    set expected [format %.4f [expr {(2.0 * (28.945 - 10) + 1.0 * (28.945 - 20)) / 25.89 / 2.52}]]
    list [lindex [rounded [ufrez::density::rail_ratios VCC $grid $forward]] 0] \
        [lindex [rounded [ufrez::density::rail_ratios VCC $grid $backward]] 0] $expected
} -result {0.7179 0.7179 0.7179}

test whole-case {the case block's worst is its VEE rail} -body {
    lassign [ufrez::density::check [folder_with "" ""] [file join $cases points.txt]] overall figures
    list [format %.4f [lindex $overall 0]] [string match "VEE Metal1 rail*" [lindex $overall 1]]
} -result {0.7937 1}

# The cells that feed the worst rail piece. Two latches draw 2 mA at 10 and
# 15 um, between the VCC stacks at 2 and 30 um whose cuts end at 3.055 and
# start at 28.945 um, and each is named with its share, the larger first.
proc two_latches {first second} {
    set text [string map [list "COMPONENTS 1 ;" "COMPONENTS 2 ;" \
        "    - x1 cml_latch + FIRM ( 0 0 ) N ;" \
        "    - $first cml_latch + FIRM ( 0 0 ) N ;\n    - $second cml_latch + FIRM ( 5000 0 ) N ;"] [case_text grid.def]]
    set two [ufrez::density::read_def [write_case two.def $text] {VCC VEE}]
    lindex [ufrez::density::worst [ufrez::density::rail_ratios VCC $two $::points]] 1
}
set near [expr {2.0 * (28.945 - 10.0) / (28.945 - 3.055)}]
set far [expr {2.0 * (28.945 - 15.0) / (28.945 - 3.055)}]
set place [format "VCC Metal1 rail of row0, 2.52 um wide at y = 30.24, x = %.2f to %.2f, beside the stack at x = 2.00" \
    [expr {2.0 + 2.11 / 2}] [expr {30.0 - 2.11 / 2}]]

test rail-feeders-larger-first {x1 at 10 um gives the larger share and is named first} -body {
    two_latches x1 x2
} -result [format "%s: %.3f mA, from x1 %.3f mA, x2 %.3f mA" $place [expr {$near + $far}] $near $far]

test rail-feeders-larger-second {with the places swapped, x2 is named first} -body {
    two_latches x2 x1
} -result [format "%s: %.3f mA, from x2 %.3f mA, x1 %.3f mA" $place [expr {$near + $far}] $near $far]

test whole-case-feeder {the whole case names its one cell on the worst rail piece} -body {
    lassign [ufrez::density::check [folder_with "" ""] [file join $cases points.txt]] overall figures
    lindex $overall 1
} -result "VEE Metal1 rail of row0, 2.52 um wide at y = 0.00, x = 0.00 to 8.95, beside the stack at x = 10.00: 2.000 mA, from x1 2.000 mA"

# every cell of the points placed, every placed cell with points
test points-unknown-cell {a cell of the point currents that is not placed fails, though another cell's currents land} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;\n    - x2 cml_bias + FIRM ( 0 0 ) N ;"} [case_text grid.def]]
    ufrez::density::check [folder_with ufrez_block.def $text] [file join $cases points_misspelt.txt]
} -returnCodes error -match glob -result {*cml_latchx is no cell of the block}

test points-placed-without {a placed cell without point currents fails} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;\n    - x2 cml_bias + FIRM ( 0 40000 ) N ;"} [case_text grid.def]]
    ufrez::density::check [folder_with ufrez_block.def $text] [file join $cases points.txt]
} -returnCodes error -match glob -result {*no point current for cml_bias, placed as x2}

test points-filler-without {a filler needs no point currents} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;\n    - FILLER_0_1 cml_fill_4 + SOURCE DIST + PLACED ( 27360 0 ) N ;"} \
        [case_text grid.def]]
    lassign [ufrez::density::check [folder_with ufrez_block.def $text] [file join $cases points.txt]] overall
    format %.4f [lindex $overall 0]
} -result 0.7937

test def-source-dist {a component placed after other attributes is read} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;\n    - x2 cml_bias + SOURCE DIST + PLACED ( 0 40000 ) FS ;"} [case_text grid.def]]
    lindex [dict get [ufrez::density::read_def [write_case dist.def $text] {VCC VEE}] components] 0
} -result {x2 cml_bias 0.0 40.0 MX}

test def-unplaced {an unplaced component fails} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;\n    - x2 cml_bias + UNPLACED ;"} [case_text grid.def]]
    ufrez::density::read_def [write_case unplaced.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*component x2 is not placed}

test def-component-count {fewer components than COMPONENTS says fails} -body {
    set text [string map {"COMPONENTS 1 ;" "COMPONENTS 2 ;"} [case_text grid.def]]
    ufrez::density::read_def [write_case count.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*COMPONENTS 2, but 1 read}

test def-no-rows {a DEF without rows fails} -body {
    set text [regsub {ROW [^\n]*\n} [case_text grid.def] ""]
    ufrez::density::read_def [write_case norows.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*no ROW}

# every segment of the EM report, counted against the grid netlist
proc cut_report {name lines} {
    set kept [lrange [split [string trimright [case_text $name] \n] \n] 0 $lines]
    return [join $kept \n]\n
}

test em-cut {a report cut after any of its lines fails} -body {
    set results {}
    foreach lines {1 2 3 4} {
        set folder [folder_with em_VCC.rpt [cut_report em_VCC.rpt $lines]]
        lappend results [catch {ufrez::density::check $folder [file join $cases points.txt]} message]
        lappend results [string match "*has $lines segments where*has 5 resistors*" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test em-cut-full {and the whole of it passes} -body {
    set folder [folder_with em_VCC.rpt [cut_report em_VCC.rpt 5]]
    lassign [ufrez::density::check $folder [file join $cases points.txt]] overall
    format %.4f [lindex $overall 0]
} -result 0.7937

test em-extra-segment {a segment that the grid netlist lacks fails} -body {
    set folder [folder_with em_VEE.rpt "[case_text em_VEE.rpt]Metal4,10.0000,10.0000,Metal4,10.0000,15.0000,1.0e-03\n"]
    ufrez::density::check $folder [file join $cases points.txt]
} -returnCodes error -match glob -result {*segment Metal4 (10.0000, 10.0000) to Metal4 (10.0000, 15.0000) is no resistor of*}

test em-twice {a segment given twice fails, though the count of lines is right} -body {
    set lines [split [string trimright [case_text em_VEE.rpt] \n] \n]
    set folder [folder_with em_VEE.rpt [join [list [lindex $lines 0] [lindex $lines 1] [lindex $lines 1]] \n]\n]
    ufrez::density::check $folder [file join $cases points.txt]
} -returnCodes error -match glob -result {*is no resistor of*}

test spice-missing {a missing grid netlist fails} -body {
    set folder [folder_with "" ""]
    file delete [file join $folder grid_VEE.spice]
    ufrez::density::check $folder [file join $cases points.txt]
} -returnCodes error -match glob -result {density: no file *grid_VEE.spice}

test spice-cut {a grid netlist without its .END fails} -body {
    set text [string map {".END" ""} [case_text grid_VEE.spice]]
    ufrez::density::read_grid_spice [write_case cut.spice $text] VEE 1000
} -returnCodes error -match glob -result {*no .END*}

test spice-other-net {the netlist of the other net fails} -body {
    ufrez::density::read_grid_spice [file join $cases grid_VCC.spice] VEE 1000
} -returnCodes error -match glob -result {*not a grid netlist of VEE*}

test spice-garbled-node {an unreadable node fails} -body {
    set text [string map {Node_Metal1_10000_0 Node_TopMetal1_10000_0} [case_text grid_VEE.spice]]
    ufrez::density::read_grid_spice [write_case node.spice $text] VEE 1000
} -returnCodes error -match glob -result {*unreadable node 'Node_TopMetal1_10000_0'}

test spice-garbled-line {an unreadable line fails} -body {
    set text [string map {"R1 Node" "X1 Node"} [case_text grid_VEE.spice]]
    ufrez::density::read_grid_spice [write_case line.spice $text] VEE 1000
} -returnCodes error -match glob -result {*line 6: unreadable*}

test spice-terminals-left-out {resistors to a terminal node are no grid resistors} -body {
    llength [ufrez::density::read_grid_spice [file join $cases grid_VCC.spice] VCC 1000]
} -result 5

# missing and garbled inputs
test em-missing {a missing report fails} -body {
    ufrez::density::read_em [file join $scratch nokit.rpt]
} -returnCodes error -match glob -result {density: no file *}

test em-header {a report with another header fails} -body {
    ufrez::density::read_em [write_case bad.rpt "Layer,X,Y\nMetal4,1,2\n"]
} -returnCodes error -match glob -result {*not an analyze_power_grid EM report*}

test em-empty {a report with no segments fails} -body {
    ufrez::density::read_em [write_case empty.rpt $header]
} -returnCodes error -match glob -result {*no segments}

test em-short-line {a line with six fields fails} -body {
    ufrez::density::read_em [write_case short.rpt "${header}Metal4,2.0,5.0,Metal4,2.0,1.0e-03\n"]
} -returnCodes error -match glob -result {*line 2: * has 6 fields, not 7}

test em-word {a current that is no number fails} -body {
    ufrez::density::read_em [write_case word.rpt "${header}Metal4,2.0,5.0,Metal4,2.0,10.0,nan-ish\n"]
} -returnCodes error -match glob -result {*'nan-ish' is no number}

test em-nan {a current of NaN fails, where it would compare under every limit} -body {
    ufrez::density::read_em [write_case nan.rpt "${header}Metal4,2.0,5.0,Metal4,2.0,10.0,NaN\n"]
} -returnCodes error -match glob -result {*'NaN' is no number}

test em-inf {a current of Inf fails} -body {
    ufrez::density::read_em [write_case inf.rpt "${header}Metal4,2.0,5.0,Metal4,2.0,10.0,Inf\n"]
} -returnCodes error -match glob -result {*'Inf' is no number}

test em-layer {an unknown layer fails} -body {
    ufrez::density::read_em [write_case layer.rpt "${header}TopMetal1,2.0,5.0,TopMetal1,2.0,10.0,1e-3\n"]
} -returnCodes error -match glob -result {*unknown layer 'TopMetal1'}

test em-off-grid {a stripe segment on no wire of the DEF fails} -body {
    ratios_of VCC "Metal4,15.0,5.0,Metal4,15.0,10.0,1.0e-03\n"
} -returnCodes error -match glob -result {*lies on no grid wire}

test em-no-via {a via segment where the DEF has no array fails} -body {
    ratios_of VEE "Metal4,30.0,20.0,Metal5,30.0,20.0,1.0e-03\n"
} -returnCodes error -match glob -result {*meets no via array}

test def-no-vias {a DEF without its VIAS section fails} -body {
    set text [regsub {VIAS 2 ;.*END VIAS\n} [case_text grid.def] ""]
    ufrez::density::read_def [write_case novias.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*no VIAS section}

test def-unknown-via {a grid via that VIAS does not define fails} -body {
    set text [string map {"( 10000 0 ) via1_2" "( 10000 0 ) nokit_via1_2"} [case_text grid.def]]
    ufrez::density::read_def [write_case unknown.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*uses via nokit_via1_2*}

test def-no-net {a net without a grid fails} -body {
    ufrez::density::read_def [file join $cases grid.def] {VCC VEE VDDNOKIT}
} -returnCodes error -match glob -result {*no grid on net VDDNOKIT}

test def-garbled-wire {an unreadable wire fails} -body {
    set text [string map {"SHAPE STRIPE ( 10000 0 ) ( 10000 40000 )" "SHAPE STRIPE ( 10000 0 )"} [case_text grid.def]]
    ufrez::density::read_def [write_case wire.def $text] {VCC VEE}
} -returnCodes error -match glob -result {*unreadable wire*}

test points-garbled {a point current line with a word for a number fails} -body {
    ufrez::density::read_points [write_case points_bad.txt "width cml_latch 27.36\npoint cml_latch VCC 1 2 lots\n"]
} -returnCodes error -match glob -result {*'lots' is no number}

test points-no-width {a cell without its width fails} -body {
    ufrez::density::read_points [write_case points_width.txt "point cml_latch VCC 1 2 1.0\n"]
} -returnCodes error -match glob -result {*no width for cml_latch}

test points-unknown-line {an unknown line fails} -body {
    ufrez::density::read_points [write_case points_line.txt "width cml_latch 27.36\ncurrent cml_latch 2\n"]
} -returnCodes error -match glob -result {*unreadable*}

test rail-no-stack {a rail without a via stack fails} -body {
    set text [string map {"NEW Metal1 0 + SHAPE STRIPE ( 10000 0 ) via1_2_2400_2520_5_5_480_480" ""} [case_text grid.def]]
    set bare [ufrez::density::read_def [write_case bare.def $text] {VCC VEE}]
    ufrez::density::rail_ratios VEE $bare $points
} -returnCodes error -match glob -result {*has no via stack}

test rail-no-current {a net whose rails get no point current fails, because then nothing was judged} -body {
    set none [ufrez::density::read_points [write_case none.txt "width cml_bias 83.04\npoint cml_bias VCC 1 2 1.0\n"]]
    ufrez::density::rail_ratios VCC $grid $none
} -returnCodes error -match glob -result {*no point current*}

test command-missing-report {the command fails and prints no ratio without a report} -body {
    set folder [folder_with "" ""]
    file delete [file join $folder em_VEE.rpt]
    set status [catch {exec tclsh [file join $root tcl ufrez density.tcl] $folder [file join $cases points.txt] 2>@1} output]
    list $status [string match "*ratio_max*" $output] [string match "*em_VEE.rpt*" $output]
} -result {1 0 1}

test report-rating {the report says to which temperature the limits hold} -body {
    exec tclsh [file join $root tcl ufrez density.tcl] [folder_with "" ""] [file join $cases points.txt]
} -match glob -result "rating: The kit's current-density limits are rated for 11 years at 105 C\
    (SG13G2 Process Specification, section 2.15 and Attachment A.v). Our corners reach 125 C (ss),\
    and the kit gives no figure above 105 C, so this check holds the grid to the 105 C figures.\n*"

test gate-past-limit {with -gate the command fails when a rail is just past its limit} -body {
    set more [write_case gate_more.txt "width cml_latch 27.36\npoint cml_latch VCC 10 10 0.1\npoint cml_latch VEE 0.7 4.7 2.523\n"]
    set status [catch {exec tclsh [file join $root tcl ufrez density.tcl] -gate [folder_with "" ""] $more 2>@1} output]
    list $status [string match "*ratio_max = 1.0012*" $output] [string match "*over the limit*" $output]
} -result {1 1 1}

test gate-under-limit {and passes just under it} -body {
    set less [write_case gate_less.txt "width cml_latch 27.36\npoint cml_latch VCC 10 10 0.1\npoint cml_latch VEE 0.7 4.7 2.517\n"]
    set status [catch {exec tclsh [file join $root tcl ufrez density.tcl] -gate [folder_with "" ""] $less 2>@1} output]
    list $status [string match "*ratio_max = 0.9988*" $output]
} -result {0 1}

# One reported current against a hand calculation. A cell draws 2 mA from
# a VEE rail at x = 22 um, between via stacks at 12 and 52 um that rise to
# a Metal5 strap. Each path is the rail (0.135 ohm/sq, 2.52 um wide) plus
# its stack: via1, via2 and via3 arrays of 15 cuts, 8 um of Metal4 1.6 um
# wide (0.103 ohm/sq) and a via4 array of 24 cuts, at 20 ohm a cut (the
# kit's technology LEF).
proc psm_folder {} {
    set folder [file join $::scratch psm]
    if {![file exists [file join $folder ufrez_block.def]]} {
        file mkdir $folder
        cd $::root
        exec env OUT=$folder openroad -exit -no_init [file join $::cases psm_rail.tcl] < /dev/null >& [file join $folder log]
    }
    return $folder
}

test psm-rail-hand {analyze_power_grid's rail current toward the nearer stack matches the hand split within 2 %} -body {
    set folder [psm_folder]
    set reported ""
    foreach segment [ufrez::density::read_em [file join $folder em_VEE.rpt]] {
        lassign $segment layer0 x0 y0 layer1 x1 y1 current
        if {$layer0 eq "Metal1" && $layer1 eq "Metal1" && min($x0, $x1) == 12.0} {
            set reported $current
        }
    }
    set stack [expr {3 * 20.0 / 15 + 0.103 * 8.0 / 1.6 + 20.0 / 24}]
    set left [expr {0.135 * 10.0 / 2.52 + $stack}]
    set right [expr {0.135 * 30.0 / 2.52 + $stack}]
    set hand [expr {2.0 * $right / ($left + $right)}]
    list [format %.3f $hand] [expr {abs($reported - $hand) / $hand < 0.02}]
} -result {1.083 1}

# The same block's own report, cut after each of its lines, against the
# netlist of the same grid from write_pg_spice.
test psm-cut {the tool's VEE report fails cut after any line and passes whole} -body {
    set folder [psm_folder]
    set lines [split [string trimright [read [set handle [open [file join $folder em_VEE.rpt]]]] \n] \n]
    close $handle
    set cut [file join $scratch psm_cut]
    file mkdir $cut
    foreach file {em_VCC.rpt grid_VCC.spice grid_VEE.spice ufrez_block.def} {
        file copy -force [file join $folder $file] $cut
    }
    set results {}
    for {set kept 2} {$kept <= [llength $lines]} {incr kept} {
        set handle [open [file join $cut em_VEE.rpt] w]
        puts $handle [join [lrange $lines 0 $kept-1] \n]
        close $handle
        lappend results [catch {ufrez::density::check $cut [file join $::cases psm_points.txt]} message]
    }
    list [llength $results] [lsort -unique [lrange $results 0 end-1]] [lindex $results end] \
        [format %.4f [lindex $message 0 0]]
} -result {24 1 0 0.6011}

file delete -force $scratch
cleanupTests
