* T_bal at bench_code, searched from a guess on the nominal step, then the sensitivity of VOUT there
* The units are left at the balance for the analysis that follows. bench_found stays 0 when no balance was found.
let balance_code = bench_code
let balance_common = 0
let balance_guess = (bench_code - zero_code) * step_guess
.include balance.sp
let bench_found = balance_found
let bench_t = balance_t
let bench_sens = 0
let bench_out = 0
let bench_supply = 0
if bench_found
let point_code = bench_code
let point_common = 0
let point_dt = bench_t + sens_step
.include dc_point.sp
let bench_sens = point_out
let point_dt = bench_t - sens_step
.include dc_point.sp
let bench_sens = (bench_sens - point_out) / (2 * sens_step)
let point_dt = bench_t
.include dc_point.sp
let bench_out = point_out
let bench_supply = 2 * point_mid
end
