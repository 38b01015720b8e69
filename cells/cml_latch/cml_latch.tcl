# cml_latch layout: the tail row over VEE, a tier for the D pair and one for
# the hold pair, each with its clock device in the middle, and the loads
# under VCC

namespace path {::ufrez::template ::ufrez::devices ::ufrez::wiring}

set width [begin cml_latch 57]

# Metal2 wider than 0.39 um keeps 0.24 um from other nets along runs over
# 1 um (rule Mn.e), so the wide plates keep 0.25 um from every strap.
set wide 0.25

# plate height for the 2 mA tail at 2 mA/um
set plate 1.08

# An rppd's EXTBlock keeps 0.31 um from any other pSD (rule EXTB.c), so its
# poly stays 0.55 um from a device ring.
set clear 0.55

# npn13G2 columns and tiers, rings 0.35 um apart in a tier
set pitch 8.9
set left [round_um [expr {($width - 2 * $pitch - 8.55) / 2.0 + 3.35}]]
set middle [expr {$left + $pitch}]
set right [expr {$left + 2 * $pitch}]
set tier1 4.8
set tier2 [expr {$tier1 + 7.11 + 1.2}]
set tier3 [expr {$tier2 + 7.11 + 1.2}]

# tail row, XRTAIL's EXTBlock clear of the tie strip
set rtail [rppd XRTAIL 4 2.82 0.7 1.6]
set x [expr {0.7 + 4 + $clear + 3.35}]
set q(XQTAIL) [npn13g2 XQTAIL 2 $x $tier1]
set rsplit [rppd XRSPLIT 4 1.5 [expr {$x + 5.2 + $clear}] [expr {$tier1 + 1.41}]]

# D pair and hold pair
foreach name {XQD XQCK XQDN} x [list $left $middle $right] {
    set q($name) [npn13g2 $name 2 $x $tier2]
}
foreach name {XQH XQCKN XQHN} x [list $left $middle $right] {
    set q($name) [npn13g2 $name 2 $x $tier3]
}

# loads
set load_y [expr {$tier3 + 3.78 + $clear}]
set rload_n [rppd XRLN 4 2.04 0.8 $load_y]
set rload [rppd XRL 4 2.04 [expr {$width - 4.8}] $load_y]

# device pads and straps, kept for the spacing checks
array set terminals {
    XQTAIL {tail VB emit}
    XQD {Q_N D track} XQCK {track CK split} XQDN {Q D_N track}
    XQH {Q_N Q hold} XQCKN {hold CK_N split} XQHN {Q Q_N hold}
}
foreach name [lsort [array names terminals]] {
    lassign $terminals($name) collector base emitter
    net_box $collector metal1 {*}[lindex [dict get $q($name) C] 0]
    net_box $base metal1 {*}[lindex [dict get $q($name) B] 0]
    net_box $emitter metal2 {*}[dict get $q($name) E2]
}

proc box_of {name terminal} {
    upvar #0 q q
    if {$terminal eq "E2"} {
        return [dict get $q($name) E2]
    }
    return [lindex [dict get $q($name) $terminal] 0]
}

# via1 along a resistor head
proc head_vias {net device terminal} {
    lassign [dict get $device $terminal] - y
    lassign [dict get $device bbox] x1 - x2
    return [net_via_box $net metal1 metal2 [expr {$x1 + 0.02}] [expr {$y - 0.145}] \
        [expr {$x2 - 0.02}] [expr {$y + 0.145}]]
}

# via1 along a collector pad, under a plate reaching out to x1 and x2
proc collector_plate {net name x1 x2} {
    upvar #0 plate plate
    lassign [box_of $name C] cx1 cy1 cx2 cy2
    net_via_box $net metal1 metal2 $cx1 $cy1 $cx2 $cy2
    net_box $net metal2 [expr {min($x1, $cx1)}] $cy1 [expr {max($x2, $cx2)}] [expr {$cy1 + $plate}]
}

# base pad drawn out along its line to x, then down to a via1 at (x, y)
proc base_tab {net name x y} {
    lassign [box_of $name B] bx1 by1 bx2 by2
    net_box $net metal1 [expr {min($x - 0.19, $bx1)}] $by1 [expr {max($x + 0.19, $bx2)}] $by2
    net_box $net metal1 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $by1
    net_via $net metal1 metal2 $x $y
}

# Emitters of a tier: the outer straps leave through the lanes beside the
# middle device and meet over its collector, which lies just above the
# middle device's own strap.
proc cluster {net outer_left centre outer_right} {
    upvar #0 wide wide plate plate
    set riser 1.2
    lassign [box_of $outer_left E2] - low left_end high
    lassign [box_of $outer_right E2] right_end
    lassign [box_of $centre E2] strap_left - strap_right
    lassign [box_of $centre C] cx1 cy1 cx2 cy2
    set inner [expr {$strap_left - $wide}]
    set outer [expr {$strap_right + $wide}]
    set top [expr {$cy1 + $plate}]

    # arms at strap height
    net_box $net metal2 [expr {$left_end - 0.5}] $low $inner $high
    net_box $net metal2 $outer $low [expr {$right_end + 0.5}] $high

    # risers and the bar over the collector
    net_box $net metal2 [expr {$inner - $riser}] $low $inner $top
    net_box $net metal2 $outer $low [expr {$outer + $riser}] $top
    net_box $net metal2 [expr {$inner - $riser}] $cy1 [expr {$outer + $riser}] $top
    net_via_box $net metal1 metal2 $cx1 $cy1 $cx2 $cy2
}

