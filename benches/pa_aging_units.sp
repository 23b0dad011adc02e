* written by benches/units.tcl from the schematic netlist; signoff runs of the dc bench write their own from the netlist under test
set q1_units = ( q.xdut.xq1_1.xu1.qnpn13g2 q.xdut.xq1_1.xu2.qnpn13g2 q.xdut.xq1_1.xu3.qnpn13g2 q.xdut.xq1_1.xu4.qnpn13g2 q.xdut.xq1_2.xu1.qnpn13g2 q.xdut.xq1_2.xu2.qnpn13g2 q.xdut.xq1_2.xu3.qnpn13g2 q.xdut.xq1_2.xu4.qnpn13g2 q.xdut.xq1_3.xu1.qnpn13g2 q.xdut.xq1_3.xu2.qnpn13g2 q.xdut.xq1_3.xu3.qnpn13g2 q.xdut.xq1_3.xu4.qnpn13g2 q.xdut.xq1_4.xu1.qnpn13g2 q.xdut.xq1_4.xu2.qnpn13g2 q.xdut.xq1_4.xu3.qnpn13g2 q.xdut.xq1_4.xu4.qnpn13g2 q.xdut.xq1_5.xu1.qnpn13g2 q.xdut.xq1_5.xu2.qnpn13g2 q.xdut.xq1_5.xu3.qnpn13g2 q.xdut.xq1_5.xu4.qnpn13g2 q.xdut.xq1_6.xu1.qnpn13g2 q.xdut.xq1_6.xu2.qnpn13g2 q.xdut.xq1_6.xu3.qnpn13g2 q.xdut.xq1_6.xu4.qnpn13g2 q.xdut.xq1_7.xu1.qnpn13g2 q.xdut.xq1_7.xu2.qnpn13g2 q.xdut.xq1_7.xu3.qnpn13g2 q.xdut.xq1_7.xu4.qnpn13g2 q.xdut.xq1_8.xu1.qnpn13g2 q.xdut.xq1_8.xu2.qnpn13g2 q.xdut.xq1_8.xu3.qnpn13g2 q.xdut.xq1_8.xu4.qnpn13g2 q.xdut.xq1_9.xu1.qnpn13g2 q.xdut.xq1_9.xu2.qnpn13g2 q.xdut.xq1_9.xu3.qnpn13g2 q.xdut.xq1_9.xu4.qnpn13g2 q.xdut.xq1_10.xu1.qnpn13g2 q.xdut.xq1_10.xu2.qnpn13g2 q.xdut.xq1_10.xu3.qnpn13g2 q.xdut.xq1_10.xu4.qnpn13g2 q.xdut.xq1_11.xu1.qnpn13g2 q.xdut.xq1_11.xu2.qnpn13g2 q.xdut.xq1_11.xu3.qnpn13g2 q.xdut.xq1_11.xu4.qnpn13g2 q.xdut.xq1_12.xu1.qnpn13g2 q.xdut.xq1_12.xu2.qnpn13g2 q.xdut.xq1_12.xu3.qnpn13g2 q.xdut.xq1_12.xu4.qnpn13g2 )
set q2_units = ( q.xdut.xq2_1.xu1.qnpn13g2 q.xdut.xq2_1.xu2.qnpn13g2 q.xdut.xq2_1.xu3.qnpn13g2 q.xdut.xq2_1.xu4.qnpn13g2 q.xdut.xq2_2.xu1.qnpn13g2 q.xdut.xq2_2.xu2.qnpn13g2 q.xdut.xq2_2.xu3.qnpn13g2 q.xdut.xq2_2.xu4.qnpn13g2 q.xdut.xq2_3.xu1.qnpn13g2 q.xdut.xq2_3.xu2.qnpn13g2 q.xdut.xq2_3.xu3.qnpn13g2 q.xdut.xq2_3.xu4.qnpn13g2 q.xdut.xq2_4.xu1.qnpn13g2 q.xdut.xq2_4.xu2.qnpn13g2 q.xdut.xq2_4.xu3.qnpn13g2 q.xdut.xq2_4.xu4.qnpn13g2 q.xdut.xq2_5.xu1.qnpn13g2 q.xdut.xq2_5.xu2.qnpn13g2 q.xdut.xq2_5.xu3.qnpn13g2 q.xdut.xq2_5.xu4.qnpn13g2 q.xdut.xq2_6.xu1.qnpn13g2 q.xdut.xq2_6.xu2.qnpn13g2 q.xdut.xq2_6.xu3.qnpn13g2 q.xdut.xq2_6.xu4.qnpn13g2 q.xdut.xq2_7.xu1.qnpn13g2 q.xdut.xq2_7.xu2.qnpn13g2 q.xdut.xq2_7.xu3.qnpn13g2 q.xdut.xq2_7.xu4.qnpn13g2 q.xdut.xq2_8.xu1.qnpn13g2 q.xdut.xq2_8.xu2.qnpn13g2 q.xdut.xq2_8.xu3.qnpn13g2 q.xdut.xq2_8.xu4.qnpn13g2 q.xdut.xq2_9.xu1.qnpn13g2 q.xdut.xq2_9.xu2.qnpn13g2 q.xdut.xq2_9.xu3.qnpn13g2 q.xdut.xq2_9.xu4.qnpn13g2 q.xdut.xq2_10.xu1.qnpn13g2 q.xdut.xq2_10.xu2.qnpn13g2 q.xdut.xq2_10.xu3.qnpn13g2 q.xdut.xq2_10.xu4.qnpn13g2 q.xdut.xq2_11.xu1.qnpn13g2 q.xdut.xq2_11.xu2.qnpn13g2 q.xdut.xq2_11.xu3.qnpn13g2 q.xdut.xq2_11.xu4.qnpn13g2 q.xdut.xq2_12.xu1.qnpn13g2 q.xdut.xq2_12.xu2.qnpn13g2 q.xdut.xq2_12.xu3.qnpn13g2 q.xdut.xq2_12.xu4.qnpn13g2 )
