* two npn13G2 units at unequal collector voltages, with the nodes and sources that benches/dc_point.sp drives
.param ilsb=1e-9
.csparam ilsb={ilsb}
vdd vdd 0 3.3
vhigh high 0 1.4
vlow low 0 0.9
vbase base 0 0.75
xhigh high base 0 0 npn13G2
xlow low base 0 0 npn13G2
rout vdd vout 1k
idac vout 0 0
