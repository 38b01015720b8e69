# Current density of the routed block's power grid against the kit's limits
# (SG13G2 Process Specification, section 2.15).
#
#   tclsh tcl/ufrez/density.tcl ?-gate? BLOCK_FOLDER POINT_CURRENTS
#
# Stripes and vias are judged on the currents of analyze_power_grid
# (em_VCC.rpt, em_VEE.rpt). Each report must hold exactly the resistors of
# the grid netlist that write_pg_spice gives for its net (grid_VCC.spice,
# grid_VEE.spice), so a report cut short fails. The analysis hangs each
# cell's whole current on one node of its supply pin, so it can't tell
# where along a Metal1 rail a cell's current enters. The rails are
# therefore judged on the cells' stated point currents, each shared between
# the two via stacks around it.

if {[catch {package require ufrez::spice 1.0}]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require ufrez::spice 1.0
}

namespace eval ufrez::density {
    namespace export read_em read_def read_points check

    # mA per um of width, and mA per cut
    variable wire_limit {Metal1 1.0 Metal2 2.0 Metal3 2.0 Metal4 2.0 Metal5 2.0}
    variable via_limit 0.4
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5}
    variable row_height 30.24
    variable tolerance 0.001

    # cells that draw no current of their own
    variable fillers {cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8}

    # The kit rates its limits at 105 C only, while ss runs at 125 C, so
    # every report says which figures it holds to.
    variable rating "The kit's current-density limits are rated for 11 years at\
        105 C (SG13G2 Process Specification, section 2.15 and Attachment A.v).\
        Our corners reach 125 C (ss), and the kit gives no figure above 105 C,\
        so this check holds the grid to the 105 C figures."
}

