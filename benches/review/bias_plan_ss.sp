plan cml_bias with 32 unit tails, ss models
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.include bias_plan.inc
.end
