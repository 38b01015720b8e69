# cml_load_term layout: two 50 ohm rppd under the VCC rail, upper heads
# strapped to the rail and lower heads under their Metal2 pins

namespace path {::ufrez::template ::ufrez::devices ::ufrez::wiring}

set width [begin cml_load_term 42]

set rw 8
set rl 1.27
set head 0.29
set inset 0.02

# resistors, upper heads 2.3 um under the rail
set y0 24.5
set ra [rppd XRA $rw $rl 1.2 $y0]
set ran [rppd XRAN $rw $rl [expr {$width - 1.2 - $rw}] $y0]

# upper heads to VCC over their full width
foreach device [list $ra $ran] {
    lassign [dict get $device R1] x y
    rect metal1 [expr {$x - $rw / 2.0 + $inset}] [expr {$y - $head / 2.0}] \
        [expr {$x + $rw / 2.0 - $inset}] 29.0
}

# Each pin covers its whole lower head, so the line current reaches every
# contact through via1 and never runs along the narrow head Metal1.
foreach device [list $ra $ran] name {A A_N} {
    lassign [dict get $device R2] x y
    set left [expr {$x - $rw / 2.0 + $inset}]
    set right [expr {$x + $rw / 2.0 - $inset}]
    set top [expr {$y + $head / 2.0}]
    via_stack metal1 metal2 $left [expr {$top - 0.4}] $right $top
    set k [expr {int(round(($x - 0.24) / 0.48))}]
    set half [expr {floor(($right - $left) / 2.0 / 0.005) * 0.005}]
    set xc [pin_x $k]
    label_port $name metal2 [rect metal2 [expr {$xc - $half}] [expr {$top - 2.0}] [expr {$xc + $half}] $top] \
        inout signal
}
