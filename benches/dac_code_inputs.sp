* CODE9 to CODE0 at VSS or VDD, as the select sources say
vselect9 select9 0 0
bcode9 code9 0 v = v(vdd) * v(select9)
vselect8 select8 0 0
bcode8 code8 0 v = v(vdd) * v(select8)
vselect7 select7 0 0
bcode7 code7 0 v = v(vdd) * v(select7)
vselect6 select6 0 0
bcode6 code6 0 v = v(vdd) * v(select6)
vselect5 select5 0 0
bcode5 code5 0 v = v(vdd) * v(select5)
vselect4 select4 0 0
bcode4 code4 0 v = v(vdd) * v(select4)
vselect3 select3 0 0
bcode3 code3 0 v = v(vdd) * v(select3)
vselect2 select2 0 0
bcode2 code2 0 v = v(vdd) * v(select2)
vselect1 select1 0 0
bcode1 code1 0 v = v(vdd) * v(select1)
vselect0 select0 0 0
bcode0 code0 0 v = v(vdd) * v(select0)
