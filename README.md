# jeqcrit

jeqcrit characterises soft delay in the sky130_fd_sc_hd standard cells. A charge pulse that
lands on a node while it switches stretches the edge. jeqcrit measures that stretch with its own
ngspice runs on the cells' extracted netlists, writes it into Liberty beside the ordinary timing
arcs, and finds each node's critical charge against a design's setup slack, with the stretched
arc as SDF for OpenSTA.
The method is that of "Soft Delay Error Analysis in Logic Circuits" (Gill, Papachristou and
Wolff), Section IV, Step 1 and Step 2. The reference manual is in doc/.

## Fresh machine

The tools of the table below must be on PATH (`signoff`, `sta`, `yosys`, `ngspice` with
libngspice), and PDK_ROOT must name the folder that holds sky130A. Every command is run from the
checkout, because jeqcrit reads the corner limits, the committed grids and the fixed cases from the
working directory.

1. Install the package with its test extra into build/venv and characterise the CI sample
   (sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__dlclkp_2 and
   sky130_fd_sc_hd__inv_1 at tt_025C_1v80) with the installed `jeqcrit` command; the last line
   printed names the Liberty file:

       python3 -m venv build/venv && build/venv/bin/pip install ".[test]" && make sample

2. Run the tests: pytest, the sample built afresh on the committed grids, the mapping check of
   its Liberty, playback of the soft-delay tables, the critical-charge gate (the table inverse
   against ngspice bisection), the reference decks, the critical-charge analysis of the designs
   in tests/cases/designs, the gate, and the whole sign-off of the sample with its three planted
   faults:

       make check JOBS=2

3. Build and judge the whole library of what exists at one corner: every built cell of the first
   release (the CI sample, sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__edfxtp_1) on the committed
   grids, with the mapping check, playback, the critical-charge gate, the reference decks, the
   critical-charge analysis, the gate, and
   `signoff run signoff/jeqcrit.toml`, which judges the Liberty against the whole first-release
   library and lists what is not written yet as open:

       make library CORNER=tt_025C_1v80 JOBS=8

4. Choose the grids again (only for a new library build). The sample is characterised on the grids
   committed in grids/. They are chosen once for each library build by midpoint refinement, in
   sessions of their own for each arc edge's timing grid and its soft-delay and window grids, and
   each soft-delay grid is thinned after its last round. In run grids the refinement of dfxtp_1,
   dlxtp_1 and dlclkp_2 took 93 minutes on 6 jobs and that of inv_1 88 minutes on 4 jobs, the two
   beside each other and beside other work on the same 8 cores; an arc edge's soft-delay grid took
   23 to 91 minutes. `SOFT_EDGES` limits the soft-delay refinement to some arc edges, as in run
   grids18c of dfrtp_4 and edfxtp_1 (44 and 56 minutes for its two edges, 56 minutes in all on 4 jobs):

       make grids RUN=grids JOBS=7
       make grids CELLS="sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1" \
         SOFT_EDGES="sky130_fd_sc_hd__dfrtp_4/CLK_Q/rise sky130_fd_sc_hd__edfxtp_1/CLK_Q/fall" RUN=grids18c JOBS=4

`.ci/run` installs the package in the same way and then runs the second command. The make
targets run build/venv/bin/jeqcrit, and the tests import the installed package, so a change to
the package is installed again with `make install` before it is run or tested.

A run stops on the first interrupt (Ctrl-C) with one line and exit status 130. A characterisation
writes a cell's results only when every job of the cell finished, so a failed or interrupted run
keeps the results that were there. The gate judges only reports made on the results it judges: a
report of another run, or of cell results or a Liberty that changed after it was made, fails it.

## Tools

| tool | used for |
| --- | --- |
| libngspice (ngspice 45) | every simulation, through ctypes |
| the sky130A PDK in $PDK_ROOT | device models (libs.tech/combined) and the cells' layout |
| `signoff` | extraction of the cell netlists (`signoff extract`) and the project's sign-off (`signoff run`) |
| OpenSTA (`sta`) | reading the written Liberty, linking the mapped netlist against it, and the slacks, bisection and SDF of the critical-charge analysis |
| Yosys (`yosys`, with its ABC) | mapping a small design onto the written Liberty |
| Python 3.11 with venv and pip | the package, installed with numpy, and its tests with pytest |

`signoff` is a tool the project needs and does not contain. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which is printed by every CI run.

## Layout

| path | content |
| --- | --- |
| jeqcrit/ | the package: ngspice binding, pool, measurement, benches, characterisation, Liberty, lookup, playback, critical charge, SDF |
| jeqcrit/commands/ | the command line, a module for each command |
| jeqcrit/decks/ | SPICE deck templates |
| jeqcrit/sta/ | Tcl for OpenSTA |
| jeqcrit/yosys/ | techmap Verilog for Yosys |
| grids/ | the committed grid of each arc edge, written by `make grids` |
| lib/ | the committed Liberty sample of the CI sample, which signoff compares with the one built |
| signoff/ | sign-off configurations (ci.toml for the CI sample, jeqcrit.toml for `make library`), the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds the fixed points written by the project |
| doc/ | reference manual, with the design review |
| reports/ | short reports, each naming the run that made its figures |

The locked limits are copied from the shared lock, never edited:
`rsync -rl --exclude pending ../shared/lock/ .`
