Whole block
===========

The cell dtmon_pa_aging is the whole block: one front end (dtmon_pa_aging_front, front-end note) and one DAC (dtmon_pa_aging_dac, DAC note) joined on BLEED, PREF, DUMP, VDD and VSS. The netlister cells/top.tcl writes its schematic and layout/top.tcl lays it out from the two cells' GDS, both driven by config/pa_aging.sizing.tcl, which names the cell with ``top_cell``. The front end's and the DAC's own netlists and layouts are used unchanged.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Where
   * - VDD
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
     - left edge, metal4
   * - VSS
     - ground
     - also the substrate
     - left edge, metal4
   * - IBIAS
     - input
     - reference current into the block, sunk by the NMOS bias diode of the front end, whose gate line biases every sink of the front end's bias group
     - left edge, metal4
   * - VOUT
     - output
     - the buffered core output, which crosses VDD/2 at balance and drives 10 pF
     - left edge, metal4
   * - CODE9 to CODE0
     - input
     - the DAC code, static 3.3 V CMOS levels, CODE9 the MSB
     - right edge, metal2, the DAC's own pins

BLEED, the Q2 collector, PREF, the node of the DAC's reference diode, and DUMP, the DAC's dump node, which the replica inside the DAC holds, are internal nets of the block. The front end sinks the DAC's reference current from PREF and the replica's bias from DUMP, so currents, not a gate line, cross between the two cells. The schematic is ``xfront VDD VSS IBIAS BLEED VOUT PREF DUMP`` and ``xdac VDD VSS PREF BLEED DUMP CODE9 ... CODE0``, each port of a subcell on the top net of its own name.

Floorplan
---------

The front end lies on top, so that its Q1 quads along its top edge form the block's top edge, the hot edge that the integrator places against the circuit under test. The DAC lies below it, beyond the Q2 quads, at the cold end, and the front end is centred on it. Between the two runs a strip of 20.4 um that holds the wires that join them, 2 um clear of each cell.

.. list-table::
   :header-rows: 1

   * - Part
     - x (um)
     - y (um)
   * - DAC, at the origin
     - -0.70 to 1829.23
     - -0.32 to 463.11
   * - strip
     - -0.70 to 1827.58
     - 465.11 to 485.51
   * - front end, its origin at (768.39, 487.54)
     - 747.29 to 1081.25
     - 487.51 to 848.36
   * - block
     - -0.70 to 1829.23
     - -0.32 to 848.36

The block is 1829.9 um by 848.8 um, 1.553 mm2, of which the DAC's extent takes 55 % and the front end's 8 %. The figures are from the GDS that ``make layout`` builds on the commit that brought PREF and DUMP out of the DAC, with the front end of 334.0 um by 360.8 um that holds the bias group. The tiler also writes build/pa_aging/dtmon_pa_aging.places, the placement of every device for the gradient bench (gradient testbench note). The output follower stays inside the front-end cell, in its follower NMOS row and the PMOS row of M1a and M1b, between Q2 and Q1, and not beside the DAC as the plan's layout section has it. Moving it would take it out of the front end's cell and netlist.

Wiring
------

Every net that joins the two cells runs along the strip on metal4 and up or down to its pins on metal5, so that no two nets cross on one metal. At each pin a stack of vias rises from the pin's metal. Where the pin's metal holds more than one cut, layout/pins.py gives the largest rectangle of it within 3 um of the label, and the stack is an array over that rectangle; on the front end's 0.3 um trunks that is a column of eight cuts. The front end's VDD, VSS, IBIAS, VOUT, PREF and DUMP leave its pins on metal4 stubs westward to metal5 risers beside the cell, and the strip's wires of the four ports run on to the block's left edge, where they are labelled. IBIAS reaches the front end only.

.. list-table::
   :header-rows: 1

   * - Net
     - Width on the strip and risers (um)
     - Strip's wire at y (um)
   * - VOUT
     - 0.5
     - 465.36
   * - VDD
     - 3.0
     - 468.61
   * - IBIAS
     - 0.5
     - 471.86
   * - PREF
     - 0.5
     - 473.86
   * - VSS
     - 6.0
     - 478.61
   * - DUMP
     - 0.5
     - 483.36
   * - BLEED
     - 0.4
     - 485.31

