Testbenches
===========

Every testbench of this note runs on the cell dtmon_pa_aging_front, with the DAC stood in by a current sink on BLEED. signoff runs each as a command, ``tclsh benches/NAME.tcl benches/NAME.sp dtmon_pa_aging_front``, once for each corner and sample, on the netlist that it extracted from the layout. ``make`` runs the long forms, ``-D form=_long``, nominally at every corner, and ``make crossings`` runs the short forms at the crossings of the corner ranges. The dnl testbench of the DAC is described in the DAC note, and the dac testbench of the whole block in its own note.

Structure
---------

benches/run.tcl is shared by every bench script. It finds the npn13G2 units of Q1 and Q2 in the netlist under test by their collector nets (benches/units.tcl), copies the control scripts beside the deck, composes the deck from signoff's header, the netlist and the deck's own lines, and runs ngspice on one thread. A deck's own ``.param`` lines for parameters that the header gives are dropped, so that a corner or an ``at`` run sets VDD and IBIAS. The included netlist leaves out every device whose terminals all lie on one net, which are the shorted dummies. They carry no current, and the ring of npn13G2 dummies took more than half the time of an operating point of the extracted 48-unit front end. The kit draws each instance's mismatch in the order in which the deck is read, so leaving the dummies out changes which values the remaining devices of a sample receive, and a sample of the bench is not the sample of the same seed with the dummies in. The bench fails when ngspice exits with an error, prints an error or a failed analysis, or ends before it prints its operation count, and when a code that the bench needs did not balance.

The decks share one circuit, benches/front_circuit.sp. It holds the bench constants, the simulator options, the cell, 10 pF on VOUT, an ideal IBIAS source and the DAC stand-in. The stand-in sinks code x I_LSB from BLEED. Its current falls off as BLEED nears VSS, as a DAC unit's current does when its drain reaches its source, so that it cannot drag the Q2 collector below VSS while the supply ramps. I_LSB scales with IBIAS in a run that moves IBIAS, because the DAC is mirrored from it.

Each bench finds T_bal at its codes with the search of the dc bench (benches/balance.sp), leaves the transducers at that temperature difference, measures the sensitivity of VOUT there from two operating points 5 mK either side, and then runs its analysis. The analysis writes its waveform or spectrum with ngspice's ``wrdata``, and the bench script reads the file and computes the figures with the procedures of benches/measure.tcl.

.. list-table::
   :header-rows: 1

   * - Bench
     - Short form
     - Long form
     - Figures
   * - dc
     - T_bal at codes 0, the zero code and 1023, the sensitivity and supply current, VCE over a 3 K sweep, and the code for +10 K with and without a 1 K common shift
     - the same with transfer curves 5 K either side of balance
     - offset_k, sens_v_per_k, s_bjt_na_per_k, headroom_k, low_headroom_k, high_headroom_k, idd_ua, vce_max_v, ctr_db
   * - ac
     - VOUT after a one-LSB step of the bleed current at the zero code, from half an LSB above balance to half an LSB below, bandwidth 0.35 / t_r from the 10 % to 90 % rise time
     - the same at codes 0, the zero code and 1023, each with an ac analysis of VOUT against a small current at BLEED
     - bw_khz, and small_signal_khz lines in the long form
   * - noise
     - output noise spectrum at balance from 1 Hz to 10 kHz, 20 points a decade, at codes 0 and 1023, referred to the input by the sensitivity, the worse of the two
     - codes 0, the zero code and 1023, 50 points a decade
     - noise_mk
   * - startup
     - VDD ramps from 0 V to its corner value in 10 us at the zero code, 1.2 ms run
     - codes 0, the zero code and 1023
     - settle_us, vce_max_v
   * - supply_step
     - VDD steps down by 0.2 V at 20 us and back at 1220 us, 1 us edges, at the zero code, 2.42 ms run
     - codes 0, the zero code and 1023
     - settle_us, vce_max_v

low_headroom_k is -T_bal(0) and high_headroom_k is T_bal(1023) less the CUT span of 10 K. headroom_k is the smaller of the two. A mismatch sample measures only these three and offset_k, whose rows alone take samples. A run in which code 0 or code 1023 does not balance prints a "dc failed:" line and the bench fails. The dc testbench's idd_ua is the front end's current with the DAC stood in, and no row takes it. The supply_current row takes the whole block's current from the dac testbench.

