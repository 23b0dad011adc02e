* signoff's netlist of the cell, in the form that it writes

.subckt top VSS
X0 xfront_c1__c1t0 xfront_g__gt1 VSS__label11xt3 VSS__label11xt4 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=20u pre_layout=0
X1 xfront_a__at0 xfront_b__bt1 VSS rppd l=48u w=0.5u
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 xfront_c1 xfront_vb xfront_e1 VSS npn13g2 nx=1
R0 xfront_c1__c1t0 xfront_c1 10
.ends top
