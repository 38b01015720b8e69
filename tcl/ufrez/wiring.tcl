# Ufrez wiring: metal boxes, via stacks and labelled ports

namespace eval ufrez::wiring {
    namespace export rect via_stack label_port net_box net_h net_v net_via net_via_box connect
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable layers {metal1 metal2 metal3 metal4 metal5}

    # cut layer joining metal N to metal N + 1, and the least side of a pad
    # that holds one cut with its enclosures on two sides
    variable cuts {via1 via2 via3 via4}
    variable least_pad 0.2

    variable port_index 0
}

proc ufrez::wiring::check_layer {layer} {
    variable layers
    if {$layer ni $layers} {
        error "ufrez::wiring: unknown metal '$layer' (one of $layers)"
    }
}

proc ufrez::wiring::rect {layer x1 y1 x2 y2} {
    check_layer $layer
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ufrez::wiring::rect: empty $layer box $x1 $y1 $x2 $y2"
    }
    ufrez::template::box_um $x1 $y1 $x2 $y2
    paint $layer
    return [list $x1 $y1 $x2 $y2]
}

# Via stack over a box from metal `from` up to metal `to`. Magic fills each
# via area with as many cuts as its rules allow.
proc ufrez::wiring::via_stack {from to x1 y1 x2 y2} {
    variable layers
    variable cuts
    variable least_pad
    check_layer $from
    check_layer $to
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$high <= $low} {
        error "ufrez::wiring::via_stack: $to is not above $from"
    }
    if {$x2 - $x1 < $least_pad - 1e-9 || $y2 - $y1 < $least_pad - 1e-9} {
        error "ufrez::wiring::via_stack: box $x1 $y1 $x2 $y2 holds no cut (each side needs $least_pad um)"
    }
    for {set level $low} {$level < $high} {incr level} {
        ufrez::template::box_um $x1 $y1 $x2 $y2
        paint [lindex $cuts $level]
    }
    return [list $x1 $y1 $x2 $y2]
}

# A labelled port on metal, in the top cell. Ports are numbered in the
# order they are made, which LEF and extraction keep.
proc ufrez::wiring::label_port {name layer box {class inout} {use signal}} {
    variable port_index
    check_layer $layer
    lassign $box x1 y1 x2 y2
    ufrez::template::box_um $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make [incr port_index]
    magic::port class $class
    magic::port use $use
    return $box
}


# Net-aware drawing: every box is kept with its net, and a box that comes
# nearer than the layer's spacing to another net's box is an error, so a
# short or a spacing fault shows while the cell is drawn.

namespace eval ufrez::wiring {
    variable spacing {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21 metal5 0.21}
    variable drawn {}
}

# a new cell: ports numbered from 1 and no boxes kept
proc ufrez::wiring::reset {} {
    variable drawn
    variable port_index
    set drawn {}
    set port_index 0
}

proc ufrez::wiring::near {a b gap} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 + $gap - 1e-6 && $bx1 < $ax2 + $gap - 1e-6 &&
                  $ay1 < $by2 + $gap - 1e-6 && $by1 < $ay2 + $gap - 1e-6}]
}

proc ufrez::wiring::net_box {net layer x1 y1 x2 y2} {
    variable drawn
    variable spacing
    set box [list [ufrez::template::round_um $x1] [ufrez::template::round_um $y1] \
        [ufrez::template::round_um $x2] [ufrez::template::round_um $y2]]
    set gap [dict get $spacing $layer]
    foreach entry $drawn {
        lassign $entry other other_layer other_box
        if {$other_layer eq $layer && $other ne $net && [near $box $other_box $gap]} {
            error "ufrez::wiring: $net on $layer at $box comes within $gap um of $other at $other_box"
        }
    }
    lappend drawn [list $net $layer $box]
    return [rect $layer {*}$box]
}

# horizontal and vertical wires of a net, centred on their line
proc ufrez::wiring::net_h {net layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    return [net_box $net $layer [min $x1 $x2] [expr {$y - $h}] [max $x1 $x2] [expr {$y + $h}]]
}

proc ufrez::wiring::net_v {net layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    return [net_box $net $layer [expr {$x - $h}] [min $y1 $y2] [expr {$x + $h}] [max $y1 $y2]]
}

# square via stack of side `size` centred on (x, y), from metal `from` up to `to`
proc ufrez::wiring::net_via {net from to x y {size 0.38}} {
    set h [expr {$size / 2.0}]
    return [net_via_box $net $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# rectangular via stack over a box, for pads narrower than a square
proc ufrez::wiring::net_via_box {net from to x1 y1 x2 y2} {
    variable layers
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    for {set level $low} {$level <= $high} {incr level} {
        net_box $net [lindex $layers $level] $x1 $y1 $x2 $y2
    }
    return [via_stack $from $to $x1 $y1 $x2 $y2]
}

# Joins points of one net: a Metal3 trunk at y, and from each point a
# Metal2 riser with via1 on the point's Metal1 and via2 on the trunk. A
# point is {x y} for a 0.38 um pad, {x y box} for a pad of its own, or
# {x y {} m2} where the net is on Metal2 already.
proc ufrez::wiring::connect {net y points {w 0.38}} {
    set xs {}
    foreach point $points {
        lassign $point px py box layer
        lappend xs $px
        if {$layer eq "m2"} {
            net_box $net metal2 [expr {$px - 0.19}] [expr {$py - 0.19}] [expr {$px + 0.19}] [expr {$py + 0.19}]
        } elseif {$box eq ""} {
            net_via $net metal1 metal2 $px $py
        } else {
            net_via_box $net metal1 metal2 {*}$box
        }
        if {abs($py - $y) > 1e-6} {
            net_v $net metal2 $px $py $y $w
        }
        net_via $net metal2 metal3 $px $y
    }
    if {[max {*}$xs] - [min {*}$xs] > 1e-6} {
        net_h $net metal3 [min {*}$xs] [max {*}$xs] $y $w
    }
}
