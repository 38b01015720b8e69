plan cml_bias with 32 unit tails, tt models
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include bias_plan.inc
.end