proc ufrez::density::read_text {file} {
    if {![file readable $file]} {
        error "density: no file $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# NaN and Inf are refused, since either would slip past every limit
proc ufrez::density::number {value where} {
    if {![ufrez::spice::is_number $value]} {
        error "density: $where: '$value' is no number"
    }
    return $value
}

# One resistor a line: {layer0 x0 y0 layer1 x1 y1 current_ma}
proc ufrez::density::read_em {file} {
    variable metals
    set lines [split [string trimright [read_text $file] \n] \n]
    set header "Node0 Layer,Node0 X location,Node0 Y location,Node1 Layer,Node1 X location,Node1 Y location,Current"
    if {[lindex $lines 0] ne $header} {
        error "density: $file: not an analyze_power_grid EM report (header '[lindex $lines 0]')"
    }
    set segments {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "density: $file: line $number: '$line' has [llength $fields] fields, not 7"
        }
        lassign $fields layer0 x0 y0 layer1 x1 y1 current
        foreach layer [list $layer0 $layer1] {
            if {$layer ni $metals} {
                error "density: $file: line $number: unknown layer '$layer'"
            }
        }
        foreach value [list $x0 $y0 $x1 $y1 $current] {
            number $value "$file: line $number"
        }
        lappend segments [list $layer0 $x0 $y0 $layer1 $x1 $y1 [expr {abs($current) * 1e3}]]
    }
    if {[llength $segments] == 0} {
        error "density: $file: no segments"
    }
    return $segments
}

# The DEF's grid, rows and cells, in um:
#   wires      {net layer width x1 y1 x2 y2}
#   vias       {net lower x y cuts cut_width}, lower the metal under the cut
#   rows       {name y}
#   components {name master x y orientation}
proc ufrez::density::read_def {file nets} {
    variable metals
    set text [read_text $file]
    if {![regexp {UNITS DISTANCE MICRONS (\d+) ;} $text -> units]} {
        error "density: $file: no UNITS DISTANCE MICRONS"
    }

    set placement_rows {}
    foreach {-> name y} [regexp -all -inline -line {^ROW (\S+) \S+ -?\d+ (-?\d+) } $text] {
        lappend placement_rows [list $name [expr {$y / double($units)}]]
    }
    if {[llength $placement_rows] == 0} {
        error "density: $file: no ROW"
    }

    # generated via arrays
    set via_kinds [dict create]
    if {![regexp {\nVIAS \d+ ;(.*?)\nEND VIAS} $text -> section]} {
        error "density: $file: no VIAS section"
    }
    foreach statement [split $section ";"] {
        if {[string trim $statement] eq ""} {
            continue
        }
        if {![regexp {^\s*-\s+(\S+)} $statement -> name]
            || ![regexp {\+ CUTSIZE (\d+) (\d+)} $statement -> cut_x cut_y]
            || ![regexp {\+ LAYERS (\S+) \S+ (\S+)} $statement -> bottom top]
            || ![regexp {\+ CUTSPACING (\d+) (\d+)} $statement -> space_x space_y]
            || ![regexp {\+ ROWCOL (\d+) (\d+)} $statement -> rows columns]} {
            error "density: $file: unreadable via definition '[string trim $statement]'"
        }
        set lower [lsearch $metals $bottom]
        if {$lower < 0 || [lindex $metals [expr {$lower + 1}]] ne $top} {
            error "density: $file: via $name joins $bottom and $top"
        }
        set width [expr {($columns * $cut_x + ($columns - 1) * $space_x) / double($units)}]
        dict set via_kinds $name [list $bottom [expr {$rows * $columns}] $width]
    }

    if {![regexp {\nSPECIALNETS \d+ ;(.*?)\nEND SPECIALNETS} $text -> section]} {
        error "density: $file: no SPECIALNETS section"
    }
    set wires {}
    set vias {}
    foreach statement [split $section ";"] {
        if {![regexp {^\s*-\s+(\S+)} $statement -> net] || $net ni $nets} {
            continue
        }
        set pieces [regexp -all -inline {(?:ROUTED|NEW) [^\n]*} $statement]
        foreach piece $pieces {
            if {[regexp {^(?:ROUTED|NEW) (\S+) (\d+) \+ SHAPE \S+ \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)} \
                     $piece -> layer width x1 y1 x2 y2]} {
                if {$x2 eq "*"} {
                    set x2 $x1
                }
                if {$y2 eq "*"} {
                    set y2 $y1
                }
                set box {}
                foreach value [list $width $x1 $y1 $x2 $y2] {
                    lappend box [expr {[number $value "$file: net $net"] / double($units)}]
                }
                lappend wires [list $net $layer {*}$box]
            } elseif {[regexp {^(?:ROUTED|NEW) (\S+) 0 \+ SHAPE \S+ \( (-?\d+) (-?\d+) \) (\S+)\s*$} \
                           $piece -> layer x y name]} {
                if {![dict exists $via_kinds $name]} {
                    error "density: $file: net $net uses via $name, which VIAS does not define"
                }
                lassign [dict get $via_kinds $name] bottom cuts width
                lappend vias [list $net $bottom [expr {$x / double($units)}] [expr {$y / double($units)}] $cuts $width]
            } else {
                error "density: $file: net $net: unreadable wire '$piece'"
            }
        }
    }
    foreach net $nets {
        if {[lsearch -index 0 $wires $net] < 0} {
            error "density: $file: no grid on net $net"
        }
    }

    if {![regexp {\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $text -> count section]} {
        error "density: $file: no COMPONENTS section"
    }
    set components {}
    foreach statement [split $section ";"] {
        if {[string trim $statement] eq ""} {
            continue
        }
        if {![regexp {^\s*-\s+(\S+)\s+(\S+)} $statement -> name master]} {
            error "density: $file: unreadable component '[string trim $statement]'"
        }
        if {![regexp {\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $statement \
                  -> x y orientation]} {
            error "density: $file: component $name is not placed"
        }
        lappend components [list $name $master [expr {$x / double($units)}] [expr {$y / double($units)}] \
            [string map {FN MY FS MX N R0 S R180} $orientation]]
    }
    if {[llength $components] != $count} {
        error "density: $file: COMPONENTS $count, but [llength $components] read"
    }
    return [dict create units $units wires $wires vias $vias rows $placement_rows components $components]
}

# Point currents: "width CELL UM" and "point CELL NET X1 X2 MA" lines, x in
# the cell's own um.
proc ufrez::density::read_points {file} {
    set widths [dict create]
    set points {}
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            width {
                if {[llength $words] != 3} {
                    error "density: $file: line $number: 'width CELL UM', not '$line'"
                }
                dict set widths [lindex $words 1] [number [lindex $words 2] "$file: line $number"]
            }
            point {
                if {[llength $words] != 6 || [lindex $words 2] ni {VCC VEE}} {
                    error "density: $file: line $number: 'point CELL VCC|VEE X1 X2 MA', not '$line'"
                }
                lassign $words -> cell net x1 x2 current
                foreach value [list $x1 $x2 $current] {
                    number $value "$file: line $number"
                }
                if {$x2 < $x1 || $current < 0} {
                    error "density: $file: line $number: empty span or negative current"
                }
                lappend points [list $cell $net $x1 $x2 $current]
            }
            default {
                error "density: $file: line $number: unreadable '$line'"
            }
        }
    }
    foreach point $points {
        if {![dict exists $widths [lindex $point 0]]} {
            error "density: $file: no width for [lindex $point 0]"
        }
    }
    if {[llength $points] == 0} {
        error "density: $file: no point currents"
    }
    return [dict create widths $widths points $points]
}

