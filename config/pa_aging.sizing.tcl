# hand-set starting point; the sizing tool will later write this file
set config pa_aging
set kit ihp-sg13g2
set top_cell dtmon_pa_aging
set front_cell dtmon_pa_aging_front

set units_per_side 48
set units_per_quad 4

set ibias 2e-6
set tail_units 7
set offset_stack 11
set base_units 1

set nmos_w 4
set nmos_l 8
set bias_units 4
set pmos_w 23
set pmos_l 40
set mirror_nmos_w 20
set mirror_nmos_l 40
set mirror_fingers 4
set mirror_nmos_fingers 4

set re_w 1.5
set re_l 10.07
set re_segments 4
set rx_w 0.5
set rx_l 48
set rx_segments 12

set ilsb 1.89394e-09
set zero_code 96

set follower_tail_units 1
set follower_input_w 2
set follower_input_l 1
set follower_load_w 2
set follower_load_l 2

set dac_cell dtmon_pa_aging_dac
set dac_bits 10
set dac_binary_bits 2
set dac_segments 255
set dac_segment_units 4
set dac_unit_w 1
set dac_unit_l 86
set dac_ref_units 528
set dac_ref_diodes 2
set iref 1e-06
set ios 1.81818e-07
set dac_mirror_w 8
set dac_mirror_l 40
set dac_switch_w 1
set dac_switch_l 0.5
set logic_nmos_w 1
set logic_nmos_l 0.5
set logic_pmos_w 2
set logic_pmos_l 0.5
set dump_units 1
set dump_pmos_w 8
