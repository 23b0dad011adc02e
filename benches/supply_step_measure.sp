* VOUT and the VCE of every unit through the supply step, at balance at each of bench_codes, written to supply_step_CODE.txt for benches/supply_step.tcl
.include pa_aging_units.sp
.include search.sp
set wr_singlescale
set wr_vecnames
echo "supply_step: step_down $&step_down"
echo "supply_step: step_up $&step_up"
echo "supply_step: run_time $&run_time"

foreach code $bench_codes
let bench_code = $code
.include balance_at.sp
if bench_found

* VOUT at the low supply, which the output settles to after the first step
let bench_low = 0
alter vdd dc = bench_supply - step_depth
op
let ops = ops + 1
let bench_low = v(vout)
destroy all
alter vdd dc = bench_supply

echo "supply_step: code $&bench_code supply $&bench_supply final $&bench_out sensitivity $&bench_sens"
echo "supply_step: code $&bench_code low $&bench_low"
.include unit_saves.sp
tran 0.1u $&run_time 0 2u
let ops = ops + 1
.include unit_vce.sp
wrdata supply_step_{$&bench_code}.txt v(vdd) v(vout) $vce_names
destroy all
delete all
else
echo "supply_step failed: code $&bench_code did not balance"
end
end
echo "ops = $&ops"
