noise of the transducer pair alone, against the hand estimate

* bench constants, equal to those of config/pa_aging.sizing.tcl
.param units_per_side=48
.param tail_units=7
.param ibias=2e-6
.param re_w=1.5u
.param re_l=10.07u
.param re_segments=4

* The pair as in the front end, with an ideal tail and its collectors and bases held by sources, so that only the units and R_E make noise.
* v(diff) is Ic1 - Ic2 in volts, through a noiseless 1 Ohm.
vb vb 0 2.0
vc1 c1 0 2.3
vc2 c2 0 2.3
xq1_1 c1 vb e1 0 dtmon_quad
xq1_2 c1 vb e1 0 dtmon_quad
xq1_3 c1 vb e1 0 dtmon_quad
xq1_4 c1 vb e1 0 dtmon_quad
xq1_5 c1 vb e1 0 dtmon_quad
xq1_6 c1 vb e1 0 dtmon_quad
xq1_7 c1 vb e1 0 dtmon_quad
xq1_8 c1 vb e1 0 dtmon_quad
xq1_9 c1 vb e1 0 dtmon_quad
xq1_10 c1 vb e1 0 dtmon_quad
xq1_11 c1 vb e1 0 dtmon_quad
xq1_12 c1 vb e1 0 dtmon_quad
xq2_1 c2 vb e2 0 dtmon_quad
xq2_2 c2 vb e2 0 dtmon_quad
xq2_3 c2 vb e2 0 dtmon_quad
xq2_4 c2 vb e2 0 dtmon_quad
xq2_5 c2 vb e2 0 dtmon_quad
xq2_6 c2 vb e2 0 dtmon_quad
xq2_7 c2 vb e2 0 dtmon_quad
xq2_8 c2 vb e2 0 dtmon_quad
xq2_9 c2 vb e2 0 dtmon_quad
xq2_10 c2 vb e2 0 dtmon_quad
xq2_11 c2 vb e2 0 dtmon_quad
xq2_12 c2 vb e2 0 dtmon_quad
xre1_1 e1 re1_1 0 rppd w={re_w} l={re_l}
xre1_2 re1_1 re1_2 0 rppd w={re_w} l={re_l}
xre1_3 re1_2 re1_3 0 rppd w={re_w} l={re_l}
xre1_4 re1_3 tail 0 rppd w={re_w} l={re_l}
xre2_1 e2 re2_1 0 rppd w={re_w} l={re_l}
xre2_2 re2_1 re2_2 0 rppd w={re_w} l={re_l}
xre2_3 re2_2 re2_3 0 rppd w={re_w} l={re_l}
xre2_4 re2_3 tail 0 rppd w={re_w} l={re_l}
itail tail 0 {tail_units * ibias}
fdiff1 0 diff vc1 1
fdiff2 diff 0 vc2 1
rdiff diff 0 1 noisy=0
vin vin 0 dc 0 ac 1

.control
* Every op leaves a plot of its own, so the results are made first, in the constant plot.
let current = 0
let degeneration = 0
let before = 0
let slope = 0
let pair_mk = 0

op
let current = abs(i(vc1))
let degeneration = v(e1) - v(tail)
echo "pair: collector_current_a $&current"
echo "pair: degeneration_v $&degeneration"

