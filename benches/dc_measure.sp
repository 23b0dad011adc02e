* dc figures of the front end, shared by the short and the long form

.include pa_aging_units.sp
.include bench_run.sp
.include search.sp

* A mismatch run solves with KLU, which took sample 1 at fast_cold from
* 10.2 s to 6.3 s against the sparse solver. At KLU's default pivot
* threshold the first point of one sample of 120 failed every fallback,
* and a threshold of 1e-2 cured it. The nominal and IBIAS runs keep the
* sparse solver, since under KLU at either threshold a point of one of
* the slow_hot runs failed every fallback. The noise bench fails under
* KLU and the ac bench's bandwidth moves by 0.5 %, so the front end's
* circuit keeps the sparse solver for the other benches.
if mismatch_sample ne 0
option klu pivrel=1e-2
end

* A mismatch sample measures no VCE figure, so its points skip the read.
let point_vce_wanted = (mismatch_sample eq 0)

* figure settings
let dc_span = 10
let dc_common = 1
let dc_sweep = 3

* Later guesses take the step from the codes already balanced.
let dc_step = step_guess

* code 0
let balance_code = 0
let balance_common = 0
let balance_guess = -zero_code * dc_step
.include balance.sp
let dc_found_0 = balance_found
let dc_t_0 = balance_t
let dc_idd_0 = balance_idd
let dc_vce_0 = balance_vce

* zero code
let balance_code = zero_code
let balance_guess = (dc_found_0 ? dc_t_0 : balance_guess) + zero_code * dc_step
.include balance.sp
let dc_found_zero = balance_found
let dc_t_zero = balance_t

* sensitivity at the zero code
let dc_sens = 0
if dc_found_zero and mismatch_sample eq 0
let point_code = zero_code
let point_common = 0
let point_dt = dc_t_zero + sens_step
.include dc_point.sp
let dc_sens = point_out
let point_dt = dc_t_zero - sens_step
.include dc_point.sp
let dc_sens = (dc_sens - point_out) / (2 * sens_step)
end

* code 1023
if dc_found_0 and dc_found_zero and zero_code gt 0
let dc_step = (dc_t_zero - dc_t_0) / zero_code
end
let balance_code = 1023
let balance_guess = dc_found_zero ? dc_t_zero + (1023 - zero_code) * dc_step : balance_guess + (1023 - zero_code) * dc_step
.include balance.sp
let dc_found_1023 = balance_found
let dc_t_1023 = balance_t
let dc_idd_1023 = balance_idd
let dc_vce_1023 = balance_vce

* transfer sweep ends at codes 0 and 1023
* Each side's VCE moves one way with T(Q1) - T(Q2), so the largest VCE of a sweep lies at one of its ends.
let point_common = 0
if dc_found_0 and mismatch_sample eq 0
let point_code = 0
let point_dt = dc_t_0 - dc_sweep
.include dc_point.sp
let dc_vce_0 = (point_vce gt dc_vce_0) ? point_vce : dc_vce_0
let point_dt = dc_t_0 + dc_sweep
.include dc_point.sp
let dc_vce_0 = (point_vce gt dc_vce_0) ? point_vce : dc_vce_0
end
if dc_found_1023 and mismatch_sample eq 0
let point_code = 1023
let point_dt = dc_t_1023 - dc_sweep
.include dc_point.sp
let dc_vce_1023 = (point_vce gt dc_vce_1023) ? point_vce : dc_vce_1023
let point_dt = dc_t_1023 + dc_sweep
.include dc_point.sp
let dc_vce_1023 = (point_vce gt dc_vce_1023) ? point_vce : dc_vce_1023
end

* code that balances +10 K, alone and with the common shift
.include dc_target.sp
let dc_found_target = 0
let dc_found_common = 0
if dc_target_valid and mismatch_sample eq 0
let balance_code = dc_target
let balance_common = 0
let balance_guess = dc_t_zero + (dc_target - zero_code) * dc_step
.include balance.sp
let dc_found_target = balance_found
let dc_t_target = balance_t
let balance_common = dc_common
let balance_guess = dc_t_target
.include balance.sp
let dc_found_common = balance_found
let dc_t_common = balance_t
end

.include dc_figures.sp
