dc testbench of the dtmon pa-aging core, long form

.param vdd=3.3

* bench constants, equal to those of config/pa_aging.sizing.tcl
.param ibias=2e-6
.param ibias_nominal=2e-6
.param ilsb=7.1e-10
.param zero_code=188

* The DAC is mirrored from IBIAS, so its stand-in scales with IBIAS when a run moves it.
.csparam ilsb={ilsb * ibias / ibias_nominal}
.csparam zero_code={zero_code}

* The direct Newton start of an operating point fails here, and in some samples it leaves a singular matrix at the inner nodes of an npn13G2 dummy, whose terminals are all on VSS, so that gmin stepping fails too. Each of the three settings below cured some failing runs of the extracted core and not others, and together they converged in every run tried. The 1 TOhm shunt on every node moves the balance by well under 0.1 mK at the output node.
.option rshunt=1e12 noopiter gmin=1e-13

vdd vdd 0 {vdd}
xdut vdd 0 ibias bleed out dtmon_pa_aging_core
cout out 0 30f

* bench elements: an ideal bias source, and an ideal sink of code x ilsb on BLEED in place of the DAC
ibias vdd ibias {ibias}
idac bleed 0 0

.control
.include dc_measure.sp

* transfer curves around balance at codes 0, the zero code and 1023
let curve_span = 5
let curve_step = 0.1
let curve_code = vector(3)
let curve_code[1] = zero_code
let curve_code[2] = 1023
let curve_found = vector(3)
let curve_found[0] = dc_found_0
let curve_found[1] = dc_found_zero
let curve_found[2] = dc_found_1023
let curve_t = vector(3)
let curve_t[0] = dc_t_0
let curve_t[1] = dc_t_zero
let curve_t[2] = dc_t_1023
let point_common = 0
echo "transfer: code, T(Q1) - T(Q2) in K, OUT in V, supply current in A, largest VCE in V"
let curve_index = 0
while curve_index lt 3
if curve_found[curve_index]
let point_code = curve_code[curve_index]
let curve_offset = -curve_span
while curve_offset le curve_span + curve_step / 2
let point_dt = curve_t[curve_index] + curve_offset
.include dc_point.sp
echo "transfer $&point_code $&point_dt $&point_out $&point_idd $&point_vce"
let curve_offset = curve_offset + curve_step
end
end
let curve_index = curve_index + 1
end

echo "ops = $&ops"
.endc

.end