The transient benches integrate by Gear's method. With the trapezoidal rule the ramp at slow_hot stopped at 0.53 V of supply on "timestep too small" in an npn13G2 unit of the extracted netlist.

Operating points
----------------

The front end has no operating point by direct Newton iteration, so its benches go straight to ngspice's gmin and source stepping. ngspice's last fallback, a transient of 10 us from zero, is switched off in the ``.spiceinit`` that benches/run.tcl writes. It hands back the state at the end of that transient, which is far from DC for a front end that settles in hundreds of microseconds, so a point that needs it fails instead.

In the CI run of main 02c4e97 on another machine a point of the dc bench at tt failed every stepping, where the same commit converged here. Single points were then run here by hand on the extracted front end of that commit, with glibc's generic maths routines in place of its FMA ones (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX``) and with the netlist's lines shuffled. One point of about 13,000 failed the same way, code 511 at T(Q1) - T(Q2) = 5.1 K at tt. Dynamic gmin stepping in smaller steps with more iterations (``gminfactor=3 itl2=100``) solved it, and a second solution with a sparse pivot threshold of 1e-2 gave the same VOUT within 3 uV. The same setting solved every point of a grid of 40 ordinary points. Spice3's fixed gmin and source stepping solved the failed point in one trial and not in another, and failed four of the first five points of the grid.

A point of the balance search (benches/dc_point.sp) that fails is therefore solved once more with that setting, and the deck prints a "point: operating point solved again" line. benches/run.tcl keeps ngspice's messages apart from what the deck prints and takes the messages of a failed operating point out of its error scan only when there are as many of those lines as aborted operating points. The other operating points of the benches, those of the ac, noise and transient analyses and of the dnl and dac testbenches, have no second solution.

Measurements
------------

The settling time runs from the start of the event until VOUT enters, for the last time, a band about its final value whose half-width is 0.01 K times the sensitivity at balance. The entry is interpolated between the last sample outside the band and the next. The event is VDD reaching 90 % of its final value in the startup bench, and the start of each edge in the supply-step bench, whose figure is the slower of the two edges. The final value is VOUT of an operating point at the final conditions, not the last sample, so a transient that ends in another state never settles. A waveform that is not inside the band for the last tenth of its window has not settled, and the bench fails.

The largest VCE is taken over every unit of both transducers and every sample of the transient, from each unit's own junction voltages, VBE - VBC. Each unit has its own column in the data file, and a missing column fails the bench.

The rise time is taken between 10 % and 90 % of the step from the value at the step to the last value. A falling step, or one whose last tenth is not flat within 1 % of its height, fails the bench.

The noise is integrated over frequency as a power law between each pair of points of the spectrum, which is exact for a flat and for a 1/f density on any grid. The bench prints ngspice's own integrated total beside it.

DAC noise estimate
------------------

The noise bench counts the DAC by an estimate, because the front end is benched with a stand-in. The DAC's units are taken to be in weak inversion, each with the white drain noise 2qI, so that the units at a code give 2q I_DAC. The reference diode and the mirror that feeds it each give 2q I_REF at the gate line, which reaches BLEED scaled by (I_DAC / I_REF)^2. With I_REF the current of the reference diode, dac_ref_units x I_LSB, the density at BLEED is

    S_DAC = 2q I_DAC (1 + 2 I_DAC / I_REF)

which is zero at code 0. benches/dac_noise.sp injects it as the thermal noise current of a resistor held at 27 C, copied into BLEED by a current-controlled current source of unit gain. The estimate is white. The DAC note compares it with a noise analysis of the DAC's units and reference, flicker noise included.

Second methods
--------------

Bandwidth. The long form of the ac bench runs an ac analysis of VOUT against a small current at BLEED at every code that it steps, and prints the -3 dB frequency beside the figure from the rise time. On the extracted front end at tt, in ``make`` (the long forms) on the commit that added these testbenches, before the common-centroid groups, the two agreed within 2.5 %, and within 3.5 % at the other two corners.

.. list-table::
   :header-rows: 1

   * - Code
     - From the rise time
     - From the ac analysis
   * - 0
     - 35.1 kHz
     - 34.4 kHz
   * - 181
     - 36.0 kHz
     - 35.2 kHz
   * - 1023
     - 40.0 kHz
     - 39.1 kHz

