# Ufrez device procedures: one a kit device, each placing it and giving back
# its outline and terminals in the cell's own um

namespace eval ufrez::devices {
    namespace export npn13g2 rppd rsil ptap1 mos
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # set by the build from the Makefile's device folder
    variable device_dir build/devices
    variable nx_max 4
    variable mos_types {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable loaded {}
}

proc ufrez::devices::check_name {name} {
    if {![regexp {^X[A-Z0-9_]+$} $name]} {
        error "ufrez::devices: instance name '$name' must be X followed by capitals, digits or _"
    }
}

proc ufrez::devices::shift {x y box} {
    lassign $box x1 y1 x2 y2
    set result {}
    foreach {px py} [list $x1 $y1 $x2 $y2] {
        lappend result [ufrez::template::round_um [expr {$px + $x}]] [ufrez::template::round_um [expr {$py + $y}]]
    }
    return $result
}

proc ufrez::devices::parent_cell {} {
    set cell $ufrez::template::cell
    if {$cell eq ""} {
        error "ufrez::devices: no cell is open (call ufrez::template::begin first)"
    }
    return $cell
}

proc ufrez::devices::read_pins {file} {
    if {![file readable $file]} {
        error "ufrez::devices: no terminal file $file (run klayout/npn13g2.py first)"
    }
    set pins [dict create]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        dict set pins [lindex $line 0] [lindex $line 1]
    }
    close $handle
    foreach key {bbox C B E E2} {
        if {![dict exists $pins $key]} {
            error "ufrez::devices: $file has no '$key' line"
        }
    }
    return $pins
}

# npn13G2 from the kit's KLayout PCell, read as it is. Its emitter centre
# lands on (x, y). C, B and E are Metal1 pads, one E pad an emitter; E2 is
# the PCell's own Metal2 strap over every emitter, which no other net's
# Metal2 may cross.
proc ufrez::devices::npn13g2 {name nx x y} {
    variable device_dir
    variable nx_max
    variable loaded
    check_name $name
    if {![string is integer -strict $nx] || $nx < 1 || $nx > $nx_max} {
        error "ufrez::devices::npn13g2: Nx must be a whole number from 1 to $nx_max, not '$nx'"
    }
    set x [ufrez::template::round_um $x]
    set y [ufrez::template::round_um $y]
    set cellname npn13G2_Nx$nx
    set pins [read_pins [file join $device_dir $cellname.pins]]
    set parent [parent_cell]
    if {$cellname ni $loaded} {
        gds readonly true
        gds read [file join $device_dir $cellname.gds]
        load $parent
        lappend loaded $cellname
    }
    box 0 0 0 0
    getcell $cellname child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    set result [dict create name $name device npn13G2 nx $nx \
        bbox [shift $x $y [dict get $pins bbox]]]
    foreach terminal {C B E} {
        set boxes {}
        foreach box [dict get $pins $terminal] {
            lappend boxes [shift $x $y $box]
        }
        dict set result $terminal $boxes
    }
    dict set result E2 [shift $x $y [dict get $pins E2]]
    return $result
}

# A device from Magic's generator with its lower-left corner at (x, y).
# Terminals are the label points of the generated cell.
proc ufrez::devices::gencell {generator name x y parameters terminals} {
    check_name $name
    set parent [parent_cell]
    ufrez::template::box_um $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$parameters
    load $parent

    # the generator places some cells off the box corner: move it there
    select cell $name
    lassign [box values] x1 y1
    set dx [ufrez::template::round_um [expr {$x - $x1}]]
    set dy [ufrez::template::round_um [expr {$y - $y1}]]
    if {$dx > 0} {move right ${dx}um} elseif {$dx < 0} {move left [expr {-$dx}]um}
    select cell $name
    if {$dy > 0} {move up ${dy}um} elseif {$dy < 0} {move down [expr {-$dy}]um}
    select cell $name
    set placed [box values]
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
    set result [dict create name $name device $generator bbox $placed]
    foreach terminal $terminals {
        # findlabel leaves the box alone when it finds nothing
        box -1000um -1000um -1000um -1000um
        findlabel $terminal
        lassign [box values] lx ly
        if {$lx == -1000 && $ly == -1000} {
            load $parent
            error "ufrez::devices: $generator cell has no terminal $terminal"
        }
        dict set result $terminal [list [ufrez::template::round_um [expr {$lx + $dx}]] \
            [ufrez::template::round_um [expr {$ly + $dy}]]]
    }
    load $parent
    select clear
    return $result
}

