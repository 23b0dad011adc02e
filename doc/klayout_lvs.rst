Kit KLayout LVS
===============

``make klayout-lvs`` runs the kit's own KLayout LVS deck, ``run_lvs.py`` and ``sg13g2.lvs`` under ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs``, on one built cell against the netlist that our netlisters generate. It stands beside the Magic/Netgen LVS that ``signoff`` runs and does not replace it. The target is not part of ``make test``.

What it runs
------------

.. code-block:: sh

   make klayout-lvs                                  # LVS_CELL=dtmon_pa_aging, the whole block
   make klayout-lvs LVS_CELL=dtmon_pa_aging_front
   make klayout-lvs LVS_CELL=dtmon_pa_aging_dac
   make klayout-lvs LVS_CELL=dtmon_quad LVS_NETLIST=cells/dtmon_quad.spice

The target first makes ``netlist`` and ``layout``, then runs ``checks/klayout_lvs.py run`` on ``build/$(CONFIG)/$(LVS_CELL).gds`` and ``.spice`` (``LVS_GDS`` and ``LVS_NETLIST`` override the two paths, ``LVS_FLAGS`` passes ``--mode deep`` or ``--keep-labels``). Everything goes to ``build/$(CONFIG)/klayout_lvs/$(LVS_CELL)/``: the converted netlist ``CELL.cdl``, the converted layout ``CELL.gds``, ``conversion.txt`` with what the conversions changed, the deck's console output ``deck.out``, the deck's run directory ``deck/`` (its log, ``CELL.lvsdb`` and ``CELL_extracted.cir``) and ``result.txt`` with the verdict. Nothing of the kit is copied; the deck runs from the kit.

The deck is called as

.. code-block:: sh

   $PYTHON_EXE run_lvs.py --layout=CELL.gds --netlist=CELL.cdl --run_dir=deck --topcell=CELL --run_mode=flat

with every other option at the kit's default: simplify on (top-level pins, purge, device combination, floating nets), series and parallel resistors combined, strict port mode (``flag_missing_ports``), no implicit nets.

Conversions
-----------

**Netlist: kit devices as elements.** Our netlists call the kit's devices as subcircuits, ``xmbias_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=8u``, which is what ngspice needs. The deck reads the schematic with KLayout's SPICE reader and the kit's ``CustomReader`` delegate (``rule_decks/custom_reader.lvs``), which builds devices only from the element letters M, R, Q, C, D and L. An X call of a subcircuit that the file does not define becomes an empty circuit, and the deck's simplify purges it and every circuit that is then empty. Run unconverted, the dtmon_quad comparison had an empty schematic section in its lvsdb and failed against the four units of the layout. The conversion writes each kit device with the letter of the kit's own LVS netlist format (the ``lvs_format`` of the kit's xschem symbols): ``Mxmbias_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=8u``, ``Rxre1_1 E1 TAIL VSS rppd w=1.5u l=41.1u``, ``Qxu1 C B E VSS npn13G2 Nx=1 le=900e-9 we=70.0n``. Nets, their order, and every parameter stay as written. The npn13G2 lines gain ``le=900e-9 we=70.0n``, the fixed emitter of the device, which the kit's symbol writes in the same way for LVS. Without them the schematic's npn13G2 has we = le = 0 against the extracted 0.07 um by 0.9 um, and dtmon_quad fails. Calls of subcircuits that the file defines (dtmon_quad) stay X calls. A call to a model that is neither defined nor a kit device, or with the wrong number of nets, stops the run.

**Layout: labels below the top cell dropped.** The built GDS carries the labels of its leaf cells: D, G and S in Magic's MOS cells, R1 and R2 in its rppd cells, and C, B, E and VSS in dtmon_quad. In flat mode the deck names each net after every label on it. On the front end as built the top ports therefore read ``S,VSS``, ``D,G,IBIAS``, ``D,G,VOUT``, ``S,VDD`` and ``BLEED,C,D,G,R1``, and ``flag_missing_ports`` reports ``Port mismatch 'S,VSS' vs. 'VSS'`` and so on. Because sg13g2.lvs sets ``success = compare && flag_missing_ports``, each of these fails the run. Worse, simplify's ``make_top_level_pins`` turns every labelled net of the pinless layout top into a pin. The 22 internal nodes of the two base-reference rppd chains (``R1,R2``) then keep the layout's 12 resistors of each chain apart, while each schematic chain combines into one resistor. The result is 79 mismatch entries on a correct layout (``--keep-labels`` shows them). The copy keeps every shape and the top cell's own labels, and drops the labels of the cells below it. Labels only name nets, and the deck joins no nets by name (no ``--implicit_nets``), so connectivity is unchanged. The top ports are still checked by name: a schematic port renamed from C to COL fails with ``Port mismatch 'C' vs. 'COL'``. The DAC's leaf cells carry no labels, so the DAC passes with or without this conversion.

