Bleed DAC
=========

The cell dtmon_pa_aging_dac is the 10-bit current DAC that bleeds current from the Q2 collector until the core balances. The netlister cells/dac.tcl writes its schematic and the tiler layout/dac.tcl lays it out, both from config/pa_aging.sizing.tcl. The front end's note describes the core that it feeds.

Circuit
-------

Every current of the DAC comes from one unit, an sg13_hv_nmos sink of 1 um by 86 um that runs in weak inversion at about 1.89 nA. All units share the gate line GDAC. The line's diode is built of 528 of the same units and carries I_REF, so each unit carries I_REF / 528.

The two least significant bits are binary, with one and two units. The eight upper bits drive 255 unary segments of four units each. A segment or bit steers its current to BLEED or to the dump node DUMP through a pair of NMOS switches, so that no unit ever turns off and every unit sees the same drain voltage whatever the code. A PMOS diode of M2a's length, fed by a bias sink in the front end and by the dumped current, holds DUMP near the Q2 collector voltage.

The segments are decoded by rows and columns. CODE[9:6] give 15 row lines and CODE[5:2] 15 column lines, each a thermometer line that is high when the bits' value reaches its index. Segment k sits in row r and column c of a 16 by 16 grid, with k - 1 = 16 r + c, and its local gate turns it on when row line r + 1 is high, or when row line r and column line c + 1 are both high. Segments therefore switch on in order of k as the code rises. The local gate is a static CMOS AOI21 with an inverter, and the decoders are trees of NAND and NOR gates with inverters, all drawn from sg13_hv devices. Every code input passes two inverters before it reaches a switch or a decoder.

I_REF is half of IBIAS. The reference sink in the front end's bias group sinks IBIAS from PREF, the node of a PMOS diode of two devices in the DAC, and one more device of the same size copies half of that current into the units' diode. No device of the DAC has its gate on IBIAS, so only currents cross between the two cells. The ratio is set by parallel devices. With the front end's earlier bias unit of 2 um / 4 um, the DAC's LSB on the schematic at tt came out 3.7 % above I_REF / n_ref with a series stack of two bias units for I_REF and 3.1 % above with the parallel PMOS, and most of the error was the short bias unit's channel-length modulation. With the bias unit of 8 um / 16 um it is 0.9 % above.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Size
   * - xmref1 to xmref528
     - diode of the gate line GDAC
     - sg13_hv_nmos 1 um / 86 um
   * - xmu1_1 to xmu255_4, xmb0_1, xmb1_1, xmb1_2
     - units of the segments and of the binary bits
     - sg13_hv_nmos 1 um / 86 um
   * - xmsl1 to xmsl255, xmsd1 to xmsd255, xmbl0, xmbl1, xmbd0, xmbd1
     - switch pairs to BLEED and to DUMP
     - sg13_hv_nmos 1 um / 0.5 um
   * - xmg1a* to xmg255b*
     - local gate and inverter of each segment
     - sg13_hv_nmos 1 um / 0.5 um, sg13_hv_pmos 2 um / 0.5 um
   * - xmrow*, xmcol*, xmci*, xmbi*
     - thermometer decoders and code buffers
     - as the local gates
   * - xmrp1, xmrp2, xmrpout
     - reference mirror, the current on PREF / 2 into the units' diode
     - sg13_hv_pmos 8 um / 40 um
   * - xmdump
     - dump-node replica
     - sg13_hv_pmos 8 um / 40 um

Every unit is its own instance, and no instance carries a multiplier.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 3.0 V to 3.6 V
   * - VSS
     - ground
     - also the substrate
   * - PREF
     - input
     - the reference diode's drain and gate, from which the front end sinks the reference current
   * - BLEED
     - output
     - the Q2 collector, from which the selected units sink their current
   * - DUMP
     - output
     - the dump node, held by the replica inside the cell, from which the front end sinks the replica's bias current
   * - CODE9 to CODE0
     - input
     - the code, static 3.3 V CMOS levels, CODE9 the MSB