# The grid netlist of write_pg_spice, as one key a resistor between two
# grid nodes. Resistors to a cell's terminal node are left out, as the EM
# report leaves them out.
proc ufrez::density::read_grid_spice {file net units} {
    variable metals
    set lines [split [string trimright [read_text $file] \n] \n]
    if {![regexp {^\* Netlist for (\S+)} [lindex $lines 0] -> spice_net] || $spice_net ne $net} {
        error "density: $file: not a grid netlist of $net (first line '[lindex $lines 0]')"
    }
    if {[string trim [lindex $lines end]] ne ".END"} {
        error "density: $file: no .END, the netlist is cut short"
    }
    set resistors {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] in {* . I V}} {
            continue
        }
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+R=(\S+)$} $line -> node0 node1 value]} {
            error "density: $file: line $number: unreadable '$line'"
        }
        number $value "$file: line $number"
        set ends {}
        foreach node [list $node0 $node1] {
            if {![regexp {^(Node|ITermNode)_(\S+)_(-?\d+)_(-?\d+)$} $node -> kind layer x y]
                || $layer ni $metals} {
                error "density: $file: line $number: unreadable node '$node'"
            }
            lappend ends [list $kind $layer [format %.4f [expr {$x / double($units)}]] \
                [format %.4f [expr {$y / double($units)}]]]
        }
        if {[lindex $ends 0 0] eq "Node" && [lindex $ends 1 0] eq "Node"} {
            lappend resistors [lsort [list [lrange [lindex $ends 0] 1 end] [lrange [lindex $ends 1] 1 end]]]
        }
    }
    if {[llength $resistors] == 0} {
        error "density: $file: no grid resistor"
    }
    return $resistors
}

# Every segment of the EM report must be one resistor of the grid netlist,
# and every resistor one segment.
proc ufrez::density::match_segments {report segments spice resistors} {
    set expected [dict create]
    foreach resistor $resistors {
        dict incr expected $resistor
    }
    foreach segment $segments {
        lassign $segment layer0 x0 y0 layer1 x1 y1
        set key [lsort [list [list $layer0 [format %.4f $x0] [format %.4f $y0]] \
                            [list $layer1 [format %.4f $x1] [format %.4f $y1]]]]
        if {![dict exists $expected $key] || [dict get $expected $key] == 0} {
            error "density: $report: segment $layer0 ($x0, $y0) to $layer1 ($x1, $y1) is no resistor of $spice"
        }
        dict incr expected $key -1
    }
    dict for {key left} $expected {
        if {$left > 0} {
            lassign $key one two
            error "density: $report has [llength $segments] segments where $spice has\
                [llength $resistors] resistors, none for [lindex $one 0] ([lindex $one 1], [lindex $one 2])\
                to [lindex $two 0] ([lindex $two 1], [lindex $two 2])"
        }
    }
}

