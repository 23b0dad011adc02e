* a DAC cell with its reference sink still on the IBIAS gate line, for the netlist test of the bias group
.subckt dtmon_pa_aging_dac VDD VSS PREF BLEED DUMP CODE0
xmrn PREF IBIAS VSS VSS sg13_hv_nmos w=4u l=8u
xmrp1 PREF PREF VDD VDD sg13_hv_pmos w=8u l=40u
xmrpout GDAC PREF VDD VDD sg13_hv_pmos w=8u l=40u
xmref1 GDAC GDAC VSS VSS sg13_hv_nmos w=1u l=86u
.ends dtmon_pa_aging_dac
