dnl testbench of the dtmon pa-aging DAC, short form

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include dac_circuit.sp

.control
.include dnl_measure.sp
echo "ops = $&ops"
.endc

.end
