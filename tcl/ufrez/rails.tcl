# Rail bench: resistance of VB and both supply rails from one side of a cell
# to the other at the corner's temperature, from its drawn shapes and the
# kit's sheet resistance, and the capacitance of VB and VCC from its
# extracted netlist

package require Tcl 8.6
if {[catch {package require ufrez::gds 1.0}]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require ufrez::gds 1.0
}
package require ufrez::spice 1.0

namespace eval ufrez::rails {
    namespace export sheet_resistance at_temperature corner_temperature outline net_boxes \
        across measure capacitance main
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # GDS layer of each metal; its labels are on texttype 25
    variable metals {Metal1 8 Metal2 10 Metal3 30 Metal4 50 Metal5 67}
    variable label_type 25
    variable boundary {189 4}

    # each net on the layer the template draws it on
    variable rails {VB Metal3 VCC Metal1 VEE Metal1}

    # TC1 of each metal's sheet resistance about T0 = 300 K, from the SG13G2
    # Process Specification, section 2.13 and Attachment A.af. The technology
    # LEF's RPERSQ, the specification's largest sheet resistance, is taken
    # at T0. The coefficients were measured from -40 to 125 C (Attachment
    # A.af), so a temperature outside that range is refused.
    variable temperature_coefficients {
        Metal1 3400e-6 Metal2 3500e-6 Metal3 3500e-6 Metal4 3500e-6 Metal5 3500e-6
        TopMetal1 3700e-6 TopMetal2 3800e-6
    }
    variable reference_temp 26.85
    variable coolest -40.0
    variable hottest 125.0
}

# RESISTANCE RPERSQ of every routing layer of a technology LEF, ohm/sq
proc ufrez::rails::sheet_resistance {file} {
    set text [ufrez::spice::read_text $file "technology LEF"]
    set found [dict create]
    set layer ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $words 0] eq "LAYER" && [llength $words] == 2 && $layer eq ""} {
            set layer [lindex $words 1]
        } elseif {[lindex $words 0] eq "END" && [lindex $words 1] eq $layer} {
            set layer ""
        } elseif {$layer ne "" && [lrange $words 0 1] eq {RESISTANCE RPERSQ}} {
            set value [lindex $words 2]
            if {[llength $words] != 3 || ![ufrez::spice::is_number $value] || $value <= 0} {
                error "$file gives $layer a sheet resistance of '[string trim $line]'"
            }
            dict set found $layer $value
        }
    }
    return $found
}

# Sheet resistances at `temp` C: R(T) = R(T0) (1 + TC1 (T - T0))
proc ufrez::rails::at_temperature {sheets temp} {
    variable temperature_coefficients
    variable reference_temp
    variable coolest
    variable hottest
    if {![ufrez::spice::is_number $temp]} {
        error "temperature '$temp' is not a number"
    }
    if {$temp < $coolest || $temp > $hottest} {
        error "temperature $temp C lies outside $coolest to $hottest C, where the metals' TC1 holds"
    }
    set result [dict create]
    dict for {layer sheet} $sheets {
        if {![dict exists $temperature_coefficients $layer]} {
            error "no temperature coefficient for $layer"
        }
        set tc1 [dict get $temperature_coefficients $layer]
        dict set result $layer [expr {$sheet * (1 + $tc1 * ($temp - $reference_temp))}]
    }
    return $result
}

# the corner's temperature, as signoff sets it for a command bench
proc ufrez::rails::corner_temperature {} {
    if {![info exists ::env(SIGNOFF_TEMP)] || [string trim $::env(SIGNOFF_TEMP)] eq ""} {
        error "SIGNOFF_TEMP is not set"
    }
    set temp [string trim $::env(SIGNOFF_TEMP)]
    if {![ufrez::spice::is_number $temp]} {
        error "SIGNOFF_TEMP '$temp' is not a number"
    }
    return $temp
}

# the cell's left and right edges, from its boundary
proc ufrez::rails::outline {cells cell} {
    variable boundary
    if {![dict exists $cells $cell]} {
        error "the layout has no cell $cell"
    }
    foreach box [dict get $cells $cell boxes] {
        if {[lrange $box 0 1] eq $boundary} {
            return [list [lindex $box 2] [lindex $box 4]]
        }
    }
    error "cell $cell has no boundary ([join $boundary /])"
}

proc ufrez::rails::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 + 1e-9 && $bx1 <= $ax2 + 1e-9 && $ay1 <= $by2 + 1e-9 && $by1 <= $ay2 + 1e-9}]
}

