* test input: pieces of one net joined by 1 mOhm, as the extraction writes a piece of no resistance, beside resistors just under and at 10 mOhm and one of 1 mOhm between two nets
.subckt joined VDD VSS OUT
X0 d1__a_1 gdac__a_2 VSS VSS sg13_hv_nmos w=1u l=86u
X1 gdac gdac VSS VSS sg13_hv_nmos w=1u l=86u
X2 bleed__a_3 on1 d1__a_4 VSS sg13_hv_nmos w=1u l=0.5u
R0 gdac gdac__a_2 0.01
R1 d1__a_1 d1__a_4 0.001
R2 d1__a_4 d1 0.0099
R3 bleed bleed__a_3 0.001
R4 bleed out 0.001
R5 d1 bleed__a_3 500
.ends joined
