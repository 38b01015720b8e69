# Ufrez wiring: metal boxes, via stacks and labelled ports

namespace eval ufrez::wiring {
    namespace export rect hwire vwire via_stack label_port pin
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable layers {metal1 metal2 metal3 metal4 metal5}

    # cut layer joining metal N to metal N + 1, and the least square that
    # holds one cut with its enclosures
    variable cuts {via1 via2 via3 via4}
    variable cut_square 0.38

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

# horizontal wire of width w centred on y
proc ufrez::wiring::hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    return [rect $layer [min $x1 $x2] [expr {$y - $h}] [max $x1 $x2] [expr {$y + $h}]]
}

# vertical wire of width w centred on x
proc ufrez::wiring::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    return [rect $layer [expr {$x - $h}] [min $y1 $y2] [expr {$x + $h}] [max $y1 $y2]]
}

# Via stack over a box from metal `from` up to metal `to`. Magic fills each
# via area with as many cuts as its rules allow.
proc ufrez::wiring::via_stack {from to x1 y1 x2 y2} {
    variable layers
    variable cuts
    variable cut_square
    check_layer $from
    check_layer $to
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$high <= $low} {
        error "ufrez::wiring::via_stack: $to is not above $from"
    }
    if {$x2 - $x1 < $cut_square - 1e-9 || $y2 - $y1 < $cut_square - 1e-9} {
        error "ufrez::wiring::via_stack: box $x1 $y1 $x2 $y2 holds no cut (needs $cut_square um square)"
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

# A signal pin: Metal2 on vertical track k, from y1 to y2, joined by via1
# cuts to the Metal1 below over y1 to y2.
proc ufrez::wiring::pin {name k y1 y2 {class inout} {width 0.38}} {
    set x [ufrez::template::pin_x $k]
    set h [expr {$width / 2.0}]
    set box [rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2]
    rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    via_stack metal1 metal2 {*}$box
    return [label_port $name metal2 $box $class signal]
}

proc ufrez::wiring::reset {} {
    variable port_index
    set port_index 0
}
