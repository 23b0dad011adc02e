dc testbench of the dtmon pa-aging front end, long form

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include front_circuit.sp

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
