rzsum level, tt: A switched, B at zero
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.include rzsum_level.inc
.end
