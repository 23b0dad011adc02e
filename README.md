# dtmon

dtmon is a differential thermal monitor for IHP SG13G2. Two npn13G2 transducers form a degenerated differential pair with a PMOS mirror load, a unity-gain follower buffers the output, and a 10-bit current DAC bleeds current into the Q2 collector until the output crosses its quiescent level. The code that balances the pair reads the temperature difference that a nearby circuit under test causes between Q1 and Q2. A Tcl sizing tool sizes the block from a configuration, a Tcl netlister writes its schematic, and a Magic Tcl tiler lays it out. The pa-aging configuration is the binding one, and lna-bias shows that the same tool serves a second specification.

The plan is in the architecture document of the project, and this repository follows its folder layout.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the netlists of the pa-aging front end, DAC and whole block, lays them out in Magic and runs the long form of every testbench, `JOBS` runs at a time (the number of cores by default) |
| `make test` | what CI runs: netlist, layout, the pytest suite, the kit's KLayout LVS deck on the whole block (`make klayout-lvs`), and `signoff run signoff/pa_aging.toml` |
| `make size` | the sizing tool's long form for every configuration (pa_aging, lna_bias): its S_BJT tables, the review's Equations 18 to 21, the pair offset at 12 to 192 units a side over 200 samples and the DAC unit spread, written to doc/sizing_NAME.rst and config/NAME.montecarlo.tcl; doc/sizing_tool.rst |
| `make size-short` | the short form that CI runs, 40 offset samples at each configuration's own unit count, compared with the long form's table; it writes only under build/ |
| `make crossings` | every testbench at the corner crossings that the specification's ranges allow, run once outside CI |
| `make noise-pair` | the noise of the transducer pair alone, for the comparison with the hand estimate in doc/benches.rst |
| `make reference-noise` | the noise of the DAC's units and reference at code 1023, for the DAC note |
| `make unit-mismatch` | the current spread of one DAC unit over 200 units at the three corners, for the DAC note |
| `make klayout-lvs` | the kit's KLayout LVS deck (run_lvs.py) on the built GDS of `LVS_CELL` (the whole block dtmon_pa_aging by default) against its generated netlist, judged by checks/klayout_lvs.py; doc/klayout_lvs.rst |
| `make carry-mismatch` | the dnl testbench on the extracted DAC over `SAMPLES` mismatch samples at slow_hot (40 by default) |

All run from the repository root and write only under build/, except `make size`, which writes the reports and tables named above

## Tools

The project needs the sign-off command `signoff`, together with Magic, Netgen, KLayout, ngspice 45, tclsh and the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| config | configurations, their sizing files, the long form's offset tables and the signoff figures that the sizing report compares with |
| sizer | the Tcl sizing tool |
| cells | leaf SPICE subcircuits and the Tcl netlister |
| checks | the project's own checks: checks/klayout_lvs.py runs and judges the kit's KLayout LVS deck, and checks/long_form.py judges each long form of `make` against the pending list. It stands in for signoff sim, which reads no pending list and fails on any missed row, as the pending row long_form:* says |
| layout | Magic Tcl leaf cells and the tiler |
| benches | ngspice testbenches |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | front-end, DAC and testbench notes, design review and CI budget |
| tests | pytest suite, with test inputs in tests/cases |
