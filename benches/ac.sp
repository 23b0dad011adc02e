ac testbench of the dtmon pa-aging front end, short form

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include front_circuit.sp

* bench element: a one-LSB step of the bleed current, from half an LSB above the balancing current to half an LSB below, so that VOUT rises through VDD/2
.param step_at=20u
.csparam step_at={step_at}
istep bleed 0 dc 0 ac 1 pulse({ilsb_scaled / 2} {-ilsb_scaled / 2} {step_at} 10n 10n 1 2)

.control
set bench_codes = ( $&zero_code )
let ac_small_signal = 0
.include ac_measure.sp
.endc

.end
