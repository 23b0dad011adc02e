* VOUT and the VCE of every unit while the supply ramps, at balance at each of bench_codes, written to startup_CODE.txt for benches/startup.tcl
.include pa_aging_units.sp
.include search.sp
set wr_singlescale
set wr_vecnames
echo "startup: run_time $&run_time"

foreach code $bench_codes
let bench_code = $code
.include balance_at.sp
if bench_found
echo "startup: code $&bench_code supply $&bench_supply final $&bench_out sensitivity $&bench_sens"
.include unit_saves.sp
tran 0.1u $&run_time 0 2u
let ops = ops + 1
.include unit_vce.sp
wrdata startup_{$&bench_code}.txt v(vdd) v(vout) $vce_names
destroy all
delete all
else
echo "startup failed: code $&bench_code did not balance"
end
end
echo "ops = $&ops"
