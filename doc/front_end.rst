Front end
=========

The cell dtmon_pa_aging_front holds the sensor core and the output follower: the transducer pair, its load mirrors, its bias, the base reference, the offset sink, and the follower that drives VOUT. The netlister (cells/netlist.tcl) writes its schematic and the tiler (layout/tiler.tcl) lays it out, both from config/pa_aging.sizing.tcl. The DAC, in a cell of its own described in the DAC note, attaches at BLEED.

Circuit
-------

Q1 and Q2 are each 48 npn13G2 units (Nx = 1), built as twelve quads a side. The emitters of each side join and reach the tail sink through R_E1 or R_E2, each a chain of four rppd segments in series. Each collector sits on a diode-connected PMOS, M1a or M2a. M1b copies the Q1 branch to the core output OUT, and M2b copies the Q2 branch into the NMOS mirror M3a and M3b, which sinks it from OUT. A stack of eleven bias units on the bias gate line sinks the pre-offset current I_OS, about 168 nA against the 181.8 nA of IBIAS / 11, from the Q1 collector, so that code 0 balances below 0 K.

The base node VB hangs from both collectors through equal resistor chains, R_XA from C1 and R_XB from BLEED, and one bias unit sinks 2 uA from it. Each chain carries 1 uA and drops V_X, about 0.3 V, so that VB sits V_X below the collectors and VCE is V_X + VBE at any supply. The two chain currents are equal at balance, and each is mirrored with its own branch, so they cancel at OUT.

The follower is a five-transistor OTA with an NMOS input pair, connected for unity gain. Its non-inverting input MF1 takes OUT on the diode side of its PMOS load, and MF2 closes the loop from VOUT. One bias unit sets its tail to 2 uA. It drives 10 pF. In a dc sweep of the follower alone at the three corners, run once for this note, VOUT stayed within 0.3 V of its input from 0 V to VDD, so that VOUT shows on which side of VDD/2 the core is even where OUT is far from balance.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Size
   * - xq1_1 to xq1_12, xq2_1 to xq2_12
     - transducer quads, four npn13G2 units each
     - Nx = 1
   * - xre1_1 to xre1_4, xre2_1 to xre2_4
     - emitter degeneration R_E, about 7.1 kOhm a side, four segments in series
     - rppd 1.5 um x 10.07 um
   * - xm1a_1 to xm1a_4, xm1b_1 to xm1b_4, xm2a_1 to xm2a_4, xm2b_1 to xm2b_4
     - load mirrors, each device four equal fingers in parallel, 23 um / 40 um in all
     - sg13_hv_pmos 5.75 um / 40 um
   * - xm3a_1 to xm3a_4, xm3b_1 to xm3b_4
     - output-side NMOS mirror, each device four equal fingers in parallel, 20 um / 40 um in all
     - sg13_hv_nmos 5 um / 40 um
   * - xmbias_1 to xmbias_4
     - bias diode
     - sg13_hv_nmos 4 um / 8 um
   * - xmtail1_1 to xmtail7_4
     - tail sink, 7 x IBIAS
     - sg13_hv_nmos 4 um / 8 um
   * - xmos1_1 to xmos11_4
     - offset sink, eleven positions in series
     - sg13_hv_nmos 4 um / 8 um
   * - xmx1_1 to xmx1_4, xmft1_1 to xmft1_4
     - base sink and follower tail, IBIAS each
     - sg13_hv_nmos 4 um / 8 um
   * - xmrn1_1 to xmrn1_4, xmdb1_1 to xmdb1_4
     - the DAC's reference current on PREF and its dump bias on DUMP, IBIAS each
     - sg13_hv_nmos 4 um / 8 um
   * - xrxa1 to xrxa12, xrxb1 to xrxb12
     - base-reference drops V_X, in series
     - rppd 0.5 um x 48 um
   * - xmf1, xmf2
     - follower input pair
     - sg13_hv_nmos 2 um / 1 um
   * - xmf3, xmf4
     - follower load
     - sg13_hv_pmos 2 um / 2 um

Every unit, finger and segment is its own instance; no instance carries m. The sizing file gives the counts as mirror_fingers (M1a to M2b), mirror_nmos_fingers (M3a and M3b) and re_segments, and the readers refuse an odd finger count, fingers off the kit's 5 nm grid, and a segment count that is no multiple of four. Each device of the bias group is bias_units equal units of nmos_w / nmos_l in parallel, four of 4 um / 8 um, which have the gate area of the single 8 um / 16 um device that each was before, so that the ratios match as well as they did.