A test runs the same comparison on the schematic and requires agreement within 20 %.

Noise. The plan's hand estimate counts, for each side, the shot noise Vt x sqrt(2q / I_Q) and 4kT R_E, and sums the two sides. benches/noise_pair.sp runs the pair alone (the 24 units, both R_E and an ideal tail, with collectors and bases held by sources), measures its S_BJT with a 0.1 K step on Q1 and its noise in kelvin over 1 Hz to 10 kHz. ``make noise-pair`` prints, at tt, I_Q = 6.99 uA and V_R = 49.8 mV, so R_E = 7.12 kOhm. A single npn13G2 unit at I_Q / 12 gives |dVBE/dT| = 1.458 mV/K (CI budget note, Thermal transconductance). The hand estimate is then

    shot, each side:    25.87 mV x sqrt(2q / 6.99 uA)         = 5.54 nV/rtHz
    4kT R_E, each side: sqrt(4 k 300 K x 7.12 kOhm)           = 10.87 nV/rtHz
    pair:               sqrt(2 x (5.54^2 + 10.87^2)) nV/rtHz  = 17.25 nV/rtHz
    over 10 kHz:        17.25 nV/rtHz x 100 rtHz / 1.458 mV/K = 1.18 mK

against 1.22 mK from the pair deck, 3 % apart. These figures are from the 12-unit front end. The pair deck now holds the 48 units a side of the DAC's sizing point, and a test repeats the comparison at tt within 10 %, with |dVBE/dT| taken from the pair's own S_BJT. The noise bench on the extracted front end gave 2.35 mK at tt in the signoff run of ``.ci/run`` on that commit, so the pair accounts for 27 % of the noise power. A noise analysis of the schematic at tt at the zero code with ngspice's per-device summary, run once for this note, divided the output noise power as below. Only the individual noise sources were summed, because the per-device totals that the summary also prints for the PSP transistors and the rppd resistors are not the sums of their sources.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of the noise power
   * - flicker noise of M1a, M1b, M2a, M2b, M3a and M3b
     - 43 %
   * - white drain noise of the same six devices
     - 25 %
   * - R_E1 and R_E2
     - 22 %
   * - the 24 npn13G2 units
     - 6 %
   * - bias diode, R_X, offset sink and follower
     - 4 %

The pair's 28 % in this table agrees with the 27 % above.

Gradient fields
---------------

The gradient testbench gives every device of the extracted block the temperature of its placed centre under a heat source 10 um outside the hot edge. benches/field.tcl computes the temperature rise of each device from a placement file for three fields. The hot edge is the block's top edge, y = H, so the source lies at y = H + 10 um.

.. list-table::
   :header-rows: 1

   * - Field
     - Source
     - Rise at distance r from the source
   * - line
     - a line along the whole hot edge
     - k ln(r0 / r), with r0 = 1 mm
   * - middle
     - a point over the middle of the hot edge
     - k / r
   * - end
     - a point level with the left edge of the leftmost Q1 quad
     - k / r

For a position inside the block, the nearest point of the line source lies straight above it, so the line field depends on y alone. The line field needs a reference distance, because -ln(r) alone changes sign at r = 1 um. r0 is 1 mm whatever the floorplan, so that a change of floorplan does not move the field's zero and, with it, the common temperature of the block. The rise is positive up to 1 mm from the source and negative beyond, which only a block taller than 990 um reaches. The point fields are used as they are, without an offset, so their rise falls towards zero far from the source.

The end field's source sits where a CUT beside the sensor, rather than over it, would be. Its x is the centre of the leftmost Q1 quad less half the quad leaf's width, 24.84 um, which benches/field.tcl takes from the quad leaf's own procedures. The testbench takes the Q1 quads from the block's placement file, where they are the entries ``xfront.xq1_*``. Every Q1 unit must lie inside one of those quads and every quad must hold a Q1 unit, so a placement without Q1 quads or units, or with quads that are not Q1's, is refused. The source that earlier versions put over the block's left corner, x = 0, is kept as the field ``corner`` for the thermal study. The testbench does not run it. On the block of main c532670, whose hot edge is 1,830 um long, that source lies about 770 um from the nearest Q1 unit and heats Q1 and Q2 almost alike.