Sizing point
------------

The step must fit the window of the plan (architecture document, Step and range). Its upper end is the largest step at slow_hot with IBIAS 10 % high, which must stay below 0.02 K with room for the largest positive carry error of 40 mismatch samples. Its lower end is the span at fast_cold, which must hold 10 K plus the spread of the offsets of 40 fast_cold samples, so that every sample balances from 0 K to +10 K. The figures below come from ``signoff sim signoff/pa_aging.toml dc`` on the extracted front end at the sizing point, with the DAC stood in by code x I_LSB, and from the dnl bench on the DAC's schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - large-signal S_BJT, codes 0 to the zero code, at tt, slow_hot and fast_cold
     - 143.5 nA/K, 125.3 nA/K, 161.9 nA/K
   * - mean step at slow_hot with IBIAS 2.2 uA, codes 0 to 106 and 106 to 1023 (ten-unit stack)
     - 16.46 mK, 16.91 mK
   * - DAC's own LSB over the design value, tt, slow_hot and fast_cold
     - 1.009, 1.006, 1.015
   * - span at fast_cold, code 0 to 1023
     - 11.98 K
   * - offset sigma over 40 samples, tt and fast_cold
     - 0.36 K, 0.30 K

The step grows towards the top codes at slow_hot. The pair's transfer bends there, and a study of the schematic found the top segment's step about 5 % above the bottom one at slow_hot, against under 0.5 % at the other corners. The largest nominal step with IBIAS 10 % high is therefore near 17.3 mK at the design LSB and 17.4 mK with the DAC's own, which leaves a positive carry margin of about 0.15 LSB at the top carries and 0.2 LSB at the bottom.

The carry error is sized against that margin. At a major carry one segment of four units replaces the three units of the binary bits, so the carry error has a sigma of sqrt(7) times a unit's. ``make unit-mismatch`` measures a unit's spread over 200 units with three seeds. For the unit of 1 um by 86 um it gives 1.17 % to 1.22 % at slow_hot, so the carry sigma is about 0.032 LSB, and the top carries' margin lies 4.7 sigma away and the bottom ones' 6.3 sigma away.

``make carry-mismatch`` checks this on the extracted DAC. Over the 10,200 major carries of its 40 slow_hot samples the carry error had a sigma of 0.0306 LSB and a mean of +0.0013 LSB, and the largest was 0.1365 LSB, at code 388. Combining each sample's carry errors with the front end's measured step at slow_hot and IBIAS 2.2 uA, rising linearly from 16.46 mK at the bottom codes to about 17.3 mK at the top, and with the DAC's own LSB, puts the largest step of the 40 samples at 0.0192 K, at code 936. That is an estimate from a model of the step. The dac_step_mismatch row is measured by the dac testbench of the whole block, whose worst of its 40 slow_hot samples at IBIAS 2.2 uA was 0.01932 K, from code 995 of sample 14 (dac testbench note).

.. list-table::
   :header-rows: 1

   * - Value
     - Setting
   * - transducer units a side
     - 48, in 12 quads
   * - binary bits B
     - 2
   * - DAC unit
     - sg13_hv_nmos 1 um / 86 um
   * - reference diode
     - 528 units
   * - I_REF
     - IBIAS / 2, 1 uA
   * - I_LSB
     - I_REF / 528, 1.894 nA
   * - I_OS
     - IBIAS / 11, 181.8 nA, from a stack of eleven bias units
   * - zero code
     - I_OS / I_LSB rounded, 96
   * - bias unit
     - four sg13_hv_nmos units of 4 um / 8 um in the front end's bias group