The segments of R_E replace one rppd of 1.5 um x 41.1 um. The kit's rppd has a resistance at each head, about 23 Ohm at 1.5 um width, so four segments of 41.1 / 4 um would come out about 2 % high. At 10.07 um the four segments are 0.014 % below the single resistor in an ngspice operating point at tt and 27 C with 3.5 uA (7113 Ohm against 7114 Ohm), and a netlister test holds them within 0.5 %.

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
   * - IBIAS
     - input
     - 2 uA reference current into the NMOS bias diode
   * - BLEED
     - input
     - the Q2 collector, where the DAC sinks its current
   * - VOUT
     - output
     - the buffered core output, which crosses VDD/2 at balance and drives 10 pF
   * - PREF
     - output
     - a sink of IBIAS, the DAC's reference current
   * - DUMP
     - output
     - a sink of IBIAS, the bias of the DAC's dump node

Layout
------

The cell is 334.0 um by 360.8 um. The Q1 quads lie together along the top edge, which is the hot edge that the integrator places against the circuit under test, and the Q2 quads lie along the bottom edge. Between them, from the bottom up, are the bias group, the group of R_E1 and R_E2, the group of M3a and M3b, the group of M1a and M1b with the group of M2a and M2b between its two rows and the follower's load at the end of its upper row, the follower's input row, and the base-reference row. The bias group and R_E sit on the cold side of the pair, where a field from the hot edge is weakest and flattest. The four load devices share one centroid because the collector voltages follow the gate-source voltages of M1a and M2a, and their difference drives a difference of the base-reference chains' currents into OUT. With the M2 group above the M1 group, the gradient bench's split run that heated the loads alone read +17.8 mK under the line field at tt, from about 0.7 K between the two diodes. A PMOS row taller than 15 um has a second well tap along its top, because the kit's latch-up rule LU.a allows no P+ diffusion in an n-well further than 20 um from a tie.

