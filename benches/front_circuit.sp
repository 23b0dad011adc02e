* circuit of every testbench of the front end; each deck sets vdd and ibias and draws its own supply

* bench constants, equal to those of config/pa_aging.sizing.tcl
.param ibias_nominal=2e-6
.param ilsb=1.89394e-9
.param zero_code=96
.param dac_ref_units=528

* The DAC is mirrored from IBIAS, so its stand-in scales with IBIAS when a run moves it.
.param ilsb_scaled={ilsb * ibias / ibias_nominal}
.csparam ilsb={ilsb_scaled}
.csparam zero_code={zero_code}
.csparam dac_ref_units={dac_ref_units}

* The balance search takes the specification's step as its first estimate of how far T_bal moves per code.
.csparam step_guess=0.02

* The bench drops the npn13G2 dummies, whose terminals all lie on VSS, from the netlist (benches/run.tcl). The direct Newton start of an operating point fails here, so it is skipped (noopiter). With gmin at 1e-13 one sample of 40 at tt still failed its gmin stepping on the extracted 48-unit front end, and 1e-12 cured it without failing others. The 1 TOhm shunt on every node moves the balance by well under 0.1 mK at the core output.
.option rshunt=1e12 noopiter gmin=1e-12

* Transients integrate by Gear's method. With the trapezoidal rule the supply ramp at slow_hot stopped at 0.53 V on "timestep too small" in an npn13G2 unit of the extracted netlist.
.option method=gear

* The bias group's sinks of the DAC reference and the dump bias draw from VDD here, in place of the DAC's PMOS diodes about a VSG below it.
xdut vdd 0 ibias bleed vout vdd vdd dtmon_pa_aging_front
cload vout 0 10p

* bench elements: an ideal bias source, and a sink of code x ilsb on BLEED in place of the DAC
* The sink's current is set by idac into a noiseless 1 Ohm resistor. It falls off as BLEED nears VSS, as the current of a DAC unit does when its drain reaches its source, so that the stand-in cannot drag the Q2 collector below VSS while the supply ramps.
ibias vdd ibias {ibias}
idac 0 dacset 0
rdacset dacset 0 1 noisy=0
bdac bleed 0 i = v(dacset) * (1 - exp(-max(v(bleed), 0) / 0.026))
