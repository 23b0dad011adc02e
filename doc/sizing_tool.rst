Sizing tool
===========

The sizing tool, sizer/size.tcl, measures what the sizing of a dtmon block rests on. It reads one configuration, config/NAME.tcl, and drives ngspice in batch mode with the IHP SG13G2 models under PDK_ROOT. It measures the thermal transconductance S_BJT of the npn13G2 pair over cornerHBT and collector current, redoes the review's Equations 18 to 21 (Section 4.2) with the measured figure in place of the paper's 40 nA/K per uA, and runs its own Monte Carlo of the pair offset and of a DAC unit's current. The architecture document (Sizing tool) describes the tool as a whole. This note covers the measuring part. The step window, the choice of the sizing point and the sizing files that it will write are not built yet, and signoff/pending lists them under sizer:*.

Running it
----------

.. list-table::
   :header-rows: 1

   * - Command
     - Form
     - Writes
   * - ``make size``
     - long: offset at 12, 24, 48, 96 and 192 units a side over 200 samples at tt and at fast_cold, unit spread with three seeds
     - doc/sizing_NAME.rst, config/NAME.montecarlo.tcl and build/NAME/sizer/
   * - ``make size-short``
     - short: offset at the configuration's own unit count over 40 samples at tt and at fast_cold, unit spread with one seed
     - build/NAME/sizer_short/ only

Both run every configuration, pa_aging and lna_bias, with ``JOBS`` ngspice runs at a time, one thread each. CI runs the short form on two cores and fails when the tool fails. The tool itself is called as::

    tclsh sizer/size.tcl ?-short? ?-jobs N? -template SIZING ?-signoff FIGURES? CONFIG BUILD REPORT

The template is the sizing file whose front-end devices the offset Monte Carlo draws. Until the tool writes sizing files of its own, both configurations use the hand-set config/pa_aging.sizing.tcl, with the units a side, the tail count and R_E set from the configuration. FIGURES is a file of set commands with the signoff figures of the extracted block that the report compares with. Only pa_aging has one, config/pa_aging.signoff.tcl, since lna-bias has no block yet.

Every deck runs in a folder of its own under BUILD/runs with the kit's .spiceinit and one thread. The tool fails on an ngspice error, a run that stops before the deck's end marker, a run that has not ended after 900 s, and a figure that is missing, repeated or not a number. The longest deck of the long form, one copy of the front end with 192 units a side, takes about a second.

Configuration
-------------

A configuration is a list of set commands, read in a safe interpreter whose only command is set. The tool refuses a missing or garbled file, an input given twice, an input left out, an unknown input, a value that is negative, zero or not a number, and a kit that is not under PDK_ROOT, with an error that names the input. It then writes nothing.

.. list-table::
   :header-rows: 1

   * - Input
     - Meaning
     - pa_aging
     - lna_bias
   * - config
     - the configuration's name, equal to the file's
     - pa_aging
     - lna_bias
   * - kit
     - the PDK, which must be under PDK_ROOT
     - ihp-sg13g2
     - ihp-sg13g2
   * - resolution
     - the specification's step, in K
     - 0.02
     - 0.1
   * - cut_span
     - largest temperature difference to read, in K
     - 10
     - 50
   * - range_target
     - range target, in K
     - 20.4
     - 60
   * - bits
     - DAC bits
     - 10
     - 10
   * - supply_budget
     - supply current budget, in A
     - 60e-6
     - 40e-6
   * - noise_budget
     - noise budget, rms from 1 Hz to 10 kHz, in K
     - 3.3e-3
     - 16e-3
   * - ibias_tolerance
     - IBIAS tolerance, as a fraction
     - 0.1
     - 0.1
   * - side_current
     - I_Q of each side of the measured pair, in A
     - 7e-6
     - 4e-6
   * - degeneration
     - V_R = I_Q x R_E at the typical corner, in V
     - 0.05
     - 0.2
   * - units_per_side
     - npn13G2 units a side, a multiple of four
     - 48
     - 48

The last three describe the pair that the tool measures. For pa_aging they are the hand-set front end's, so that the tool's figures can be held against the signoff figures of the extracted block.

Thermal transconductance
------------------------

One deck runs at each of hbt_typ, hbt_bcs and hbt_wcs and each of -40 C, 27 C and 125 C, with the rppd library of the same corner. Each deck holds a set of pairs, each with an ideal tail of twice its side current, its bases on one source and its collectors 0.3 V above the bases, so that VCE = 0.3 V + VBE as in the front end. The pairs are undegenerated and degenerated pairs at side currents of 0.25, 0.5, 1, 2 and 4 uA and at the configuration's own side current, and the configuration's pair at both ends of the IBIAS tolerance with its nominal R_E.