Each matched pair, M1a and M1b, M2a and M2b, M3a and M3b, and R_E1 and R_E2, is a common-centroid group of two rows, A B B A over B A A B. Every column holds one finger (or segment) of each device and every row half of each, so both devices have the same centroid, and with four a device their second moments along and across the rows agree too, which the tiler's test checks on the positions that the tiler writes beside the GDS (dtmon_pa_aging_front.placement, one instance centre a line). The two row ends of each row belong to one device, A in the upper row and B in the lower, so each device has two fingers at a row end, and each row of a mirror group ends in a dummy finger at both sides, of the same size and shorted to the row's supply (layout only, as the quads' dummies are, so they are not in the device table; lvs drops them as shorted devices). The base-reference chains R_XA and R_XB alternate A B B A along their row. A field from the hot edge is steepest and most curved next to Q1, where a group cancels only its linear and quadratic parts, so the follower and the tall base-reference row lie there and the mirror groups below them. With the placement file and the fields of the plan (a source 10 um outside the hot edge, scaled to 10 K between the means of Q1's and Q2's units), the mean temperatures of M1a's and M1b's fingers differ by at most 0.03 K over the three fields (the end source at either end), and those of M2, M3, R_E and the base-reference chains by less than 0.01 K; the two side-by-side devices of the earlier layout differed by up to 7 K in the same reckoning. These are hand calculations from instance centres, on the layout before the bias group. The gradient bench gives the shift of the reading on the whole block (gradient testbench note).

The emitter paths of Q1 and Q2 have the same resistance. The emitter strap of each transducer row leaves at the row's right end onto a metal3 trunk right of the cell, with three via stacks at each end, and reaches the outer end of its chain's rightmost segment in the resistor group, which sits at the right end of its row. The Q1 trunk is 165.4 um long and the Q2 trunk 145.0 um, so the tiler draws the longer one wider (2.28 um against 2.00 um) to give both the same number of squares. In the group the wiring of R_E2 is the mirror image of R_E1's about the axis between its rows: joints within a row run on metal1 at the segments' outer heads, and joints across the rows cross in the gap, one chain on metal1 and the other on metal2, alternating so that each chain has one of each. The chains leave at the outer heads of the leftmost column and meet on the axis, where the one TAIL wire leaves for the tail sinks. The extraction puts every npn13G2 emitter of a net at one point, the place of the label that names the net, so the tiler labels E1 and E2 at the middle of each transducer row's emitter strap; without the labels that point fell on a unit chosen by label order, mid-row for Q1 and the left end for Q2, 26 Ohm apart. On the layout before the bias group, in the extracted netlist (signoff pex, parasitics "rc"), the wiring from the emitters to R_E is 44.41 Ohm on Q1's side and 44.39 Ohm on Q2's, each chain's three joints 33.1 Ohm, and with the tail wiring, which both sides share, a nodal solution of the extracted resistors with every tail sink drawing its seventh of 2 I_Q gives V(E1) - V(E2) = 0.01 Ohm x I_Q. The layout before the groups had 144.8 Ohm from Q1's emitters to R_E1 against 91.7 Ohm on Q2's side and 51 Ohm more from R_E2 to the tail, 52 Ohm x I_Q in all. A run of the extracted netlist at tt had shown about 4.4 mK of offset per ohm, and the extracted front end's offset at the zero code fell from +0.181 K to +0.034 K, against +0.019 K on the schematic.

The kit's Magic generator loops without end on a MOS finger whose width and length both exceed 28 um, so the tiler refuses such a device instead of hanging.

Bias group
~~~~~~~~~~

Every device whose gate is on the IBIAS diode's node sits in one group with the diode: the tail, the eleven positions of the offset sink, the base sink, the follower tail, and the sinks that take the DAC's reference current from PREF and bias its dump node through DUMP. The reading is set by ratios of their currents to the diode's, and a device heated against the diode moves its current by its own temperature coefficient, so each device must see the diode's mean temperature under any field. Each device is four units, and the group is a grid of 12 columns by 8 rows of unit slots with a dummy unit at both ends of every row and in the two sets that no device takes.

layout/bias.tcl places the units in sets of four, one slot in each quadrant of the grid, mirrored about both axes, so that every device's mean position is the group's centre and its odd moments vanish. The diode and the DAC reference's sink share two sets, {a, b} and {b, a}. The diode takes the falling diagonal of the first and the rising diagonal of the second, and the sink the other two, so both have the same mean and the same second moments along each axis. The tail's seven sets and the offset sink's eleven are then taken one at a time, each the set that brings the group's mean second moments nearest the diode's. The offset sink's positions are in series, and in weak inversion the stack carries the harmonic mean of its positions' currents, so their mean moments are the ones that count. The base sink, the follower tail and the dump bias do not enter the reading, and they take the sets that are left. The tiler weighs the moments with the rows' pitches of the built group, which pair up about their routing channels.

The table gives each member's mean second moments about the group's centre, from the placement file that ``make layout`` wrote on the commit that added the group. The cross moment of the diode and of the reference sink is 40 um2, of opposite signs, because the rows' pitch is uneven, and every other member's is zero.

.. list-table::
   :header-rows: 1

   * - Member
     - Mean x2 (um2)
     - Mean y2 (um2)
   * - bias diode
     - 679
     - 1463
   * - DAC reference sink
     - 679
     - 1463
   * - tail, seven devices
     - 693
     - 1388
   * - offset sink, eleven positions
     - 1012
     - 1445
   * - base sink
     - 2835
     - 373
   * - follower tail
     - 1897
     - 142
   * - dump bias
     - 1897
     - 373

The group spans 126 um by 101 um between unit centres, against the 30 um of the plan (architecture document, Bias). Its 92 units keep the gate area of the 23 single devices before them, 2,944 um2, which alone would fill a square of 54 um, and the rows add their taps and routing channels. Smaller units would raise the mismatch between the diode and the DAC reference's sink, which sets the step of every sample, and the largest step of the draw of seed 20261223 was within 0.7 % of the specification's 0.02 K. The size matters through the field's curvature, which the matched second moments cancel. benches/mirror_temperature.sp, run by hand at tt, gives the bias sink's current 0.80 % higher for each kelvin on the sink against its diode (2.0099 uA and 2.0260 uA), so a 10 mK difference between the diode and the DAC reference's sink moves a +10 K reading by about 0.9 mK. The gradient testbench judges the whole group on the extracted block.

Figures
-------

The figures below come from ``signoff run signoff/pa_aging.toml`` in the ``.ci/run`` of the commit that added the DAC, before the matched pairs became common-centroid groups, on the extracted 48-unit front end, with the DAC stood in by a sink of code x I_LSB on BLEED (I_LSB = 1.894 nA, zero code 106) and VOUT loaded by 10 pF. The testbench note describes the benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - T_bal at the zero code (K)
     - 0.181
     - 0.156
     - 0.196
   * - headroom (K)
     - 1.22
     - 1.45
     - 0.93
   * - sensitivity of VOUT at balance (V/K)
     - 7.22
     - 5.50
     - 8.77
   * - S_BJT, large signal (nA/K)
     - 143.5
     - 125.3
     - 161.9
   * - supply current with IBIAS (uA)
     - 40.3
     - 38.6
     - 40.4
   * - largest VCE, dc (V)
     - 0.93
     - 0.82
     - 1.00
   * - bandwidth (kHz)
     - 35.0
     - 37.3
     - 34.2
   * - noise, worse of codes 0 and 1023 (mK)
     - 2.10
     - 2.53
     - 1.76
   * - start-up settling (us)
     - 9.4
     - 11.7
     - 6.0
   * - largest VCE during start-up (V)
     - 0.94
     - 0.83
     - 1.00
   * - supply-step settling (us)
     - 2.1
     - 13.9
     - 1.5
   * - largest VCE during the supply step (V)
     - 0.92
     - 0.82
     - 0.99
   * - common temperature rejection (dB)
     - 47.9
     - 55.0
     - 47.2

The table's bandwidth and settling figures do not apply to the present layout. In the signoff run of ``.ci/run`` on main daeb9bc, with the bias group, the bandwidth is 11.76 kHz at tt, 13.16 kHz at slow_hot and 11.15 kHz at fast_cold, the start-up settling at most 30.2 us (tt) and the supply-step settling at most 29.7 us (slow_hot).

With the common-centroid groups and the matched emitter paths, ``signoff sim`` of the dc bench on the extracted front end at tt gave T_bal = -1.356 K at code 0, +0.034 K at the zero code and 12.085 K at code 1023 (before: -1.218 K, +0.181 K and 12.30 K), a headroom of 1.356 K (1.22 K), a sensitivity of 7.07 V/K (7.22 V/K), S_BJT of 144.3 nA/K, 40.3 uA of supply current, a largest VCE of 0.93 V and 47.0 dB of common temperature rejection.

Over 40 mismatch samples at tt the offset has a mean of +0.23 K and a three-sigma spread of 1.09 K, and the least headroom is 0.40 K at tt and 0.37 K at fast_cold. At the ends of the IBIAS tolerance (1.8 uA and 2.2 uA) the least headroom is 0.12 K, at fast_cold with 1.8 uA. The supply current leaves out the DAC's own, about 5.5 uA (DAC note). The supply_current row takes the whole block's current from the dac testbench, 45.41 uA at fast_cold against 60 uA (dac testbench note, Supply current).

``make crossings`` runs every testbench nominally at the crossings that the corner ranges allow. The figures below come from its runs on the layout before the common-centroid groups, with the ten-unit offset stack and zero code 106, ``signoff sim signoff/pa_aging_crossings.toml BENCH --samples 0`` for each bench of the front end. All of its rows were met on that layout. The crossings have not been run on the present layout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Headroom (K)
     - Largest VCE, dc (V)
     - Supply current (uA)
     - Bandwidth (kHz)
     - Noise (mK)
     - Start-up settling (us)
     - Supply-step settling (us)
     - Largest VCE, transients (V)
   * - ss at -40 C, 3.0 V
     - 1.35
     - 1.065
     - 37.7
     - 38.7
     - 2.03
     - 8.6
     - 15.5
     - 1.071
   * - ff at 125 C, 3.0 V, passives bcs
     - 1.19
     - 0.739
     - 40.3
     - 38.6
     - 2.26
     - 5.6
     - 4.9
     - 0.740
   * - ff at -40 C, 3.6 V, passives wcs
     - 1.28
     - 1.068
     - 40.4
     - 34.4
     - 2.02
     - 3.7
     - 1.8
     - 1.080
   * - ss at 125 C, 3.0 V, passives bcs
     - 1.21
     - 0.738
     - 39.8
     - 38.1
     - 2.27
     - 9.7
     - 12.5
     - 0.739

Design changes
--------------

The core of the previous issue had I_Q = 2 uA a side, mirrors of 8 um / 10 um (PMOS) and 4 um / 20 um (NMOS), and a base reference of its own, a diode-connected PMOS replica with a resistor drop fed by one bias unit. With the follower and the new testbenches it failed two rows, and the front end above is the result.

Noise. The noise bench on the old core with the follower, extracted, gave 7.1 mK at slow_hot against the specification's 3.3 mK. On the schematic at tt at the zero code, ngspice's per-device noise summary put 86 % of the output noise power in the six mirror devices, 72 % as their flicker noise. A mirror's flicker current grows with its current and falls with the square of its length, while the signal grows with I_Q, so the tail went from 2 to 7 units (I_Q = 7 uA), the mirrors to 40 um length, and R_E to about 7.1 kOhm, which keeps V_R near 50 mV. The mirror widths keep every device in saturation at slow_hot. The supply current rose from 17.8 uA (the old core with the follower) to about 41 uA against 60 uA, and the bandwidth stayed above 35 kHz on that layout.

Start-up. With the replica reference, the long form of the startup bench at code 0 gave a VCE of 1.66 V on a Q2 unit on the schematic at tt, against the specification's 1.5 V. While the supply ramps the replica carries its current before the pair conducts, and with no bleed current nothing holds M2a on, so BLEED rises to the supply less a subthreshold VSG while the emitters are still at VSS. A keeper sink on each collector helped with the old mirrors but not with the 40 um mirrors, whose VSG moves more with current. Hanging VB from the collectors themselves keeps both load diodes on through the ramp and bounds VCE by V_X + VBE plus the tail's drop. The long form now measures 1.02 V or less at codes 0, the zero code and 1023 at all three corners.

Output node. In a trial with M3a and M3b drawn 12 um / 80 um, a sweep of the schematic at fast_cold found the core output jumping by 1.1 V within 0.3 mK near the balance of code 1023, and the noise bench read a sensitivity of 114 V/K there. An I-V sweep showed a negative output conductance of the hv NMOS at -40 C between VDS of about 0.5 V and 1.0 V for long channels at a few uA, which folds the core's transfer curve when OUT falls into that range. 20 um / 40 um at the design current has no such region at any corner, and it was chosen for that reason.

The offset sink and the stand-in's I_LSB were scaled with S_BJT, so that the nominal step at slow_hot stays near the 0.0195 K of the earlier core. The DAC's sizing point (DAC note) has since set 48 units a side, bias units of 8 um / 16 um, I_OS of IBIAS / 10, I_LSB of 1.894 nA and the zero code 106, and the tables above are for that point. The stack is now eleven units and the zero code 96 (DAC note, Sizing point).

Bias group. Every device on the IBIAS gate line moved into one group beside the diode, each as four units of 4 um / 8 um in place of one of 8 um / 16 um, the DAC's reference and dump sinks with them, and the M2 group moved between the M1 group's rows (Layout, Bias group). ``signoff run signoff/pa_aging.toml`` of this design on six cores, against the signoff run of .ci/run on main c532670, moved these figures by more than their scatter: gradient_error from no figure to 15.4 mK, the goal dac_range_margin_ibias from -0.194 K to +0.010 K, the least headroom at fast_cold (balance_headroom_cold) from 0.054 K to 0.302 K, headroom_low_3sigma from 0.301 K to 0.166 K, headroom_high_3sigma from -0.081 K to +0.006 K, the worst sample of balance_headroom_cold_ibias from -0.730 K to -0.501 K, dnl_carry from -0.0151 LSB to -0.0060 LSB and supply_step_settle from 36.7 us to 29.8 us. The span at fast_cold (dac_range) rose from 11.741 K to 11.912 K and the supply current from 45.41 uA to 45.70 uA, since the front end's sinks now carry the DAC's reference and dump currents. Every figure of a mismatch row comes from a new draw, because the kit draws each instance's mismatch in the order of the netlist and the instance list changed, so the moves of the sample rows mix the design's change with the scatter of a 40-sample draw. Every row that passed before passes, and the rows of the nominal corners (noise 2.417 mK, bandwidth 11.19 kHz, dac_step 0.01578 K, VCE at most 1.0 V) moved by under 4 %.

