noise testbench of the dtmon pa-aging front end, short form

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include front_circuit.sp
.include dac_noise.sp

.control
set bench_codes = ( 0 1023 )
let noise_points = 20
.include noise_measure.sp
.endc

.end
