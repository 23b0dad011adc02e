* three segments and one bit of a DAC with their decoder, and one device of the front end
.subckt small_dac VDD VSS BLEED DUMP CODE0 CODE1 OUT C1
X0 BLEED on1 d1 VSS sg13_hv_nmos w=1u l=0.5u
X1 DUMP off1 d1 VSS sg13_hv_nmos w=1u l=0.5u
X2 BLEED on2 d2 VSS sg13_hv_nmos w=1u l=0.5u
X3 DUMP off2 d2 VSS sg13_hv_nmos w=1u l=0.5u
X4 BLEED on3 d3 VSS sg13_hv_nmos w=1u l=0.5u
X5 DUMP off3 d3 VSS sg13_hv_nmos w=1u l=0.5u
X6 BLEED onb0 db0 VSS sg13_hv_nmos w=1u l=0.5u
X7 DUMP offb0 db0 VSS sg13_hv_nmos w=1u l=0.5u
X8 d1 gdac VSS VSS sg13_hv_nmos w=1u l=86u
X9 off1 row1 VSS VSS sg13_hv_nmos w=1u l=0.5u
X10 on1 off1 VDD VDD sg13_hv_pmos w=2u l=0.5u
X11 offb0 CODE0 mg1an VSS sg13_hv_nmos w=1u l=0.5u
X12 mg1an cp1 VSS VSS sg13_hv_nmos w=1u l=0.5u
X13 OUT C1 VDD VDD sg13_hv_pmos w=23u l=40u
.ends small_dac
