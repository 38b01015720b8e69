rzsum level, 3.465 V and 125 C on typical models: A switched, B at zero
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.temp 125
.param vdd=3.465
.include rzsum_level.inc
.end
