rzsum level, ss: A switched, B at zero
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerMOShv.lib mos_ss
.temp 125
.param vdd=3.135
.include rzsum_level.inc
.end