proc ufrez::devices::check_size {what value least} {
    if {![string is double -strict $value] || $value < $least} {
        error "ufrez::devices: $what must be a number of at least $least um, not '$value'"
    }
}

# rppd and rsil with single contacts (bar 0, rule CntB.h1) and no guard
# ring; the cell's tie strip holds the substrate
proc ufrez::devices::rppd {name w l x y} {
    check_size "rppd w" $w 0.5
    check_size "rppd l" $l 0.5
    return [gencell rppd $name $x $y [list w $w l $l bar 0 guard 0 vias 0] {R1 R2}]
}

proc ufrez::devices::rsil {name w l x y} {
    check_size "rsil w" $w 0.5
    check_size "rsil l" $l 0.5
    return [gencell rsil $name $x $y [list w $w l $l bar 0 guard 0 vias 0] {R1 R2}]
}

# HV or LV MOS of total width w in nf fingers, with its own tie ring (the
# n-well tie of a pmos, a substrate tie for an nmos) and its gates joined.
# D and S are lists of diffusion columns, drains on the even ones.
proc ufrez::devices::mos {type name w l nf x y} {
    variable mos_types
    if {$type ni $mos_types} {
        error "ufrez::devices::mos: unknown device '$type' (one of $mos_types)"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "ufrez::devices::mos: nf must be a whole number of at least 1, not '$nf'"
    }
    check_size "$type w" $w 0.15
    check_size "$type l" $l 0.13
    set finger [ufrez::template::round_um [expr {double($w) / $nf}]]
    if {abs($finger * $nf - $w) > 1e-6} {
        error "ufrez::devices::mos: w = $w does not split into $nf fingers on the grid"
    }
    if {$nf == 1} {
        set labels {D S G B}
    } else {
        set labels {D0 S1 G B}
    }
    set device [gencell $type $name $x $y \
        [list w $finger l $l nf $nf conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 0] $labels]

    # every diffusion column from the first drain and source
    if {$nf == 1} {
        set drains [list [dict get $device D]]
        set sources [list [dict get $device S]]
    } else {
        lassign [dict get $device D0] x0 yc
        set pitch [expr {[lindex [dict get $device S1] 0] - $x0}]
        set drains {}
        set sources {}
        for {set column 0} {$column <= $nf} {incr column} {
            set point [list [ufrez::template::round_um [expr {$x0 + $column * $pitch}]] $yc]
            if {$column % 2} {
                lappend sources $point
            } else {
                lappend drains $point
            }
        }
        dict unset device D0
        dict unset device S1
    }
    dict set device D $drains
    dict set device S $sources
    dict set device finger $finger
    return $device
}

# Substrate tie: pSD Activ with contacts and Metal1 over the box; the
# contacts keep their Activ enclosure inside it.
proc ufrez::devices::ptap1 {x1 y1 x2 y2} {
    set edge 0.2
    if {$x2 - $x1 < 2 * $edge + 0.16 || $y2 - $y1 < 2 * $edge + 0.16} {
        error "ufrez::devices::ptap1: box $x1 $y1 $x2 $y2 is too small for a contact"
    }
    ufrez::template::box_um $x1 $y1 $x2 $y2
    paint psubdiff
    ufrez::template::box_um [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]
    paint psubdiffcont
    return [dict create device ptap1 bbox [list $x1 $y1 $x2 $y2]]
}
