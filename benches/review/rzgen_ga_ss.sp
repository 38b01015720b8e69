rzgen GA pins, ss: gain stage fed from ideal sources and from HV PMOS mirrors
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=3.135
.include rzgen_ga.inc
.end
