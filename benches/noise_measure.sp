* output noise spectrum at balance at each of bench_codes, written to noise_CODE.txt for benches/noise.tcl
.include pa_aging_units.sp
.include search.sp
set wr_singlescale
set wr_vecnames

foreach code $bench_codes
let bench_code = $code
.include balance_at.sp
if bench_found

* The DAC estimate is 2q I_DAC for its units plus 2q I_REF twice for the reference diode and the mirror that feeds it, scaled by (I_DAC / I_REF)^2, with I_REF at full scale and no filter on the gate line.
let dac_current = bench_code * ilsb
let dac_density = 2 * echarge * dac_current * (1 + 2 * dac_current / (dac_ref_units * ilsb))
let dac_resistance = 1e30
if dac_density gt 0
let dac_resistance = 4 * boltz * (27 + kelvin) / dac_density
end
alter rdacnoise = $&dac_resistance

* The analysis leaves its integrated totals as the current plot and its spectrum as the one before.
noise v(vout) vdacnoise dec $&noise_points 1 10k
let ops = ops + 1
echo "noise: code $&bench_code supply $&bench_supply final $&bench_out sensitivity $&bench_sens"
echo "noise: code $&bench_code ngspice_total $&onoise_total dac_density $&dac_density"
setplot previous
wrdata noise_{$&bench_code}.txt onoise_spectrum
destroy all
else
echo "noise failed: code $&bench_code did not balance"
end
end
echo "ops = $&ops"
