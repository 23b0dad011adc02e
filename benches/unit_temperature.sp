dac unit against its reference diode, with the unit 1 K warmer in the second point

.lib cornerMOShv.lib mos_tt
.param rise=0

vdd vdd 0 3.3
iref vdd gdac 1.91n
xdiode gdac gdac 0 0 sg13_hv_nmos w=1u l=86u
xunit drain gdac 0 0 sg13_hv_nmos w=1u l=86u trise={rise}
vdrain vdd drain 0

.control
op
print i(vdrain)
alterparam rise = 1
reset
op
print i(vdrain)
.endc

.end
