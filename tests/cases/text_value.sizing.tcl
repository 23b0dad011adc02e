# test input, not a sizing of the design
set config pa_aging
set kit ihp-sg13g2
set core_cell dtmon_pa_aging_core

set units_per_side 8
set units_per_quad 4

set ibias 2e-6
set tail_units 2
set offset_stack 15
set replica_units 1

set nmos_w 2
set nmos_l 4
set pmos_w four
set pmos_l 5
set mirror_nmos_w 2
set mirror_nmos_l 10

set res_w 0.5
set res_l 48
set re_segments 1
set rx_segments 6

set ilsb 7.1e-10
set zero_code 188
