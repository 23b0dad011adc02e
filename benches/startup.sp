startup testbench of the dtmon pa-aging front end, short form

.param vdd=3.3
.param ibias=2e-6

* The supply ramps from 0 V in ramp_time. Operating points take its dc value.
.param ramp_time=10u
.param run_time=1210u
.csparam ramp_time={ramp_time}
.csparam run_time={run_time}
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
.include front_circuit.sp

.control
set bench_codes = ( $&zero_code )
.include startup_measure.sp
.endc

.end
