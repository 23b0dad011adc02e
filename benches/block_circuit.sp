* circuit of the testbenches of the whole block; each deck sets vdd and ibias and draws its own supply

* The stripped DAC needs no direct Newton start, and the clamp on the core
* output keeps every change of code and temperature within a few Newton
* iterations of the previous point.
.option klu rshunt=1e12 noopiter gmin=1e-12 reltol=1e-5

xdut vdd 0 ibias vout code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 dtmon_pa_aging
ibias vdd ibias {ibias}

* The code inputs drive only the decoder, which the bench strips, so they are grounded.
vcode9 code9 0 0
vcode8 code8 0 0
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* path sources, switch gates, transducer temperatures and the clamp, written by benches/dac.tcl
.include dac_elements.sp