# Boxes {x1 y1 x2 y2} of `layer` joined to the label of `net` on that layer.
# Only shapes of the cell itself count, so a cell that has references or
# other shapes on the layer, in itself or below, is refused.
proc ufrez::rails::net_boxes {cells cell net layer} {
    variable metals
    variable label_type
    set number [dict get $metals $layer]
    check_flat $cells $cell $number
    set boxes {}
    foreach box [dict get $cells $cell boxes] {
        if {[lrange $box 0 1] eq [list $number 0]} {
            lappend boxes [lrange $box 2 5]
        }
    }
    set seed ""
    foreach text [dict get $cells $cell texts] {
        lassign $text text_layer text_type x y name
        if {$name ne $net || $text_layer != $number || $text_type != $label_type} {
            continue
        }
        foreach box $boxes {
            if {[touch $box [list $x $y $x $y]]} {
                set seed $box
                break
            }
        }
        if {$seed eq ""} {
            error "label $net of $cell lies on no $layer shape"
        }
        break
    }
    if {$seed eq ""} {
        error "cell $cell has no $net label on $layer"
    }

    # grow the net from the labelled box
    set net_boxes [list $seed]
    set rest [lsearch -all -inline -not -exact $boxes $seed]
    set grown 1
    while {$grown} {
        set grown 0
        set left {}
        foreach box $rest {
            set joined 0
            foreach member $net_boxes {
                if {[touch $box $member]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend net_boxes $box
                set grown 1
            } else {
                lappend left $box
            }
        }
        set rest $left
    }
    return $net_boxes
}

proc ufrez::rails::check_flat {cells cell number {seen {}}} {
    if {$cell in $seen} {
        return
    }
    lappend seen $cell
    foreach other [dict get $cells $cell others] {
        lassign $other kind layer target
        if {$kind in {SREF AREF}} {
            if {![dict exists $cells $target]} {
                error "cell $cell places $target, which the layout lacks"
            }
            foreach box [dict get $cells $target boxes] {
                if {[lindex $box 0] == $number} {
                    error "cell $cell holds shapes on layer $number in $target, below its top"
                }
            }
            check_flat $cells $target $number $seen
        } elseif {$layer eq $number} {
            error "cell $cell holds a $kind on layer $number, not a box"
        }
    }
}

# Resistance from x1 to x2 of boxes that carry the current along x, ohm.
# Each slice between box edges counts as wide as the boxes cover it, which
# is exact for a straight rail and reads low where a net branches.
proc ufrez::rails::across {boxes x1 x2 rpersq} {
    set edges [list $x1 $x2]
    foreach box $boxes {
        foreach x [list [lindex $box 0] [lindex $box 2]] {
            if {$x > $x1 && $x < $x2} {
                lappend edges $x
            }
        }
    }
    set edges [lsort -real -unique $edges]
    set ohms 0.0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b - $a < 1e-9} {
            continue
        }
        set spans {}
        foreach box $boxes {
            lassign $box bx1 by1 bx2 by2
            if {$bx1 <= $a + 1e-9 && $bx2 >= $b - 1e-9} {
                lappend spans [list $by1 $by2]
            }
        }
        set width 0.0
        set top -Inf
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high
            if {$high > $top} {
                set width [expr {$width + $high - max($low, $top)}]
                set top $high
            }
        }
        if {$width <= 0} {
            error "the net is broken from x = $a to $b um"
        }
        set ohms [expr {$ohms + $rpersq * ($b - $a) / $width}]
    }
    return $ohms
}

# Each rail's resistance across the cell: a dict net -> ohm
proc ufrez::rails::measure {cells cell sheets} {
    variable rails
    lassign [outline $cells $cell] left right
    set result [dict create]
    dict for {net layer} $rails {
        if {![dict exists $sheets $layer]} {
            error "the technology LEF gives no sheet resistance for $layer"
        }
        dict set result $net [across [net_boxes $cells $cell $net $layer] $left $right [dict get $sheets $layer]]
    }
    return $result
}

# Capacitance from each of `nets` to every other net in the extracted
# subcircuit `cell`, F; pieces of a net (NET__n) count as the net
proc ufrez::rails::capacitance {file cell nets} {
    set text [ufrez::spice::read_text $file netlist]
    set inside 0
    set found 0
    set result [dict create]
    foreach net $nets {
        dict set result $net 0.0
    }
    foreach card [ufrez::spice::cards $text] {
        set keyword [string tolower [lindex $card 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $card 1] $cell]
            if {$inside} {
                set found 1
                foreach net $nets {
                    if {$net ni [lrange $card 2 end]} {
                        error "$file: $cell has no port $net"
                    }
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $keyword]} {
            continue
        }
        if {[llength $card] < 4 || ![ufrez::spice::is_number [lindex $card 3]]} {
            error "$file: unreadable capacitor '[join $card]'"
        }
        lassign $card - a b farads
        regsub {__.*$} $a {} a
        regsub {__.*$} $b {} b
        if {$a eq $b} {
            continue
        }
        foreach net $nets {
            if {$net eq $a || $net eq $b} {
                dict set result $net [expr {[dict get $result $net] + $farads}]
            }
        }
    }
    if {!$found} {
        error "$file has no subcircuit $cell"
    }
    return $result
}

# Prints, for each cell, CELL_vb_ohm, CELL_vcc_ohm and CELL_vee_ohm at the
# corner's temperature, CELL_vb_ff and CELL_vcc_ff
proc ufrez::rails::main {arguments} {
    set usage "usage: rails.tcl LAYOUT TECHNOLOGY_LEF NETLIST CELL..."
    if {[llength $arguments] < 4} {
        error $usage
    }
    set cell_names [lassign $arguments layout lef netlist]
    set sheets [at_temperature [sheet_resistance $lef] [corner_temperature]]
    set cells [ufrez::gds::read_file $layout]
    set lines {}
    foreach cell $cell_names {
        set ohms [measure $cells $cell $sheets]
        set farads [capacitance $netlist $cell {VB VCC}]
        foreach net {VB VCC VEE} {
            lappend lines [format "%s_%s_ohm = %.6g" $cell [string tolower $net] [dict get $ohms $net]]
        }
        foreach net {VB VCC} {
            lappend lines [format "%s_%s_ff = %.6g" $cell [string tolower $net] [expr {[dict get $farads $net] * 1e15}]]
        }
    }
    puts [join $lines \n]
}

package provide ufrez::rails 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ufrez::rails::main $::argv} message]} {
        puts stderr "rails: $message"
        exit 1
    }
    exit 0
}
