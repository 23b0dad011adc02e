* test input: a flat block as an extraction writes it, with one DAC segment and bit, a gate line in two pieces and the core output
.subckt dtmon_test_block VDD VSS IBIAS VOUT
X0 xdac_d1__a_1 xdac_gdac__a_2 VSS VSS sg13_hv_nmos w=1u l=86u
X1 xdac_gdac xdac_gdac VSS VSS sg13_hv_nmos w=1u l=86u
X2 xdac_db0 xdac_gdac__a_2 VSS VSS sg13_hv_nmos w=1u l=86u
R0 xdac_gdac xdac_gdac__a_2 140
R1 xdac_d1 xdac_d1__a_1 7
R2 bleed bleed__a_3 12
X3 bleed__a_3 xdac_on1 xdac_d1 VSS sg13_hv_nmos w=1u l=0.5u
X4 xdac_dump xdac_off1 xdac_d1 VSS sg13_hv_nmos w=1u l=0.5u
X5 bleed xdac_onb0 xdac_db0 VSS sg13_hv_nmos w=1u l=0.5u
X6 xdac_dump xdac_offb0 xdac_db0 VSS sg13_hv_nmos w=1u l=0.5u
X7 xfront_out bleed VDD VDD sg13_hv_pmos w=1u l=1u
C0 xdac_gdac VSS 2.1f
.ends dtmon_test_block
