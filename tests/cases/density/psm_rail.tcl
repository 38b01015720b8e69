# One cell drawing 2 mA from a rail between two VEE via stacks, for a hand check of
# analyze_power_grid's rail current. Run from the project's root with OUT set.
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $kit
read_lef lef/ufrez_site.lef
read_lef tests/cases/density/nokit_tap.lef

read_verilog tests/cases/density/rail.v
link_design nokit_rail
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
proc dbu {value} {
    return [expr {round($value * $::units)}]
}
$block setDieArea [odb::new_Rect 0 0 [dbu 80] [dbu 60]]
$block setCoreArea [odb::new_Rect [dbu 10] [dbu 10] [dbu 64.72] [dbu 40.24]]
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite ufrez_cml] ne "NULL"} {
        set site [$lib findSite ufrez_cml]
    }
}
odb::dbRow_create $block row0 $site [dbu 10] [dbu 10] R0 HORIZONTAL 114 [dbu 0.48]
place_inst -name x1 -location {21.52 10} -orientation R0 -status FIRM

add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -power VCC -ground VEE
define_pdn_grid -name rail -voltage_domains Core
add_pdn_stripe -grid rail -layer Metal1 -width 2.52 -followpins
add_pdn_stripe -grid rail -layer Metal4 -nets VEE -width 1.6 -number_of_straps 2 -offset 2.0 -pitch 40.0
add_pdn_stripe -grid rail -layer Metal4 -nets VCC -width 1.6 -number_of_straps 2 -offset 12.0 -pitch 20.0
add_pdn_stripe -grid rail -layer Metal5 -nets {VEE VCC} -width 4.0 -spacing 4.0 -pitch 30.24 -offset 8.0
add_pdn_connect -grid rail -layers {Metal1 Metal4}
add_pdn_connect -grid rail -layers {Metal4 Metal5}
pdngen

set_pdnsim_inst_power -inst x1 -power 6.6e-3
set_pdnsim_net_voltage -net VCC -voltage 3.3
set_pdnsim_net_voltage -net VEE -voltage 0
foreach net {VEE VCC} {
    analyze_power_grid -net $net -enable_em -source_type FULL \
        -em_outfile $::env(OUT)/em_$net.rpt -voltage_file $::env(OUT)/voltage_$net.rpt
    write_pg_spice -net $net -source_type FULL $::env(OUT)/grid_$net.spice
}
write_def $::env(OUT)/ufrez_block.def
