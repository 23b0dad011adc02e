* test input: a flat block as an extraction writes it, two units a side, with BLEED an inner net
.subckt dtmon_test_block VDD VSS IBIAS VOUT
X0 VSS VSS VSS VSS npn13g2 nx=1
X1 xfront_c1__3 xfront_vb xfront_e1 VSS npn13g2 nx=1
X2 bleed xfront_vb__2 xfront_e2 VSS npn13g2 nx=1
X3 xfront_c1 xfront_vb xfront_e1__4 VSS npn13g2 nx=1
X4 bleed xfront_vb xfront_e2 VSS npn13g2 nx=1
X5 xfront_c1 IBIAS VSS VSS sg13_hv_nmos w=2u l=4u
.ends dtmon_test_block