The stack of bias units sinks about 8 % less than its design value. With ten units and the front end's mirrors side by side, T_bal at the zero code sat near +0.2 K. The common-centroid mirrors removed about 0.15 K of that offset, which moved the whole window down, and at fast_cold with IBIAS 10 % low code 1023 then balanced 0.060 K short of the top of the span, a headroom of -0.060 K (``.ci/run`` on the commit that split the DAC stripping). The stack is now eleven units, which lowers I_OS by 18 nA and moves the window up by about 0.11 K at fast_cold, and the zero code is 96. ``signoff sim`` of the dc bench then gave a headroom of 0.0495 K at fast_cold with IBIAS 1.8 uA, and 0.0535 K for the worst of the 40 fast_cold samples (sample 32). The zero code keeps the plan's definition from the design values, and the offset only moves the window, whose two sides the headroom rows measure.

Coverage of the window
~~~~~~~~~~~~~~~~~~~~~~

The balance window has two sides. The lower side is -T_bal(0) and the upper side is T_bal(1023) less the CUT span of 10 K, and a part reads 0 K to +10 K only if both are positive. balance_headroom_cold and the project's balance_headroom_cold_ibias require both sides in every one of 40 samples at fast_cold, at nominal IBIAS and at 1.8 uA. The stretch rows headroom_low_3sigma and headroom_high_3sigma, and the project's rows of the same names with _ibias, hold each side's mean less three sigma over the same samples. The coverage of a side below is its mean over its sigma, which the plan asks to be at least 3.2 at the narrowest condition.

.. list-table::
   :header-rows: 1

   * - Condition and samples
     - Side
     - Mean (K)
     - Sigma (K)
     - Mean less three sigma (K)
     - Coverage
     - Samples below 0 K
   * - fast_cold, 40 samples of signoff
     - lower
     - 1.153
     - 0.284
     - 0.301
     - 4.06
     - 0
   * - fast_cold, 40 samples of signoff
     - upper
     - 0.794
     - 0.292
     - -0.081
     - 2.72
     - 0
   * - fast_cold, IBIAS 1.8 uA, 40 samples of signoff
     - lower
     - 1.064
     - 0.278
     - 0.230
     - 3.83
     - 0
   * - fast_cold, IBIAS 1.8 uA, 40 samples of signoff
     - upper
     - -0.012
     - 0.286
     - -0.869
     - -0.04
     - 17
   * - fast_cold, 200 samples of seed 20261222
     - lower
     - 1.073
     - 0.327
     - 0.093
     - 3.28
     - 0
   * - fast_cold, 200 samples of seed 20261222
     - upper
     - 0.879
     - 0.334
     - -0.122
     - 2.64
     - 2

The rows of signoff's 40 samples come from ``signoff sim signoff/pa_aging.toml dc`` on the commit that added the side rows, whose seeds are those of the signoff run, and the last two from ``signoff sim signoff/pa_aging.toml dc --corner fast_cold --samples 200 --seed 20261222`` on the same design. The mean less three sigma of the 200 samples was also computed with NumPy from the 200 printed values, with the sample standard deviation, and agreed with signoff's figures to four digits.

The table above comes from the design before the bias group. ``signoff run signoff/pa_aging.toml`` on the design with the group (front-end note, Design changes) drew new samples, since the instance list changed, and gave each side's mean less three sigma as 0.166 K on the lower side and +0.006 K on the upper at fast_cold, and 0.098 K and -0.790 K with IBIAS 1.8 uA. There 14 of the 40 samples miss the upper side, the worst by -0.501 K (sample 11), and the goal dac_range_margin_ibias is met at +0.010 K.

