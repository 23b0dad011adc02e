* two segments and one bit of a DAC, as an extraction writes them
.subckt small_dac VDD VSS BLEED DUMP
X0 BLEED__label1xt0 on1 d1__a_10_20t0 VSS sg13_hv_nmos w=1u l=0.5u
X1 d1__a_10_20t1 off1 DUMP VSS sg13_hv_nmos w=1u l=0.5u
X2 BLEED on2 d2 VSS sg13_hv_nmos w=1u l=0.5u
X3 DUMP__label2xt3 off2 d2 VSS sg13_hv_nmos w=1u l=0.5u
X4 BLEED onb0 db0 VSS sg13_hv_nmos w=1u l=0.5u
X5 DUMP offb0 db0 VSS sg13_hv_nmos w=1u l=0.5u
X6 d1__a_10_20t0 gdac VSS VSS sg13_hv_nmos w=4u l=14u
X7 off1 on1 VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends small_dac
