* a transient keeps the supply, the output and each unit's junction voltages
set vbe_key = "[vbe]"
set vbc_key = "[vbc]"
save v(vdd) v(vout)
foreach unit $q1_units $q2_units
save @$unit$vbe_key @$unit$vbc_key
end
