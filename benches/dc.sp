dc testbench of the dtmon pa-aging core, short form

.param vdd=3.3

* bench constants, equal to those of config/pa_aging.sizing.tcl
.param ibias=2e-6
.param ibias_nominal=2e-6
.param ilsb=7.1e-10
.param zero_code=188

* The DAC is mirrored from IBIAS, so its stand-in scales with IBIAS when a run moves it.
.csparam ilsb={ilsb * ibias / ibias_nominal}
.csparam zero_code={zero_code}

* The npn13G2 dummies, with every terminal on VSS, leave internal nodes from which gmin stepping cannot always start. A 1 TOhm shunt on every node and a gmin of 1e-13 S let all 40 extracted mismatch samples at fast_cold converge, where up to a quarter failed before. The shunt moves the balance by well under 0.1 mK at the output node.
.option rshunt=1e12 gmin=1e-13

vdd vdd 0 {vdd}
xdut vdd 0 ibias bleed out dtmon_pa_aging_core
cout out 0 30f

* bench elements: an ideal bias source, and an ideal sink of code x ilsb on BLEED in place of the DAC
ibias vdd ibias {ibias}
idac bleed 0 0

.control
.include dc_measure.sp
echo "ops = $&ops"
.endc

.end
