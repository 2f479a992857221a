=============
Design review
=============

The table holds the findings of the design review of the first release (DR1
to DR12), of the review of the committed grids and the table layout (DR13 to
DR18), of the review of the transition layout and the template (DR19 to DR26), of
the review of grid thinning and the refinement's stop (DR27 to DR31), of the
review of the paper's bench (DR32 to DR35), of the flop with reset (DR36),
of a second
review of the jeqcrit architecture (R1 to R6), of the characterisation
runs (M1 to M11), of the critical-charge analysis and its gate (C1 to C8),
and of a trial with the README's commands and bad input (U1 to U8). Each
row gives the failing case, its severity, the fix as built or the reason
there is none, and the test or run that covers it. Keys in parentheses are
rows of signoff/pending, where the parts not built yet are listed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - The load axis began at the first load point, but the first inverter of
       the filter added its input capacitance to the node. A node with a
       light fanout was looked up in a row simulated with far more load, so
       its critical charge came out too high. Every self-check used the same
       bench and could not see it.
     - high
     - Built differently from the plan. The filter is driven by ecopy, a
       unity-gain copy of the node, so the load capacitor is the whole load.
       The load axis is the kit's seven load points of each cell, and a
       smaller load is out of range.
     - ``make playback`` at loads between the points of the axis. The
       critical-charge case on a path deck with the node's real fanout is
       later work (critical charge, path decks) and is not built yet.
   * - DR2
     - Where the soft-delay curve is steep, a small delay error is a large
       charge error, and where it is flat the same holds for a small relative
       error. Refinement on delay alone passed tables whose charge lookup
       missed bisection.
     - high
     - Midpoint refinement adds the charge-lookup rule (jeqcrit reference
       manual, Tables), so a midpoint passes only when the charge looked up
       from its run lies within that rule of its own charge.
     - ``make sample``, which applies the rule, ``make playback`` at unseen
       charges on the steep and the flat part, tests/test_table.py for
       the inverse on the interpolated curve, and the critical-charge gate
       (``make bisection``), whose points lie on the steep part and on the
       flat part past the clamp of every arc edge of the sample.
   * - DR3
     - At a heavy load soft delay jumped between two nearly equal charges,
       because the pulse pulled the slow node back across the threshold of a
       filter that had already switched. Refinement did not converge across
       the jump, a cubic smeared it, and a lookup in the jump returned a
       wrong charge.
     - high
     - The threshold charge is found by bisection, but its tables and the
       tables on each side of it are not written yet
       (project:feature:threshold_charge_tables). An arc edge with a jump
       fails with the jump recorded, and no table across a jump is written.
     - ``make sample`` for the bisection, ``make playback`` in the last load
       interval, and ``make gate``, which fails on a missing table that is
       not listed. The critical-charge gate is built, but its points on
       both sides of a threshold wait for the threshold tables.
   * - DR4
     - A single constraint rule based on push-out of the output has no edge
       to push out for dfrtp_4 removal, dlxtp_1 hold and the dlclkp_2 gating
       checks, where the output must not move. Those tables came out
       incomplete and the constraints would have been left out.
     - high
     - Built in jeqcrit.constraint. The cell's own logic model chooses the
       criterion of each table: push-out where the output moves once, a
       disturbance under 10 % of Vdd over the whole run where it keeps its
       level, and GCLK's width within 10 % where it pulses (jeqcrit
       reference manual, Constraint bench). The tables are written into the
       Liberty as rise_constraint and fall_constraint on the kit's index
       points, and a table with a failed point is left out and named.
     - tests/test_constraint.py, each criterion just past its limit and the
       criterion that the logic gives each table. signoff's arcs check on
       the CI sample's constraints in run ci (63 of 63 items, with the
       pulse width of dlclkp_2's CLK after its second side state was
       added), the constraint reference decks against the characterised
       tables.
   * - DR5
     - In CI only the sequential cells had soft-delay tables, so most nodes
       of a path through gates could not be looked up.
     - medium
     - Gates get soft-delay tables, and inv_1 has them in the CI sample.
       nand2_1 and nor2_1 are not characterised yet (project:cell rows). The
       rule that a node of a cell without a table fails the analysis comes
       with critical charge, which is not built yet.
     - ``make playback`` on inv_1. The path check that strikes a gate output
       is later work (critical charge, path decks) and is not built yet.
   * - DR6
     - Worked through, the budget's figures overran its lines for timing and
       for soft delay on two cores, partly because runs cut into chunks reloaded the
       models many times.
     - medium
     - The CI sample is dfxtp_1, dlxtp_1, dlclkp_2 and inv_1 at tt, and the
       other cells and corners stand in signoff/pending. A session holds
       whole slices of one arc edge and loads the models once; no session is
       cut into chunks that reload them. Constraint bisection is not built
       yet.
     - The budget report in reports/ and CI time on two jobs, with the time
       of each step printed by ``make check``.
   * - DR7
     - A node feeding a transparent latch showed zero slack while the latch
       borrowed time, so the rule that zero slack gives zero charge gave no
       charge at all, although a large soft delay caused no miss at the next
       flop.
     - high
     - Built for the analysis. A node whose fanout reaches a latch's D to Q
       arc takes the largest delay, added to every arc into its edge, with
       which the design's worst setup slack stays at or above zero, bisected
       in OpenSTA to 0.1 ps. On flop_latch_flop the nodes before the latch
       show slack 0 and take 44.3 and 151.2 ps, the slacks of the latch's Q.
       The path decks that run through the latch to the first flop are not
       built yet (project:feature:path_decks).
     - tests/test_designs.py (a node before a borrowing latch has slack zero
       but tolerates delay) and tests/test_critical_command.py (latch and
       clock nodes are bisected). The latch path case in ngspice comes with
       the path decks.
   * - DR8
     - For the clock gate, no path went through GCLK with ideal clocks, and
       with propagated clocks a stretched gate delayed capture as well as
       launch.
     - high
     - Built for the analysis. Clocks are propagated, and a strike on a
       clock-network node is added to the clock-to-output arcs of the
       registers whose launching edge its edge becomes, so only the launch
       edge moves. On gated_launch GCLK rise takes 91.0 ps by bisection,
       the launch flop's slack, and GCLK fall launches nothing and is
       untimed.
     - tests/test_designs.py (a clock gate output launches its flop on the
       rising edge). The clock-gate path case in ngspice comes with the
       path decks (project:feature:path_decks).
   * - DR9
     - With the pulse polarity swapped, soft delay turned negative, the rule
       that soft delay rises with charge dropped the arc, and the reference
       check then had nothing to compare. The fault went uncaught.
     - medium
     - Built. A failed arc edge keeps its raw points and reason in
       build/cells/CORNER/CELL.json, characterisation runs the point of each
       reference deck whatever the grid, and the reference decks compare
       against those raw points.
     - The swap_pulse_polarity [[fault]] of ``signoff run signoff/ci.toml``:
       in the CI run that landed the faults, soft delay came out at -9.0 ps
       against the deck's 16.5 ps (fall) and -10.9 ps against 45.1 ps
       (rise). tests/test_reference.py, whose swapped-sign case must miss.
   * - DR10
     - The shift from a doubled clock device fell under the sign-off bound
       wherever CLK to Q was slow, so whether the fault was caught depended
       on the points sampled.
     - medium
     - Built. ``make clock-shifts`` measures the shift of each clock-buffer
       device over the whole CLK to Q grid on the extracted netlist and
       chooses X19, the pfet of the second clock inverter, whose fall delay
       moved by 92 to 104 ps, at least 2.0 times the arc bound, at every
       point of the fall grid.
     - The clock_length_doubled [[fault]] of ``signoff run
       signoff/ci.toml``, caught by the arcs item of dfxtp_1 CLK to Q fall
       delay (436.3 ps in the table against 343.7 ps, +26.9 %).
   * - DR11
     - Soft delay at a fixed load and charge more than doubled from a fast to
       a slow input, so a table at one input transition put the critical
       charge of a slow-input node far off, and the path bound did not
       notice.
     - medium
     - Built. Input transition is index_1 of the soft-delay table, and a
       transition outside the axis is an error in lookup.
     - tests/test_table.py for out-of-range lookups, and ``make playback``
       at unseen transitions and in the last transition interval. The
       path-deck case with a slow input is later work and is not built yet.
   * - DR12
     - The check that OpenSTA's slack falls by the soft delay cannot fail,
       because the baseline SDF annotates every arc, and write_sdf rounded
       arcs to 1 ps by default.
     - low
     - Built. The baseline is ``write_sdf -digits 4``, the stretched file
       adds the critical soft delay to the IOPATHs into the struck edge
       with the digits it needs, and the fall in slack is a test of the
       writer only.
     - tests/test_sdf.py (a rise addition changes the rise value alone, a
       fall the fall alone, a file in picoseconds) and tests/test_designs.py
       (the stretched SDF takes the worst slack to zero within 0.1 ps).
   * - DR13
     - The budget assumed soft-delay grids of 3 x 11 x 7 points, but the
       refined grid of dfxtp_1 CLK to Q rise has 1,800 points and cost 6,917
       runs. Refining in every CI run, and rebuilding whole tables for the
       soft-delay faults, put a sample of six cells far over 60 minutes on
       two cores.
     - high
     - Built. ``make grids`` refines once for each library build and commits
       the grid of each arc edge. CI runs only the committed grids, cut into
       tasks of whole transitions and started longest first. A soft-delay
       grid has a cap of 2,000 points and a timing grid one of 400. That the
       soft-delay faults rebuild only the points the reference decks compare
       comes with the faults (the project:fault rows).
     - tests/test_grids.py (reader, cap, slices) and the budget report of
       the run named there, which gives each arc edge's committed grid, runs
       and run time and projects the six-cell sample.
   * - DR14
     - The refinement checks the midpoints of one-axis intervals only. At the
       centre of a cell the errors of the axes add up, and a knee that
       crosses a cell diagonally leaves every interval midpoint exact while
       the centre misses. With the refinement out of CI nothing recovers
       from that.
     - high
     - Built. Every round runs every cell of the grid at its centre, off the
       grid in all three axes, under the midpoint rules, and a missed centre
       splits the cell along transition, charge or load (jeqcrit reference
       manual, Soft-delay refinement).
     - tests/test_refine.py: a knee across cells converges with every centre
       within the rules, and a knee that leaves every edge midpoint exact is
       caught at the centres. ``make playback`` in every CI run.
   * - DR15
     - The transition axis of the soft-delay tables ran from 0.023 to
       0.651 ns, so the fast edge of a lightly loaded inverter and the slow
       edge of a heavy net were out of range and had no critical charge.
     - medium
     - Built. Every charge line of a soft-delay table covers the
       transitions of the arc edge's delay table, 0.01 to 1.5 ns, and a
       transition beyond that table is out of range.
     - Playback points in the first and the last transition interval of each
       arc edge, and tests/test_liberty.py for the range.
   * - DR16
     - A clock device whose shift clears 5 % at every grid point may not
       exist, because the slowest CLK to Q delays need shifts larger than
       any single device gave.
     - medium
     - Built. The device and edge are chosen by the least delay shift over
       the points at which signoff's arcs check judged that edge's delay,
       as its report.json names them, and the shift over the whole grid is
       recorded in the reference manual (Planted faults). A clock-buffer
       device moves the delay and not the output's slew, so the slew items
       do not enter the choice. No device clears the bound at every point of
       both edges; X19 clears it on the fall edge by 4.6 times at the judged
       points and 2.0 times over the whole grid.
     - tests/test_clockfault.py, and the clock_length_doubled [[fault]].
   * - DR17
     - Read literally, a step of more than 20 ps between neighbouring charges
       that is not a threshold fails the arc, although past the ridge a
       doubling of charge is a step of that size on a smooth curve.
     - low
     - None needed. The threshold search already treats a step that shrinks
       to 20 ps or less as the bracket halves as a steep part of a continuous
       curve, and only a step that stays larger down to 0.1 % in charge as a
       threshold.
     - tests/test_characterise.py: the steep continuous step and the
       bisected threshold.
   * - DR18
     - A charge integral over a run that ends once the filter settles would
       miss the pulse's tail, since at light load and small charge the
       filter settles about 100 ps after the strike, and a correct build
       would fail the injected-charge check.
     - low
     - None needed. The run that measures the charge lasts fourteen fall
       times of the pulse past the strike before it may stop.
     - The injected-charge verdicts of ``make playback`` and
       tests/test_pulse.py.
   * - DR19
     - With the first axis as the ramp share clamped at zero, every
       transition whose ramp ends before the strike shared one grid line,
       tabulated at the knee transition (0.298 ns for dlclkp_2 GCLK fall at
       0.5 fF). GCLK is two stages from CLK, and at 0.01 ns its soft delay at
       small charges is 5 to 7 % below that line, so the charge looked up
       from a run missed by up to 6.96 % while every soft delay stayed
       inside 5 % or 2 ps.
     - high
     - Built. Every transition from 0.01 to 1.5 ns is its own point: each
       charge line of a slice has its own transitions, and no axis maps a
       range of transitions onto one grid line.
     - Three charge-lookup cases of dlclkp_2 CLK to GCLK fall at 0.01 and
       0.03 ns (tests/cases/charge_lookup_tt_025C_1v80.json), two playback
       points an arc edge at 0.01 to 0.03 ns, two critical-charge gate
       points an arc edge at 0.01 to 0.03 ns, and tests/test_refine.py: two
       transitions below a knee give different table points.
   * - DR20
     - inv_1 diverged because its transition knee moves with charge, from
       near 0.07 ns at small charges to near 0.55 ns past the clamp, so one
       transition axis for all charges of a slice needs 300 to 650 points at
       light loads.
     - high
     - Built. Each charge line has its own transitions on a logarithmic
       scale, and a line that does not depend on the transition keeps one
       node, at the fastest transition.
     - ``make grids`` on inv_1, and tests/test_refine.py: a surface whose
       knee moves with charge converges with fewer nodes than one shared
       axis, a flat line keeps one node and a line flat but near the
       fastest transition keeps more.
   * - DR21
     - The lookup was linear in transition while the layout planned a cubic
       in the logarithm of transition; at 8 fF and 64 fC the two read 313
       and 324 ps at 1.0 ns, about 23 % apart in charge, so a grid that
       passed refinement could fail the critical-charge gate.
     - high
     - Built. One interpolant serves the refinement, the lookup and the
       inverse: the monotone cubic in the logarithm of transition on each
       charge line, the monotone cubic in charge and the linear blend in
       load (jeqcrit.table.SlicedTable, which the refinement and the Liberty
       reader both build).
     - tests/test_table.py: values and the inverse off the grid in every
       axis, in the first and the last intervals, on a table whose corners
       all differ, checked against a hand composition of the three steps.
   * - DR22
     - A threshold charge that moves with transition and load lies between
       charge lines, so a line could hold 3.2 ps at one transition node and
       169 ps at the next, and a query between them would read a value the
       cell never shows.
     - medium
     - Not built yet (project:feature:threshold_charge_tables). An arc edge
       whose soft delay jumps with charge still fails with the jump
       recorded, so no table across a jump is written.
     - tests/test_refine.py: a jump fails the arc with the jump recorded.
   * - DR23
     - Bisecting every node in OpenSTA costs two bisections of 20 timing
       updates a node, about 9 ms a node and 3.6 minutes for 24,000 gate
       outputs, while reading every pin's slack took 0.6 s.
     - medium
     - Built. A data node takes its critical soft delay from its pin's setup
       slack for the edge, and only nodes that reach a transparent latch or
       lie on the clock network are bisected. ``make critical`` on the
       committed Liberty sample took 0.54 to 1.0 s a node on these small
       designs, most of it in starting OpenSTA for each stretched file.
     - tests/test_designs.py: on flop_inv3_flop the bisection equals the
       pin's slack within 0.1 ps for every node on both edges.
   * - DR24
     - The budget lines assumed run times below the measured ones
       (constraints at 0.24 s a run against 0.25 to 0.37 s measured on the
       sequential cells), so at the top measured rates they added up to 44
       to 51 minutes. The other point of the same finding, that the pulse
       faults rebuild the whole dfxtp_1 table, does not hold, because they
       rebuild only the points of the reference decks.
     - high
     - Built for what CI runs. Each line of the budget report is the
       measured time of its step on the run it names, and a cell or check
       added to CI comes with its measured cost. Constraints are not built
       yet, so they have no line.
     - reports/budget.rst, written from each CI run's summary.
   * - DR25
     - A nand2_1 output has two arcs into each edge. If the worst path
       enters through B with 80 ps slack while only A to Y is stretched,
       bisection returns 400 ps, beyond the table, so the node reads out of
       range or its charge too high.
     - high
     - Built in the analysis. The critical soft delay of a data node is its
       pin's slack, added to every arc into the struck edge, and each arc is
       looked up at its own input transition, with the least charge kept.
       nand2_1 is not characterised yet
       (project:cell:sky130_fd_sc_hd__nand2_1).
     - tests/test_critical.py (the least charge of two arcs in both orders,
       each arc at its own transition, on tables of a two-input cell). A
       path case whose worst path enters the second input comes with
       nand2_1.
   * - DR26
     - The committed Liberty declared one two-point template for delay
       tables of 7 x 7 to 12 x 12 points. OpenSTA and Yosys's
       ``read_liberty`` accepted it, but ``abc -liberty`` stopped with an
       assertion in ABC's table scanner, so no design could be mapped onto
       the written library.
     - high
     - Built. The writer declares a template for each table shape
       (``delay_template_7x7``, ``soft_delay_template_4x1x1``), so every
       index has as many points as its template's. ABC still can't map
       while inv_1 is the only logic cell, so dfflibmap and a techmap of
       ``$_NOT_`` onto inv_1 stand in (project:check:abc_mapping).
     - tests/test_liberty.py: every table of a written library names a
       template of its own shape, and tables of three shapes declare three
       templates. The mapping check in ``make check`` and ``make library``.
   * - DR27
     - A refinement that stops when a round leaves more checks missing than
       the one before leaves out an edge on its way to converge: every split
       adds checks and a new slice takes the union of its neighbours' lines,
       so along a diagonal ridge the misses rise before they fall (M6).
     - high
     - The rounds are bounded by a limit of runs alone, the same for every
       edge of a kind of cell (60,000 for a sequential cell and for a gate,
       no less than the 52,133 runs of inv_1 rise); a count of misses is no
       stopping rule. A round whose splits add no point fails the edge,
       because it would repeat without end.
     - tests/test_refine.py: misses that rise for two rounds (52, 104, 130)
       and then fall converge; a refinement one run short of what it needs
       fails with its misses, and at the runs it needs converges.
   * - DR28
     - Read during the rounds, the gate cap of 4,000 would stop inv_1 rise
       near 17 slices, below the 30 that even the oracle needs; and 3,007
       points is an oracle figure, not what thinning has been shown to
       reach.
     - high
     - The cap applies to the thinned grid that is committed, never during
       the rounds; the caps are not raised. What thinning reaches is
       measured on the refinement's own runs and recorded in each grid
       entry (slices, lines and points before and after thinning).
     - tests/test_refine.py: a grid past its cap in the rounds goes on and
       thins under it; ``make grids`` (run grids), whose grids record their
       thinning.
   * - DR29
     - With one arc edge left out, a lookup that fails only a cell with no
       table at all takes the node's charge from the one edge left, which is
       too high when the missing edge has the lower critical charge.
     - high
     - Built. A node fails the analysis when any arc into either of its
       output edges has no soft-delay table, whether or not that edge is
       timed.
     - tests/test_critical.py (a cell with one arc left out fails even
       untimed) and tests/test_critical_command.py (a node of a cell
       without tables fails in one line and writes no report).
   * - DR30
     - A thinning that accepts any drop that passes leaves on a flat line
       whichever node it tried last, while the budget costs flat lines at
       the fastest transition's run time.
     - medium
     - A line that can do with one node keeps the one at the fastest
       transition.
     - tests/test_refine.py: every axis end stays and a flat line keeps its
       fastest node.
   * - DR31
     - A drop judged on kept runs inside the remaining table puts the runs
       beyond a dropped end node out of range, where no rule sees them.
     - high
     - The ends of every axis stay (the first and last slice, the zero and
       top charge lines, the 0.01 and 1.5 ns nodes of a line that keeps more
       than one), and a kept run outside the thinned table counts as a miss.
       Threshold lines are not built yet; an edge whose soft delay jumps
       fails before thinning.
     - tests/test_refine.py: every axis end stays; a kept run outside the
       thinned table is a miss; thinning never adds a miss. Playback points
       lie in the first and last interval of each axis.
   * - DR32
     - A node that drives two or more gates is looked up in a row with one
       real input and a lumped rest. On rising edges each lumped input reads
       about 5 % low near 10 fF, so with four inputs soft delay could be
       about 15 % low and the charge about 12 % high, on the unsafe side,
       while playback, bisection and the one-input cases all pass.
     - high
     - Accepted in part. Measured at review on dfxtp_1 CLK to Q at 0.1 ns,
       the paper's bench read 7.6 to 7.9 % low against two real inputs and
       14.9 to 15.3 % low against four (rising, up to 4 fC, no wire), 1.3 to
       3.6 % low on the fall. The bench models one real input, as the
       paper's does. Cases with two and four inv_1 inputs on dfxtp_1 CLK to
       Q and dlclkp_2 CLK to GCLK, both edges, with no added load and with
       about 11 fF in all, are scored against the tables, and each that
       misses stays listed (project:real_load rows). The receiver model for
       nets of several inputs follows the path decks.
     - The gate, on the cases of tests/cases/real_load_tt_025C_1v80.json
       with inputs 2 and 4.
   * - DR33
     - With the filter on the node no table row is lighter than one inv_1
       input, so a node into a D pin is in range only through its set_load;
       a path deck built from the Verilog alone drops that wire, so its node
       is 1.7 fF against OpenSTA's 2.7 fF and its clamp charge about a third
       lower.
     - high
     - Not built yet: it is built with the path decks
       (project:feature:path_decks), which put each net's wire capacitance
       from the SDC on that net, with a test of pins plus capacitor against
       OpenSTA's total within 1 %.
     - The path-deck test, when the path decks are built.
   * - DR34
     - Read from inv_1's written pin, a missing filter capacitance (inv_1
       left out at a corner, or its run failed) would fail every cell's
       Liberty at that corner; and grids stored as total loads carry one
       build's value, so a shift of 0.12 fF (the kit's 2.302 against 2.423)
       puts a negative capacitor in the first slice or the committed points
       out of range, about 5 % in charge near the clamp.
     - medium
     - One measured value a corner, from the filter's own capacitance run
       that every characterisation runs, written into each cell's results
       and as the library attribute filter_capacitance. Grids, points and
       decks hold the added capacitor, the first slice at exactly zero; the
       total is formed when the Liberty is written. Results without the
       value have their soft-delay and window tables left out and named;
       a garbled value, or results that disagree on it, fail with the name.
     - tests/test_liberty.py: two filter values shift every load by exactly
       their difference; a missing value leaves the tables out with a named
       reason; a garbled value and disagreeing results fail.
       tests/test_grids.py: a first slice off zero fails.
   * - DR35
     - The first load is an exact edge: OpenSTA returns loads in single
       precision (2.423 fF comes back as 2.4230000025, 1.7 as 1.6999999956),
       so whether an inv_1 driving one inv_1 with no wire is in range depends
       on the digits; with per-edge pin capacitances the totals of one net
       differ between edges.
     - medium
     - The first load is written from the same rounded string as the pin
       value, and a total below it by no more than 1e-4 of it reads as the
       first load; each edge uses OpenSTA's total for that edge.
     - tests/test_table.py: a load below the first by 0.99e-4 and 1.01e-4 of
       it; tests/test_liberty.py: through OpenSTA, a net with exactly one
       inv_1 input and no wire, whose two edges' totals straddle the first
       load, is in range on both.
   * - DR36
     - The clear arc of dfrtp_4 (RESET_B to Q) has no ``when``, so its delay
       must be that of the slowest of its four side states (CLK and D high
       or low). The bench sets a stored level by a nodeset on the node that
       drives the output stage, which does not hold with CLK high, where the
       master latch keeps the level.
     - medium
     - The side state is CLK low and D low. A one-off ngspice deck that
       first clocks Q high measured all four at five points of the kit's
       grid. D made no difference. CLK high was slower by 0.2 to 1.05 %
       (at most 9.6 ps, at 1.5 ns and 0.5 fF) at four points and faster by
       3.3 % at 1.5 ns and 551 fF, all inside the 5 % of signoff's arcs
       check. The bench's CLK-low delays agreed with the deck within
       0.04 ps.
     - signoff's arcs check of the clear arc in ``make library``.
   * - R1
     - Soft delay interpolated linearly in load between two loads whose
       threshold charges differ crosses the jump and shows a stretch that
       neither load has.
     - high
     - Open and listed (project:feature:threshold_charge_tables). The
       sample runs the bench with the copying filter, and an arc edge whose
       soft delay jumps fails with its jump recorded, so no table that
       crosses a jump is written. For the part not built, tables on each
       side of the threshold are indexed by charge over threshold charge,
       and the threshold is interpolated first.
     - ``make sample``, which records the jump, and ``make gate``, which
       fails on a missing table that is not listed. The tables on each side
       of a threshold are not built yet.
   * - R2
     - The critical charge of a gate was taken from the input with the least
       slack instead of the weakest input.
     - high
     - Built. For each output edge every arc into it is looked up in its own
       table at its own input transition, and the smallest charge is
       reported. The critical soft delay is the pin's slack for the edge,
       which covers the paths through every arc (DR25).
     - tests/test_critical.py: the least charge of two arcs in both orders,
       and each arc at its own transition.
   * - R3
     - One failing path elsewhere in the design gave every node a critical
       charge of zero.
     - high
     - Built. A data node takes its pin's slack, which only paths through it
       set. The bisection judges the slacks of the struck arcs' output pins
       on their edges and of the Q pins of the latches they reach through
       gates, and ignores unrelated failing paths.
     - tests/test_critical_command.py: on flop_latch_flop with a failing
       path from the capture flop to the output, the nodes before the latch
       keep the delays they have without it.
   * - R4
     - A node that drives only the D pin of a flop (about 1.7 fF) lay below
       the load axis, which started at the input of the filter (about
       2.3 fF).
     - high
     - Fixed. The filter is driven by a unity-gain copy of the node, so the
       load capacitor is the whole load and the axis starts at the kit's
       first load point.
     - ``make playback``, whose interior points start at the first load
       point.
   * - R5
     - Constraints, internal power, leakage and pin capacitance had no
       independent check.
     - medium
     - Pin capacitance is simulated again by the arcs check of signoff,
       within a factor of 1.35, which catches a factor of 2. Constraints,
       power and leakage are not built yet, and their one-point hand-deck
       check is listed (project:check:hand_decks_other_figures).
     - ``signoff run signoff/ci.toml`` for pin capacitance. The hand decks
       are not built yet.
   * - R6
     - The pending rows that the CI sample keeps for good would block every
       release.
     - medium
     - Not built yet. The fix comes with the whole first-release library, as
       small committed Liberty samples of the ss and ff corners and of
       dfrtp_4 and edfxtp_1, named in signoff/ci.toml.
     - ``signoff run signoff/ci.toml`` with those samples, not built yet.
   * - M1
     - On inv_1 soft delay is flat in input transition up to a knee and rises
       beyond it, and the knee moves from about 0.03 ns at 0.5 fF to beyond
       0.65 ns at 181 fF. Linear interpolation in transition across the knee
       misses the charge rule at most transition midpoints, and each round
       of splitting doubles the transition axis for every charge and load.
     - high
     - Built. The first axis is the ramp ratio, the input ramp left at the
       strike over that left at the slowest transition of the same load. The
       knee lies at ratio 0 at every load. On a dense inv_1 scan at 25
       transitions and 10 loads, a common first axis met the midpoint rule
       along that axis with 10 (rise) and 12 (fall) points, against 17 and
       15 for the transition and 18 for the share of the input swing left.
     - tests/test_refine.py (a knee that moves with load, met off the grid in
       transition through the lookup), and ``make grids`` on inv_1.
   * - M2
     - With the arrival taken on the straight line between two samples, soft
       delay at the smallest charges scattered by a few percent between
       neighbouring loads, and the charge rule split load intervals on that
       noise without end.
     - high
     - Built. Struck runs are measured against a reference run at zero
       charge on the same breakpoints, and the arrival is solved on the
       cubic through the four samples around the crossing.
     - tests/test_measure.py for the cubic crossing, and ``make sample`` for
       the refinement of dfxtp_1.
   * - M3
     - The refinement rules cost several thousand runs for each arc edge,
       far more than the budget of the jeqcrit architecture allows for soft
       delay.
     - medium
     - Measured and reported in the budget report. Each bench stops at a
       limit of 7,000 runs, counted, not timed, so that CI stays within its
       time. Growing the sample needs a cheaper refinement first.
     - The budget report and the CI time printed by ``make check``.
   * - M4
     - A load or transition interval that passed its midpoint check is not
       checked again at charges added in later rounds, so a charge line added
       late is checked along charge but not along load and transition.
     - low
     - Built. Every round judges every check of the current grid again, at
       each charge line, with the runs kept from earlier rounds, and an
       estimate stands in for a run where it is within a third of the bounds.
     - tests/test_refine.py, and ``make playback``, whose points lie off
       every grid line.
   * - M5
     - With the input ramp left at the strike in ns as the first axis, a
       tensor grid needs every row at every load, and at heavy loads the top
       rows lay beyond the kit's transitions. On inv_1 rise at 181 fF the top
       row (0.956 ns left) needed a ramp of about 3.7 ns, and there soft
       delay jumped from 33 to 175 ps at 36.3 fC, which failed the arc edge.
       Inside the kit's range the same load showed no jump, because even a
       1.5 ns ramp ends before that output crosses Vdd/2.
     - medium
     - Superseded by DR19 and DR20. The ramp ratio that fixed it is gone;
       every transition of a table now lies inside the kit's range by
       construction, because each charge line runs over the delay table's
       transitions.
     - tests/test_grids.py: a committed line outside the range is refused.
   * - M6
     - A refinement that stops when a round leaves more checks missing than
       the round before stopped on smooth surfaces once checks ran at every
       charge line and every cell centre, because the count of checks grows
       faster than the misses shrink.
     - medium
     - Built differently, and revised by DR27 and DR28. A refinement goes on
       round after round until no check misses or its arc edge reaches the
       limit of runs of its kind of cell, which fails the edge with its
       misses. The count of missing checks is no stopping rule.
     - tests/test_refine.py: misses that rise for two rounds and then fall
       converge; a kink no split lands on stops at its run limit.
   * - M7
     - A session kept the plot of every transient it ran. Each further run
       then took about 30 us longer for every plot held: on inv_1 the mean
       run rose from 0.076 to 0.112 s over 1,250 runs of one session, and a
       refinement session of several thousand runs spent most of its time
       so.
     - medium
     - Built. A transient first drops the plots of the runs before it, whose
       vectors have been read by then, and clears the session's output
       buffer; the ngspice log keeps every line. The same 1,500 runs then
       stayed between 0.073 and 0.083 s.
     - tests/test_session.py: a session holds one transient plot after
       five runs.
   * - M8
     - On inv_1 the soft-delay refinement does not fit the cap of a gate's
       grid. Past the clamp soft delay is nearly flat in charge at slow
       transitions, so the charge rule asks for well under 1 ps of accuracy
       along transition, charge and load at once, and along load the clamp
       line crosses the charge axis at every load up to about 50 fF. The
       last misses of run ``grids`` lie there (1.35 ns, 122 fC, 41.3 fF on
       the fall edge). In run
       ``grids`` on the transition layout the fall edge stopped after six
       rounds at 43 slices and 8,196 points with 5 of 38,315 checks missing,
       and cutting its flat nodes would leave 4,903 points; the rise edge
       stopped at 47 slices and 11,283 points with 23 of 53,093 missing,
       and the cut would leave 5,949. Each
       line held about nine transitions (900 lines of the fall edge), so the
       size comes from the count of slices and charge lines, not from the
       transition axis.
     - high
     - Fixed by DR27 and DR28: the rounds are bounded by a limit of runs
       alone, and the cap applies to the thinned grid. In run ``grids`` on
       the paper's bench the rise edge converged after eight rounds and
       43,397 runs at 40 slices and 8,743 points, and thinning left 38
       slices, 510 charge lines and 2,308 points; the fall edge converged
       after 31,465 runs at 37 slices and 6,476 points, thinned to 32
       slices, 348 lines and 1,877 points. Both are under the cap of 4,000
       and both passed playback, so inv_1's soft-delay and window tables
       are written. The oracle on the lumped bench's cube needed 30 slices
       and 3,007 points for the rise edge.
     - ``make grids`` (run grids); the committed grid of inv_1 records its
       runs and its thinning.
   * - M9
     - The load of a soft-delay table is lumped, while a real inverter input
       is not its average capacitance. Decks with the filter on the struck
       node, with 2.423 fF of filter input added to the load, missed the
       tables of run ci (25cd5c6) at light loads: dlxtp_1 GATE to Q rise by
       -2.76 ps in soft delay and -5.22 % in window at 0.086 ns, 6.23 fC and
       0.53 fF added, and by +9.06 % in looked-up charge at 0.022 ns,
       0.30 fC and 0.60 fF added; dlxtp_1 D to Q rise by -5.25 % in window
       and +6.07 % in charge at 0.284 ns, 4.69 fC and 0.74 fF added; dfxtp_1
       CLK to Q rise by -5.25 % in window at 0.087 ns and 0.79 fF added.
     - medium
     - Soft delay and the window are measured on the paper's bench, with the
       filter's first inverter on the node, and indexed by the added load
       plus the filter's input capacitance (DR32 to DR35). The points stay
       committed as cases against a real gate load
       (tests/cases/real_load_tt_025C_1v80.json), and all four pass on the
       tables of run ci: the worst figure is a looked-up charge of +0.96 %
       (dlxtp_1 GATE to Q rise at 0.022 ns and 0.30 fC).
     - The gate, which judges the cases on every written Liberty.
   * - M10
     - Proving that a line of a flop does not depend on the transition costs
       runs: every line starts with the kit's seven transitions, and its
       transition, charge, load and centre checks run at all of them before
       the line is cut to one node. In run ``grids`` the refinement took 28
       to 31 runs for each final point of dfxtp_1 and dlxtp_1 and 9 to 14
       for dlclkp_2, against the 4 for each point that the plan's budget
       names for ``make grids``.
     - low
     - None yet. The cost falls on ``make grids`` only, once for each
       library build (91 minutes for the sample on 7 jobs in run
       ``grids``); CI runs the cut grids, which hold half the points of the
       ratio-axis grids.
     - The refinement's run counts in the committed grids.
   * - M11
     - In run ``grids18`` (``make grids`` on dfrtp_4 and edfxtp_1, 6 jobs)
       three soft-delay refinements did not converge. dfrtp_4 CLK to Q fall
       fell to 5 missing checks in round 10 and then rose to 257 by round
       15 (3,064 points, 14,419 runs). dfrtp_4 RESET_B to Q fall fell to 5
       in round 9 and rose to 84 by round 21 (3,196 points, 14,740 runs).
       edfxtp_1 CLK to Q rise was at 146 in round 3 (2,403 points, 11,645
       runs). The run was ended by SIGINT after 107 minutes, because at its
       rate the limit of 60,000 runs an edge was about five hours away.
       dfrtp_4 CLK to Q rise (1,543 points, 6,751 runs) and edfxtp_1 CLK to
       Q fall (2,081 points, 9,495 runs) converged in the same run.
     - medium
     - None yet. The three edges have their soft-delay and window tables
       left out and listed with these figures, and their delay and
       transition tables are written. The refinement of dfrtp_4 and
       edfxtp_1 was run again on the two converged edges alone
       (``--soft-edges``, run ``grids18c``, 56 minutes on 4 jobs). Both
       went through the same rounds to the same points as in run
       ``grids18``, and thinning cut them to 138 and 156 points. Where the
       misses of the three edges lie, and whether a run to the limit
       converges, is not known yet.
     - The rows of signoff/pending (project:soft_delay) and the refinement
       progress of run ``grids18``.
   * - C1
     - OpenSTA 3.1 has no ``set_annotated_delay``, and ``set_assigned_delay``
       gives every arc of one pin pair into an edge one value, so a delay
       added to one arc of a cell with two arcs into an edge would overwrite
       the other's. An INCREMENT SDF works but adds up over repeated reads.
     - medium
     - Each bisection step sets every struck arc to its delay from the clean
       SDF plus the added delay, with ``sta::set_arc_delay`` on that arc
       alone, in one OpenSTA process for the whole bisection.
     - tests/test_designs.py: bisection equals the pin's slack on every node
       of flop_inv3_flop on both edges.
   * - C2
     - ``write_sdf -digits 4`` rounds every delay to 0.1 ps, so slacks read
       without the SDF differed from the annotated timing of the bisection
       by up to 0.09 ps, which with the 0.1 ps bracket broke the 0.1 ps
       agreement of bisection and pin slack.
     - low
     - The analysis writes the clean SDF first and reads the slacks with it
       annotated. Annotated and plain worst slacks agree within 0.3 ps.
     - tests/test_designs.py (the clean SDF reads without warning and keeps
       the slack).
   * - C3
     - With a clock of 50 % duty, the latch design could not both borrow
       and keep the slack of the latch's Q inside its table, because the
       latch's setup time of about 0.2 ns left a slack of -0.178 ns at
       0.82 ns.
     - low
     - flop_latch_flop has a clock of 0.86 ns high for 0.7 ns, so the flop
       after the latch limits the delay before it and the nodes before the
       latch take the slacks of the latch's Q (44.3 and 151.2 ps).
     - tests/test_designs.py (a node before a borrowing latch has slack zero
       but tolerates delay).
   * - C4
     - The lookup was slower than the architecture's goal. On the committed
       Liberty sample of run ``ci`` it took 1.33 ms a node (both edges)
       against 3.49 s a bench bisection of run ``bench21``, a ratio of
       2,600, against the goal of 10^5 and the paper's 1.1 to 2.5 x 10^4.
       Most of a lookup was numpy's overhead on the few nodes of a charge
       line and of the curves over charge of two slices and their blend.
     - medium
     - The scalar evaluation of a charge line, the slopes of a curve over
       charge, the blend of two slices and the inverse run on Python
       floats, with the arithmetic of the array code in the same order, so
       every value and charge is equal to the last bit (3,000 random
       queries on the ten soft-delay arc edges, each value and four
       inverses). A lookup then took 0.316 ms a node, a ratio of 1.1 x 10^4,
       and 0.345 ms (1.0 x 10^4) once the review's bound on the blend (C6)
       was in. The goal of 10^5 stands unmet and listed
       (project:speed:critical_lookup).
     - reports/critical_benchmark.rst, written by ``jeqcrit benchmark``,
       and tests/test_table.py: the list paths of a curve and of a blend
       equal its array paths.
   * - C5
     - An arc edge whose critical-charge points exist but whose table is left
       out of the Liberty by a pending row passes the gate as absent, as in
       playback, so a bisection miss that is answered by leaving the edge
       out would no longer fail CI.
     - medium
     - Built. An arc edge with critical-charge points and no table fails
       the gate whether or not a row lists it, so an edge left out for a
       miss keeps CI failing until a table passes its points. An edge left
       out for another reason has no points, because points are drawn on
       written tables only.
     - tests/test_gate.py: an absent table with points fails listed or not,
       and a listed edge without points or table passes.
   * - C6
     - The list path of the blend between two slices, added for speed,
       evaluated each slice at every charge of both slices without a bound,
       so a slice whose lines end below the other's top charge would have
       been extrapolated, where the array code had raised out of range. No
       committed table has such slices, because every slice keeps its zero
       and top charge lines (DR31).
     - medium
     - Found in review of the change and mended: the list path refuses a
       charge beyond the curve's axis, with the array code's slack, and one
       scalar evaluator and one slope routine serve the charge lines, the
       curves over charge and the blend.
     - tests/test_table.py: a blend never extrapolates a slice past its last
       charge.
   * - C7
     - A node with one edge above its tables took the other edge's charge
       whenever that was known, although the edge above its tables needs
       only more than its tables' least top charge, which can be below the
       other edge's charge.
     - medium
     - Found in review and mended: an edge above its tables carries that
       least top charge as a lower bound, and the node takes the other
       edge's charge only where it is no more than the bound.
     - tests/test_critical.py: an edge above a table whose top is below the
       other edge leaves the node out of range, in both orders.
   * - C8
     - The axis of an out-of-range lookup was read from the words of the
       error, so a charge beyond a slice would have been reported as a
       load.
     - low
     - Found in review and mended: OutOfRange carries the axis it lies
       beyond.
     - tests/test_critical.py: transition, load and soft delay each out of
       range name their axis.
   * - C9
     - The check that a charge-lookup case's bisection finds the charge its
       run value was measured at was made in the gate alone, so the
       bisection's report and its printed lines passed an arc edge whose
       case missed it.
     - low
     - Found in review and mended: the judge of the bisection fails such a
       point, and the gate fails the arc edge through its failed point, as
       for a failed run.
     - tests/test_bisection.py: a case just inside and just outside 1 % on
       both sides; tests/test_gate.py: a case judged by the bisection fails
       the gate.
   * - U1
     - One SIGINT to make, jeqcrit and both workers during ``make sample``
       did not stop the run at once, and the stop that came ended in a
       traceback. Both workers and the pool's pipe could be ready together,
       and the pool then looked up a worker it had already ended
       (KeyError).
     - high
     - The pool skips a worker it has ended. Workers start with SIGINT
       blocked and then ignore it, so only the parent acts. jeqcrit installs
       its own SIGINT handler, because a shell may start a background job
       with SIGINT ignored; it ends every worker, starts nothing new and
       exits with 130 and one line.
     - ``test_an_interrupt_ends_the_run_and_starts_no_job`` (a synthetic job
       list in a process group of its own); ``make sample`` interrupted by
       hand (closing note of the issue).
   * - U2
     - A characterisation whose worker was killed overwrote a good cell file
       with failed statuses, and ``jeqcrit liberty`` then died with
       ``KeyError: 'capacitance'``.
     - high
     - The pool starts a process for each task itself, in place of
       concurrent.futures.ProcessPoolExecutor, in which one dead worker
       failed every job with BrokenProcessPool; a task whose worker dies
       fails alone with the signal that ended it. A cell's results are
       written only when every task of the cell finished, by rename; the run
       says which file kept which run. The
       Liberty writer refuses missing, garbled or incomplete results in one
       line and writes by rename.
     - ``test_a_failed_job_keeps_the_cell_file_of_the_run_before``,
       ``test_a_killed_worker_fails_its_job_with_the_signal``, the writer's
       tests with missing and garbled results.
   * - U3
     - ``make gate`` printed GATE PASS on the reports of an earlier run after
       the cell files had been overwritten, because it read only
       build/checks.
     - high
     - Playback and reference reports hold their run and the SHA-256 digest
       of every file they read. The gate fails on a report of another run,
       on a changed or unread cell file or Liberty, and on cell results of
       mixed runs, naming both.
     - The gate's tests of another run, a changed cell file, a rewritten
       Liberty, an unread cell, an old report without digests and a garbled
       report.
   * - U4
     - PDK_ROOT unset, a netlist missing from build/netlists, an unknown cell
       or corner and ``--jobs 0`` each gave a traceback or an error for every
       task, and cell files were overwritten.
     - medium
     - One check before anything is simulated: the names, PDK_ROOT and the
       model file, and the netlist of every cell needed with the filter's
       inv_1. Each mistake is one line with exit status 2. Argument errors
       are one line too.
     - ``tests/test_run.py``, a good and a bad input for each check.
   * - U5
     - With ``--jobs`` left out, a process limited to two cores started
       eight workers (os.cpu_count), while the Makefile's nproc gives two.
     - low
     - ``--jobs`` defaults to the cores of the process's affinity.
     - ``test_jobs_default_to_the_cores_the_process_may_use``.
   * - U6
     - A soft delay of -0.5 in a Liberty was accepted by the lookup.
     - medium
     - The reader refuses a negative soft delay and one that falls from one
       charge line to the next at a transition that both lines hold, naming
       the table. A fall between nodes of two lines is not judged there,
       because each line has its own transitions; the characterisation judges
       the runs.
     - The reader's tests with a negative value, a falling line and two
       equal lines.
   * - U7
     - The README said that ``.ci/run`` runs the second command, while it
       runs the third, and did not say that ``signoff``, ``sta`` and
       ``ngspice`` must be on PATH and PDK_ROOT set.
     - low
     - The README numbers its three commands and names the tools and
       PDK_ROOT first.
     - The README.
   * - U8
     - ``.ci/run`` with TERM unset stopped for good in the mapping tests.
       Yosys sends ABC a command that names ABC's folder under TMPDIR, ABC
       reads it through readline, and where TERM is unset readline hangs on
       a line wider than a dumb terminal. The mapping check gave Yosys the
       absolute path of its run folder's tmp as TMPDIR, which under pytest is
       long enough to pass that width.
     - high
     - The mapping check gives Yosys TMPDIR as tmp, relative to the run
       folder in which Yosys runs, so the command stays short at any depth
       and ABC's files stay in the run folder.
     - ``test_abc_maps_with_term_unset_in_a_deep_run_folder``, which hangs
       with the absolute path; ``test_yosys_gets_its_temp_folder_relative_to_the_run_folder``,
       which fails at once with it.
