* circuit of every testbench of the DAC; each deck sets vdd and ibias and draws its own supply

* bench constants, equal to those of config/pa_aging.sizing.tcl
.param ibias_nominal=2e-6
.param tail_units=7

* The Q2 collector carries half the tail current at balance.
.param collector_current={tail_units * ibias / 2}

* The supply also feeds IBIAS and the collector diode, so the DAC's own supply current is the rest.
.csparam bench_supply={ibias + collector_current}

* The operating point of about 4,500 devices takes gmin stepping, and KLU
* cut its time to a fifth of the sparse solver's. The direct Newton start
* fails on the whole DAC after 100 iterations, so it is skipped (noopiter).
* The 1 TOhm shunt on every node ties the decoder's series nodes, which
* float in an off stack, and moves a segment's weight by under 1e-3 of an LSB.
.option klu rshunt=1e12 noopiter

xdut vdd 0 pref bleed dump code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dtmon_pa_aging_dac

* The front end's bias group sinks the DAC's reference current from PREF. Its diode and that sink are drawn here, four units each of the group's unit size.
ibias vdd ibias {ibias}
xbias1 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias2 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias3 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias4 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xrn1 pref ibias 0 0 sg13_hv_nmos w=4u l=8u
xrn2 pref ibias 0 0 sg13_hv_nmos w=4u l=8u
xrn3 pref ibias 0 0 sg13_hv_nmos w=4u l=8u
xrn4 pref ibias 0 0 sg13_hv_nmos w=4u l=8u

* BLEED and the dump node are held at the Q2 collector voltage, taken from a diode of M2a's size at the collector current.
icollector collector 0 {collector_current}
xcollector collector collector vdd vdd sg13_hv_pmos w=23u l=40u
ebleed bleed 0 collector 0 1
edump dump 0 collector 0 1

* code inputs, each VDD times its select source
.include dac_code_inputs.sp
