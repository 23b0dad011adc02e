* one run of the gradient bench: the first sweep and the planner in the run of a whole field
let ops = 0
set filetype = ascii
.include dac_sweep_1.sp
.include gradient_plan_run.sp
source gradient_sweep_2.sp
