* bench elements: the estimated white noise of the DAC, injected at BLEED
* The thermal noise current of rdacnoise, held at 27 C, flows through vdacnoise and is copied into BLEED by fdacnoise. None of the three carries a DC current. noise_measure.sp sets rdacnoise for each code, and vdacnoise is the input source that ngspice's noise analysis asks for.
rdacnoise dacnoise 0 1e30 temp=27
vdacnoise dacnoise 0 dc 0 ac 1
fdacnoise bleed 0 vdacnoise 1