The upper side binds in every case. The lower side holds more than the plan's 3.2 sigma at both conditions. The upper side holds 2.7 sigma at nominal IBIAS, so a fresh draw of 40 samples can miss balance_headroom_cold, and the draw of 200 had two such parts, samples 612220164 at -0.046 K and 612220025 at -0.023 K, both with offsets near -0.9 K. They stood on signoff/pending as heldout rows until the bias group. ``signoff sim`` of the dc bench at fast_cold with 200 samples of seed 20261222 on the design with the group met balance_headroom_cold in every sample, the least 0.016 K (sample 612220028), with 0.819 K and 0.869 K for samples 612220164 and 612220025, and the rows were removed. With IBIAS 1.8 uA the same draw missed balance_headroom_cold_ibias in 82 samples, and a draw of seed 20261223 in 86, and the worst of each stands on signoff/pending as a heldout row. With IBIAS 10 % low the window scales towards 0 K with I_OS and I_LSB, and the upper side's mean falls to about zero. A part without offset keeps 0.049 K there (the nominal run at fast_cold and 1.8 uA), and 17 of the 40 samples miss, against the 44 % that the plan's third review estimated. The span at that condition is 10.872 K (dac testbench note), so the goal dac_range_margin_ibias is -0.194 K.

To give each side 3.2 sigma at fast_cold with IBIAS 1.8 uA, the span there must reach about 10 K plus 6.4 times 0.28 K, 11.8 K, with the window centred on that condition. Today's sizing point cannot reach it without a step above the specification's 0.02 K at slow_hot with IBIAS 2.2 uA (architecture document, Step and range). The offset lever and the re-centring come with the sizing tool, and until then balance_headroom_cold_ibias and the goal dac_range_margin_ibias stand on signoff/pending with these figures. The stretch rows gate nothing, and signoff refuses a pending row for one, so headroom_high_3sigma and headroom_high_3sigma_ibias are printed as missed in the notes of every signoff run and are not listed.

Alternatives
~~~~~~~~~~~~

The plan's levers were used in its order. Each was judged on the schematic first, in runs of the dc bench with 40 and 200 mismatch samples at the unit counts below and in the unit deck of ``make unit-mismatch`` at the sizes below, and the chosen point was then measured on the extracted front end as above.

.. list-table::
   :header-rows: 1

   * - Alternative
     - Figures
     - Outcome
   * - 12 units a side, as the front end landed
     - offset sigma 0.72 K at tt and 0.59 K at fast_cold over 200 samples
     - the span must hold about 1 K more than at 48 units, which leaves no carry margin that a unit of practical size meets
   * - 24 units a side
     - offset sigma 0.56 K at tt over 200 samples
     - not enough on its own
   * - 48 units a side
     - offset sigma 0.375 K at tt and 0.31 K at fast_cold over 200 samples
     - chosen. The front end grows from 107.6 um to 321.4 um wide
   * - unit shape at 56 um2, 1/56, 2/28, 4/14 and 0.5/50 um
     - sigma at slow_hot 1.52 %, 1.77 %, 1.86 % and 2.08 % (first seed)
     - narrow and long, as the plan found, short of 0.5 um width, where the kit's width draw adds its own spread
   * - B = 2 with the 1/56 unit
     - carry sigma about 0.041 LSB, so the top carries' 0.15 LSB lie 3.6 sigma away
     - too close once the step's growth at the top codes was found
   * - B = 2 with the 1/86 unit
     - carry sigma about 0.032 LSB, 4.7 sigma at the top carries
     - chosen
   * - B = 1 with the 1/56 unit
     - carry sigma sqrt(3) times a unit's, about 0.027 LSB
     - not chosen. 511 segments of two units need twice the switches and local gates, and a group of two cannot share the array's spread along both axes
   * - B = 3
     - carry sigma sqrt(15) times a unit's, so a unit near 160 um2 for the same margin
     - not chosen
   * - DAC reference that follows R_E or S_BJT
     - would remove most of the 1.29 spread of S_BJT over the corners
     - not drawn. The levers above reached the margin without a second reference circuit

The sizing tool's long form repeats these runs by rule (sizing report of pa-aging, ``make size``). Over 200 samples on the front end's schematic it gives an offset sigma of 0.741 K at tt and 0.603 K at fast_cold with 12 units a side, 0.521 K at tt with 24 and 0.362 K and 0.296 K with 48, each within the spread of a 200-sample sigma of the figures above. Its unit decks run at 2.39 nA, Equation 18's bound at slow_hot with IBIAS 10 % high, where the runs above used the design's 1.89 nA. At slow_hot over three seeds they give 1.47 % to 1.50 % for the 1/56 unit, 1.78 % to 1.80 % for 2/28, 1.90 % to 1.92 % for 4/14, 1.97 % to 2.03 % for 0.5/50 and 1.10 % to 1.12 % for 1/86, in the same order as the first seed above and a few percent lower at the higher current.

