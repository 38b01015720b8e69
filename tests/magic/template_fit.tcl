# The 72-track height against rzgen, the tallest cell: its devices at the
# starting sizes, three npn13G2 tiers and the resistors, with no wiring

source [file join [file dirname [file normalize [info script]]] setup.tcl]

namespace eval fit {
    variable low [set ufrez::template::rail_inner]
    variable high [expr {$ufrez::template::height - $ufrez::template::rail_inner}]
    variable placed {}
    variable ring 7.11
    variable gap 0.5
}

# one row of devices left to right; npn emitters on y, others on their lower edge
proc fit::row {y devices} {
    variable placed
    variable gap
    set x 1.0
    foreach device $devices {
        lassign $device kind name a b
        switch $kind {
            npn {
                set q [ufrez::devices::npn13g2 $name $a [expr {$x + 3.35}] $y]
            }
            rppd {
                set q [ufrez::devices::rppd $name $a $b $x [expr {$y - 3.33}]]
            }
        }
        lappend placed $q
        set x [expr {[lindex [dict get $q bbox] 2] + $gap}]
    }
    return $x
}

ufrez::template::begin rzgen_fit 160

# tier 1: both tails with their emitter and split resistors
set y1 [expr {$fit::low + 3.33}]
fit::row $y1 {
    {npn XQGT 3} {npn XQMT 2}
    {rppd XREG 6 2.82} {rppd XREM 4 2.82} {rppd XRSG 4 1.27} {rppd XRSM 4 1.27}
}

# tier 2: both degenerated D pairs and the GA diodes
set y2 [expr {$y1 + $fit::ring}]
fit::row $y2 {
    {npn XQDG1 1} {npn XQDG2 1} {npn XQDM1 1} {npn XQDM2 1} {npn XQGA 1} {npn XQGAN 1}
    {rppd XRDG1 4 0.9} {rppd XRDG2 4 0.9} {rppd XRDM1 4 0.9} {rppd XRDM2 4 0.9}
}

# tier 3: gain and mixer quads, loads above them
set y3 [expr {$y2 + $fit::ring}]
set right [fit::row $y3 {
    {npn XQG1 2} {npn XQG2 2} {npn XQG3 2} {npn XQG4 2}
    {npn XQM1 2} {npn XQM2 2} {npn XQM3 2} {npn XQM4 2}
}]
set loads_y [expr {$y3 + 3.78 + 0.6}]
foreach name {XRL XRLN} x {10 20} {
    lappend fit::placed [ufrez::devices::rppd $name 6 2.04 $x $loads_y]
}

proc fit::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 - 1e-6 && $bx1 < $ax2 - 1e-6 && $ay1 < $by2 - 1e-6 && $by1 < $ay2 - 1e-6}]
}

test fit-between-rails {every device lies between the inner edges of the rails} -body {
    set outside {}
    foreach device $fit::placed {
        lassign [dict get $device bbox] x1 y1 x2 y2
        if {$y1 < $fit::low - 1e-6 || $y2 > $fit::high + 1e-6} {
            lappend outside "[dict get $device name] $y1..$y2"
        }
    }
    set outside
} -result {}

test fit-no-overlap {no two devices overlap} -body {
    set clashes {}
    set count [llength $fit::placed]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $fit::placed $i]
            set b [lindex $fit::placed $j]
            if {[fit::overlaps [dict get $a bbox] [dict get $b bbox]]} {
                lappend clashes "[dict get $a name]/[dict get $b name]"
            }
        }
    }
    set clashes
} -result {}

test fit-margin {room left over the three tiers, in um} -body {
    set top 0
    set counts [dict create npn13G2 0 rppd 0]
    foreach device $fit::placed {
        set top [expr {max($top, [lindex [dict get $device bbox] 3])}]
        dict incr counts [dict get $device device]
    }
    puts [format "template fit: %d npn13G2 in three tiers and %d rppd, top device edge at %.2f um,\
        rail edge at %.2f um, widest tier ends at %.2f um" [dict get $counts npn13G2] \
        [dict get $counts rppd] $top $fit::high $right]
    expr {$fit::high - $top >= 0}
} -result 1

# cleanupTests resets the counts
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
