* step response of VOUT at each of bench_codes, written to ac_CODE.txt for benches/ac.tcl
.include pa_aging_units.sp
.include search.sp
set wr_singlescale
set wr_vecnames

echo "ac: step_at $&step_at"
foreach code $bench_codes
let bench_code = $code
.include balance_at.sp
if bench_found
tran 0.1u 220u 0 0.5u
let ops = ops + 1
wrdata ac_{$&bench_code}.txt v(vout)
echo "ac: code $&bench_code"
if ac_small_signal
ac dec 20 10 10meg
let ops = ops + 1
meas ac low_db find vdb(vout) at=10
let corner_db = low_db - 3
meas ac corner_hz when vdb(vout)=corner_db fall=1
let corner_khz = corner_hz / 1000
echo "ac: code $&bench_code small_signal_khz $&corner_khz"
end
destroy all
else
echo "ac failed: code $&bench_code did not balance"
end
end
echo "ops = $&ops"
