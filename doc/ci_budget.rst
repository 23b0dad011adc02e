CI budget
=========

CI must end within 60 minutes on a two-core machine. This note holds the measured cost of the parts built so far against the budget table of the plan (architecture document, Budgets, CI time), and the estimate for the whole block that follows from them.

Operating point
---------------

An operating point was timed with ngspice 45 on one thread, at tt, on the netlist that signoff extracted from the layout and on the schematic netlist. One run held a single operating point and another held several, so that the difference gives the cost of one more point. The core was timed with 12 units a side before the follower joined it, and the front end with the sizes of the front-end note before it grew to 48 units a side (parasitics "rc", 749 resistors and 585 capacitors). The DAC was timed at its sizing point on the netlist that the dnl testbench simulates, with its capacitors dropped and VSS, VDD and the decoder's nets merged (DAC note, dnl testbench). Its runs shared the machine with a CI run on two other cores, so they are good to about 20 %.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Load and first point
     - Each further point
   * - core schematic
     - 0.39 s
     - 0.052 s
   * - extracted core
     - 0.95 s
     - 0.166 s
   * - front-end schematic
     - 0.27 s
     - 0.023 s
   * - extracted front end
     - 0.73 s
     - 0.184 s
   * - DAC schematic
     - 25.2 s
     - 9.5 s
   * - extracted DAC, nominal corner, gate line kept
     - 30.0 s
     - 19.5 s
   * - extracted DAC, fast_cold mismatch sample, gate line merged
     - 18.2 s
     - 26 s

The DAC's points are slow for three reasons. Reading about 4,500 kit devices takes most of the first 15 s to 20 s, each point needs 130 to 240 Newton iterations of gmin stepping, and each iteration evaluates every device. The dnl testbench therefore takes all its weights from a single point per run, and the plan's measures for the dac bench stand.

Testbenches
-----------

The time of each testbench in the signoff run of ``.ci/run`` on the commit that added the DAC is below, the sum over its runs of the time from writing a run's deck to writing its log. Two runs went on at a time on the two cores, so the sums add up to about twice the spec check's wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time
   * - dc (nominal, both IBIAS ends, 40 samples at tt and at fast_cold)
     - 89
     - 1,584 s
   * - dnl (nominal, 40 samples at fast_cold)
     - 43
     - 1,669 s
   * - ac
     - 3
     - 42 s
   * - noise
     - 3
     - 73 s
   * - startup
     - 3
     - 34 s
   * - supply_step
     - 3
     - 46 s

The dnl bench's 43 runs take about 39 s each, nearly all of it in reading the netlist and in one operating point, and they are the larger half of the spec check. The dc bench's mismatch samples measure only the figures whose rows take samples (offset_k and headroom_k), and its runs drop the npn13G2 dummies of the transducers, without which a run of the 48-unit front end took about 2.4 times as long.

Whole block
-----------

The top cell dtmon_pa_aging joins the front end and the DAC (block note). Its drc, lvs and pex run in every signoff run, and its area is the figure of the stretch area row. The rows split between the whole block and its parts as below.

.. list-table::
   :header-rows: 1

   * - Rows
     - Measured on
     - Why
   * - drc, lvs, pex, area
     - the whole block, and each part on its own
     - the checks are cheap beside the benches
   * - dc, ac, noise, startup and supply_step rows
     - the extracted front end, with the DAC stood in by an ideal sink of code x I_LSB
     - an operating point of the front end costs a fraction of a second and one of the block about 20 s, and these benches take tens to hundreds of points a run
   * - dnl_extracted, dnl_mismatch
     - the extracted DAC without its decoder, with BLEED and DUMP held at the Q2 collector voltage
     - one operating point gives every weight, and the decoder sets none (DAC note)
   * - dac_step, dac_range, dnl_carry, dac_step_ibias, dac_range_ibias, dac_step_mismatch, goal dac_range_margin
     - the extracted whole block, with the decoder stripped and the core output clamped (dac testbench note)
     - the step and range need the front end and the DAC together, and the clamp lets one dc sweep step through codes and temperatures from one converged point to the next
   * - gradient_error, gradient_step, gradient_dnl
     - the extracted whole block, as the dac bench prepares it with the gate line GDAC merged (gradient testbench note)
     - the field reaches every device, and the error comes from the parts' mirrors against each other

