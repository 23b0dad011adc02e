CI budget
=========

CI must end within 60 minutes on a two-core machine. This note holds the measured cost of the parts built so far against the budget table of the plan (architecture document, Budgets, CI time), and the estimate for the whole block that follows from them.

Operating point
---------------

An operating point was timed with ngspice 45 on one thread, at tt, on the netlist that signoff extracted from the core layout (parasitics "rc", 701 resistors and 416 capacitors) and on the schematic netlist. One run held a single operating point and another held 21, each with a different bleed current, so that the difference gives the cost of one more point.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Load and first point
     - Each further point
   * - core schematic
     - 0.27 s
     - 0.037 s
   * - extracted core
     - 0.64 s
     - 0.165 s

The extracted core is 4.5 times slower per point than its schematic, which is the cost of its wire resistance. The dc bench's short form takes 34 to 47 points a run, about 7.6 s, so the 83 runs that its rows ask for (nominal at three corners and 40 mismatch samples at tt and at fast_cold) take about 10.5 minutes on one core. The run named is `signoff sim -j 1 signoff/pa_aging.toml dc --corner tt`, which took 5 minutes 11 seconds for 41 runs.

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
     - pytest, 17 s (layout check and KLayout LVS not built)
   * - signoff run pa_aging, with faults
     - 25 min
     - MEASURED_SIGNOFF
   * - signoff run lna_bias
     - 17 min
     - not built

.ci/run prints the wall time of each of its steps, and those lines are the figures to compare with this table in later runs.

Thermal transconductance
------------------------

The dc bench prints s_bjt_na_per_k, the large-signal S_BJT of the pair, from the balance points of code 0 and the zero code, zero_code x I_LSB / (T_bal(zero code) - T_bal(0)). On the extracted core at tt (run named above) it gave S_BJT_BENCH nA/K.

The hand value is I_Q x abs(dVBE/dT) / (Vt + V_R). A single npn13G2 unit at 0.25 uA, the current of one of the eight units of a side, gave dVBE/dT = -1.536 mV/K in an ngspice operating-point run with a 0.1 K dtemp step (hbt_typ, 27 C). The core schematic's operating point gave I_Q = 2.01 uA and V_R = 49.4 mV, and Vt is 25.87 mV at 27 C. The hand value is then 41.0 nA/K.