# Every cell of the point currents must be placed, and every placed cell
# but the fillers must have point currents.
proc ufrez::density::match_cells {grid points file} {
    variable fillers
    set placed [dict create]
    foreach component [dict get $grid components] {
        lassign $component name master
        if {![dict exists $placed $master]} {
            dict set placed $master $name
        }
    }
    set named [dict keys [dict get $points widths]]
    foreach point [dict get $points points] {
        lappend named [lindex $point 0]
    }
    foreach cell [lsort -unique $named] {
        if {![dict exists $placed $cell]} {
            error "density: $file: $cell is no cell of the block"
        }
    }
    dict for {master name} $placed {
        if {$master ni $fillers && [lsearch -index 0 [dict get $points points] $master] < 0} {
            error "density: $file: no point current for $master, placed as $name"
        }
    }
}

# the grid wire that carries a segment, or ""
proc ufrez::density::wire_of {wires net layer x0 y0 x1 y1} {
    variable tolerance
    foreach wire $wires {
        lassign $wire wire_net wire_layer width wx1 wy1 wx2 wy2
        if {$wire_net ne $net || $wire_layer ne $layer} {
            continue
        }
        set half [expr {$width / 2.0 + $tolerance}]
        set inside 1
        foreach {x y} [list $x0 $y0 $x1 $y1] {
            if {$x < min($wx1, $wx2) - $half || $x > max($wx1, $wx2) + $half
                || $y < min($wy1, $wy2) - $half || $y > max($wy1, $wy2) + $half} {
                set inside 0
            }
        }
        if {$inside} {
            return $wire
        }
    }
    return ""
}

# the via array nearest to a via segment, on its level and within reach
proc ufrez::density::via_of {vias net lower x y} {
    set best ""
    set best_distance 1e9
    foreach via $vias {
        lassign $via via_net via_lower vx vy cuts width
        if {$via_net ne $net || $via_lower ne $lower} {
            continue
        }
        set distance [expr {hypot($vx - $x, $vy - $y)}]
        if {$distance < $best_distance && $distance <= $width + 3.0} {
            set best $via
            set best_distance $distance
        }
    }
    return $best
}

# Each stripe and via segment of the analysis, as {ratio where}.
proc ufrez::density::grid_ratios {net segments grid} {
    variable wire_limit
    variable via_limit
    variable metals
    set ratios {}
    foreach segment $segments {
        lassign $segment layer0 x0 y0 layer1 x1 y1 current
        if {$layer0 eq $layer1} {
            if {$layer0 eq "Metal1"} {
                continue
            }
            set wire [wire_of [dict get $grid wires] $net $layer0 $x0 $y0 $x1 $y1]
            if {$wire eq ""} {
                error "density: $net $layer0 segment ($x0, $y0) to ($x1, $y1) lies on no grid wire"
            }
            set width [lindex $wire 2]
            set ratio [expr {$current / ([dict get $wire_limit $layer0] * $width)}]
            lappend ratios [list $ratio [format "%s %s stripe %.3f um wide at (%.2f, %.2f): %.3f mA" \
                $net $layer0 $width $x0 $y0 $current]]
        } else {
            set lower [lindex $metals [expr {min([lsearch $metals $layer0], [lsearch $metals $layer1])}]]
            set via [via_of [dict get $grid vias] $net $lower $x0 $y0]
            if {$via eq ""} {
                error "density: $net via segment $layer0 to $layer1 at ($x0, $y0) meets no via array"
            }
            set cuts [lindex $via 4]
            set ratio [expr {$current / double($cuts) / $via_limit}]
            lappend ratios [list $ratio [format "%s via over %s at (%.2f, %.2f): %.3f mA in %d cuts" \
                $net $lower [lindex $via 2] [lindex $via 3] $current $cuts]]
        }
    }
    return $ratios
}