# VCC and VEE heads over their full width
foreach device [list $rload_n $rload] {
    lassign [dict get $device R1] - y
    lassign [dict get $device bbox] x1 - x2
    net_box VCC metal1 [expr {$x1 + 0.02}] [expr {$y - 0.145}] [expr {$x2 - 0.02}] 29.0
}
lassign [dict get $rtail R2] - y
lassign [dict get $rtail bbox] x1 - x2
net_box VEE metal1 [expr {$x1 + 0.02}] 1.0 [expr {$x2 - 0.02}] [expr {$y + 0.145}]

# tail row: emitter plate to the left, tail plate to the right
lassign [head_vias emit $rtail R1] x1
lassign [box_of XQTAIL E2] - low strap_left high
net_box emit metal2 $x1 $low [expr {$strap_left + 0.5}] $high
lassign [head_vias tail $rsplit R2] - - x2
collector_plate tail XQTAIL $x2 $x2

# tail base to VB
set x [expr {[lindex [box_of XQTAIL B] 0] + 1.9}]
base_tab VB XQTAIL $x 3.1
net_v VB metal2 $x [vb_y] 3.1 0.38
net_via VB metal2 metal3 $x [vb_y]

# split: a riser from XRSPLIT into XQCK's strap, then Metal3 up to XQCKN's
lassign [head_vias split $rsplit R1] - y1 x2
lassign [box_of XQCK E2] strap_left low strap_right high
set riser_left [expr {$strap_right - 1.6}]
net_box split metal2 $riser_left $y1 $x2 [expr {$y1 + 1.1}]
net_box split metal2 $riser_left $y1 [expr {$strap_right - 0.03}] [expr {$low + 0.5}]
set bar_left [expr {$strap_left + 0.15}]
set bar_right [expr {$strap_right - 0.15}]
net_via_box split metal2 metal3 $bar_left $low $bar_right $high
lassign [box_of XQCKN E2] - upper_low - upper_high
net_via_box split metal2 metal3 $bar_left $upper_low $bar_right $upper_high
net_box split metal3 $bar_left $low $bar_right $upper_high

# track and hold
cluster track XQD XQCK XQDN
cluster hold XQH XQCKN XQHN

# Q_N up the left lanes, Q up the right ones
set trunk 1.2
set qn_x [pin_x 3]
set q_x [pin_x 53]
foreach net {Q_N Q} x [list $qn_x $q_x] lower {XQD XQDN} upper {XQH XQHN} load [list $rload_n $rload] {
    set x1 [expr {$x - $trunk / 2.0}]
    set x2 [expr {$x + $trunk / 2.0}]
    collector_plate $net $lower $x1 $x2
    collector_plate $net $upper $x1 $x2
    lassign [head_vias $net $load R2] hx1 - hx2 hy2
    net_box $net metal2 $hx1 [expr {$hy2 - 1.15}] $hx2 $hy2
    net_box $net metal2 $x1 [lindex [box_of $lower C] 1] $x2 $hy2
}

# hold bases: Q_N crosses on Metal2 and Q hops over it on Metal3
set tab3 [expr {$tier3 - 1.7}]
set link_q [expr {$tier3 - 4.4}]
set link_qn [expr {$tier3 - 3.6}]
set hop [expr {$tier3 - 2.8}]
set x [expr {[lindex [box_of XQH B] 2] - 0.7}]
base_tab Q XQH $x $tab3
net_v Q metal2 $x $hop $tab3
net_via Q metal2 metal3 $x $hop
net_v Q metal3 $x $link_q $hop 0.38
net_via Q metal2 metal3 $x $link_q
net_h Q metal2 $x $q_x $link_q
set x [expr {[lindex [box_of XQHN B] 0] + 0.35}]
base_tab Q_N XQHN $x $tab3
net_v Q_N metal2 $x $link_qn $tab3
net_h Q_N metal2 $qn_x $x $link_qn

# input bases down to their pin stubs
set tab2 [expr {$tier2 - 1.7}]
set stub [expr {$tier2 - 3.5}]
foreach net {D CK D_N} name {XQD XQCK XQDN} k {8 25 45} {
    set x [pin_x $k]
    base_tab $net $name $x $tab2
    set pin($net) [net_box $net metal2 [expr {$x - 0.19}] $stub [expr {$x + 0.19}] [expr {$tab2 + 0.19}]]
}
set x [pin_x 23]
base_tab CK_N XQCKN $x $tab3
set pin(CK_N) [net_box CK_N metal2 [expr {$x - 0.19}] [expr {$link_qn + 0.4}] \
    [expr {$x + 0.19}] [expr {$tab3 + 0.19}]]

# pins, in the schematic's order
set pin(Q) [list [expr {$q_x - $trunk / 2.0}] [expr {$link_q + 0.5}] [expr {$q_x + $trunk / 2.0}] $hop]
set pin(Q_N) [list [expr {$qn_x - $trunk / 2.0}] [expr {$link_q - 1.5}] \
    [expr {$qn_x + $trunk / 2.0}] [expr {$link_qn - 0.5}]]
foreach net {D D_N CK CK_N Q Q_N} class {input input input input output output} {
    label_port $net metal2 $pin($net) $class
}
