bias unit and DAC reference mirror against their diodes, with each output 1 K warmer in the second point

.lib cornerMOShv.lib mos_tt
.param rise=0

vdd vdd 0 3.3

* bias group: a diode of four 4 um / 8 um units at IBIAS and one device of four units with its drain at 1 V
ibias vdd ibias 2u
xbias1 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias2 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias3 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xbias4 ibias ibias 0 0 sg13_hv_nmos w=4u l=8u
xsink1 sink ibias 0 0 sg13_hv_nmos w=4u l=8u trise={rise}
xsink2 sink ibias 0 0 sg13_hv_nmos w=4u l=8u trise={rise}
xsink3 sink ibias 0 0 sg13_hv_nmos w=4u l=8u trise={rise}
xsink4 sink ibias 0 0 sg13_hv_nmos w=4u l=8u trise={rise}
vsink sink 0 1

* the DAC's PMOS reference mirror: two 8 um / 40 um diodes sharing IBIAS and their copy into a node 1.5 V above VSS
iref pref 0 2u
xrp1 pref pref vdd vdd sg13_hv_pmos w=8u l=40u
xrp2 pref pref vdd vdd sg13_hv_pmos w=8u l=40u
xrpout copy pref vdd vdd sg13_hv_pmos w=8u l=40u trise={rise}
vcopy copy 0 1.5

.control
op
print i(vsink) i(vcopy)
alterparam rise = 1
reset
op
print i(vsink) i(vcopy)
.endc

.end
