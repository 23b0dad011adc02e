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

* The direct Newton start of an operating point fails here, and in some samples it leaves a singular matrix at the inner nodes of an npn13G2 dummy, whose terminals are all on VSS, so that gmin stepping fails too. Each of the three settings below cured some failing runs of the extracted core and not others, and together they converged in every run tried. The 1 TOhm shunt on every node moves the balance by well under 0.1 mK at the output node.
.option rshunt=1e12 noopiter gmin=1e-13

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
