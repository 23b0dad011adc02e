CI budget
=========

CI must end within 60 minutes on a two-core machine. This note holds the measured cost of the parts built so far against the budget table of the plan (architecture document, Budgets, CI time), and the estimate for the whole block that follows from them.

Operating point
---------------

An operating point was timed with ngspice 45 on one thread, at tt, on the netlist that signoff extracted from the core layout with 12 units a side (parasitics "rc", 514 resistors and 420 capacitors) and on the schematic netlist. One run held a single operating point and another held 21, each with a different bleed current, so that the difference gives the cost of one more point.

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

The extracted core is about three times slower per point than its schematic, which is the cost of its wire resistance. The dc bench's short form takes 27 to 47 points a run, so the 89 runs that its rows ask for (nominal at three corners, the two IBIAS ends at each corner, and 40 mismatch samples at tt and at fast_cold) take about 11 minutes of processor time. An earlier run of `signoff sim -j 1 signoff/pa_aging.toml dc --corner tt`, with 8 units a side, took 5 minutes 11 seconds for 41 runs on one core.

Estimate for the whole block
----------------------------

The DAC adds about 1,000 unit sinks, 270 switches and a decoder of a few hundred transistors, so the extracted block will hold roughly 40 times the devices of the core and a similar multiple of wiring. ngspice's sparse solver grows a little faster than the node count, so an extracted operating point of the whole block is estimated at 5 s to 10 s. At that cost a closed-loop search of every major carry at three corners alone would exceed the 25 minutes that the plan gives the pa_aging run. The plan's measures stand as the only way to stay within it. The dc, ac, noise, start-up and supply-step benches run on the core and follower with the DAC stood in by a current source, the dnl bench takes unit weights from operating points of the extracted DAC alone, and the dac bench searches only the codes that its rows need, each starting from the previous balance point.

Steps measured so far
---------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - Measured
   * - size, netlist and lay out both configurations
     - 5 min
     - pa_aging netlist and layout, 3 s
   * - pytest, layout check, kit KLayout LVS
     - 8 min
     - pytest, about 20 s (layout check and KLayout LVS not built)
   * - signoff run pa_aging, with faults
     - 25 min
     - 4 min 25 s on this machine's 8 cores (17 min 28 s of processor time), of which the dc rows took 106 s and the two faults 158 s
   * - signoff run lna_bias
     - 17 min
     - not built

.ci/run prints the wall time of each of its steps, and those lines are the figures to compare with this table in later runs.

Thermal transconductance
------------------------

The dc bench prints s_bjt_na_per_k, the large-signal S_BJT of the pair, from the balance points of code 0 and the zero code, zero_code x I_LSB / (T_bal(zero code) - T_bal(0)). On the extracted core at tt, in the signoff run of the commit that added this note, it gave 41.53 nA/K.

The hand value is I_Q x abs(dVBE/dT) / (Vt + V_R). A single npn13G2 unit at 0.1675 uA, the current of one of the twelve units of a side, gave dVBE/dT = -1.573 mV/K in an ngspice operating-point run with a 0.1 K dtemp step (hbt_typ, 27 C). An operating point of the core schematic at tt gave I_Q = 2.012 uA and V_R = 49.4 mV, and Vt is 25.87 mV at 27 C. The hand value is then 42.0 nA/K, 1.2 % above the bench's figure.
