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

Bandwidth. The long form of the ac bench runs an ac analysis of VOUT against a small current at BLEED at every code that it steps, and prints the -3 dB frequency beside the figure from the rise time. On the extracted front end at tt, in ``make`` (the long forms) on the commit that added these testbenches, the two agreed within 2.5 %, and within 3.5 % at the other two corners.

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

The gradient testbench, which is not built yet, will give every device of the extracted block the temperature of its placed centre under a heat source 10 um outside the hot edge. benches/field.tcl computes the temperature rise of each device from a placement file for three fields. The hot edge is the block's top edge, y = H, so the source lies at y = H + 10 um.

.. list-table::
   :header-rows: 1

   * - Field
     - Source
     - Rise at distance r from the source
   * - line
     - a line along the whole hot edge
     - k ln(r0 / r)
   * - middle
     - a point over the middle of the hot edge
     - k / r
   * - end
     - a point over the left end of the hot edge, x = 0
     - k / r

For a position inside the block, the nearest point of the line source lies straight above it, so the line field depends on y alone. Each field's factor k is set so that the mean rise of Q1's units is 10 K above the mean rise of Q2's units, and a field that does not heat Q1's units more than Q2's, or an empty list of either, is refused. The point fields are used as they are, without an offset, so their rise falls towards zero far from the source. The line field needs a reference distance r0, because -ln(r) alone changes sign at r = 1 um. r0 is taken as twice the distance from the source to the far edge, 2 (H + 10 um), so the rise is at least k ln 2 everywhere in the block. The testbench uses the differences between devices, and the same field on the transducers alone in its reference run, so r0 only moves the common temperature of the block.

``field::line``, ``field::middle`` and ``field::end`` each take the placements, the block's width and height, the source distance and the names of Q1's and Q2's units, and return each device's rise in kelvin. ``field::worst`` takes a list of field names and values of one figure and returns the field with the largest absolute value and that value. A tie goes to the field whose name sorts first, so the order of the list does not change the answer.

Placement files
~~~~~~~~~~~~~~~

A placement file starts with the line ``block WIDTH HEIGHT`` and then holds one line ``NAME X Y`` for each device, in um, from the lower-left corner of the block with y pointing to the hot edge. NAME is the device's instance name in the schematic, and its position is the centre of its gate, or of its drawn box for a device without a gate. The reader refuses a file that it cannot open, a file that does not begin with the header, a line that is not three fields with two decimal numbers, a name given twice, a file without devices, and a position past any of the four edges. A position on an edge is accepted.

The DAC tiler writes build/pa_aging/dtmon_pa_aging_dac.places beside the cell's GDS. Its origin is the lower-left corner of the cell's bounding box, which lies at (-0.70 um, -0.32 um) in the cell's own coordinates, as dac.log prints. Units of one net are parallel and alike, so the sinks of a net in the array take that net's unit instances in the order of their names. The 254 dummy sinks of the ring and the spare slots have no schematic name and are listed as dummy1 to dummy254. Built by ``make build/pa_aging/dtmon_pa_aging_dac.gds`` on the commit that added it, the file held 4677 centres, 4423 of them schematic devices. A Magic run on the flattened layout, once for this note, found every centre on a channel of its device's type. The tiler fails, and writes neither file, when a device of the schematic gets no position or two, or when a position names no device of the schematic.

For inspection, ``tclsh benches/field.tcl PLACEMENTS FIELD`` prints one ``NAME RISE`` line a device, with the rise in kelvin. The Q1 and Q2 units are the devices whose names match ``xq1_*`` and ``xq2_*``, the front end's quads, unless two other glob patterns follow the field. The DAC's file alone holds no transducer, so it needs two patterns of its own, for example ``'xmg*' 'xmref*'``, which puts the segments' local gates at the top of the cell 10 K above the mean of the reference diode's units. Two groups with nearly the same mean position, such as a segment's units and the reference diode's, give a factor that is far too large to be useful.

Not done yet
~~~~~~~~~~~~

The front end's and the top cell's tilers do not write placement files yet, so no file holds the transducers. The testbench itself is not written. The extracted netlist names its devices X0, X1 and so on, not by their schematic names, so the testbench will also have to match each extracted device to its schematic instance, for example from the LVS comparison or from the devices' nets, before it can look up a position.