# Current leaving a span [a, b] of uniform density on its way to the stacks
# at left and right: {to_left to_right}.
proc ufrez::density::share {a b current left right} {
    set middle [expr {($a + $b) / 2.0}]
    set span [expr {$right - $left}]
    return [list [expr {$current * ($right - $middle) / $span}] [expr {$current * ($middle - $left) / $span}]]
}

# The Metal1 rails, as {ratio where}: every point current is split between
# the stack intervals on either side, and the largest current along a rail
# between two stacks is at one of its ends. The text names the rail's rows,
# the piece between the stacks and the cells that feed it, largest first.
proc ufrez::density::rail_ratios {net grid points} {
    variable wire_limit
    variable row_height
    variable tolerance
    set limit [dict get $wire_limit Metal1]
    set widths [dict get $points widths]
    set ratios {}

    foreach wire [dict get $grid wires] {
        lassign $wire wire_net layer width x1 y1 x2 y2
        if {$wire_net ne $net || $layer ne "Metal1" || abs($y1 - $y2) > $tolerance || $width < 1.0} {
            continue
        }
        set y $y1

        set rail_rows {}
        foreach row [dict get $grid rows] {
            lassign $row row_name row_y
            if {abs($row_y - $y) < $tolerance || abs($row_y + $row_height - $y) < $tolerance} {
                lappend rail_rows $row_name
            }
        }
        if {[llength $rail_rows] == 0} {
            error "density: $net rail at y = $y lies on the edge of no row"
        }

        # stacks on this rail, as cut intervals
        set stacks {}
        foreach via [dict get $grid vias] {
            lassign $via via_net lower vx vy cuts cut_width
            if {$via_net eq $net && $lower eq "Metal1" && abs($vy - $y) < $width / 2.0} {
                lappend stacks [list [expr {$vx - $cut_width / 2.0}] [expr {$vx + $cut_width / 2.0}] $vx]
            }
        }
        set stacks [lsort -real -index 0 $stacks]
        if {[llength $stacks] == 0} {
            error "density: $net rail at y = $y has no via stack"
        }

        # point currents of the cells whose edge on this net lies on the rail
        set spans {}
        foreach component [dict get $grid components] {
            lassign $component name master cx cy orientation
            foreach point [dict get $points points] {
                lassign $point cell point_net a b current
                if {$cell ne $master || $point_net ne $net} {
                    continue
                }
                set top [expr {($net eq "VCC") == ($orientation in {R0 MY})}]
                set edge [expr {$top ? $cy + $row_height : $cy}]
                if {abs($edge - $y) > $tolerance} {
                    continue
                }
                set cell_width [dict get $widths $cell]
                if {$orientation in {MY R180}} {
                    lassign [list [expr {$cell_width - $b}] [expr {$cell_width - $a}]] a b
                }
                lappend spans [list [expr {$cx + $a}] [expr {$cx + $b}] $current $name]
            }
        }

        # the rail between two stacks, and beyond the outer ones
        set rail_left [expr {min($x1, $x2)}]
        set rail_right [expr {max($x1, $x2)}]
        set bounds [list [list -1e9 [lindex $stacks 0 0] {} [lindex $stacks 0 2]]]
        for {set i 0} {$i < [llength $stacks] - 1} {incr i} {
            lappend bounds [list [lindex $stacks $i 1] [lindex $stacks $i+1 0] [lindex $stacks $i 2] [lindex $stacks $i+1 2]]
        }
        lappend bounds [list [lindex $stacks end 1] 1e9 [lindex $stacks end 2] {}]
        foreach bound $bounds {
            lassign $bound left right left_stack right_stack
            if {$right <= $left} {
                continue
            }
            set to_left 0.0
            set to_right 0.0
            set left_cells [dict create]
            set right_cells [dict create]
            foreach span $spans {
                lassign $span a b current name
                set length [expr {$b - $a}]
                set lo [expr {max($a, $left)}]
                set hi [expr {min($b, $right)}]
                if {$length <= $tolerance} {
                    if {$a <= $left || $a >= $right} {
                        continue
                    }
                    set part $current
                } elseif {$hi <= $lo} {
                    continue
                } else {
                    set part [expr {$current * ($hi - $lo) / $length}]
                }
                if {$left < -1e8} {
                    lassign [list 0.0 $part] left_part right_part
                } elseif {$right > 1e8} {
                    lassign [list $part 0.0] left_part right_part
                } else {
                    lassign [share $lo $hi $part $left $right] left_part right_part
                }
                set to_left [expr {$to_left + $left_part}]
                set to_right [expr {$to_right + $right_part}]
                foreach cells {left_cells right_cells} cell_part [list $left_part $right_part] {
                    if {$cell_part > 0} {
                        dict set $cells $name [expr {[dict exists [set $cells] $name]
                            ? [dict get [set $cells] $name] + $cell_part : $cell_part}]
                    }
                }
            }
            set from [expr {max($left, $rail_left)}]
            set to [expr {min($right, $rail_right)}]
            foreach {current x cells} [list $to_left $left_stack $left_cells $to_right $right_stack $right_cells] {
                if {$current <= 0} {
                    continue
                }
                set feeders {}
                foreach {name part} [lsort -stride 2 -index 1 -real -decreasing $cells] {
                    lappend feeders [format "%s %.3f mA" $name $part]
                }
                lappend ratios [list [expr {$current / ($limit * $width)}] [format \
                    "%s Metal1 rail of %s, %.2f um wide at y = %.2f, x = %.2f to %.2f, beside the stack at x = %.2f: %.3f mA, from %s" \
                    $net [join $rail_rows " and "] $width $y $from $to $x $current [join $feeders ", "]]]
            }
        }
    }
    if {[llength $ratios] == 0} {
        error "density: no point current of any placed cell lands on a $net rail"
    }
    return $ratios
}

