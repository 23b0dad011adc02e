CI budget
=========

CI must end within 60 minutes on a two-core machine. This note holds the measured cost of the parts built so far against the budget table of the plan (architecture document, Budgets, CI time), and the estimate for the whole block that follows from them.

Operating point
---------------

An operating point was timed with ngspice 45 on one thread, at tt, on the netlist that signoff extracted from the layout and on the schematic netlist. One run held a single operating point and another held 21, each with a different bleed current, so that the difference gives the cost of one more point. The core was timed in the previous issue with 12 units a side, before the follower joined it. The front end was timed with the sizes of the front-end note (parasitics "rc", 749 resistors and 585 capacitors).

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

The extracted netlist is several times slower per point than its schematic, which is the cost of its wire resistance.

Testbenches
-----------

The processor time of each testbench in the signoff run of ``.ci/run`` on the commit that added the ac, noise, start-up and supply-step benches is below, taken from the times at which each run wrote its deck and its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Processor time
   * - dc (nominal, both IBIAS ends, 40 samples at tt and at fast_cold)
     - 89
     - 1,100 s
   * - ac
     - 3
     - 15 s
   * - noise
     - 3
     - 29 s
   * - startup
     - 3
     - 18 s
   * - supply_step
     - 3
     - 28 s

The dc bench's mismatch samples take more than nine tenths of the spec check. The four new benches add about 90 s of processor time.

Estimate for the whole block
----------------------------

The DAC adds about 1,000 unit sinks, 270 switches and a decoder of a few hundred transistors, so the extracted block will hold roughly 40 times the devices of the core and a similar multiple of wiring. ngspice's sparse solver grows a little faster than the node count, so an extracted operating point of the whole block is estimated at 5 s to 10 s. At that cost a closed-loop search of every major carry at three corners alone would exceed the 25 minutes that the plan gives the pa_aging run. The plan's measures stand as the only way to stay within it. The dc, ac, noise, start-up and supply-step benches run on the core and follower with the DAC stood in by a current source, the dnl bench takes unit weights from operating points of the extracted DAC alone, and the dac bench searches only the codes that its rows need, each starting from the previous balance point.

Steps measured so far
---------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone of the commit that added the new benches, with an empty HOME, took 15 minutes 8 seconds.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - Measured on 2 cores
   * - size, netlist and lay out both configurations
     - 5 min
     - pa_aging netlist and layout, 3 s
   * - pytest, layout check, kit KLayout LVS
     - 8 min
     - pytest, 36 s (layout check and KLayout LVS not built)
   * - signoff run pa_aging, with faults
     - 25 min
     - 14 min 24 s, of which the spec check took 612 s and the two faults 251 s
   * - signoff run lna_bias
     - 17 min
     - not built

.ci/run prints the wall time of each of its steps, and those lines are the figures to compare with this table in later runs.

Thermal transconductance
------------------------

The dc bench prints s_bjt_na_per_k, the large-signal S_BJT of the pair, from the balance points of code 0 and the zero code, zero_code x I_LSB / (T_bal(zero code) - T_bal(0)). On the extracted front end at tt, in the signoff run of ``.ci/run`` on the commit that added the new benches, it gave 131.76 nA/K.

The hand value is I_Q x abs(dVBE/dT) / (Vt + V_R). A single npn13G2 unit at 0.5825 uA, the current of one of the twelve units of a side, gave dVBE/dT = -1.458 mV/K in an ngspice operating-point run with a 0.1 K dtemp step (hbt_typ, 27 C). ``make noise-pair`` gave I_Q = 6.99 uA and V_R = 49.8 mV at tt, and Vt is 25.87 mV at 27 C. The hand value is then 134.7 nA/K, 2.2 % above the bench's figure. The same run of the pair alone, with an ideal tail, gave 133.5 nA/K.
