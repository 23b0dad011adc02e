* T_bal at balance_code and balance_common, searched from balance_guess
* balance_state is 0 while bracketing, 1 once bracketed, 2 when found, 3 when no crossing lies within balance_limit, 4 when the iteration cap is reached and 5 when an operating point fails.
* Comparisons are written gt and lt, because > and < redirect output in ngspice's control language.
let balance_found = 0
let balance_iteration = 0
let balance_t = balance_guess
let balance_idd = 0
let balance_vce = 0
let balance_best = 0
let balance_low = 0
let balance_high = 0
let balance_flow = 0
let balance_fhigh = 0

* The guess is held within balance_limit of 0 K, so that no point lies further than twice that from 0 K, whatever the caller's estimate.
if balance_guess gt balance_limit
let balance_guess = balance_limit
end
if balance_guess lt -balance_limit
let balance_guess = -balance_limit
end

* first point at the guess
let point_code = balance_code
let point_common = balance_common
let point_dt = balance_guess
.include dc_point.sp
let balance_f = point_out - point_mid
let balance_best = abs(balance_f)
let balance_idd = point_idd
let balance_vce = point_vce
let balance_state = (point_mid lt 0) ? 5 : ((balance_f eq 0) ? 2 : 0)

* bracket
* OUT rises as Q1 heats, so a start above VDD/2 sends the steps down. Each step doubles the distance from the guess, and the last one lands on balance_limit.
let balance_sign = balance_f gt 0 ? -1 : 1
let balance_distance = balance_first_step
let balance_near = balance_guess
let balance_fnear = balance_f
while balance_state eq 0
if balance_distance gt balance_limit
let balance_distance = balance_limit
end
let point_dt = balance_guess + balance_sign * balance_distance
.include dc_point.sp
if point_mid lt 0
let balance_state = 5
break
end
let balance_f = point_out - point_mid
if abs(balance_f) lt balance_best
let balance_best = abs(balance_f)
let balance_t = point_dt
let balance_idd = point_idd
let balance_vce = point_vce
end
if balance_f eq 0
let balance_state = 2
else
if balance_f * balance_fnear lt 0
let balance_low = balance_sign gt 0 ? balance_near : point_dt
let balance_flow = balance_sign gt 0 ? balance_fnear : balance_f
let balance_high = balance_sign gt 0 ? point_dt : balance_near
let balance_fhigh = balance_sign gt 0 ? balance_f : balance_fnear
let balance_state = 1
else
if balance_distance ge balance_limit
let balance_state = 3
else
let balance_near = point_dt
let balance_fnear = balance_f
let balance_distance = 2 * balance_distance
end
end
end
end

* regula falsi, Illinois
let balance_side = 0
while balance_state eq 1
if balance_best lt balance_vtol or balance_high - balance_low lt balance_ttol
let balance_state = 2
break
end
if balance_iteration ge balance_iterations
let balance_state = 4
break
end
let balance_iteration = balance_iteration + 1
let point_dt = balance_high - balance_fhigh * (balance_high - balance_low) / (balance_fhigh - balance_flow)
.include dc_point.sp
if point_mid lt 0
let balance_state = 5
break
end
let balance_f = point_out - point_mid
if abs(balance_f) lt balance_best
let balance_best = abs(balance_f)
let balance_t = point_dt
let balance_idd = point_idd
let balance_vce = point_vce
end
if balance_f gt 0
let balance_high = point_dt
let balance_fhigh = balance_f
if balance_side eq 1
let balance_flow = balance_flow / 2
end
let balance_side = 1
else
let balance_low = point_dt
let balance_flow = balance_f
if balance_side eq -1
let balance_fhigh = balance_fhigh / 2
end
let balance_side = -1
end
end

* report
if balance_state eq 2
let balance_found = 1
echo "balance: code $&balance_code common $&balance_common K at $&balance_t K after $&balance_iteration iterations"
end
if balance_state eq 3
echo "balance failed: no crossing for code $&balance_code within $&balance_limit K of $&balance_guess K"
end
if balance_state eq 4
echo "balance failed: code $&balance_code not settled after $&balance_iteration iterations, between $&balance_low K and $&balance_high K"
end
if balance_state eq 5
echo "balance failed: code $&balance_code has no operating point at $&point_dt K"
end
