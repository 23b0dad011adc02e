* VCE of every unit over the transient, as vectors vce_1, vce_2, ... named in vce_names
set vce_names = ( )
let unit_index = 0
foreach unit $q1_units $q2_units
let unit_index = unit_index + 1
let vce_{$&unit_index} = @$unit$vbe_key - @$unit$vbc_key
set vce_names = ( $vce_names vce_{$&unit_index} )
end
