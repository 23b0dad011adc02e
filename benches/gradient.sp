gradient testbench of the dtmon pa-aging block

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include block_circuit.sp

.control
.include gradient_measure.sp
echo "ops = $&ops"
.endc

.end