Q1 is stepped by dtemp. The small-signal figure is the central difference of Ic1 - Ic2 over steps of 0.05 K either way. The large-signal figure is the change of Ic1 - Ic2 from 0 K to the CUT span, divided by the span, which is the balance of two currents as the DAC sees it. It is the same chord as the dc testbench's s_bjt_na_per_k, with the currents fixed and the temperatures found there and the reverse here.

A side of n identical units in parallel carries I_Q / n in each unit. The deck therefore draws one unit a side at I_Q / n above n times R_E and scales its currents by n, which is exact without mismatch. At hbt_typ and 27 C a deck that drew all 48 units a side gave the same figures to the five digits that the report prints. Such a deck took 19 s at hbt_typ and 125 C, and the scaled deck takes well under a second. The rppd length for a resistance follows the kit's model, the typical sheet resistance read from cornerRES.lib over the effective width plus a head of 35 Ohm um over the width at each end.

Equations 18 to 21
------------------

The review writes S_BJT = I_Q x 40 nA/K per uA with I_Q = I_BIAS / 2. Equations 18 to 21 then give I_LSB <= dT_0 x S_BJT, I_FS >= dT_max x S_BJT, 2^N = I_FS / I_LSB and the ratio I_FS / I_BIAS. The tool evaluates them with the configuration's resolution and range target for the paper's figure and for the large-signal figures per uA of the undegenerated and the degenerated pair at hbt_typ and 27 C. With the paper's figure and pa-aging's resolution and range, it gives the paper's 0.4 nA and 408 nA per uA of I_BIAS, 2^N >= 1020, N = 10 and I_FS / I_BIAS = 0.408, which a test holds.

Pair offset
-----------

Each sample is one copy of the front end's schematic, written by the netlister from the template with the configuration's pair, in a deck of its own with the kit's mismatch libraries and a seed of its own. A servo on BLEED sinks the zero code's current plus a correction of up to the DAC's full scale that holds VOUT at VDD/2, so one operating point balances the copy at 0 K. A second operating point with every Q1 unit 1 K warmer gives the copy's slope, and the offset is the servo's correction over the slope, which is T_bal at the zero code to first order. The servo's gain of 100 uA/V against about 50 MOhm from BLEED to VOUT gives a loop gain near 5000. The deck fails when a copy ends more than 0.1 V from VDD/2 or with a slope that is not positive.

A second method searches T_bal of one copy by stepping dtemp with the testbench's fixed sink of the zero code. On the 48-unit front end, at tt, fast_cold and slow_hot and with two seeds, the two agreed within 0.13 mK, and splitting the step between Q1 and Q2 as the dc testbench does moved the offset by at most 0.3 mK. A test repeats the comparison on a 12-unit front end.

Sample i at n units a side takes seed 1 + 1000 n + i - 1 in the long form and 1000001 + 1000 n + i - 1 in the short form, the same at both corners. The short form's 40 samples are therefore independent of the long form's 200, and the tool fails when its sigma or mean at the configuration's unit count lies outside three standard errors of the long form's, read from config/NAME.montecarlo.tcl.

DAC unit spread
---------------

One deck holds a diode of 16 units, which carries 16 times the unit current, and 200 output units on its gate, each with its drain at 2.0 V, at tt, slow_hot and fast_cold with the kit's MOS mismatch library. The spread is the sample standard deviation of the 200 output currents over their mean. The shapes are those of the DAC note's alternatives, 1 um / 56 um, 2 um / 28 um, 4 um / 14 um, 0.5 um / 50 um and 1 um / 86 um. The unit current is Equation 18's bound at the corner where the step is largest, slow_hot with IBIAS at its high end, referred to nominal IBIAS.

Comparisons
-----------

The tool holds each kind of figure against a second method and fails when one misses its bound. The report prints every comparison with its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Bound
   * - small-signal S_BJT of the degenerated pair at hbt_typ and 27 C
     - I_Q x abs(dVBE/dT) / (NF Vt + V_R), with dVBE/dT = (VBE - EA - XIS Vt) / T and EA, XIS and NF from the kit's npn13G2 model card
     - within 15 %
   * - large-signal S_BJT at tt, slow_hot and fast_cold
     - the dc testbench's s_bjt_na_per_k on the extracted front end, from the signoff figures
     - within 10 %
   * - offset sigma at tt and the configuration's unit count
     - the sigma of the signoff run's 40 samples of the extracted front end
     - three standard errors of a sample sigma
   * - short form's offset sigma and mean
     - the long form's table
     - three standard errors

The hand figure and the dc testbench's figure differ in kind. The first is a formula that leaves out the base current and the series resistances, so its bound is wider. The second is the same quantity on the extracted front end with its mirrors, measured the other way round.
