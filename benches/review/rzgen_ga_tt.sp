rzgen GA pins, tt: gain stage fed from ideal sources and from HV PMOS mirrors
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.include rzgen_ga.inc
.end