Each field is first scaled by the factor k that puts the mean rise of Q1's units 10 K above the mean rise of Q2's units. A field that does not heat Q1's units more than Q2's, or an empty list of either, is refused. This plain mean overstates what the transducers read near a point source, because the units of one side share one VBE and the warmer units carry more of the side's current. The testbench therefore corrects the factor by secant steps on the reading of its reference runs (Gradient testbench, Runs).

.. list-table::
   :header-rows: 1

   * - Procedure
     - Returns
   * - ``field::shape NAME PLACES WIDTH HEIGHT DISTANCE ?X?``
     - each device's rise for k = 1, for NAME line, middle, end (with its source's X) or corner
   * - ``field::end_x QUADS UNITS SIZE``
     - the end field's source x from the Q1 quads' and units' centres and the quad's width and height
   * - ``field::factor NAME SHAPE Q1 Q2 DIFFERENCE``
     - the factor that puts the mean of Q1's units DIFFERENCE above that of Q2's
   * - ``field::scale SHAPE FACTOR``
     - each device's rise at that factor
   * - ``field::guess RISES Q1 Q2``
     - a guess of the transducers' reading, each side's units weighted by exp(0.05 T) with T in kelvin
   * - ``field::secant READER START TARGET TOLERANCE LIMIT``
     - the factor at which the command READER reads TARGET within TOLERANCE, with that reading and the number of readings taken
   * - ``field::line``, ``field::middle``, ``field::end``, ``field::corner``
     - each device's rise at the plain-mean factor, from the placements, the block's width and height, the source distance and the names of Q1's and Q2's units
   * - ``field::worst RESULTS``
     - from a list of field names and values of one figure, the field with the largest absolute value and that value

``field::secant`` takes its first step along the line through the origin, since a factor of zero reads zero, and each later step along the line through its last two readings. It fails when a reading is not a number, when two readings are equal, when a step would give a factor that is not positive, and when the reading is still not within the tolerance after LIMIT readings. It never returns a factor whose reading is outside the tolerance. In ``field::worst`` a tie goes to the field whose name sorts first, so the order of the list does not change the answer.

Placement files
~~~~~~~~~~~~~~~

A placement file starts with the line ``block WIDTH HEIGHT``, may give the block's lower-left corner in the layout's coordinates on a line ``origin X Y`` before the devices, and then holds one line ``NAME X Y`` for each device, in um, from the lower-left corner of the block with y pointing to the hot edge. NAME is the device's instance name in the schematic, and its position is the centre of its gate, or of its drawn box for a device without a gate. The reader refuses a file that it cannot open, a file that does not begin with the header, a second origin or one after the devices, a line that is not three fields with two decimal numbers, a name given twice, a file without devices, and a position past any of the four edges. A position on an edge is accepted.

The DAC tiler writes build/pa_aging/dtmon_pa_aging_dac.places beside the cell's GDS. Its origin is the lower-left corner of the cell's bounding box, which lies at (-0.70 um, -0.32 um) in the cell's own coordinates, as dac.log prints. Units of one net are parallel and alike, so the sinks of a net in the array take that net's unit instances in the order of their names. The 254 dummy sinks of the ring and the spare slots have no schematic name and are listed as dummy1 to dummy254. Built by ``make build/pa_aging/dtmon_pa_aging_dac.gds`` on the commit that added it, the file held 4677 centres, 4423 of them schematic devices. A Magic run on the flattened layout, once for this note, found every centre on a channel of its device's type. The tiler fails, and writes neither file, when a device of the schematic gets no position or two, or when a position names no device of the schematic.

For inspection, ``tclsh benches/field.tcl PLACEMENTS FIELD`` prints one ``NAME RISE`` line a device, with the rise in kelvin at the plain-mean factor. FIELD is line, middle, end or corner. The Q1 and Q2 units are the devices whose names match ``xq1_*`` and ``xq2_*``, the front end's quads, unless two other glob patterns follow the field. The end field takes the Q1 entries as quads and places its source beside the leftmost of them. For the whole block's file the patterns are ``'xfront.xq1_*' 'xfront.xq2_*'``. The DAC's file alone holds no transducer, so it needs two patterns of its own, for example ``'xmg*' 'xmref*'``, which puts the segments' local gates at the top of the cell 10 K above the mean of the reference diode's units. Two groups with nearly the same mean position, such as a segment's units and the reference diode's, give a factor that is far too large to be useful.