# the largest of {ratio where} pairs
proc ufrez::density::worst {ratios} {
    if {[llength $ratios] == 0} {
        error "density: nothing to judge"
    }
    set best [lindex $ratios 0]
    foreach ratio $ratios {
        if {[lindex $ratio 0] > [lindex $best 0]} {
            set best $ratio
        }
    }
    return $best
}

proc ufrez::density::check {folder points_file} {
    set points [read_points $points_file]
    set grid [read_def [file join $folder ufrez_block.def] {VCC VEE}]
    match_cells $grid $points $points_file
    set figures [dict create]
    set all {}
    foreach net {VCC VEE} {
        set report [file join $folder em_$net.rpt]
        set spice [file join $folder grid_$net.spice]
        set segments [read_em $report]
        match_segments $report $segments $spice [read_grid_spice $spice $net [dict get $grid units]]
        set grid_worst [worst [grid_ratios $net $segments $grid]]
        set rail_worst [worst [rail_ratios $net $grid $points]]
        dict set figures [string tolower $net] [list $grid_worst $rail_worst]
        lappend all $grid_worst $rail_worst
    }
    return [list [worst $all] $figures]
}

# With -gate, a ratio over 1 also fails the command.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set gate [expr {[lindex $argv 0] eq "-gate"}]
    if {$gate} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: density.tcl ?-gate? BLOCK_FOLDER POINT_CURRENTS"
        exit 1
    }
    if {[catch {ufrez::density::check {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result overall figures
    puts "rating: $ufrez::density::rating"
    dict for {net pair} $figures {
        lassign $pair grid rail
        puts [format "%s_grid_ratio = %.4f" $net [lindex $grid 0]]
        puts [format "%s_rail_ratio = %.4f" $net [lindex $rail 0]]
        puts "worst $net grid: [lindex $grid 1]"
        puts "worst $net rail: [lindex $rail 1]"
    }
    puts [format "ratio_max = %.4f" [lindex $overall 0]]
    puts "worst of all: [lindex $overall 1]"
    if {$gate && [lindex $overall 0] > 1.0} {
        puts stderr "density.tcl: current density over the limit: [lindex $overall 1]"
        exit 1
    }
}