BLEED drops on metal5 straight from the front end's BLEED pin to the top wire of the strip, next to DUMP, and runs east to the DAC's BLEED strap, about 550 um in all. Its length is set by the two cells' pins: the front end brings BLEED out at its west edge, 30 um above its bottom edge, and the DAC at its BLEED strap at x = 1208.9 um, 443 um east of that. No code line runs at the top level. On its way down to the strap BLEED crosses the DAC's CODE9 to CODE2 channel tracks on metal5 over their metal2, and the extracted block gives 0.013 fF to 0.014 fF between BLEED and each of those lines, against 0.027 fF and 0.076 fF for CODE1 and CODE0, whose coupling lies inside the DAC.

PREF runs from the front end's pin, 38 um above its bottom edge, along the strip to the DAC's bias block, where a via stack at x = 1782.2 um meets the drain column of the reference diode, about 1.2 mm in all. DUMP runs along the strip to the DAC's DUMP strap at x = 1209.9 um, beside BLEED's, about 0.6 mm in all.

The DAC's reference current and the replica's bias leave the DAC as currents on PREF and DUMP, into sinks of the front end's bias group beside its bias diode, and no gate line crosses between the cells. A difference between the two cells' VSS potentials therefore no longer moves the DAC's current against the front end's, as it did while the DAC's reference sink took its gate from IBIAS. The drops along PREF and DUMP move only the drain voltages of those sinks. The front end's own VSS trunk, 0.3 um wide with single via2 cuts, carries its whole current and adds its own drop inside the cell.

Build
-----

``make netlist`` writes build/pa_aging/dtmon_pa_aging.spice with the quad, front-end, DAC and top subcircuits, and ``make layout`` writes build/pa_aging/dtmon_pa_aging.gds after the front end's and the DAC's GDS, which it depends on. layout/top.tcl:

- reads each subcell's extent, its cell names and its pins through layout/pins.py (KLayout), which takes each pin from its label in the subcell's top cell, so that a front end of another size or with its pins elsewhere needs no change here; a missing GDS or a missing label fails the build;
- fails if the two GDS files hold a cell of the same name, which Magic would merge into one with only a warning, or if one of them holds the top cell's name;
- reads both files after ``gds readonly true``, so that Magic writes the two cells as their files hold them; a test compares every cell of both with the block's GDS;
- fails if one of its wires comes within 0.5 um of a wire of another net, or of a subcell's metal or via on its own level, before it paints anything;
- labels the ports on metal of the top cell in the schematic's order, and runs layout/extblock.py on the written GDS, as the front end's recipe does.

The front-end and DAC pins it reads are those of their netlists' .subckt lines: the nets that both cells have are joined, and the block's ports that only one cell has are brought out from it. On the 8-core machine ``make netlist layout`` from an empty build/pa_aging took 28 s, of which the block's GDS took 12 s after its two cells'. Two builds write the same GDS byte for byte.

Checks
------

The figures below come from ``signoff run build/scratch/top_cell.toml --only drc,lvs,pex`` on the commit that added the top cell, with the scratch configuration below, on an 8-core machine, and from the same command under ``taskset -c 0,1``.

.. code-block:: toml

   include = "signoff/pa_aging.limits.toml"
   name = "top_cell"

   [[cell]]
   name = "dtmon_pa_aging"
   layout = "build/pa_aging/dtmon_pa_aging.gds"
   schematic = "build/pa_aging/dtmon_pa_aging.spice"
   ports = "VDD VSS IBIAS VOUT CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0"
   parasitics = "rc"

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - 8 cores
     - 2 cores
   * - drc
     - no violation (density and antenna rules not run)
     - 58 s
     - 118 s
   * - lvs
     - 4575 devices and 14 ports match; area 1.3766e6 um2
     - 65 s
     - 127 s
   * - pex
     - 1.695e5 fF and 56,555 resistors of wiring
     - 247 s
     - 301 s

The three checks ran side by side, so the 8-core run took 4 minutes 8 seconds and the 2-core run 5 minutes 2 seconds. signoff/pa_aging.toml lists the cell, so the signoff run of ``.ci/run`` checks it with the others.

``python3 -m pytest -q tests/test_top.py`` checks the top netlist's ports, instances and joined nets, that it holds the front end and the DAC as their own netlisters write them, that it refuses a bad sizing file, that the layout build fails on a missing GDS, a missing pin label, a cell name in both files or subcell metal in a wire's way (on two small stand-in cells that KLayout writes), and that the built block holds both cells unchanged and labels every port on metal.

Commands
--------

.. code-block:: sh

   make netlist layout
   python3 -m pytest -q tests/test_top.py
   signoff run build/scratch/top_cell.toml --only drc,lvs,pex
