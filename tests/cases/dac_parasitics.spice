* a piece of an extracted DAC with wire resistance and capacitance
.subckt small_dac VDD VSS BLEED
X0 d1__a_1 gdac__a_2 VSS__label1xt0 VSS__label1xt1 sg13_hv_nmos w=1u l=86u
R0 VSS__label1xt0 VSS__label1xt1 12.5
R1 VSS VSS__label1xt0 3.1
R2 gdac gdac__a_2 140
R3 on1__a_5 on1 80
C0 d1__a_1 VSS 2.1f
C1 on1 VSS 0.5f
X1 BLEED on1__a_5 d1 VSS__label1xt1 sg13_hv_nmos w=1u l=0.5u
R4 d1 d1__a_1 7
.ends small_dac
