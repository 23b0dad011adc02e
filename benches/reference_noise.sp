noise of the DAC's units and reference at code 1023, once outside CI

* Only the units and the reference are drawn. At code 1023 every unit sinks
* from BLEED, the switches sit in series as cascodes and the decoder holds
* still, so they add no noise of their own. The 1023 units, the 528
* units of the diode and the four units of each of the bias group's diode
* and reference sink are each one kit device with m, which ngspice scales
* exactly, so that this deck stays small enough for the noise analysis's
* own operating point to converge.
.param ibias=2e-6
.option rshunt=1e12 noopiter gmin=1e-13

vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias {ibias}
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=8u m=4
xrn pref ibias 0 0 sg13_hv_nmos w=4u l=8u m=4
xrp1 pref pref vdd vdd sg13_hv_pmos w=8u l=40u
xrp2 pref pref vdd vdd sg13_hv_pmos w=8u l=40u
xrpout gdac pref vdd vdd sg13_hv_pmos w=8u l=40u
xref gdac gdac 0 0 sg13_hv_nmos w=1u l=86u m=528
xunits bleed gdac 0 0 sg13_hv_nmos w=1u l=86u m=1023

* BLEED at the Q2 collector voltage, with its current turned into a voltage of 1 V/A
icollector collector 0 {7 * ibias / 2}
xcollector collector collector vdd vdd sg13_hv_pmos w=23u l=40u
ecollector sense 0 collector 0 1
vsense sense bleed 0
hout out 0 vsense 1
rout out 0 1k

.control
set wr_vecnames
set wr_singlescale
op
let full = i(vsense)
echo "reference_noise: full scale $&full"
noise v(out) vdd dec 20 1 10k
setplot previous
wrdata reference_noise.txt onoise_spectrum
.endc

.end
