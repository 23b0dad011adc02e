* figures, each printed only when the balance points that it rests on were found
.include bench_run.sp
if dc_found_zero
echo "offset_k = $&dc_t_zero"
if mismatch_sample eq 0
echo "sens_v_per_k = $&dc_sens"
end
else
echo "dc: offset_k and sens_v_per_k not measured, the zero code did not balance"
end

* large-signal thermal transconductance of the pair, from the two lowest balanced codes
if dc_found_0 and dc_found_zero and dc_t_zero gt dc_t_0
let dc_s_bjt = 1e9 * zero_code * ilsb / (dc_t_zero - dc_t_0)
echo "s_bjt_na_per_k = $&dc_s_bjt"
else
echo "dc: s_bjt_na_per_k not measured, code 0 or the zero code did not balance"
end

* each side of the balance window, and the smaller of the two
if dc_found_0 and dc_found_1023
let dc_low_headroom = -dc_t_0
let dc_high_headroom = dc_t_1023 - dc_span
let dc_headroom = (dc_low_headroom lt dc_high_headroom) ? dc_low_headroom : dc_high_headroom
let dc_idd = 1e6 * ((dc_idd_0 gt dc_idd_1023) ? dc_idd_0 : dc_idd_1023)
let dc_vce = (dc_vce_0 gt dc_vce_1023) ? dc_vce_0 : dc_vce_1023
echo "headroom_k = $&dc_headroom"
echo "low_headroom_k = $&dc_low_headroom"
echo "high_headroom_k = $&dc_high_headroom"
if mismatch_sample eq 0
let dc_idd_low = 1e6 * dc_idd_0
let dc_idd_high = 1e6 * dc_idd_1023
echo "dc: supply current $&dc_idd_low uA at code 0, $&dc_idd_high uA at code 1023"
echo "idd_ua = $&dc_idd"
echo "vce_max_v = $&dc_vce"
end
else
echo "dc failed: headroom_k, low_headroom_k, high_headroom_k, idd_ua and vce_max_v not measured, code 0 or code 1023 did not balance"
end

* A mismatch sample needs only offset_k and the three headroom figures, whose rows alone take samples.
if mismatch_sample
echo "dc: mismatch sample, sens_v_per_k, idd_ua, vce_max_v and ctr_db not measured"
end
let dc_shift = 0
if dc_found_target and dc_found_common
let dc_shift = abs(dc_t_common - dc_t_target)
end
if mismatch_sample eq 0 and dc_shift gt 0
let dc_ctr = 20 * log10(dc_common / dc_shift)
echo "ctr_db = $&dc_ctr"
end
if mismatch_sample eq 0 and dc_shift eq 0
echo "dc: ctr_db not measured, the code for $&dc_span K did not balance both without and with the common shift, or T_bal did not move"
end
