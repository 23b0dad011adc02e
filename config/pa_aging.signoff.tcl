# figures of the extracted pa-aging block that the sizing report compares with
set run {the signoff run of .ci/run on main 0c084f3 (dc testbench, nominal corners and the 40 samples of pair_offset at tt)}
set s_bjt_tt 144.339
set s_bjt_slow_hot 126.224
set s_bjt_fast_cold 162.609
set offset_sigma_tt 0.33782
set offset_samples_tt 40