The dac bench runs on the whole block (dac testbench note). A change of code or temperature inside one dc sweep costs a few Newton iterations once the core output is clamped, where the first form, with a servo on BLEED, fell back to gmin stepping at every change of code. Its 89 runs, 9 nominal and IBIAS runs and 80 mismatch samples, took 49 s and 29 s each in ``signoff sim`` with six runs at a time, about 2,740 s of processor time, so they add about 23 minutes to the spec check on two cores, most of it in the mismatch samples.

The gradient bench runs once a corner. It balances the +10 K code once unheated, then for each of the three fields runs one reference deck of the transducers alone for every reading of the secant, one to four a field, and one deck of the whole field (gradient testbench note). A reference deck takes about 15 s and a whole-field deck about 28 s. With ``signoff sim`` of the gradient bench on cores 4 and 5, two runs at a time, on the block of main c532670, the bench of the commit before the secant scaling took 100 s at tt, 117 s at slow_hot and 108 s at fast_cold, and stopped at the end field's first deck. The bench with the secant took 210 s, 288 s and 333 s, with 12 to 14 ngspice runs a corner, about 500 s more of processor time, which adds about 4 minutes to the spec check on two cores.

Steps measured so far
---------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone of the commit that added the dac bench, with an empty HOME, took 49 minutes 17 seconds and ended in SIGNOFF OPEN, with only the three gradient rows open in the spec check. The run before it, on the commit that moved the offset stack to eleven units, took 22 minutes 49 seconds.