The top cell's tiler writes build/pa_aging/dtmon_pa_aging.places beside the block's GDS. It lists the DAC's entries as ``xdac.NAME`` and the front end's as ``xfront.NAME``, each moved by its cell's place in the block, with the origin of the block's bounding box, (-0.70 um, -0.32 um). The front end's entries name its quads, not their units.

Gradient testbench
------------------

benches/gradient.tcl runs on the extracted whole block under signoff at each corner. It reads signoff's extraction of the cell to place every device, balances the +10 K code with no device heated, and then for each field scales the field by the reading of the transducers alone and runs the whole field. The decks are those of the dac testbench, with its slot sources, stripped decoder and clamped core output, and with the gate line GDAC merged as in the dac bench's mismatch runs, since the field does not act through the gate line's resistance.

Device centres
~~~~~~~~~~~~~~

benches/centres.tcl finds the placed centre of each device of signoff's netlist. Signoff writes that netlist from its resistance extraction, flat.spice and flat.res.ext in build/signoff/pa_aging/cells/dtmon_pa_aging/rc, which the testbench reaches from its run folder. Signoff renumbers the devices, writes the npn13G2 units last and names each net piece NET__PIECE, so the two netlists are paired device by device in their order, kind by kind, and each pair must agree in model, parameters and net pieces. The npn13G2 units of one collector net share all their terminals in signoff's netlist, so they are interchangeable there and are paired in order within each collector net (Q1's, Q2's and the dummies').

Each device of the extraction is found in flat.res.ext by its model and terminal names, which give the lower-left corner of its channel. A MOS or rppd device takes the placement entry within 0.25 um of its channel's centre, trying both orientations, and no entry is taken twice. On the CI run of main 0fd8136, whose layout this commit leaves as it was, all 4770 MOS and rppd devices matched an entry within 0.095 um. The placement file names quads, not npn13G2 units, so each unit takes the centre of its emitter from the extraction, with the unit unrotated as the quad leaf places it. That is within 0.45 um of the unit's own centre. A device without a match, two devices on one entry, a device outside the block, a garbled line and a missing file are errors.

Runs
~~~~

A deck of the testbench either runs the dac bench's first sweep, composes from it the balance of every code and the DAC weights (dac testbench note) and balances one code in closed loop, or balances one code in closed loop alone. The bench holds each transducer unit's thermal node at its side's half of the sweep's difference, as the dac bench does, so the swept difference adds to the field's. The closed loop takes five points swept up and down. Two points move the clamp by 30 mV each way at the starting temperature and give the follower's gain and the core's output conductance. Three at the clamp level of the first sweep, 0.1 K apart, give the slope. T_bal is the temperature at which the clamp current, moved to the clamp that puts VOUT at VDD/2, is zero. The sweeps up and down must agree within 0.2 mK.

The unheated run heats no device. Its first sweep runs from -5 K to +21 K, and the code whose composed balance lies nearest +10 K is the +10 K code of the corner. Its T_bal in closed loop, T_0, must lie within one composed step of +10 K, or the bench fails.

The reading of the transducers alone under a field is the temperature difference that gives the same balance when it is applied nominally. A reference run heats the transducer units alone, each at its own rise, with every other device at ambient, and balances the +10 K code. When it balances at a swept difference T_ref, the field reads T_0 - T_ref. Each field starts from its plain-mean factor, and ``field::secant`` runs one reference run a step until the reading lies within 0.05 K of +10 K. After six readings outside that tolerance the bench fails. The first reference run of a field starts its five points at the reading that ``field::guess`` gives for the start factor. The second starts at the guess for its own factor, scaled by the first run's reading against its guess, since the step through the origin misses by up to 2 K under the end field. Later runs start at +10 K. When a run's balance lies more than 0.5 K from its start, it runs once more from the balance.

The run of the whole field heats every device at the final factor, the kit's MOS and rppd subcircuits as trise and the npn13G2 as dtemp. Its first sweep, lowered by 10 K, gives the composed balance of every code and the DAC weights under the field, and it balances the +10 K code in closed loop. A corner thus takes one unheated run, one reference run for each step of each field and three runs of a whole field.

The figures are taken over the three fields.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Worst over the fields
   * - error_k
     - T_bal of the +10 K code with every device heated less T_ref of the last reference run
     - the largest absolute value, printed unsigned
   * - step_k
     - the largest step between adjacent codes composed from the first sweep of the whole field
     - the largest
   * - dnl_min_lsb
     - the least DNL composed from the DAC weights of the first sweep of the whole field
     - the least

A third argument to the bench, a regular expression, heats only the units and the devices whose lines in the prepared netlist match it in the run of the whole field, where the DAC's nets have lost their xdac\_ prefix and the front end's keep xfront\_. The reference runs and their factors stay those of the transducers alone. Signoff never passes one. It splits the error by hand.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/pa_aging.toml gradient`` on the extracted block of the commit that added the bias group and moved the M2 group between the M1 group's rows (front-end note, Bias group). The factor is the field's final one, with the number of readings of the transducers alone that the secant took, and the code is the +10 K code of the unheated run. All three rows are met at every corner, and the largest error is 15.4 mK, under the middle field at slow_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Field
     - Factor (readings)
     - Code
     - error_k
     - step_k
     - dnl_min_lsb
   * - tt
     - line
     - 3.77349 K (1)
     - 843
     - +4.34 mK
     - 0.01360 K
     - -0.0029
   * - tt
     - middle
     - 653.755 K um (3)
     - 843
     - +14.14 mK
     - 0.01364 K
     - -0.0051
   * - tt
     - end
     - 942.232 K um (4)
     - 843
     - +1.12 mK
     - 0.01371 K
     - -0.0076
   * - slow_hot
     - line
     - 3.67303 K (2)
     - 741
     - +10.91 mK
     - 0.01582 K
     - -0.0022
   * - slow_hot
     - middle
     - 652.234 K um (3)
     - 741
     - +15.43 mK
     - 0.01587 K
     - -0.0046
   * - slow_hot
     - end
     - 965.666 K um (4)
     - 741
     - +6.43 mK
     - 0.01591 K
     - -0.0071
   * - fast_cold
     - line
     - 3.91045 K (2)
     - 955
     - +1.88 mK
     - 0.01182 K
     - -0.0037
   * - fast_cold
     - middle
     - 654.526 K um (3)
     - 955
     - +14.17 mK
     - 0.01187 K
     - -0.0056
   * - fast_cold
     - end
     - 917.143 K um (4)
     - 955
     - -0.51 mK
     - 0.01195 K
     - -0.0079

The same bench on the block before the bias group, main c532670, with the DAC's IBIAS mirror about 850 um from the front end's diode, gave errors of -20.4, -23.0 and -59.3 mK at tt under the line, middle and end fields, -2.7, -16.1 and -47.3 mK at slow_hot, and -30.3, -31.2 and -68.1 mK at fast_cold. With the bias group but the M2 group still above the M1 group, it gave +20.9, +25.4 and +17.2 mK at tt, and at most 25.7 mK at any corner.

The error is the sum of parts that heat different devices, and runs at tt with the third argument, made by hand on the netlist and header of the run above, split it. Each heated the transducer units and one part of the block, with the rest at ambient, and the reference runs are those of the transducers alone.

.. list-table::
   :header-rows: 1

   * - Heated besides the units
     - Pattern
     - Line
     - Middle
     - End
   * - every device (the bench's own run)
     - none
     - +4.34 mK
     - +14.14 mK
     - +1.12 mK
   * - the bias group, every device on the IBIAS gate line
     - ``'(?i)^\S+ \S+ ibias'``
     - -1.52 mK
     - -0.43 mK
     - -1.30 mK
   * - R_E1 and R_E2
     - ``'(?i) rppd l=10.07u'``
     - +5.78 mK
     - +2.43 mK
     - +2.46 mK
   * - the load mirrors M1a, M1b, M2a and M2b
     - ``'(?i) sg13_hv_pmos .* w=5.75u l=40u'``
     - +1.24 mK
     - +10.79 mK
     - -3.72 mK
   * - the output mirror M3a and M3b
     - ``'(?i) sg13_hv_nmos .* w=5u l=40u'``
     - -0.58 mK
     - -0.88 mK
     - -0.17 mK
   * - the DAC's units, reference diode and PMOS reference mirror
     - ``'(?i)( w=1u l=86u|^\S+ \S+ pref)'``
     - -0.57 mK
     - +2.23 mK
     - +3.86 mK
   * - the follower and the base-reference chains
     - ``'(?i)( w=2u l=[12]u|rppd l=48u)'``
     - +0.00 mK
     - +0.01 mK
     - +0.00 mK

On this block the parts add up to the whole within 0.4 mK under each field, but that is not a rule. On the block before the bias group the two runs that divided the block between them read -1,047 mK and +954 mK against -18.6 mK for the whole, so the rows are judged on whole-field runs only. The bias group's own run is a common-mode remainder. Its members share the diode's mean temperature within 2 mK, but the offset sink's stack and the tail do not track the diode exactly as the whole group warms. R_E moves the reading by its own temperature coefficient. Under the middle field the load mirrors leave the largest part. Each pair of ABBA rows matches its devices' first and second moments, but the rows span about 250 um at about 120 um from the source, where the field's higher orders are large, and M1b's fingers average 0.14 K above M1a's there.

Second method
~~~~~~~~~~~~~

The line field's error at tt is compared with a hand estimate from each mirror group's mean rise against its own diode's, the measured current change per kelvin of that device at its current density, and that current's share of the reading, plus R_E's term and the difference between the two load diodes. The mean rises come from the block's places file under the line field with the final factor of the run above, and the DAC's from the bench's log. benches/mirror_temperature.sp and benches/unit_temperature.sp, run by hand at tt with the kit's .spiceinit beside them, give the coefficients. The reading at code 843 is T = (I_DAC - I_OS + I_B - I_A) / S_BJT, where I_A and I_B are the base-reference chains' currents from C1 and BLEED. I_DAC's share is therefore 10 K + I_OS / S_BJT, about 11.16 K, and I_OS's is -1.16 K. The tail's is -0.284 x 10 K, since S_BJT moved by 0.284 of IBIAS's relative change between 1.8 uA and 2.2 uA on the front end's schematic at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - Rise against its reference
     - Coefficient
     - Share or factor
     - Estimate
   * - tail against the bias diode
     - -0.0019 K
     - +0.80 %/K
     - -2.84 K
     - +0.04 mK
   * - offset sink against the bias diode
     - -0.0005 K
     - +0.80 %/K
     - -1.16 K
     - +0.00 mK
   * - DAC reference sink against the bias diode
     - 0.0000 K
     - +0.80 %/K
     - 11.16 K
     - 0.00 mK
   * - DAC array against its diode
     - -0.0031 K
     - +1.89 %/K
     - 11.16 K
     - -0.65 mK
   * - DAC PMOS copy against its diodes
     - 0.0000 K
     - -0.012 %/K
     - 11.16 K
     - 0.00 mK
   * - load diode M1a against M2a
     - +0.0274 K
     - +0.864 mV/K of VSG
     - 1 / (294 kOhm x 145.2 nA/K)
     - +0.55 mK
   * - R_E, its own rise
     - +6.058 K
     - +141 ppm/K
     - 0.658 x 10 K
     - +5.62 mK
   * - sum
     -
     -
     -
     - +5.57 mK

The load diodes' term follows from the collector voltages. Each collector sits one load diode's VSG below VDD, and the chains from C1 and BLEED share the base sink's current, so a difference of the two VSGs divides that current unequally, by the difference over one chain's resistance. That resistance is 294 kOhm, from twelve rppd segments of 0.5 um x 48 um at 1 uA in benches/mirror_temperature.sp. R_E's factor is V_R / (NF Vt + V_R), 49.8 mV over 75.7 mV, by which S_BJT falls as R_E rises, and its 141 ppm/K is one R_E segment's resistance at 28 C against 27 C at 7 uA. The load and output mirror pairs lie in the same rows as their partners, so under the line field each device sits at its partner's temperature and adds nothing.

The estimate, +5.57 mK, agrees in sense with the bench's +4.34 mK and lies 1.23 mK from it, within the plan's 2 mK. It leaves out the common-mode remainder that the bias group's split run shows (-1.52 mK), the Early effect of the pair, and the output mirror (-0.58 mK in its split run).
