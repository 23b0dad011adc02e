dnl testbench of the dtmon pa-aging DAC, long form with the carry check

.param vdd=3.3
.param ibias=2e-6

vdd vdd 0 {vdd}
.include dac_circuit.sp

.control
.include dnl_measure.sp

* DAC current at both codes of three carries, for the comparison with the composed step
* The currents go to a file with 12 digits, because echo prints 6, which
* would resolve a carry's step only to 0.005 LSB.
set numdgt = 12
echo "* DAC current into BLEED at each code" > carry_currents.txt
foreach code 255 256 511 512 767 768
  let dnl_code = $code
  .include dnl_code.sp
  op
  let ops = ops + 1
  let dnl_bleed = -i(ebleed)
  echo "code $code" >> carry_currents.txt
  print dnl_bleed >> carry_currents.txt
end
echo "ops = $&ops"
.endc

.end