Noise of the reference
~~~~~~~~~~~~~~~~~~~~~~

At code 1023 the DAC's current reaches the reading in full, and so does the noise of its reference, scaled by I_FS / I_REF. ``make reference-noise`` runs a noise analysis of the units and the reference alone at code 1023 with BLEED held at the Q2 collector voltage. In a first version of that deck, with 1/56 units, 560 of them in the diode and the landed front end's bias unit of 2 um / 4 um, the flicker noise of the bias diode and of the reference's NMOS made the DAC's own noise 3.56 mK at slow_hot, more than the whole noise budget. With bias units of 8 um / 16 um, which keep the ratio and take sixteen times the area, it fell to 1.46 mK, and the density at 10 kHz then agreed within 3 % with the hand estimate of the white noise, 2q I_FS (1 + I_FS / I_REF). With the 1/86 unit the density at 10 kHz is 20 % below that estimate, because the larger gate capacitance of the line starts to filter the diode's noise there. The reference diode of 528 units sets I_FS / I_REF near 1.9.

.. list-table::
   :header-rows: 1

   * - Corner
     - rms current, 1 Hz to 10 kHz
     - In kelvin at the corner's S_BJT
   * - tt
     - 169 pA
     - 1.18 mK
   * - slow_hot
     - 172 pA
     - 1.37 mK
   * - fast_cold
     - 161 pA
     - 0.99 mK

The table above was measured with the DAC reference's diode and sink each one device of 8 um / 16 um. With the bias group's units, four of 4 um / 8 um each, ``make reference-noise`` on the commit that added the group gave 220.7 pA at tt, 221.3 pA at slow_hot and 210.9 pA at fast_cold, 1.52 mK, 1.74 mK and 1.29 mK at the corners' S_BJT, with white parts of 117 pA to 120 pA. The units have the same gate area at a quarter of the current density, where their flicker current noise is larger for the same gate area.

The noise bench of the front end stands the DAC in by the white estimate of the testbench note, 2q I_DAC (1 + 2 I_DAC / I_REF). At code 1023 that gives 174 pA at slow_hot, within 2 % of the analysis with the earlier bias devices, but 21 % below the 221.3 pA with the bias group's units. The noise row measured with the stand-in therefore leaves out part of the DAC's noise. Put in its place by hand, 221.3 pA instead of 174 pA at slow_hot's 127.4 nA/K would raise the row's 2.42 mK to about 2.65 mK against the specification's 3.3 mK. The DAC's noise in the closed loop is measured with the whole block.

Layout
------

The tiler layout/dac.tcl lays the cell out from the sizing file and the schematic. Every leaf is drawn by the project's Magic Tcl in layout/dac_leaves.tcl, and the kit's device generator is not called.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
   * - unit, diode
     - one unit sink, with VSS and GDAC rails that abut, its drain brought out for the segment's track or tied to GDAC
   * - dummy
     - a unit with gate, drain and source on VSS, which rings the array and fills its spare slots
   * - switch pair
     - the two NMOS switches of a segment or bit, to BLEED and to DUMP
   * - inverter, NAND, NOR, AOI
     - static CMOS gates that abut in the logic rows
   * - bias block
     - the reference mirror and the dump replica in one well, with PREF brought up to metal3 for the port

The array lies along x, and y will point from the hot edge to the cold edge once the block is assembled, so the array is kept short along y. At the sizing point it holds 17 columns by 93 rows of units inside a ring of dummies, 19 by 95 slots and about 1655 um by 285 um. The cell is 1829.9 um by 463.4 um.

