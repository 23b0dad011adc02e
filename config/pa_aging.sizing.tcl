# hand-set starting point; the sizing tool will later write this file
set config pa_aging
set kit ihp-sg13g2
set front_cell dtmon_pa_aging_front

set units_per_side 12
set units_per_quad 4

set ibias 2e-6
set tail_units 7
set offset_stack 5
set base_units 1

set nmos_w 2
set nmos_l 4
set pmos_w 23
set pmos_l 40
set mirror_nmos_w 20
set mirror_nmos_l 40

set re_w 1.5
set re_l 41.1
set re_segments 1
set rx_w 0.5
set rx_l 48
set rx_segments 12

set ilsb 2.2e-9
set zero_code 181

set follower_tail_units 1
set follower_input_w 2
set follower_input_l 1
set follower_load_w 2
set follower_load_l 2
