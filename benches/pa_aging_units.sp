* written by benches/units.tcl from the schematic netlist; signoff runs of the dc bench write their own from the netlist under test
set q1_units = ( q.xdut.xq1_1.xu1.qnpn13g2 q.xdut.xq1_1.xu2.qnpn13g2 q.xdut.xq1_1.xu3.qnpn13g2 q.xdut.xq1_1.xu4.qnpn13g2 q.xdut.xq1_2.xu1.qnpn13g2 q.xdut.xq1_2.xu2.qnpn13g2 q.xdut.xq1_2.xu3.qnpn13g2 q.xdut.xq1_2.xu4.qnpn13g2 q.xdut.xq1_3.xu1.qnpn13g2 q.xdut.xq1_3.xu2.qnpn13g2 q.xdut.xq1_3.xu3.qnpn13g2 q.xdut.xq1_3.xu4.qnpn13g2 )
set q2_units = ( q.xdut.xq2_1.xu1.qnpn13g2 q.xdut.xq2_1.xu2.qnpn13g2 q.xdut.xq2_1.xu3.qnpn13g2 q.xdut.xq2_1.xu4.qnpn13g2 q.xdut.xq2_2.xu1.qnpn13g2 q.xdut.xq2_2.xu2.qnpn13g2 q.xdut.xq2_2.xu3.qnpn13g2 q.xdut.xq2_2.xu4.qnpn13g2 q.xdut.xq2_3.xu1.qnpn13g2 q.xdut.xq2_3.xu2.qnpn13g2 q.xdut.xq2_3.xu3.qnpn13g2 q.xdut.xq2_3.xu4.qnpn13g2 )
