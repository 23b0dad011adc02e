bias unit, DAC reference mirror and load mirrors against their diodes, R_E and a base-reference chain, with each warmed device 1 K warmer in the second point

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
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

* load mirror M1: a diode of four 5.75 um / 40 um fingers at the Q1 branch's 8 uA and a copy into 1.5 V below VDD, and a second diode warmed with the copy for its gate-source voltage
iload load 0 8u
xload1 load load vdd vdd sg13_hv_pmos w=5.75u l=40u
xload2 load load vdd vdd sg13_hv_pmos w=5.75u l=40u
xload3 load load vdd vdd sg13_hv_pmos w=5.75u l=40u
xload4 load load vdd vdd sg13_hv_pmos w=5.75u l=40u
xcopy1 out load vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xcopy2 out load vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xcopy3 out load vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xcopy4 out load vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
vout out 0 1.8
iwarm warm 0 8u
xwarm1 warm warm vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xwarm2 warm warm vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xwarm3 warm warm vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}
xwarm4 warm warm vdd vdd sg13_hv_pmos w=5.75u l=40u trise={rise}

* output mirror M3: a diode of four 5 um / 40 um fingers at 7 uA and a copy with its drain at 1 V
in3 vdd n3 7u
xn3a1 n3 n3 0 0 sg13_hv_nmos w=5u l=40u
xn3a2 n3 n3 0 0 sg13_hv_nmos w=5u l=40u
xn3a3 n3 n3 0 0 sg13_hv_nmos w=5u l=40u
xn3a4 n3 n3 0 0 sg13_hv_nmos w=5u l=40u
xn3b1 n3out n3 0 0 sg13_hv_nmos w=5u l=40u trise={rise}
xn3b2 n3out n3 0 0 sg13_hv_nmos w=5u l=40u trise={rise}
xn3b3 n3out n3 0 0 sg13_hv_nmos w=5u l=40u trise={rise}
xn3b4 n3out n3 0 0 sg13_hv_nmos w=5u l=40u trise={rise}
vn3out n3out 0 1

* one R_E segment at the side current, warmed with the copies
ire 0 re 7u
xre re 0 0 rppd w=1.5u l=10.07u trise={rise}

* one base-reference chain, twelve segments at its 1 uA
irx 0 rx 1u
xrx1 rx rx1 0 rppd w=0.5u l=48u
xrx2 rx1 rx2 0 rppd w=0.5u l=48u
xrx3 rx2 rx3 0 rppd w=0.5u l=48u
xrx4 rx3 rx4 0 rppd w=0.5u l=48u
xrx5 rx4 rx5 0 rppd w=0.5u l=48u
xrx6 rx5 rx6 0 rppd w=0.5u l=48u
xrx7 rx6 rx7 0 rppd w=0.5u l=48u
xrx8 rx7 rx8 0 rppd w=0.5u l=48u
xrx9 rx8 rx9 0 rppd w=0.5u l=48u
xrx10 rx9 rx10 0 rppd w=0.5u l=48u
xrx11 rx10 rx11 0 rppd w=0.5u l=48u
xrx12 rx11 0 0 rppd w=0.5u l=48u

.control
set numdgt=8
op
print i(vsink) i(vcopy) i(vout) i(vn3out) v(vdd)-v(load) v(vdd)-v(warm) v(re) v(rx)
alterparam rise = 1
reset
op
print i(vsink) i(vcopy) i(vout) i(vn3out) v(vdd)-v(load) v(vdd)-v(warm) v(re) v(rx)
.endc

.end
