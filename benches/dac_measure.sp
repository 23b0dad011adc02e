* dac figures of the whole block, shared by the short and the long form
let ops = 0
set filetype = ascii

* curve, calibration and weights at code 511
.include dac_sweep_1.sp

* closed-loop points of the codes that the first sweep picks
.include dac_plan_run.sp
source dac_sweep_2.sp
