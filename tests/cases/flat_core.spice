* test input: a flat core as an extraction writes it, two units a side, with dummies and wire pieces
.subckt dtmon_test_core VDD VSS IBIAS BLEED OUT
X0 VSS VSS VSS VSS npn13g2 nx=1
X7 c1__3 vb e1 VSS npn13g2 nx=1
X2 BLEED__1 vb__2 e2 VSS npn13g2 nx=1
X3 c1 vb e1__4 VSS npn13g2 nx=1
X1 VSS VSS VSS VSS npn13g2 nx=1
X4 bleed vb e2 VSS npn13g2
+ nx=1
X5 c1 IBIAS VSS VSS sg13_hv_nmos w=2u l=4u
.ends dtmon_test_core
