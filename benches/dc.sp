dc testbench of the dtmon pa-aging front end, short form

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include front_circuit.sp

.control
.include dc_measure.sp
echo "ops = $&ops"
.endc

.end
