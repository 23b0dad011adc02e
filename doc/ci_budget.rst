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

The gradient bench runs once a corner and solves two decks for each of the line and middle fields and the first deck of the end field, where it stops (gradient testbench note). Run by hand on one core each, on the netlists of the CI run of main 0fd8136, it took 109 s at tt, 119 s at slow_hot and 105 s at fast_cold, 333 s in all. In the signoff run of ``.ci/run`` on the commit that added it, its three runs took 291 s of the spec check's processor time, about 2.5 minutes of the check's wall time on two cores.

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

Measures
--------

The CI-cost issue asks for the pa_aging signoff run within 25 minutes on two cores. Three measures are in, each leaving every figure of the runs it touches as it was or within the step's scatter.

.. list-table::
   :header-rows: 1

   * - Measure
     - Runs it touches
     - Saving, measured by hand on one core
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

``taskset -c 0,1 bash .ci/run`` on a clean clone of the commit with these measures, with an empty HOME, took 41 minutes 26 seconds and ended in SIGNOFF OPEN, against 51 minutes 3 seconds on the commit before. The spec check fell from 2,199 s to 1,737 s and the faults from 590 s to 487 s, so the pa_aging signoff run took about 37 minutes, still 12 over the plan's 25. Between the two runs dac_step_mismatch moved from 0.0193415 K to 0.0193427 K, as the shorter first sweep predicts. Rows that no measure touches moved too, bandwidth from 10.761 kHz to 10.778 kHz, which is the spread between two extractions of the same layout.

A prepared netlist lies in build/signoff/pa_aging/prepared (or a fault run's own folder), named by its key, the sha256 of the extracted netlist's bytes, the bench, the form, the options (the cell, whether GDAC is kept or merged and whether the decoder is stripped) and the text of the scripts that prepare it. Its first line gives the key, the length and the sha256 of the body. A file whose line does not match its body is deleted and made again, never read, and a new file is written under a temporary name and renamed into place, so that two runs that start together both read the whole file. The nominal runs of the dac bench keep the gate line and the samples merge it, so they are two preparations, and the gradient bench's is a third.

Thermal transconductance
------------------------

The dc bench prints s_bjt_na_per_k, the large-signal S_BJT of the pair, from the balance points of code 0 and the zero code, zero_code x I_LSB / (T_bal(zero code) - T_bal(0)). On the extracted front end at tt, in the signoff run of ``.ci/run`` on the commit that added the new benches, it gave 131.76 nA/K.

The hand value is I_Q x abs(dVBE/dT) / (Vt + V_R). A single npn13G2 unit at 0.5825 uA, the current of one of the twelve units of a side, gave dVBE/dT = -1.458 mV/K in an ngspice operating-point run with a 0.1 K dtemp step (hbt_typ, 27 C). ``make noise-pair`` gave I_Q = 6.99 uA and V_R = 49.8 mV at tt, and Vt is 25.87 mV at 27 C. The hand value is then 134.7 nA/K, 2.2 % above the bench's figure. The same run of the pair alone, with an ideal tail, gave 133.5 nA/K. These figures are from the 12-unit front end. At the 48-unit sizing point the bench gives 143.5 nA/K at tt, and the hand comparison was not repeated there.
