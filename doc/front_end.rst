Sensor core
===========

The core cell dtmon_pa_aging_core holds the transducer pair, its load mirrors and its bias. The netlister (cells/netlist.tcl) writes its schematic and the tiler (layout/tiler.tcl) lays it out, both from config/pa_aging.sizing.tcl. The DAC attaches at BLEED and the output follower at OUT in later cells.

Circuit
-------

Q1 and Q2 are each 12 npn13G2 units (Nx = 1), built as three quads a side. The emitters of each side join and reach the tail sink through one rppd resistor, R_E1 or R_E2. Each collector sits on a diode-connected PMOS, M1a or M2a. M1b copies the Q1 branch to OUT, and M2b copies the Q2 branch into the NMOS mirror M3a and M3b, which sinks it from OUT. A stack of 15 NMOS devices on the bias gate line sinks the pre-offset current I_OS from the Q1 collector, so that code 0 balances below 0 K. The base node VB is one PMOS source-gate voltage and a drop V_X below VDD, from a replica PMOS and six rppd segments fed by one bias sink, so that VCE is V_X + VBE whatever the supply.

.. list-table::
   :header-rows: 1

   * - Devices
     - Function
     - Size
   * - xq1_1 to xq1_3, xq2_1 to xq2_3
     - transducer quads, four npn13G2 units each
     - Nx = 1
   * - xre1_1, xre2_1
     - emitter degeneration R_E
     - rppd 0.5 um x 48 um
   * - xm1a, xm1b, xm2a, xm2b, xmrep
     - load mirrors and base replica
     - sg13_hv_pmos 8 um / 10 um
   * - xm3a, xm3b
     - output-side NMOS mirror
     - sg13_hv_nmos 4 um / 20 um
   * - xmbias, xmtail1, xmtail2, xmx1
     - bias diode, tail sink (2 x IBIAS) and base-reference sink
     - sg13_hv_nmos 2 um / 4 um
   * - xmos1 to xmos15
     - offset sink, in series
     - sg13_hv_nmos 2 um / 4 um
   * - xrx1 to xrx6
     - base-reference drop V_X, in series
     - rppd 0.5 um x 48 um

Every unit and every segment is its own instance.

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
   * - OUT
     - output
     - the high-impedance core output, which crosses VDD/2 at balance

Layout
------

The cell is 88.0 um by 165.8 um. The Q1 quads lie together along the top edge, which is the hot edge that the integrator places against the circuit under test, and the Q2 quads lie along the bottom edge. Between them, from the bottom up, are the resistor column, the bias row with the tail and the NMOS mirror, the offset-sink rows and the PMOS row. Each mirror pair, and R_E1 with R_E2, lies side by side at one height, so that a gradient from the hot edge to the cold edge heats both devices of a pair alike. Each quad is a 2 x 2 group of units inside a ring of 12 dummy units and a closed substrate guard ring.

Figures
-------

The figures below come from `signoff run signoff/pa_aging.toml` on the extracted core, with the DAC stood in by an ideal sink of code x I_LSB on BLEED (I_LSB = 0.71 nA) and OUT loaded by 30 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - T_bal at the zero code (K)
     - 0.033
     - 0.011
     - 0.038
   * - headroom (K)
     - 3.18
     - 3.66
     - 2.68
   * - sensitivity at balance (V/K)
     - 5.33
     - 4.61
     - 6.07
   * - S_BJT, large signal (nA/K)
     - 41.5
     - 36.4
     - 47.0
   * - supply current with IBIAS (uA)
     - 13.8
     - 13.8
     - 13.9
   * - largest VCE (V)
     - 0.93
     - 0.81
     - 0.99
   * - common temperature rejection (dB)
     - 47.0
     - 55.4
     - 46.4

Over 40 mismatch samples the three-sigma offset at tt is 2.47 K, the least headroom is 1.85 K at tt and 1.13 K at fast_cold, and the least headroom at the ends of the IBIAS tolerance (1.8 uA and 2.2 uA) is 1.74 K, at fast_cold with 1.8 uA.

`make crossings` runs the dc bench nominally at the crossings that the corner ranges allow. All of its rows were met there, and the largest VCE, 1.063 V, came at ff with the passives at wcs, 3.6 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT, R, C
     - VDD
     - Temperature
     - Headroom (K)
     - Largest VCE (V)
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
     - 3.42
     - 1.06
   * - ff_hot
     - ff
     - bcs
     - 3.0 V
     - 125 C
     - 3.12
     - 0.73
   * - ff_passives_slow
     - ff
     - wcs
     - 3.6 V
     - -40 C
     - 3.34
     - 1.06
   * - ss_passives_fast
     - ss
     - bcs
     - 3.0 V
     - 125 C
     - 3.15
     - 0.73

The plan started from 8 units a side with PMOS mirrors of 4 um / 5 um and NMOS mirrors of 2 um / 10 um. With those sizes the extracted core gave a three-sigma offset of 3.68 K at tt, and one of the 40 samples at fast_cold, run again from its signoff deck, balanced code 1023 at 9.67 K, below the 10 K that balance_headroom_cold asks for. Twelve units a side and mirrors of four times the gate area at the same W/L brought the three-sigma offset at tt to the 2.47 K above.

Testbench
---------

The dc testbench is run by signoff as a command, tclsh benches/dc.tcl. The extracted netlist renumbers the npn13G2 units, so the command finds each unit of Q1 and Q2 by its collector net, writes their names beside the deck, and runs ngspice on benches/dc.sp. The deck sets T(Q1) - T(Q2) as +dT/2 on every Q1 unit and -dT/2 on every Q2 unit through each unit's dtemp. The balance search steps outward from its guess, doubling the step up to 20 K, until OUT changes side, and then closes by regula falsi with the Illinois modification, within 1 uV of VDD/2 or 30 iterations. A code whose search fails prints a line that starts with "balance failed" and none of the figures that rest on it, so the rows that need them fail. The search uses operating points and vector arithmetic and no measure, so the bench lists nothing in may_fail. The long form, benches/dc_long.sp, adds transfer curves of 5 K either side of balance at codes 0, the zero code and 1023, and runs under `make` as `signoff sim signoff/pa_aging.toml dc -D dc_form=dc_long`.