* thermal transconductance from a 0.1 K step on every Q1 unit
let before = v(diff)
foreach unit q.xq1_1.xu1.qnpn13g2 q.xq1_1.xu2.qnpn13g2 q.xq1_1.xu3.qnpn13g2 q.xq1_1.xu4.qnpn13g2 q.xq1_2.xu1.qnpn13g2 q.xq1_2.xu2.qnpn13g2 q.xq1_2.xu3.qnpn13g2 q.xq1_2.xu4.qnpn13g2 q.xq1_3.xu1.qnpn13g2 q.xq1_3.xu2.qnpn13g2 q.xq1_3.xu3.qnpn13g2 q.xq1_3.xu4.qnpn13g2 q.xq1_4.xu1.qnpn13g2 q.xq1_4.xu2.qnpn13g2 q.xq1_4.xu3.qnpn13g2 q.xq1_4.xu4.qnpn13g2 q.xq1_5.xu1.qnpn13g2 q.xq1_5.xu2.qnpn13g2 q.xq1_5.xu3.qnpn13g2 q.xq1_5.xu4.qnpn13g2 q.xq1_6.xu1.qnpn13g2 q.xq1_6.xu2.qnpn13g2 q.xq1_6.xu3.qnpn13g2 q.xq1_6.xu4.qnpn13g2 q.xq1_7.xu1.qnpn13g2 q.xq1_7.xu2.qnpn13g2 q.xq1_7.xu3.qnpn13g2 q.xq1_7.xu4.qnpn13g2 q.xq1_8.xu1.qnpn13g2 q.xq1_8.xu2.qnpn13g2 q.xq1_8.xu3.qnpn13g2 q.xq1_8.xu4.qnpn13g2 q.xq1_9.xu1.qnpn13g2 q.xq1_9.xu2.qnpn13g2 q.xq1_9.xu3.qnpn13g2 q.xq1_9.xu4.qnpn13g2 q.xq1_10.xu1.qnpn13g2 q.xq1_10.xu2.qnpn13g2 q.xq1_10.xu3.qnpn13g2 q.xq1_10.xu4.qnpn13g2 q.xq1_11.xu1.qnpn13g2 q.xq1_11.xu2.qnpn13g2 q.xq1_11.xu3.qnpn13g2 q.xq1_11.xu4.qnpn13g2 q.xq1_12.xu1.qnpn13g2 q.xq1_12.xu2.qnpn13g2 q.xq1_12.xu3.qnpn13g2 q.xq1_12.xu4.qnpn13g2
alter $unit dtemp = 0.1
end
op
let slope = (v(diff) - before) / 0.1
echo "pair: s_bjt_a_per_k $&slope"
foreach unit q.xq1_1.xu1.qnpn13g2 q.xq1_1.xu2.qnpn13g2 q.xq1_1.xu3.qnpn13g2 q.xq1_1.xu4.qnpn13g2 q.xq1_2.xu1.qnpn13g2 q.xq1_2.xu2.qnpn13g2 q.xq1_2.xu3.qnpn13g2 q.xq1_2.xu4.qnpn13g2 q.xq1_3.xu1.qnpn13g2 q.xq1_3.xu2.qnpn13g2 q.xq1_3.xu3.qnpn13g2 q.xq1_3.xu4.qnpn13g2 q.xq1_4.xu1.qnpn13g2 q.xq1_4.xu2.qnpn13g2 q.xq1_4.xu3.qnpn13g2 q.xq1_4.xu4.qnpn13g2 q.xq1_5.xu1.qnpn13g2 q.xq1_5.xu2.qnpn13g2 q.xq1_5.xu3.qnpn13g2 q.xq1_5.xu4.qnpn13g2 q.xq1_6.xu1.qnpn13g2 q.xq1_6.xu2.qnpn13g2 q.xq1_6.xu3.qnpn13g2 q.xq1_6.xu4.qnpn13g2 q.xq1_7.xu1.qnpn13g2 q.xq1_7.xu2.qnpn13g2 q.xq1_7.xu3.qnpn13g2 q.xq1_7.xu4.qnpn13g2 q.xq1_8.xu1.qnpn13g2 q.xq1_8.xu2.qnpn13g2 q.xq1_8.xu3.qnpn13g2 q.xq1_8.xu4.qnpn13g2 q.xq1_9.xu1.qnpn13g2 q.xq1_9.xu2.qnpn13g2 q.xq1_9.xu3.qnpn13g2 q.xq1_9.xu4.qnpn13g2 q.xq1_10.xu1.qnpn13g2 q.xq1_10.xu2.qnpn13g2 q.xq1_10.xu3.qnpn13g2 q.xq1_10.xu4.qnpn13g2 q.xq1_11.xu1.qnpn13g2 q.xq1_11.xu2.qnpn13g2 q.xq1_11.xu3.qnpn13g2 q.xq1_11.xu4.qnpn13g2 q.xq1_12.xu1.qnpn13g2 q.xq1_12.xu2.qnpn13g2 q.xq1_12.xu3.qnpn13g2 q.xq1_12.xu4.qnpn13g2
alter $unit dtemp = 0
end

noise v(diff) vin dec 20 1 10k
let pair_mk = 1000 * onoise_total / abs(slope)
echo "pair: noise_mk $&pair_mk"
.endc

.end