The commit that added the rows of the third review (each side of the window, the 40 samples at fast_cold with IBIAS 1.8 uA and the whole block's supply current) took 55 minutes 16 seconds in the same way and ended in SIGNOFF OPEN. Its test step took 3,294 s, of which pytest took 209 s, the spec check 2,516 s and the four faults 550 s. The 40 new dc runs added about 170 s to the spec check against the 2,350 s of the commit before. The next commit, which changed only a note and the pending list, took 61 minutes 34 seconds, with the spec check at 2,825 s and pytest at 232 s, so the same work on the same machine varies by about 12 % between runs and had gone past the 60-minute limit.

The dac bench's mismatch runs then took the first measure of the plan's CI-time section and merge the gate line GDAC (dac testbench note, Gate line in the mismatch runs), and the bench prepares its netlist with faster Tcl that writes the same text. On that commit ``.ci/run`` took 51 minutes 56 seconds in the same way and ended in SIGNOFF OPEN, with pytest at 254 s, the spec check at 2,302 s and the four faults at 518 s. pytest's time shows that the machine ran near the slow end of its spread in that run.

The note that followed took 50 minutes 33 seconds, with pytest at 198 s, the spec check at 2,197 s and the faults at 602 s. Since the dac bench sweeps each closed-loop batch up and down (dac testbench note, Second sweep), its nine nominal and IBIAS runs solve 70 points each where they solved 58, and the 80 mismatch runs, which balance no code in closed loop, are unchanged.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - Measured on 2 cores
   * - size, netlist and lay out both configurations
     - 5 min
     - pa_aging netlists and layouts, 19 s
   * - pytest, layout check, kit KLayout LVS
     - 8 min
     - pytest 219 s, KLayout LVS of the whole block about 25 s (layout check not built)
   * - signoff run pa_aging, with faults
     - 25 min
     - about 45 min: lvs 105 s, drc 124 s and pex 208 s, which partly overlap, the spec check 2,161 s and the four faults 528 s
   * - signoff run lna_bias
     - 17 min
     - not built

The spec check's processor time in that run divided among the benches as below, each the sum over its runs of the time from writing a run's header to writing its log. Two runs went on at a time, so the sum, 3,956 s, is about twice the check's wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Measured on
     - Runs
     - Time
     - Share of the spec check
   * - dac
     - the whole block
     - 89
     - 2,525 s
     - 64 %
   * - dc
     - the front end
     - 89
     - 945 s
     - 24 %
   * - dnl
     - the DAC
     - 43
     - 381 s
     - 10 %
   * - ac, noise, startup, supply_step
     - the front end
     - 12
     - 105 s
     - 3 %

The commit that added the gradient bench took 51 minutes 3 seconds in the same way and ended in SIGNOFF OPEN, with pytest at 235 s, the spec check at 2,199 s and the four faults at 590 s. The spec check took about as long as on the commit before it, 2,197 s, although the gradient bench added 291 s of processor time, so the spread between runs on this machine is as large as the bench. The same sums over its runs came to 3,936 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Measured on
     - Runs
     - Time
     - Share of the spec check
   * - dac
     - the whole block
     - 89
     - 1,737 s
     - 44 %
   * - dc
     - the front end
     - 129
     - 1,239 s
     - 31 %
   * - dnl
     - the DAC
     - 43
     - 564 s
     - 14 %
   * - gradient
     - the whole block
     - 3
     - 291 s
     - 7 %
   * - ac, noise, startup, supply_step
     - the front end
     - 12
     - 105 s
     - 3 %

On the commit that added the dac bench the pa_aging run was over the plan's 25 minutes by about 20, and the whole of CI was within the 60-minute limit by about 11. The dac bench's 80 mismatch samples are the largest single part. With the gradient bench in, CI was within the limit by about 9 minutes. The lna_bias run does not fit in what is left as things stand, so the issue that adds it has to find the time first, for instance in a cheaper first sweep of the dac bench's mismatch runs or fewer points a run of the dc bench's samples. .ci/run prints the wall time of each of its steps, and those lines are the figures to compare with this table in later runs.

Profile of the benches
----------------------

Each run below was taken from the signoff run of ``.ci/run`` on the commit that added the gradient bench. The Tcl before the deck is the mean over the bench's runs in that signoff run, from the times at which each run folder's header, composed deck, ngspice log and command log were written, with two runs at a time. The rest comes from running the composed deck again by hand on one idle core, once whole, once with its control section cut to nothing (reading the netlist) and once cut to one ``op`` with ``rusage`` (the first operating point and its Newton iterations). Further points are the whole run less the other two, and they hold the control script's own work, such as the dac planner. The Tcl after the deck took under 0.1 s in every run.

.. list-table::
   :header-rows: 1

   * - Run
     - Tcl before the deck
     - Reading the netlist
     - First operating point (iterations)
     - Further points
   * - dc, tt
     - 0.0 s
     - 0.26 s
     - 0.09 s (65)
     - 13.6 s, 63 points
   * - dc, sample 1 at fast_cold
     - 0.0 s
     - 0.29 s
     - 0.10 s (80)
     - 10.6 s, 31 points
   * - dnl, tt
     - 6.4 s
     - 3.4 s
     - 1.4 s (53)
     - 1.8 s, the probe currents echoed one by one
   * - dnl, sample 1 at fast_cold
     - 6.0 s
     - 3.6 s
     - 0.6 s (51)
     - 1.7 s, the same
   * - dac, tt
     - 3.4 s
     - 4.0 s
     - 4.9 s (189)
     - 28.1 s, 69 points with the gate line's mesh, and the planner
   * - dac, sample 1 at fast_cold, IBIAS 2.2 uA
     - 3.3 s
     - 3.8 s
     - 1.2 s (85)
     - 5.4 s, 45 points, and the planner's 1.4 s
   * - gradient, tt, run of the whole line field
     - 5.0 s for the whole bench
     - 3.6 s
     - 1.2 s (99)
     - 17.0 s, 55 points, and the planner
   * - gradient, tt, reference run of the line field
     - none
     - 3.8 s
     - 2.3 s (184)
     - 5.3 s, 9 points

In the dc bench's mismatch runs, the read of every unit's VCE after each point took 28 % of the run (6.36 s against 4.57 s without it on the tt sample) and the 192 alter commands of each point another 15 %, although a mismatch run measures no VCE figure. In the dac and dnl samples the netlist's preparation in Tcl is a quarter to a half of the run. The first operating point is a small part of every run but the nominal dac runs, so a warm start from the nominal solution would save at most about 1 s of a dac sample and 0.1 s of a dc sample, and it was not built.

Sizing tool
-----------

CI runs the sizing tool's short form for both configurations (sizing tool note) as a step of its own, before the netlists. ``taskset -c 0,1 make size-short JOBS=2`` took 71 s for the two with the machine otherwise idle, and 73 s on two other cores while ``make size`` ran beside it. In ``taskset -c 0,1 bash .ci/run`` on a clean clone of the commit that added the tool (892d40d), with an empty HOME, the size step took 77 s, netlist and layout 18 s, and the whole run 36 minutes 10 seconds, ending in SIGNOFF OPEN. The sizing, netlists and layouts of pa_aging and the sizing of lna_bias thus took 95 s of the 5 minutes. Each configuration takes nine S_BJT decks of well under a second each, fifteen unit decks and 80 offset decks of one front-end copy each, which are most of the time. Forty copies in one deck took 77 s at tt, against 26 s for forty decks of one copy, because a deck's time grows faster than its device count.

The S_BJT decks draw one unit a side at I_Q / n and scale the currents by n. With all 48 units a side a deck took 19 s at 125 C, so the nine decks of the two configurations would have added about 85 s on two cores.

The long form, ``make size``, took 9 minutes 14 seconds on six cores (``taskset -c 2-7``) for both configurations, with 2,000 offset decks each. It runs outside CI.

Required savings
----------------

The plan's table gives the whole of CI 60 minutes on two cores, 5 for sizing, netlists and layouts of both configurations, 8 for pytest, the layout check and the kit's KLayout LVS, 25 for the pa_aging signoff run with its faults and 17 for the lna_bias run. The estimates below for the parts not built yet come from the costs measured here, not from runs.

* The sizing tool's short form took 71 s for both configurations (Sizing tool). Its V_R sweep and the choice of the sizing point are not built yet, and run on the pair alone, so the step should stay within the 5 minutes with the netlists and layouts, which took 20 s for pa_aging.
* The layout check reads the GDS once, as the kit's KLayout LVS does in 13 s to 17 s, so pytest, the check and the LVS stay near the 4 minutes measured.
* An lna_bias run has the same device counts, and its dac bench sweeps the first curve to about +65 K instead of +21 K, 36 points at 2 K instead of 14. At about 0.12 s a point in a dac sample, 0.4 s in a nominal dac run and 0.3 s in a whole-field deck of the gradient bench, that adds about 350 s of processor time, and it has no faults. At the cost of the pa_aging spec check in the run with all the measures below, 1,530 s, it would take about 28 minutes against its 17.

In that run the pa_aging signoff run took 31 minutes 46 seconds, so it must lose about 7 minutes and the lna_bias run about 11, about 18 minutes of the 60 that the two would take. Its spec check began with 178 s of lvs, drc and pex, and its runs then took 2,683 s of processor time, of which the dac bench took 50 %, the dc bench 27 %, the gradient bench 11 %, the dnl bench 9 % and the other four benches 4 %. With the faults at their 376 s, the runs must fall to about 1,900 s of processor time, a cut of about 800 s. That is more than the dc bench's share, so most of it has to come from the dac and gradient benches, which run on the whole block.

Measures
--------

The measures below are in, each leaving every figure of the runs it touches as it was or within the step's scatter. The savings were measured by hand on one core, on the netlists of a signoff run, except where the table names a signoff run.

.. list-table::
   :header-rows: 1

   * - Measure
     - Runs it touches
     - Saving
     - Change of the figures
   * - The dc bench's mismatch runs skip the VCE read of each point.
     - 120 dc samples and the 40 of the m1b_wide fault
     - 6.36 s to 4.81 s on the tt sample
     - none, the printed figures are the same
   * - Prepared netlists. Each preparation is made once a signoff run and read by every later run that asks for it.
     - the dac, dnl and gradient runs but the first of each preparation
     - 16.5 s to 13.7 s for a dac sample, 13.3 s to 6.8 s for a dnl sample
     - none, the written netlists are byte for byte the same
   * - The dac bench's mismatch runs take the first sweep's curve every 2 K, with the tests at -5 K, 9 K and 21 K, in 33 points instead of 46.
     - 80 dac samples
     - 13 points, about 1.6 s a run
     - at most 1.3 uK on the step and 4e-5 LSB on the carry DNL in four samples at slow_hot and fast_cold
   * - The dc bench's mismatch runs solve with KLU at a pivot threshold of 1e-2. The nominal and IBIAS runs keep the sparse solver, since under KLU a point of a slow_hot run failed every fallback, and so do the other front-end benches, since the noise bench fails under KLU and the ac bench's bandwidth moves by 0.5 %.
     - 120 dc samples and the 40 of the m1b_wide fault
     - 10.2 s to 6.3 s on sample 1 at fast_cold
     - over all 120 samples, at most 2.6e-5 K on offset_k and 3e-5 K on the headroom figures
   * - Raw files are split into their sections by string search, where a regular expression over the whole text took 0.94 s for the first sweep of a dac sample.
     - every dac and gradient run
     - 0.94 s to 0.07 s for each read of a first sweep
     - none, the vectors read are the same
   * - The dnl bench takes its probe currents from a raw file of the operating point, where the deck echoed them one by one.
     - 43 dnl runs and the dac_segment_half fault
     - 6.4 s to 5.3 s for sample 1 at fast_cold
     - the currents carry 15 digits where echo printed 6, which moved dnl_extracted by 3e-6 LSB
   * - The nominal and IBIAS runs of the dac bench and the whole-field decks of the gradient bench take the first sweep's curve every 2 K too.
     - 9 nominal and IBIAS dac runs, 3 gradient runs and the closed-loop fault
     - 13 points of 70 in each dac run and of 56 in each whole-field deck
     - closed-loop step, range and supply current the same to six digits at tt, fast_cold and slow_hot with IBIAS 1.8 uA, carry DNL within 3e-6 LSB, gradient shifts within 3 uK
   * - The gradient rows come first among the project's rows, and the closed-loop fault first among the faults (sign-off configuration, comments), so that shorter runs fill the end of the spec check and of the faults.
     - the order of the runs only
     - the spec check from 1,666 s to 1,530 s and the faults from 512 s to 376 s, in the signoff runs of ``.ci/run`` before and after
     - none

``taskset -c 0,1 bash .ci/run`` on a clean clone of the commit with the first three measures, with an empty HOME, took 41 minutes 26 seconds and ended in SIGNOFF OPEN, against 51 minutes 3 seconds on the commit before. The spec check fell from 2,199 s to 1,737 s and the faults from 590 s to 487 s, so the pa_aging signoff run took about 37 minutes. Between the two runs dac_step_mismatch moved from 0.0193415 K to 0.0193427 K, as the shorter first sweep predicts. Rows that no measure touches moved too, bandwidth from 10.761 kHz to 10.778 kHz, which is the spread between two extractions of the same layout.

On the commit with the next four measures (KLU, raw files, dnl raw file, curve every 2 K) the same run took 40 minutes 40 seconds, with pytest at 218 s, the spec check at 1,666 s and the faults at 512 s. Its spec runs took 2,830 s of processor time, dac 1,447 s (9 nominal and IBIAS runs at 59 s, 80 samples at 11.4 s), dc 735 s (9 at 23.6 s, 120 samples at 4.4 s), gradient 285 s, dnl 252 s (3 at 8.9 s, 40 samples at 5.6 s) and the other four benches 110 s. In the run of the commit that added the gradient bench the same sums came to 3,936 s (dac 1,737 s, dc 1,239 s, dnl 564 s, gradient 291 s, the others 105 s), and the spec check took 2,199 s. The runs of the first measures kept no such sums. Their spec checks took 1,737 s and, in a second run of the same commit's successor, 1,678 s, so on the spec check's wall time the second measures show no gain beyond the spread of about 12 % between runs on this machine (Steps measured so far). The faults ran two at a time in the order of the sign-off configuration, tail_open, m1b_wide, dac_segment_half and then the closed-loop fault, whose three dac runs took 309 s and ended 512 s after the faults began, with one core idle for the last 300 s. The last measure of the table reorders them.

On the commit with all eight measures the same run took 35 minutes 35 seconds and ended in SIGNOFF OPEN. Its steps took the times below, and the pa_aging signoff run took 31 minutes 46 seconds, 6 minutes 46 seconds over the plan's 25. The shortfall is on the pending list as budget:pa_aging.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - Measured on 2 cores
   * - size, netlist and lay out both configurations
     - 5 min
     - pa_aging netlists and layouts, 20 s (install 4 s, netlist 0 s, layout 16 s)
   * - pytest, layout check, kit KLayout LVS
     - 8 min
     - pytest 193 s, the kit's KLayout LVS deck 13 s on the whole block (layout check not built)
   * - signoff run pa_aging, with faults
     - 25 min
     - 1,906 s: the spec check 1,530 s, of which lvs, drc and pex took the first 178 s, and the four faults 376 s
   * - signoff run lna_bias
     - 17 min
     - not built, about 28 min estimated (Required savings)

Its spec runs took 2,683 s of processor time on the two cores, with 27 core-seconds idle: dac 1,332 s, dc 722 s, gradient 295 s, dnl 234 s and the other four benches 98 s. Every row's figure was the same as in the run of the second measures to the printed digits but dnl_carry (-0.0150551 LSB to -0.0150552 LSB), supply_current (45.4114 uA to 45.4115 uA) and dac_range_ibias (10.8723 K to 10.8724 K), and the goal dac_range_margin_ibias moved from -0.19419 to -0.19409 with the last of them.

A prepared netlist lies in build/signoff/pa_aging/prepared (or a fault run's own folder), named by its key, the sha256 of the extracted netlist's bytes, the bench, the form, the options (the cell, whether GDAC is kept or merged and whether the decoder is stripped) and the text of the scripts that prepare it. Its first line gives the key, the length and the sha256 of the body. A file whose line does not match its body is deleted and made again, never read, and a new file is written under a temporary name and renamed into place, so that two runs that start together both read the whole file. The nominal runs of the dac bench keep the gate line and the samples merge it, so they are two preparations, and the gradient bench's is a third.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The table holds each row's figure in the signoff runs of ``.ci/run`` on the commit that added the gradient bench, before the first measure, and on the commit with the first seven measures. The last measure changes only the order of the runs. Every change lies within the spread that two extractions of the same layout give to benches that no measure touched (bandwidth, noise, startup and supply step, up to 0.13 %), or comes from a measure as the last column says. The worst sample of each mismatch row is the same in both runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Change
     - Why
   * - dac_step
     - 0.0160534 K
     - 0.0160534 K
     - none
     -
   * - dac_range
     - 11.741 K
     - 11.7411 K
     - under 0.0001 K, the earlier run printed five digits
     -
   * - dnl_extracted
     - -0.00517944 LSB
     - -0.00517663 LSB
     - +2.81e-06 LSB
     - the probe currents read with 15 digits
   * - dnl_carry
     - -0.0150522 LSB
     - -0.0150551 LSB
     - -2.9e-06 LSB
     - the curve every 2 K in the nominal runs
   * - bandwidth
     - 10.7799 kHz
     - 10.7755 kHz
     - -0.0044 kHz
     - spread between extractions, bench unchanged
   * - supply_current
     - 45.4114 uA
     - 45.4114 uA
     - none
     -
   * - vce_dc
     - 0.997109 V
     - 0.997109 V
     - none
     -
   * - vce_startup
     - 1.0037 V
     - 1.0037 V
     - none
     -
   * - vce_supply_step
     - 0.985469 V
     - 0.985469 V
     - none
     -
   * - range_target
     - 11.741 K
     - 11.7411 K
     - under 0.0001 K, the earlier run printed five digits
     -
   * - balance_headroom
     - 0.570779 K
     - 0.570772 K
     - -7e-06 K
     - KLU in the dc samples
   * - balance_headroom_cold
     - 0.0535379 K
     - 0.0535353 K
     - -2.6e-06 K
     - KLU in the dc samples
   * - dnl_mismatch
     - -0.163573 LSB
     - -0.163569 LSB
     - +4e-06 LSB
     - the probe currents read with 15 digits
   * - noise
     - 2.41351 mK
     - 2.41239 mK
     - -0.00112 mK
     - spread between extractions, bench unchanged
   * - startup_settle
     - 31.997 us
     - 32.0376 us
     - +0.0406 us
     - spread between extractions, bench unchanged
   * - supply_step_settle
     - 36.7714 us
     - 36.8112 us
     - +0.0398 us
     - spread between extractions, bench unchanged
   * - balance_headroom_ibias
     - 0.0494589 K
     - 0.049475 K
     - +1.61e-05 K
     - spread between extractions, nominal dc runs unchanged
   * - dac_step_ibias
     - 0.0178569 K
     - 0.0178569 K
     - none
     -
   * - dac_range_ibias
     - 10.8723 K
     - 10.8723 K
     - none
     -
   * - dac_step_mismatch
     - 0.0193415 K
     - 0.0193428 K
     - +1.3e-06 K
     - the curve every 2 K in the samples
   * - balance_headroom_cold_ibias
     - -0.729826 K
     - -0.729819 K
     - +7e-06 K
     - KLU in the dc samples
   * - gradient_error
     - no value
     - no value
     - none
     - the end field, see below
   * - gradient_step
     - no value
     - no value
     - none
     - the end field, see below
   * - gradient_dnl
     - no value
     - no value
     - none
     - the end field, see below
   * - goal dac_range_margin
     - 0.6745 K
     - 0.67461 K
     - +0.00011 K
     - spread between extractions, through the pair offset
   * - goal dac_range_margin_ibias
     - -0.1942 K
     - -0.19419 K
     - +1e-05 K
     - spread between extractions, through the pair offset
   * - stretch common_temperature_rejection
     - 46.3834 dB
     - 46.4181 dB
     - +0.0347 dB
     - spread between extractions, nominal dc runs unchanged
   * - stretch area
     - 1405441 um2
     - 1405441 um2
     - none
     -
   * - stretch headroom_low_3sigma
     - 0.3013246 K
     - 0.3013212 K
     - -3.4e-06 K
     - KLU in the dc samples
   * - stretch headroom_high_3sigma
     - -0.08062566 K
     - -0.08063161 K
     - -5.95e-06 K
     - KLU in the dc samples
   * - stretch headroom_low_3sigma_ibias
     - 0.2302462 K
     - 0.2302286 K
     - -1.76e-05 K
     - KLU in the dc samples
   * - stretch headroom_high_3sigma_ibias
     - -0.8689125 K
     - -0.8689043 K
     - +8.2e-06 K
     - KLU in the dc samples
   * - fault tail_open
     - caught by lvs
     - caught by lvs
     - none
     -
   * - fault dac_segment_half
     - -2.00441 LSB
     - -2.00441 LSB
     - none
     -
   * - fault m1b_wide
     - -12.2716 K
     - -12.2716 K
     - none
     -
   * - fault dac_segment_half_closed_loop
     - -2.00307 LSB
     - -2.00308 LSB
     - -1e-05 LSB
     - the curve every 2 K in the nominal runs

The gradient rows have no value in either run, since the end field stops the bench (gradient testbench note). The line and middle fields' figures, as the bench printed them in the same two runs, moved as below.

.. list-table::
   :header-rows: 1

   * - Corner and field
     - Shift of the +10 K reading, before and after
     - Composed step, before and after
     - DNL, before and after
   * - tt, line
     - -18.6077 mK, -18.6114 mK
     - 0.0134209 K, 0.0134214 K
     - -0.00295 LSB, -0.00295 LSB
   * - tt, middle
     - -35.2044 mK, -35.2021 mK
     - 0.0134628 K, 0.0134628 K
     - -0.00700 LSB, -0.00696 LSB
   * - slow_hot, line
     - 3.7099 mK, 3.7130 mK
     - 0.016005 K, 0.016005 K
     - -0.00237 LSB, -0.00241 LSB
   * - slow_hot, middle
     - -24.5384 mK, -24.5319 mK
     - 0.0160564 K, 0.0160563 K
     - -0.00651 LSB, -0.00651 LSB
   * - fast_cold, line
     - -26.2239 mK, -26.2236 mK
     - 0.0116244 K, 0.0116246 K
     - -0.00373 LSB, -0.00373 LSB
   * - fast_cold, middle
     - -39.5420 mK, -39.5403 mK
     - 0.0116806 K, 0.0116829 K
     - -0.00744 LSB, -0.00744 LSB

Tried and not kept
~~~~~~~~~~~~~~~~~~

* KLU on every front-end bench. The noise bench failed and the ac bench's bandwidth moved by 0.5 %.
* KLU on the dc bench's nominal and IBIAS runs, with the sparse solver for the transfer sweep's far ends. The +10 K balance at slow_hot failed every fallback.
* Other gmin stepping settings on a dc sample under KLU (gminsteps 0, 4 and 10). Source stepping alone failed, and the others took as long or longer.
* reltol 1e-4 in place of 1e-5 on the whole block. A dac sample's first sweep took 348 Newton iterations instead of 353.
* A higher DC sweep iteration limit (itl2 400), intermediate points between codes and a reversed order of the closed-loop pairs in the dac bench's second sweep. At fast_cold the sweep up falls back to gmin stepping at one to three points, about 20 s each with the gate line's mesh, and none of these removed the fallbacks.
* Fewer netlist reads. Reading the netlist is about 5 s of a dac sample's 11 s, nearly all of it the expansion of the kit's device subcircuits (2,000 sg13_hv_nmos instances alone take 3.3 s), which the benches cannot change, and signoff starts one ngspice run for each sample.

Thermal transconductance
------------------------

The dc bench prints s_bjt_na_per_k, the large-signal S_BJT of the pair, from the balance points of code 0 and the zero code, zero_code x I_LSB / (T_bal(zero code) - T_bal(0)). On the extracted front end at tt, in the signoff run of ``.ci/run`` on the commit that added the new benches, it gave 131.76 nA/K.

The hand value is I_Q x abs(dVBE/dT) / (Vt + V_R). A single npn13G2 unit at 0.5825 uA, the current of one of the twelve units of a side, gave dVBE/dT = -1.458 mV/K in an ngspice operating-point run with a 0.1 K dtemp step (hbt_typ, 27 C). ``make noise-pair`` gave I_Q = 6.99 uA and V_R = 49.8 mV at tt, and Vt is 25.87 mV at 27 C. The hand value is then 134.7 nA/K, 2.2 % above the bench's figure. The same run of the pair alone, with an ideal tail, gave 133.5 nA/K. These figures are from the 12-unit front end. At the 48-unit sizing point the bench gives 143.5 nA/K at tt, and the hand comparison was not repeated there.
