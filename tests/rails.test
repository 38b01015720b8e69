# The rail bench and its GDS reader

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ufrez::rails

set cases [file join $here cases rails]
set tech [file join $cases tech.lef]
set kit_tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-rails-test-[pid]]
file mkdir $scratch

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

proc near {value expected {tolerance 0.01}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A cell nokit_rail of `width` um with its boundary, the given Metal1 boxes
# {x1 y1 x2 y2} and a VEE label at (x, y), written and read back
proc rail_cell {name width boxes {label {0.1 0.5}}} {
    set shapes [list [list 189 4 0 0 $width 30.24]]
    foreach box $boxes {
        lappend shapes [list 8 0 {*}$box]
    }
    set texts {}
    if {$label ne ""} {
        lappend texts [list 8 25 {*}$label VEE]
    }
    set file [file join $::scratch $name.gds]
    ufrez::gds::write_cell $file nokit_rail $shapes $texts
    return [ufrez::gds::read_file $file]
}

proc vee_ohm {cells width} {
    set boxes [ufrez::rails::net_boxes $cells nokit_rail VEE Metal1]
    ufrez::rails::across $boxes 0 $width 0.135
}

# hand calculation on the built filler
test hand-fill-8 {cml_fill_8's rails against Rs L / W from the technology LEF} -body {
    set layout [file join $root build gds cml_fill_8.gds]
    if {![file exists $layout]} {
        error "no $layout: run make first"
    }
    set ohms [ufrez::rails::measure [ufrez::gds::read_file $layout] cml_fill_8 \
        [ufrez::rails::sheet_resistance $kit_tech]]

    # Metal3 0.103 ohm/sq over 3.84 um by 0.42 um, Metal1 0.135 ohm/sq over
    # 3.84 um by 1.26 um
    list [near [dict get $ohms VB] [expr {0.103 * 3.84 / 0.42}]] \
        [near [dict get $ohms VCC] [expr {0.135 * 3.84 / 1.26}]] \
        [near [dict get $ohms VEE] [expr {0.135 * 3.84 / 1.26}]]
} -result {1 1 1}

test hand-catches-double {a figure twice the hand calculation is caught} -body {
    near [expr {2 * 0.103 * 3.84 / 0.42}] [expr {0.103 * 3.84 / 0.42}]
} -result 0

# the script on the built filler at ss, 125 C, against Rs L / W (1 + TC1
# (T - T0)) with TC1 of Metal3 3500 ppm/K and of Metal1 3400 ppm/K about
# T0 = 300 K (SG13G2 Process Specification, section 2.13)
test hand-fill-8-hot {cml_fill_8's rails at 125 C against the hand calculation} -body {
    set layout [file join $root build gds cml_fill_8.gds]
    set netlist [file join $root build extracted cml_fill_8.spice]
    foreach file [list $layout $netlist] {
        if {![file exists $file]} {
            error "no $file: run make first"
        }
    }
    set figures [dict create]
    foreach line [split [exec env SIGNOFF_TEMP=125 tclsh [file join $root tcl ufrez rails.tcl] \
            $layout $kit_tech $netlist cml_fill_8] \n] {
        lassign $line name - value
        dict set figures $name $value
    }
    list [near [dict get $figures cml_fill_8_vb_ohm] [expr {0.103 * 3.84 / 0.42 * (1 + 0.0035 * (125 - 26.85))}]] \
        [near [dict get $figures cml_fill_8_vcc_ohm] [expr {0.135 * 3.84 / 1.26 * (1 + 0.0034 * (125 - 26.85))}]] \
        [near [dict get $figures cml_fill_8_vee_ohm] [expr {0.135 * 3.84 / 1.26 * (1 + 0.0034 * (125 - 26.85))}]] \
        [format %.4f [dict get $figures cml_fill_8_vb_ohm]]
} -result {1 1 1 1.2652}

test hand-catches-cold {the figure at 25 C is caught against the hand value at 125 C} -body {
    near [expr {0.103 * 3.84 / 0.42}] [expr {0.103 * 3.84 / 0.42 * (1 + 0.0035 * (125 - 26.85))}]
} -result 0

# geometry
test across-rail {a straight rail is Rs L / W} -body {
    format %.6f [vee_ohm [rail_cell straight 2 {{0 0 2 1}}] 2]
} -result [format %.6f [expr {0.135 * 2}]]

test across-pieces {a rail drawn as two overlapping boxes reads as one} -body {
    format %.6f [vee_ohm [rail_cell pieces 2 {{0 0 1.2 1} {0.8 0 2 1}}] 2]
} -result [format %.6f [expr {0.135 * 2}]]

test across-stacked {boxes stacked across the rail add their widths} -body {
    format %.6f [vee_ohm [rail_cell stacked 2 {{0 0 2 0.5} {0 0.5 2 1}}] 2]
} -result [format %.6f [expr {0.135 * 2}]]

test across-series {a narrow part adds its own squares} -body {
    format %.6f [vee_ohm [rail_cell series 2 {{0 0 1 1} {1 0 2 0.5}}] 2]
} -result [format %.6f [expr {0.135 * (1 + 1 / 0.5)}]]

test across-other-net {a box that does not touch the labelled rail is left out} -body {
    format %.6f [vee_ohm [rail_cell other 2 {{0 0 2 1} {0 1.5 2 3}}] 2]
} -result [format %.6f [expr {0.135 * 2}]]

test across-gap {a rail with a gap fails} -body {
    fails {vee_ohm [rail_cell gap 2 {{0 0 0.9 1} {1 0 2 1}}] 2} "*broken from x = 0.9 to 2*"
} -result failed

test across-short {a rail that stops short of a side fails} -body {
    fails {vee_ohm [rail_cell short 2 {{0 0 1.5 1}}] 2} "*broken from x = 1.5 to 2*"
} -result failed

test label-missing {a cell without the net's label fails} -body {
    fails {vee_ohm [rail_cell unlabelled 2 {{0 0 2 1}} {}] 2} "*has no VEE label on Metal1*"
} -result failed

test label-off-metal {a label beside the metal fails} -body {
    fails {vee_ohm [rail_cell off 2 {{0 0 2 1}} {0.1 5}] 2} "*label VEE of nokit_rail lies on no Metal1 shape*"
} -result failed

test measure-no-boundary {a cell without its boundary fails} -body {
    set file [file join $scratch bare.gds]
    ufrez::gds::write_cell $file nokit_rail {{8 0 0 0 2 1}} {{8 25 0.1 0.5 VEE}}
    fails {ufrez::rails::measure [ufrez::gds::read_file $file] nokit_rail {Metal1 0.135 Metal3 0.103}} \
        "*has no boundary*"
} -result failed

test measure-no-cell {a cell the layout lacks fails} -body {
    fails {ufrez::rails::measure [rail_cell lacking 2 {{0 0 2 1}}] nokit_other {Metal1 0.135 Metal3 0.103}} \
        "*the layout has no cell nokit_other*"
} -result failed

test flat-reference {metal of the net in a placed cell is refused} -body {
    set cells [dict create \
        nokit_rail [dict create boxes {{8 0 0 0 2 1} {189 4 0 0 2 30.24}} texts {{8 25 0.1 0.5 VEE}} \
            others {{SREF {} nokit_child}}] \
        nokit_child [dict create boxes {{8 0 0 0 1 1}} texts {} others {}]]
    fails {ufrez::rails::net_boxes $cells nokit_rail VEE Metal1} "*holds shapes on layer 8 in nokit_child*"
} -result failed

test flat-reference-other-layer {a placed cell of pSD alone is allowed} -body {
    set cells [dict create \
        nokit_rail [dict create boxes {{8 0 0 0 2 1} {189 4 0 0 2 30.24}} texts {{8 25 0.1 0.5 VEE}} \
            others {{SREF {} nokit_child}}] \
        nokit_child [dict create boxes {{14 0 -0.2 0 2.2 1}} texts {} others {}]]
    llength [ufrez::rails::net_boxes $cells nokit_rail VEE Metal1]
} -result 1

test flat-polygon {a polygon on the net's layer is refused} -body {
    set cells [dict create nokit_rail [dict create boxes {{8 0 0 0 2 1}} texts {{8 25 0.1 0.5 VEE}} \
        others {{BOUNDARY 8 {}}}]]
    fails {ufrez::rails::net_boxes $cells nokit_rail VEE Metal1} "*holds a BOUNDARY on layer 8, not a box*"
} -result failed

# sheet resistance
test sheet-read {RPERSQ of each routing layer, cut layers left out} -body {
    ufrez::rails::sheet_resistance $tech
} -result {Metal1 0.135 Metal3 0.103}

test sheet-missing-layer {a layer without RPERSQ fails the measurement} -body {
    fails {ufrez::rails::measure [rail_cell sheet 2 {{0 0 2 1}}] nokit_rail \
        [ufrez::rails::sheet_resistance [file join $cases tech_no_metal3.lef]]} \
        "*gives no sheet resistance for Metal3*"
} -result failed

test sheet-garbled {a sheet resistance that is no number fails} -body {
    fails {ufrez::rails::sheet_resistance [file join $cases tech_garbled.lef]} \
        "*gives Metal1 a sheet resistance of 'RESISTANCE RPERSQ low ;'*"
} -result failed

test sheet-no-file {a missing technology LEF fails} -body {
    fails {ufrez::rails::sheet_resistance [file join $cases nokit.lef]} "*cannot read technology LEF*"
} -result failed

# sheet resistance at temperature
test sheet-hot {each metal takes its own TC1 about 300 K} -body {
    set outcomes {}
    foreach temp {125 25 26.85 -40} {
        set sheets [ufrez::rails::at_temperature [ufrez::rails::sheet_resistance $kit_tech] $temp]
        foreach layer {Metal1 Metal3 TopMetal1 TopMetal2} {
            lappend outcomes [format %.6f [dict get $sheets $layer]]
        }
    }
    set outcomes
} -result [concat {*}[lmap temp {125 25 26.85 -40} {
    set rise [expr {$temp - 26.85}]
    list [format %.6f [expr {0.135 * (1 + 3400e-6 * $rise)}]] [format %.6f [expr {0.103 * (1 + 3500e-6 * $rise)}]] \
        [format %.6f [expr {0.021 * (1 + 3700e-6 * $rise)}]] [format %.6f [expr {0.0145 * (1 + 3800e-6 * $rise)}]]
}]]

test sheet-hot-limits {-40 and 125 C are taken, a temperature just past either fails} -body {
    set sheets {Metal1 0.135 Metal3 0.103}
    list [llength [ufrez::rails::at_temperature $sheets -40]] [llength [ufrez::rails::at_temperature $sheets 125]] \
        [fails {ufrez::rails::at_temperature $sheets -40.01} "*temperature -40.01 C lies outside -40.0 to 125.0 C*"] \
        [fails {ufrez::rails::at_temperature $sheets 125.01} "*temperature 125.01 C lies outside -40.0 to 125.0 C*"]
} -result {4 4 failed failed}

test sheet-hot-garbled {a garbled temperature or a layer without a TC1 fails} -body {
    set sheets {Metal1 0.135 Metal3 0.103}
    list [fails {ufrez::rails::at_temperature $sheets hot} "*temperature 'hot' is not a number"] \
        [fails {ufrez::rails::at_temperature $sheets {}} "*temperature '' is not a number"] \
        [fails {ufrez::rails::at_temperature $sheets nan} "*temperature 'nan' is not a number"] \
        [fails {ufrez::rails::at_temperature {GatPoly 7.0 Metal3 0.103} 25} "*no temperature coefficient for GatPoly"]
} -result {failed failed failed failed}

test corner-temperature {the corner's temperature comes from SIGNOFF_TEMP, and a missing or garbled one fails} -body {
    set saved [array get ::env SIGNOFF_TEMP]
    set outcomes {}
    try {
        unset -nocomplain ::env(SIGNOFF_TEMP)
        lappend outcomes [fails {ufrez::rails::corner_temperature} "SIGNOFF_TEMP is not set"]
        foreach {value pattern} {
            {} {SIGNOFF_TEMP is not set}
            hot {SIGNOFF_TEMP 'hot' is not a number}
            125C {SIGNOFF_TEMP '125C' is not a number}
            1e999 {SIGNOFF_TEMP '1e999' is not a number}
        } {
            set ::env(SIGNOFF_TEMP) $value
            lappend outcomes [fails {ufrez::rails::corner_temperature} $pattern]
        }
        set ::env(SIGNOFF_TEMP) 125
        lappend outcomes [ufrez::rails::corner_temperature]
    } finally {
        unset -nocomplain ::env(SIGNOFF_TEMP)
        array set ::env $saved
    }
    set outcomes
} -result {failed failed failed failed failed 125}

# capacitance from the extracted netlist
test capacitance-pieces {pieces count as their net, and a net's own pieces do not load it} -body {
    set farads [ufrez::rails::capacitance [file join $cases fill.spice] nokit_rail {VB VCC}]
    list [format %.3g [dict get $farads VB]] [format %.3g [dict get $farads VCC]]
} -result {3.4e-16 3.4e-16}

test capacitance-garbled {a capacitor without its value fails} -body {
    fails {ufrez::rails::capacitance [file join $cases fill_garbled.spice] nokit_rail {VB VCC}} \
        "*unreadable capacitor 'Cw0 VB VEE'*"
} -result failed

test capacitance-no-port {a subcircuit without the port fails} -body {
    fails {ufrez::rails::capacitance [file join $cases fill_no_port.spice] nokit_rail {VB VCC}} \
        "*nokit_rail has no port VCC*"
} -result failed

test capacitance-no-cell {a netlist without the cell fails} -body {
    fails {ufrez::rails::capacitance [file join $cases fill.spice] nokit_other {VB VCC}} \
        "*has no subcircuit nokit_other*"
} -result failed

# GDS reader and writer
test real8-round-trip {eight-byte reals read back as written} -body {
    set values {}
    foreach value {0.001 1e-9 -2.5 30.24} {
        lappend values [format %.12g [ufrez::gds::from_real8 [ufrez::gds::real8 $value]]]
    }
    set values
} -result {0.001 1e-09 -2.5 30.24}

test gds-round-trip {boxes and texts read back in um} -body {
    set file [file join $scratch trip.gds]
    ufrez::gds::write_cell $file nokit_trip {{30 0 0 2.31 0.48 2.73}} {{30 25 0.24 2.52 VB}}
    dict get [ufrez::gds::read_file $file] nokit_trip
} -result {boxes {{30 0 0.0 2.31 0.48 2.73}} texts {{30 25 0.24 2.52 VB}} others {}}

test gds-missing {a missing layout fails} -body {
    fails {ufrez::gds::read_file [file join $scratch nokit.gds]} "*no layout file*"
} -result failed

test gds-cut {a layout cut short fails} -body {
    set file [file join $scratch trip.gds]
    ufrez::gds::write_cell $file nokit_trip {{30 0 0 2.31 0.48 2.73}}
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set cut [file join $scratch cut.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $data 0 end-10]
    close $handle
    fails {ufrez::gds::read_file $cut} "*gds: *"
} -result failed

test gds-garbled {a file that is no GDSII fails} -body {
    set file [file join $scratch garbled.gds]
    set handle [open $file w]
    puts $handle "nokit layout"
    close $handle
    fails {ufrez::gds::read_file $file} "*gds: *"
} -result failed

# the bench as signoff runs it
test main-figures {the script prints each rail's figures} -body {
    set layout [file join $scratch main.gds]
    ufrez::gds::write_cell $layout nokit_rail \
        {{189 4 0 0 0.96 30.24} {8 0 0 0 0.96 1.26} {8 0 0 28.98 0.96 30.24} {30 0 0 2.31 0.96 2.73}} \
        {{8 25 0.48 0.63 VEE} {8 25 0.48 29.61 VCC} {30 25 0.48 2.52 VB}}
    exec env SIGNOFF_TEMP=26.85 tclsh [file join $root tcl ufrez rails.tcl] $layout $tech [file join $cases fill.spice] nokit_rail
} -result [join [list \
    "nokit_rail_vb_ohm = [format %.6g [expr {0.103 * 0.96 / 0.42}]]" \
    "nokit_rail_vcc_ohm = [format %.6g [expr {0.135 * 0.96 / 1.26}]]" \
    "nokit_rail_vee_ohm = [format %.6g [expr {0.135 * 0.96 / 1.26}]]" \
    "nokit_rail_vb_ff = 0.34" "nokit_rail_vcc_ff = 0.34"] \n]

test main-hot {at 125 C each rail takes its own metal's TC1, and the capacitance stays} -body {
    exec env SIGNOFF_TEMP=125 tclsh [file join $root tcl ufrez rails.tcl] $layout $tech [file join $cases fill.spice] nokit_rail
} -result [join [list \
    "nokit_rail_vb_ohm = [format %.6g [expr {0.103 * 0.96 / 0.42 * (1 + 0.0035 * 98.15)}]]" \
    "nokit_rail_vcc_ohm = [format %.6g [expr {0.135 * 0.96 / 1.26 * (1 + 0.0034 * 98.15)}]]" \
    "nokit_rail_vee_ohm = [format %.6g [expr {0.135 * 0.96 / 1.26 * (1 + 0.0034 * 98.15)}]]" \
    "nokit_rail_vb_ff = 0.34" "nokit_rail_vcc_ff = 0.34"] \n]

test main-temperature {a missing, garbled or out-of-range corner temperature exits non-zero} -body {
    set outcomes {}
    foreach {setting pattern} {
        {-u SIGNOFF_TEMP} {*rails: SIGNOFF_TEMP is not set*}
        {SIGNOFF_TEMP=hot} {*rails: SIGNOFF_TEMP 'hot' is not a number*}
        {SIGNOFF_TEMP=-40.01} {*rails: temperature -40.01 C lies outside*}
    } {
        set status [catch {exec env {*}$setting tclsh [file join $root tcl ufrez rails.tcl] $layout $tech \
            [file join $cases fill.spice] nokit_rail 2>@1} output]
        lappend outcomes [expr {$status && [string match $pattern $output] ? "failed" : "passed: $output"}]
    }
    set outcomes
} -result {failed failed failed}

test main-usage {too few arguments fail with the usage} -body {
    set status [catch {exec tclsh [file join $root tcl ufrez rails.tcl] $tech 2>@1} output]
    list $status [string match "*usage: rails.tcl LAYOUT TECHNOLOGY_LEF NETLIST CELL...*" $output]
} -result {1 1}

test main-missing-layout {a missing layout exits non-zero} -body {
    set status [catch {exec env SIGNOFF_TEMP=25 tclsh [file join $root tcl ufrez rails.tcl] [file join $scratch nokit.gds] \
        $tech [file join $cases fill.spice] nokit_rail 2>@1} output]
    list $status [string match "*rails: gds: no layout file*" $output]
} -result {1 1}

file delete -force $scratch

# cleanupTests resets the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
