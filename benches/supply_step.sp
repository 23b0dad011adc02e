supply step testbench of the dtmon pa-aging front end, short form

.param vdd=3.3
.param ibias=2e-6

* The supply steps down by step_depth at step_down and back at step_up, with edges of step_edge. Operating points take its dc value.
.param step_depth=0.2
.param step_edge=1u
.param step_down=20u
.param step_up=1220u
.param run_time=2420u
.csparam step_depth={step_depth}
.csparam step_down={step_down}
.csparam step_up={step_up}
.csparam run_time={run_time}
vdd vdd 0 dc {vdd} pwl(0 {vdd} {step_down} {vdd} {step_down + step_edge} {vdd - step_depth} {step_up} {vdd - step_depth} {step_up + step_edge} {vdd})
.include front_circuit.sp

.control
set bench_codes = ( $&zero_code )
.include supply_step_measure.sp
.endc

.end