**Flat, not deep.** In deep mode the labels stay in their cells, and the front end fails in dtmon_quad on a 12-fold npn13G2 with all four terminals on VSS. That device is the ring of dummies, which the layout shorts and the netlist leaves out. In flat mode KLayout drops devices whose terminals all lie on one net when it extracts them. In deep mode each dummy is extracted inside its own kit cell with separate terminals, and it is only shorted when ``align`` flattens that cell into dtmon_quad, after which nothing purges it. The DAC passes in both modes. In flat mode the deck therefore cannot see a missing dummy; that is the layout check's job.

Judging
-------

``run_lvs.py`` exits 0 when the netlists do not match, so its exit status alone decides nothing. ``checks/klayout_lvs.py`` passes a run only if all of the following hold:

* the GDS and netlist exist, the deck is under ``PDK_ROOT``, and klayout is on PATH;
* the deck exits 0 and leaves exactly one lvsdb that starts ``#%lvsdb-klayout`` and that KLayout reads;
* the lvsdb holds a cross-reference in which every circuit pair matches, the top cell is paired on both sides, and no error entry (for example ``Port mismatch`` or ``Net ... is not matching any net``) is present;
* the schematic holds at least one device;
* the deck's log says ``Congratulations! Netlists match.``

The verdict is one line, ``klayout-lvs CELL: PASS, ...`` or ``klayout-lvs CELL: FAIL: reason``, and the exit status is 1 on FAIL. ``tests/test_klayout_lvs.py`` covers the following cases on dtmon_quad, which the test lays out with layout/quad.tcl, in about 30 s:

* the quad passes;
* the quad fails with a unit removed from its netlist, and with its collector port renamed (tests/cases/klayout_lvs_quad_*.spice);
* a missing GDS, a missing netlist, a missing deck, and a deck that stops on an unreadable GDS all fail;
* a truncated, foreign, empty or missing lvsdb, a missing log, a non-zero exit status, and a log that disagrees with the lvsdb all fail;
* the conversion is tested on its own.

Results
-------

The figures below come from the commit that added the target, ede6a5e, on the two cells that are laid out so far. KLayout was 0.30.8 (the binary that runs the deck) and the kit's Python module 0.30.12. The runs were sequential, on a machine that other jobs held at a load of about 3.5 of 8 cores. "Wall" is the time of ``make klayout-lvs`` with netlist and layout already built; "deck" is the deck's own figure (``LVS Total Run time``). The rest of the wall time is run_lvs.py's startup and version check and our conversion and judging.

.. list-table::
   :header-rows: 1

   * - Cell
     - Result
     - Devices compared after simplify
     - Wall, two runs
     - Deck
     - Peak memory
   * - dtmon_pa_aging_front
     - PASS
     - 30 and 30: 24 MOS (the seven tail devices combine), two npn13G2 of m = 48, four rppd (each 12-resistor chain combines); 60 kit device lines in the netlist, 96 npn13G2 units through dtmon_quad
     - 9.5 s, 12.0 s
     - 5.6 s
     - 410 MB
   * - dtmon_pa_aging_dac
     - PASS
     - 3129 and 3129 (4423 kit devices in the netlist)
     - 25.2 s, 23.2 s
     - 15.9 s
     - 470 MB

The same flow fails the front end laid out with the planted fault tests/faults/tail_open.patch, with ``circuit dtmon_pa_aging_front: NoMatch`` and ``Net IBIAS is not matching any net from reference netlist``.

The whole block dtmon_pa_aging is not laid out yet. ``make klayout-lvs`` with the default cell therefore fails now, with ``klayout-lvs dtmon_pa_aging: FAIL: no layout build/pa_aging/dtmon_pa_aging.gds``, and the pending row ``klayout_lvs:*`` stands. From the two parts, the whole block should take about 40 s in flat mode, well inside the 8 minutes that the CI budget gives to pytest, the layout check and the kit LVS together.