Every group is made of point-symmetric pairs of slots about the array's centre, so every group's mean position is the centre. Bit 0 takes the centre slot and bit 1 the pair nearest the array's spread. Each segment starts from the free pair farthest from the array's spread and takes the partner that brings its mean squares of x and y nearest the array's. The reference diode takes the remaining pairs, so it covers the whole array, and the most outlying spare pairs stay dummies. The tiler prints the largest deviation of a segment's mean square from the array's. With 17 columns, two pairs cannot balance a slot beyond about 0.82 of the half-width, and at the sizing point the deviation is 31.2 % in x and 31.1 % in y. The reference diode's is +16.0 % and +8.5 %. A shorter unit gives more columns and a smaller deviation (21.9 % and 21.1 % for a 4 um by 14 um unit), at the cost of matching. The gradient bench of the whole block measures what the deviation costs under the CUT's field.

Each unit's drain leaves on a metal2 track of its own up its column to a channel above the array, which holds one metal3 track for each group. Each switch pair's segment node comes down on metal4 to its group's track. Two logic rows lie above the channel, with the decoders at the right end of the upper row, and the supply spines, the BLEED and DUMP straps and the code pins lie at the right edge. Every pin and every net that the dnl bench looks for by name (GDAC, D1 to D255, DB0, DB1 and every switch gate) is labelled on metal.

dnl testbench
-------------

signoff runs ``tclsh benches/dnl.tcl benches/dnl.sp dtmon_pa_aging_dac`` for each corner and sample on the extracted DAC. The bench holds BLEED and DUMP at the Q2 collector voltage, taken from a PMOS diode of M2a's size at half the tail current, feeds IBIAS through a bias diode of the front end's size, and sets code 511. Every unit conducts at every code, so one operating point gives the current of every segment and bit. The bench puts a 0 V source in series with the segment side of every switch, found in the netlist by the nets of its terminals, and each weight is the sum of its two switches' currents. The BLEED switches' currents must add up to the current into BLEED within 0.1 %, or the bench fails.

The weights go to a file, which benches/weights.tcl reads back and refuses if a segment or bit is missing, repeated, not positive or not a number. It composes every code from 0 to 1023 in a loop, with the segments switched on in order, and takes the DNL and INL against the end-point LSB. The figures are dnl_min_lsb, the worst DNL, inl_max_lsb, the largest INL, and carry_max_lsb, the largest positive step error, each with its code.

Only an operating point is run, so the bench drops the capacitors of the extracted netlist and merges every net into one node except those that carry a unit's current or set its gate (GDAC, BLEED, DUMP, PREF, IBIAS and the segment and bit nodes). VSS, VDD and the decoder's nets lose their resistance. On the first extracted DAC, at tt, the full netlist took 347 s and gave a DNL of -0.004267 LSB, an INL of 0.018749 LSB and a largest carry of 0.002099 LSB, and the reduced one took 43 s and gave -0.004265, 0.018748 and 0.002098 LSB, with every weight 0.12 % higher. A mismatch sample merges the gate line GDAC too. With the line's mesh of wire resistance kept, a fast_cold sample of the DAC at the sizing point took 118 s, nearly all of it in KLU's factorisations, against 36 s with the line merged. In that sample the worst DNL moved from -0.06709 LSB to -0.06694 LSB and the largest carry from 0.09804 LSB to 0.09801 LSB. The nominal corners keep the line's resistance, so dnl_extracted measures what it does to the weights, and the samples measure the units' random part. The operating point uses KLU and a 1 TOhm shunt on every node, which ties the decoder's series nodes that float in an off stack.

The short form then drops the decoder. Every device whose terminals all lie on decoder nets or supplies goes, and each switch gate is tied to the rail that the decoder gives it at code 511 (probes::strip). The decoder's 2,350 devices took 24 of the 27 Newton iterations of a warm operating point and about half of the time to read the netlist, and they set no weight, since every unit conducts at every code. The ties are written in name order. In the order of their switches, each KLU factorisation took seven times as long, a hazard of the solver's pivoting that a change of netlist order can bring back. With the decoder dropped, ``signoff sim signoff/pa_aging.toml dnl --samples 0`` gave dnl_min_lsb of -0.0041634, -0.0031154 and -0.0051795 LSB at tt, slow_hot and fast_cold, against -0.0042, -0.0031 and -0.0052 LSB with it, and the DAC's own supply current at code 511 fell from 5.49 uA to 5.47 uA at tt, the decoder's leakage. The long form switches codes and keeps the decoder.

The long form, ``-D form=_long``, also simulates the DAC current into BLEED at both codes of three carries for the comparison below.

Second method
-------------

The composed step at a carry rests on the weights, the order in which the decoder turns the segments on and the bookkeeping of the composition. The long form checks all three at the carries from 255 to 256, 511 to 512 (the MSB carry) and 767 to 768. It simulates the DAC current into BLEED at both codes of each carry at transistor level on the same extracted netlist and prints the step beside the composed one. The currents are written with 12 digits, because ngspice's echo prints six, which resolves a step only to about 0.005 LSB.

.. list-table::
   :header-rows: 1

   * - Carry
     - tt, composed
     - tt, simulated
     - slow_hot, composed
     - slow_hot, simulated
     - fast_cold, composed
     - fast_cold, simulated
   * - 255 to 256
     - 0.99588 LSB
     - 0.99588 LSB
     - 0.99692 LSB
     - 0.99692 LSB
     - 0.99487 LSB
     - 0.99488 LSB
   * - 511 to 512
     - 0.99594 LSB
     - 0.99594 LSB
     - 0.99697 LSB
     - 0.99697 LSB
     - 0.99494 LSB
     - 0.99495 LSB
   * - 767 to 768
     - 0.99678 LSB
     - 0.99679 LSB
     - 0.99759 LSB
     - 0.99759 LSB
     - 0.99599 LSB
     - 0.99600 LSB

The figures come from ``signoff sim signoff/pa_aging.toml dnl -D form=_long --samples 0`` on the DAC extracted at this sizing point. The two methods agree within 1e-5 LSB. A weight counted twice or with its sign reversed, or a decoder that turned on one segment too many or too few at a carry, would move one of them by at least one LSB, five orders of magnitude more. A test runs the same comparison on the schematic within 0.002 LSB.

Figures
-------

The figures below come from the dnl testbench on the DAC extracted at the sizing point, in ``signoff sim signoff/pa_aging_crossings.toml dnl --samples 0``, which runs the three corners of the specification and the four crossings. The three corners gave the same figures in the signoff run of ``.ci/run``. The supply current is the DAC's own at code 511 with BLEED and DUMP held, which the bench prints beside its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - worst DNL (LSB)
     - -0.0042
     - -0.0031
     - -0.0052
   * - largest INL (LSB)
     - 0.020
     - 0.014
     - 0.025
   * - largest positive step error (LSB)
     - 0.0020
     - 0.0015
     - 0.0026
   * - LSB (nA)
     - 1.910
     - 1.903
     - 1.920
   * - supply current at code 511 (uA)
     - 5.49
     - 5.49
     - 5.50

At the crossings the worst DNL was -0.0034 LSB (ss at -40 C), -0.0035 LSB (ff at 125 C) and, with passives at the far extreme, the figures of fast_cold and slow_hot, because the DAC has no passive device. Nominally every major carry step is short of one LSB by 0.3 % to 0.5 %, on the schematic as well as after extraction, which was not traced further. The wire resistance that the extraction adds raises the largest INL from 0.003 LSB on the schematic to 0.014 LSB to 0.025 LSB.

Over the 40 samples of dnl_mismatch at fast_cold, in the signoff run of ``.ci/run``, the worst DNL was -0.142 LSB, in sample 16, and the best sample's worst was -0.030 LSB.
