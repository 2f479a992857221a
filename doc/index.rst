========================
jeqcrit reference manual
========================

Design
======

A charge pulse that lands on a node while the node switches opposes the
edge and stretches it. The extra delay is called soft delay. No logic value is
upset, but a stretched edge can arrive after the setup time of the capture
flop and store a wrong value there. jeqcrit measures soft delay for the
sky130_fd_sc_hd standard cells in ngspice, on netlists extracted from the
cells' layout, and writes it into Liberty beside the ordinary delay and
transition tables. The method is that of Soft Delay Error Analysis in Logic
Circuits (Gill, Papachristou and Wolff), Section IV, Step 1 and Step 2.

Soft delay is measured on each output edge of each timing arc. The related
input is driven with a straight ramp, a current pulse is injected at the
output while it switches, and the soft delay is the shift of the edge after
a filter of two inverters. It depends on the input transition, on the
injected charge and on the output load, so each arc edge gets a table on
these three axes. The critical charge of a node is the smallest charge,
injected at the node's Vdd/2 crossing as on the soft-delay bench, whose soft
delay causes a setup miss. A strike earlier in the edge causes the same soft
delay with less charge on every arc edge of dfxtp_1, dlxtp_1, dlclkp_2 and
inv_1, and so can a real driver's edge, several gate inputs on the node or
the loaded stages that follow it on a timed path. The critical charge is
found by reading these tables in reverse at the critical soft delay that
static timing of a design gives each node (see Critical charge).

The cells and arcs characterised so far are listed below, at the corner
tt_025C_1v80 (process tt, 1.80 V, 25 C). The cells, corners, arcs, checks and
features that are not built yet stand in signoff/pending, the one list of
unmet figures, which CI prints.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - timing type
     - timing sense
     - role
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK to Q
     - rising_edge
     - non_unate
     - flop, positive edge
   * - sky130_fd_sc_hd__dlxtp_1
     - D to Q
     - combinational
     - positive_unate
     - latch, transparent while GATE is high
   * - sky130_fd_sc_hd__dlxtp_1
     - GATE to Q
     - rising_edge
     - non_unate
     - latch, opening edge
   * - sky130_fd_sc_hd__dlclkp_2
     - CLK to GCLK
     - combinational
     - positive_unate
     - integrated clock gate, latch_posedge
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK to Q
     - rising_edge
     - non_unate
     - flop with clear, positive edge, RESET_B high
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B to Q
     - clear
     - positive_unate
     - flop with clear, Q falls as RESET_B falls
   * - sky130_fd_sc_hd__edfxtp_1
     - CLK to Q
     - rising_edge
     - non_unate
     - flop with enable, positive edge, DE high
   * - sky130_fd_sc_hd__inv_1
     - A to Y
     - combinational
     - negative_unate
     - gate of a path, and the filter of the bench

dfxtp_1, dlxtp_1, dlclkp_2 and inv_1 at tt_025C_1v80 are the CI sample. All
six are the library of ``make library``, which judges them with
``signoff run signoff/jeqcrit.toml`` against the whole first-release library.
The clear arc has a falling edge only, so it has a ``cell_fall`` and a
``fall_transition`` and soft-delay and window tables for the fall alone.

Data flow
=========

Data moves through the stages below, and each stage reads only what an
earlier stage wrote.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - reads
     - writes
   * - netlists
     - ``make netlists``, which runs ``signoff extract``
     - the cells' layout in the PDK
     - build/extracted/CELL.spice, copied to build/netlists/
   * - grids
     - ``make grids``, once for each library build
     - build/netlists, the PDK's device models, jeqcrit/decks,
       tests/cases/playback_CORNER.json
     - grids/CORNER/CELL.json, committed
   * - characterisation
     - ``jeqcrit characterise``
     - build/netlists, the PDK's device models, jeqcrit/decks, grids/CORNER
     - build/cells/CORNER/CELL.json and the run folders in build/runs/RUN/
   * - Liberty
     - ``jeqcrit liberty``
     - build/cells/CORNER, signoff/pending
     - build/lib/CORNER/jeqcrit_sky130_fd_sc_hd__CORNER.lib
   * - playback
     - ``jeqcrit playback``
     - the Liberty, tests/cases/playback_CORNER.json, build/extracted
     - build/checks/CORNER/playback.json
   * - critical-charge bisection
     - ``jeqcrit bisection``
     - the Liberty, tests/cases/critical_charge_CORNER.json, build/extracted
     - build/checks/CORNER/critical_charge.json
   * - critical charge
     - ``jeqcrit critical``
     - the Liberty, a design's Verilog and SDC (tests/cases/designs)
     - build/critical/CORNER/SDC/ with the report and the clean and
       stretched SDF
   * - gate
     - ``jeqcrit gate``
     - build/checks/CORNER/playback.json, signoff/pending
     - GATE PASS or GATE FAIL and the exit status
   * - sign-off
     - ``signoff run signoff/ci.toml``
     - the Liberty named in signoff/ci.toml
     - the sign-off verdict

Extraction gives the netlists junction areas and wiring capacitance.
Characterisation reads only build/netlists, while playback reads the copy in
build/extracted. A damaged characterisation netlist therefore shows up as a
disagreement in playback.

Each simulation uses the combined device models of the PDK, in the section of
the corner's process (tt, ss or ff). The corners are read from
signoff/jeqcrit.limits.toml, and the name of a corner must spell its process,
temperature and voltage.

Only a sign-off run whose last line is SIGNOFF PASS signs the library off.
SIGNOFF OPEN means that every failing item stands in signoff/pending.

ngspice sessions
================

A session is one worker process holding one libngspice instance, which is
loaded through ctypes. A session sources one deck, holding the corner's
models, the cell netlists that the bench needs and the bench itself. A
second ``source`` is refused with an error, because each further deck
sourced into the same instance loads more slowly than the one before. A new
circuit therefore needs a new session.

Between runs, ``alter`` changes the ramp of the switching input, the value
of the load capacitor and the two strike sources, each only when its value
differs from the last run. The transient then runs in the background with
``bg_tran``, and ngspice reports each accepted time point through the data
callback.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ngbehavior
     - hsa
     - needed by the netlists of the kit
   * - ng_nomodcheck
     - set
     - shortens loading
   * - num_threads, OMP_NUM_THREADS
     - 1
     - one thread a run
   * - noaskquit, nomoremode
     - set
     - no prompt can stop a run
   * - HOME and working folder
     - the run folder
     - no .spiceinit is read
   * - step limit
     - 40,000 accepted time points on the bench
     - a run is limited by a count, not by seconds

The step limit is counted in the data callback. A run that passes it is
halted with ``bg_halt`` and fails with the step limit as its reason.

Each transient first drops the plots of the runs before it with ``destroy
all``, because their vectors have been read by then, and a session that
holds thousands of plots slows every run by about 30 us for each of them.

The same callback ends a run early. After the input ramp has ended, and on a
struck run after twice the time from the start of the pulse to its peak
current, the run stops once the output and the filter output are both
within 2 % of Vdd of their final rail. Past its peak the pulse only weakens,
so a node and a filter that are back at their rail stay there. A run that
has not settled 40 ns after that time fails.

The function ngSpice_nospiceinit crashes in this libngspice when it is called
before ngSpice_Init, so it cannot be used to switch off the .spiceinit file.
HOME is pointed at the run folder instead, which is also the working folder,
and a session refuses to start if a .spiceinit lies there.

A run that fails to converge, reaches the step limit, has no accepted time
point, does not settle or lacks a crossing is recorded with its reason. It
is never given a default value, and the table that needed it fails.

The runs go to a pool of worker processes (``--jobs``, one per core by
default), with one task to a process. On the committed grids a task is one
part of one arc edge: its timing grid with the point of its reference deck,
or the soft-delay points of some of its slices, all in one session. An arc
edge's slices are dealt into soft-delay tasks of about equal size, as many as
give about 150 s each at the run time
that ``make grids`` measured for it and recorded in its grid. The tasks are
started longest first, so that no single task holds the critical path while
another core stands idle. The pin-capacitance runs of one cell are a task of
their own. A refinement run (``--refine``) keeps one task for each arc edge,
because its rounds need every point of the edge.

A task whose worker raises fails with its error, and one whose worker dies
fails with the signal that ended it (``its worker was ended by SIGKILL``);
the other tasks go on. A cell's results are written only when every task of
the cell finished, and by rename, so that a failed or interrupted run keeps
the results from before and says so. The Liberty is written the same way.

The first interrupt (Ctrl-C, which the terminal sends to every process of
the group, or SIGTERM to jeqcrit) ends the run at once. Workers ignore SIGINT
and start with it blocked, so the parent alone acts on it. It ends every
worker, starts nothing new, prints one line that counts the tasks ended and
not started, and exits with 128 plus the signal number (130 for SIGINT).

Before anything is simulated or written, each command checks the corner and
cell names, PDK_ROOT and the kit's model file, and the netlist of every cell
that it needs (the filter's inv_1 included). ``--jobs`` must be 1 or more,
and it defaults to the cores that the process may run on. A mistake is
reported in one line that names it, with exit status 2.

Each task has its own run folder, build/runs/RUN/CELL_ARC_EDGE_N, which holds
the filled-in deck and the ngspice log. A line is printed for each task that
ends, with the runs so far, and during a refinement for each round. The
run's summary.json holds the run counts and times that ``jeqcrit budget``
prints, with the share of the wall time that the workers stood idle.

Bench
=====

The deck template jeqcrit/decks/bench.sp is filled in for each arc edge and
written into the run folder.

.. list-table::
   :header-rows: 1

   * - element
     - nodes
     - purpose
   * - vpwr, vgnd
     - vpwr, vgnd
     - supply at the corner's voltage, and ground
   * - vin_PIN
     - the input pin
     - a straight ramp on the switching input, a DC level on the others
   * - xdut
     - the cell's ports
     - the extracted cell, with VPB on vpwr and VNB on vgnd
   * - cload
     - output to vgnd
     - the load capacitor, set to the load point
   * - vfilter or ecopy
     - fin
     - on the soft-delay bench, vfilter joins fin to the output, so the
       filter's first inverter is a real gate input on the struck node; on
       the timing bench, ecopy is a unity-gain voltage-controlled source that
       copies the output, so cload is the whole load
   * - xfilter1, xfilter2
     - fin to filter1, filter1 to filter2
     - the filter, two sky130_fd_sc_hd__inv_1 in series
   * - xinput2 to xinputN
     - output
     - further inv_1 inputs on the struck node, only in the cases against
       several real inputs
   * - istrike_gnd
     - output to vgnd
     - the pulse on a rising output edge
   * - istrike_vdd
     - vpwr to output
     - the pulse on a falling output edge

The bench runs with reltol set to 1e-4. Clean runs, which give the timing
tables and the window, use a maximum time step of 2 ps. Runs for soft delay
use a maximum time step of 5 ps and breakpoints from the start of the pulse,
0.5 ps apart at first and 50 ps apart at the end, 800 ps after it. The
breakpoints are set through ngSpice_SetBkpt while the analysis starts. A PWL
source that carried the pulse on the same vertices stopped with "timestep
too small" on dfxtp_1, so the pulse stays an ``exp`` source.

The switching input is a straight ramp that starts at 20 ps. Its 20-80 % time
is the index transition, so the full ramp lasts the transition divided by
0.6. Delay is measured from the midpoint of the ramp to the Vdd/2 crossing of
the output, and the output transition from 20 % to 80 % of Vdd, as in the
kit's Liberty.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - output edge
     - switching input
     - other inputs
     - output before the edge
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK to Q
     - rise
     - CLK rises
     - D high
     - low
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK to Q
     - fall
     - CLK rises
     - D low
     - high
   * - sky130_fd_sc_hd__dlxtp_1
     - D to Q
     - rise
     - D rises
     - GATE high
     - low
   * - sky130_fd_sc_hd__dlxtp_1
     - D to Q
     - fall
     - D falls
     - GATE high
     - high
   * - sky130_fd_sc_hd__dlxtp_1
     - GATE to Q
     - rise
     - GATE rises
     - D high
     - low
   * - sky130_fd_sc_hd__dlxtp_1
     - GATE to Q
     - fall
     - GATE rises
     - D low
     - high
   * - sky130_fd_sc_hd__dlclkp_2
     - CLK to GCLK
     - rise
     - CLK rises
     - GATE high
     - low
   * - sky130_fd_sc_hd__dlclkp_2
     - CLK to GCLK
     - fall
     - CLK falls
     - GATE high
     - high
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK to Q
     - rise
     - CLK rises
     - D high, RESET_B high
     - low
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK to Q
     - fall
     - CLK rises
     - D low, RESET_B high
     - high
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B to Q
     - fall
     - RESET_B falls
     - CLK low, D low
     - high
   * - sky130_fd_sc_hd__edfxtp_1
     - CLK to Q
     - rise
     - CLK rises
     - D high, DE high
     - low
   * - sky130_fd_sc_hd__edfxtp_1
     - CLK to Q
     - fall
     - CLK rises
     - D low, DE high
     - high
   * - sky130_fd_sc_hd__inv_1
     - A to Y
     - rise
     - A falls
     - none
     - low
   * - sky130_fd_sc_hd__inv_1
     - A to Y
     - fall
     - A rises
     - none
     - high

Before a bench is built its stimulus is played through the cell's own logic
model: the inverter, the flop that takes D on a rising CLK, the flop whose
Q is cleared while RESET_B is low, the flop that takes D only while DE is
high, the latch that is transparent while GATE is high, and the clock gate
whose latch follows GATE while CLK is low and whose GCLK is CLK and the
latched GATE. A stimulus is refused, with its reason, when no stored level
gives the stated output level before the edge or when the switching input
does not move the output to the other level, for example D to Q with GATE
low, CLK to Q with RESET_B low or DE low, or a rising RESET_B on the clear
arc.

DE high is the only side state under which CLK moves the Q of edfxtp_1. The
clear arc of dfrtp_4 has four side states (CLK and D high or low), and its
delay is that of CLK low and D low (design review DR36). The filled-in deck
names the stimulus in a comment (D rises, GATE high, Q starts low).

The stored level of a flop, a latch or a clock gate is set by ``.nodeset``
on the node that drives the gates of the output stage. That node is found in the extracted netlist as
the one gate node of the devices whose drain or source is the output pin,
and it is set to the opposite of the output's starting level. A nodeset on
the output pin itself does not reach the latch, because the pin sits behind
an inverter. A run whose output starts more than 10 % of Vdd away from its
expected level fails.

Soft-delay bench
================

The soft-delay bench follows the testbench of Soft Delay Error Analysis in
Logic Circuits, Section IV, Step 1 (Figure 6), applied to the output of each
arc. The filter's first inverter sits on the struck output itself, with the
load capacitor beside it, so the struck node drives a real gate input. Soft
delay and the window of vulnerability are measured on this bench. The delay
and transition tables keep the timing bench, whose filter is driven through
ecopy, so that the load capacitor is the whole load and the tables compare
with the kit's.

A lumped capacitor stands badly for a real gate input on a struck edge.
Measured at review on dfxtp_1 and inv_1 at 0.1 ns, a filter driven by a copy
of the node with its input replaced by a lumped 2.423 fF read soft delay on
rising edges 8.4 to 9.9 % low at 0.5 fF added (charges up to 4 fC), 5 % low
at 8 fF and 1.3 % at 64 fF, and the window 5.4 % short at 0.5 fF.

Grids, raw points, playback points and decks hold the added capacitor,
whose first slice is exactly zero. The soft-delay and window tables in the
Liberty are indexed by total_output_net_capacitance, the added capacitor
plus the filter's input capacitance. That capacitance is one measured value
for each corner, the mean of the rise and fall capacitance of inv_1's A pin
from its own capacitance run, which every characterisation runs. It is
written into each cell's results as filter_capacitance and into the Liberty
as the library attribute ``filter_capacitance``, and the first load of every
soft-delay and window table is that very string. Playback, the charge-lookup
cases and the cases against real inputs read it from the Liberty.

A net lighter than one inv_1 input reads out of range and is never
extrapolated. OpenSTA returns loads in single precision (2.423 fF comes back
as 2.4230000025) and uses the rise or the fall capacitance of a pin on each
edge, so a total below the first load by no more than 1e-4 of it reads as
the first load. A corner whose results hold no filter capacitance has its
soft-delay and window tables left out, and ``jeqcrit liberty`` names them.

A net with two or more gate inputs is still looked up as one real input and
a lumped rest. The cases against several real inputs measure how far that
reads low (see Cases against a real gate load).

The pulse is a double exponential that starts at the time t\ :sub:`d`.

.. math::

   I(t) = I_0 \left( e^{-(t - t_d)/\tau_f} - e^{-(t - t_d)/\tau_r} \right),
   \quad t \ge t_d

.. math::

   Q = I_0 (\tau_f - \tau_r)

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - time constants
     - τ\ :sub:`r` is 5 ps and τ\ :sub:`f` is 50 ps
   * - charge
     - Q, the integral of the pulse
   * - direction
     - from the output to ground through istrike_gnd on a rising output edge,
       from the supply to the output through istrike_vdd on a falling one
   * - t\ :sub:`d`
     - the time at which the output of the clean run, at the same transition
       and load, crosses Vdd/2
   * - arrival
     - the last Vdd/2 crossing of the filter output (filter2) toward its
       final level, solved on the cubic through the four samples around it
   * - soft delay
     - the arrival with the pulse less the arrival of the reference run, a
       run with zero charge and the same breakpoints
   * - window of vulnerability
     - the clean output edge from 20 % to 90 % of Vdd when rising, and from
       80 % to 10 % when falling

Both strike sources are ngspice ``exp`` sources with both delays at
t\ :sub:`d`, which gives the double exponential. The one for the other edge
is set to zero amplitude. The last crossing is taken because a large pulse
can pull the edge back, and the filter output can then cross Vdd/2 more than
once. The reference run is the run at zero charge. Because it lands on the
same breakpoints as the struck runs, the difference of the two arrivals
carries little numerical noise, which matters at the smallest charges, where
soft delay is a fraction of a picosecond. For the same reason the crossing is
solved on a cubic rather than on the straight line between two samples. With
a straight line, soft delay at 0.25 fC on dfxtp_1 scattered by a few percent
from one load point to the next, and the charge rule of the refinement then
split load intervals without end.

Constraint bench
================

The setup, hold, recovery, removal and pulse-width checks of the sequential
cells are measured by jeqcrit.constraint on a bench of their own, the deck
template jeqcrit/decks/constraint.sp. A task is one check of one pin of one
cell at one corner, with every point of its rise_constraint and
fall_constraint tables, in one session. The checks of each cell are the
``constraints`` of its Cell in jeqcrit.cells, and only their index points
are read from the kit's Liberty, where each check must have exactly the
tables that jeqcrit defines for it.

.. list-table::
   :header-rows: 1

   * - cell
     - constrained pin
     - related pin
     - timing type
     - tables
   * - sky130_fd_sc_hd__dfxtp_1
     - D
     - CLK
     - setup_rising, hold_rising
     - rise, fall
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK
     - CLK
     - min_pulse_width
     - rise (high pulse), fall (low pulse)
   * - sky130_fd_sc_hd__dfrtp_4
     - D
     - CLK
     - setup_rising, hold_rising
     - rise, fall
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B
     - CLK
     - recovery_rising, removal_rising
     - rise
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK
     - CLK
     - min_pulse_width
     - rise, fall
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B
     - RESET_B
     - min_pulse_width
     - fall
   * - sky130_fd_sc_hd__edfxtp_1
     - D, DE
     - CLK
     - setup_rising, hold_rising
     - rise, fall
   * - sky130_fd_sc_hd__dlxtp_1
     - D
     - GATE
     - setup_falling, hold_falling
     - rise, fall
   * - sky130_fd_sc_hd__dlxtp_1
     - GATE
     - GATE
     - min_pulse_width
     - rise
   * - sky130_fd_sc_hd__dlclkp_2
     - GATE
     - CLK
     - setup_rising, hold_rising
     - rise, fall
   * - sky130_fd_sc_hd__dlclkp_2
     - CLK
     - CLK
     - min_pulse_width
     - fall

The setup and hold tables are indexed by related_pin_transition and
constrained_pin_transition (the kit's template vio_3_3_1), and the
pulse-width tables by related_pin_transition alone (constraint_3_0_1). A
rise_constraint table belongs to a rising constrained pin, and for
min_pulse_width to a high pulse. The held inputs and the starting output
level of each table are given in jeqcrit.cells. A table has a condition for
every side state in which the two orders of its edges store different
levels, and its value is the greatest over them.

.. list-table::
   :header-rows: 1

   * - table
     - side states
     - slowest at tt_025C_1v80
   * - edfxtp_1 DE setup and hold
     - D high and Q low, D low and Q high
     - D low and Q high at 8 of the 9 points of the setup rise (342.5
       against 119.0 ps at transitions of 0.01 ns), and each at some points
       of the setup fall and of the hold
   * - dfrtp_4 RESET_B pulse
     - CLK and D high or low, Q high
     - CLK low (345.2 ps with D low or high, 320.7 and 319.7 ps with CLK
       high and D low or high, at 0.01 ns)
   * - dlclkp_2 low CLK pulse
     - GATE high and M0 low, GATE low and M0 high
     - GATE low and M0 high (258.7 against 227.7 ps at 0.01 ns)

Where two side states store the same level, the one in which the output
moves stands for the one in which it stays, such as D rising before CLK
with Q already high.

.. list-table::
   :header-rows: 1

   * - element
     - nodes
     - purpose
   * - vpwr, vgnd
     - vpwr, vgnd
     - supply at the corner's voltage, and ground
   * - vin_PIN
     - each input pin
     - a PULSE source on every input, altered before each run
   * - xdut
     - the cell's ports
     - the extracted cell
   * - cload
     - output to vgnd
     - the kit's first load point of the output's first delay arc (0.0005 pF
       on each of the five cells)
   * - .param stored, .nodeset
     - the gate of the output stage
     - the stored level, set as on the bench through
       ``cells.output_stage_gate``

The bench has no filter and no strike sources. The stored level is a
parameter of the nodeset, so a table that starts from the other level
changes it with ``alterparam`` and ``reset``. Reset drops every ``alter``,
so each source is set again after it.

Every input is a PULSE source. One source makes a single edge, a pulse, or
three edges through its period, the first and third with the same ramp.
PWL sources stopped with "timestep too small" on 4 of 172 runs of the
dlclkp_2 setup bench, where two corners of a source lay a whole number of
maximum time steps apart. ngspice reads a zero pulse width as its default,
the stop time, so a pulse as narrow as its own ramp keeps a flat top of
1 fs. A run is ended by the watch at the first accepted time point 1 ns
after the last input ramp ends, not at the analysis' stop time, because
ngspice sometimes reached its stop time with a last step of about 1e-23 s
and aborted. The maximum time step is 10 ps, with which three setup and
hold points of dfxtp_1 came out as with 2 ps, to the resolution of 0.5 ps.

Stimulus
--------

The ramps are straight, and their 20-80 % time is the index transition, as
on the bench. The offset is measured between the 50 % points of the two
edges and signed as Liberty signs each check.

.. list-table::
   :header-rows: 1

   * - check
     - offset
     - relaxed offset
     - bracket, passing end first
   * - setup, recovery
     - related time less constrained time
     - both half ramps and 1 ns
     - 1.024 ns, -1.024 ns
   * - hold
     - constrained time less related time
     - both half ramps and 1 ns, after the clock gate's CLK pulse
     - 1.024 ns, -1.024 ns
   * - removal
     - constrained time less related time
     - both half ramps and 1 ns
     - 1.536 ns, -0.512 ns
   * - min_pulse_width
     - the width at 50 %
     - the passing end
     - the full ramp and 2.048 ns, the full ramp

The bracket of removal sits later, because the removal of dfrtp_4 reaches
0.9 ns at the slowest transitions. A pulse is never narrower than its own full ramp (the
transition divided by 0.6), so that width is the failing end of every
pulse width. If the cell passes there, the value is that width and the
point is marked ``"bound": "ramp"``.

A condition gives the held inputs and the starting output level of a table.
Its stimulus is judged by the cell's own logic model, as the stimulus of an
arc is, in two orders: relaxed, with the constrained edge on its own side of
the related edge, and violating, with the two swapped. A condition is
refused when the output cannot start at its level, when the starting level
leaves the stored level open, or when the output does the same in both
orders, so that a held level blocks the check and it could never fail. The
relaxed order also chooses the criterion: an output that moves once is
judged by its push-out, one that keeps its level by its disturbance, and one
that pulses by its width. The input change that moves the output first is
the launching edge of the push-out.

A flop with its clock high at the operating point holds whatever level the
DC solution gives its master latch, and the nodeset on the output stage
does not reach it. The low clock pulses therefore start from a DC state
with the clock low and the data at the stored level, followed by a prelude
in which the clock rises and the data takes its new level, each 1 ns after
the last. The clock gate stores a high M0 with CLK high in the same way,
from CLK low and GATE high, so its prelude moves GCLK. The starting output
level of a condition is the one after its prelude, and the logic model
checks that the prelude leads there from a DC state, one that the prelude
does not move where there is one. A run must be at its DC level at its
start and at its starting level where the check's first edge begins, and
the criteria judge the run from there on. The clock gate's CLK rises and
returns after a flat top of 0.5 ns, so that GCLK can pulse.

.. list-table::
   :header-rows: 1

   * - criterion
     - tables
     - passes when
   * - push-out
     - setup and hold of the flops' D, recovery, edfxtp_1 DE setup rise
       and hold fall, dlxtp_1 setup
     - the output ends at its new level and its last Vdd/2 crossing after
       the launching edge is no more than 10 % later than the relaxed run's
   * - held level
     - removal, dlxtp_1 hold, edfxtp_1 DE setup fall and hold rise,
       dlclkp_2 setup fall and hold rise
     - the output stays less than 10 % of Vdd away from its level from the
       check's first edge to the end of the run, 1 ns past the last input
       ramp
   * - pulse width
     - dlclkp_2 setup rise and hold fall
     - GCLK makes one pulse, whose width at Vdd/2 is within 10 % of the
       relaxed run's
   * - capture
     - min_pulse_width
     - the output crosses Vdd/2 once, toward its new level, stays less than
       10 % of Vdd away from that level once it gets there, and is no more
       than 10 % later than with the relaxed pulse

A relaxed run without its edge, pulse or level fails the point.

Bisection
---------

The bisection first runs the passing end, which must pass, and then the
failing end, which must fail. It then halves the bracket until it is no
wider than 0.5 ps, which from 2.048 ns takes exactly 12 steps, and the value
is the passing end. A bracket that needs more than 12 steps, an end that
does not do as it should, or a run inside the bisection that fails gives no
value, and the point fails with the reason. Each point takes the relaxed run,
the two ends and 12 steps, 15 runs, and a pulse width 14, because its
relaxed run is its passing end. A table with several conditions, such as a
clock pulse with the output rising and falling, takes the greatest value at
each point, and fails at a point where any condition fails.

The task returns the cell, pin, related pin and timing type, the corner and
the load, one entry for each table and the run counts. A table holds its
index points in ns, its values in ns, each point with the value of each
condition, its criterion, the relaxed run's delay or width, the steps and
the runs, and the table's own runs and simulated seconds. A table with a
failed point has status ``failed``, the reason of its first failed point,
and no values.

Tables
======

Every table is built on a committed grid, which ``make grids`` chooses once
for each library build by midpoint refinement. Characterisation, CI
included, runs exactly the points of the committed grids with no
refinement, and the playback gate at the committed unseen points guards
every table built on them.

Committed grids
---------------

``make grids`` runs the refinement below on every arc edge of the sample
(``jeqcrit characterise --refine``), writes the Liberty, plays the fixed
playback points back against it and then writes grids/CORNER/CELL.json with
``jeqcrit grids``. The file names the command and the run that made it.
For each arc edge it holds the timing axes, the soft-delay slices with the
charge lines of each and the transitions of each line, the mean run time of
the refinement's bench, the refinement's run count and rounds, and the
counts of slices, charge lines and points of the soft-delay grid before and
after thinning. A soft-delay grid is written only when the refinement converged and the
soft-delay, window and injected-charge playback of that arc edge passed.
Otherwise the entry holds the reason with its figures in place of the axes,
and characterisation writes no soft-delay table for that arc edge.

.. list-table::
   :header-rows: 1

   * - grid
     - cap on its size
   * - timing (transitions x loads)
     - 400 points
   * - soft delay of a flop, latch or clock gate (the sum of the nodes of
       every charge line of every slice)
     - 2,000 points
   * - soft delay of a gate
     - 4,000 points

A gate's soft delay follows the input ramp, so its grid needs about twice
the points of a flop's, whose struck node is driven by a stage that the CLK
ramp does not reach. The cap applies to the thinned grid that a refinement
commits, not to its grid during the rounds. A thinned grid over its cap is
not written, and a committed grid over its cap is refused. A committed grid that is missing or cannot be
parsed, whose slice loads, charges or transitions are not strictly
increasing or not positive numbers, whose charges do not start at 0, whose
line of several nodes does not run over the transition range of the timing
grid, whose line of one node lies outside it, or which names another cell
or corner stops characterisation with an error that names the file.

Refinement
----------

The timing tables start on the index points of the kit's table for the same
arc, seven transitions and seven loads. Only the index points come from the
kit, and all values are simulated. Each interval of each axis is checked at
its midpoint against the mean of the two ends. A midpoint passes when the
interpolated value is within 2 % of the run or 1 ps, whichever is larger. A
failing midpoint is added to its axis, for three rounds at most, and misses
left after the last round are recorded with the table.

The window of vulnerability is refined in the same way on its own grid, on
the soft-delay bench, starting from the kit's seven transitions and the
added loads 0 and the kit's seven load points. Each arc edge's refinement
runs as two tasks, the timing grid on the timing bench and the window and
soft-delay grids on the soft-delay bench, because a session holds one deck.

Soft-delay layout
-----------------

A soft-delay table is a set of slices, one at each of its loads. Each slice
has its own charges, and each charge line of a slice has its own input
transitions, from the first to the last transition of the arc's delay
table (0.01 to 1.5 ns). Every transition is its own point of the table.

Soft delay climbs steeply with charge near the charge that clamps the node
at the opposite rail, about 2.5 V times the load, and that charge sweeps the
whole charge axis from the lightest to the heaviest load, so each slice
places its charges near its own steep part. Soft delay hardly depends on the
input transition while the input ramp has ended before the output crosses
Vdd/2, and rises past that knee. The knee moves with charge. In the review
scans of inv_1 at tt (41 transitions by 21 charges a slice, on the project's
bench, against the tables of run ci on 25cd5c6) it lies near 0.07 ns at
small charges and near 0.55 ns past the clamp, where soft delay first dips
by about 3 % and then climbs (282.1 ps up to 0.2 ns, 273.1 ps at 0.55 ns and
357.6 ps at 1.5 ns at 8 fF and 64 fC). One transition axis shared by every
charge of a slice needs nodes near every charge's knee on every line, and in
the same scans it needed 300 to 650 points a slice at light loads, against
160 to 185 with a transition axis of its own for each charge line. A first
layout that indexed the table by the share of the input ramp left at the
strike put every transition whose ramp ended before the strike on one grid
line. On dlclkp_2 GCLK fall, two stages from CLK, soft delay at small
charges still changes by 5 to 7 % below the knee, and in the same scans the
charge looked up from a run missed by up to 6.96 % there.

A line whose soft delay does not depend on the transition keeps one node,
at the fastest transition, where a run is shortest, and that value holds
across the range. That is the case of a flop, whose struck node is driven
by a stage that the CLK ramp does not reach, and of heavy loads, and of the
zero-charge line, which is the reference run.

.. list-table::
   :header-rows: 1

   * - axis
     - interpolation
   * - input transition, along each charge line
     - the monotone piecewise cubic in the logarithm of the transition
   * - charge, at one transition in one slice
     - the monotone piecewise cubic through the lines' values there
   * - load, between two slices
     - the curve over charge lies on the union of the two slices' charges,
       each node the linear blend in load of the two slices' own values
       there, and the value is the monotone cubic through that curve

The inverse, the charge that gives a soft delay at a transition and load,
is solved on the same curve over charge, so the refinement, the lookup and
the inverse use one interpolant. It is the smallest charge at which the
curve reaches the soft delay. Each piece of the monotone cubic lies between
the values at its two ends, so where two charge lines cross between their
nodes and the curve dips, the first crossing is still found in the first
interval whose upper end reaches the soft delay.

Soft-delay refinement
---------------------

The refinement starts with a slice at each of the cell's 7 load points,
each with the charges 0, 0.25, 0.5, 1, 2, 4, 8, 16, 32, 64 and 128 fC, and
each charge line with the kit's 7 transitions of the arc. The zero-charge
line keeps its one node.

Each round checks every slice and every pair of neighbouring slices.
Midpoints in transition are taken on the logarithm of the transition.

.. list-table::
   :header-rows: 1

   * - check
     - where
   * - transition midpoint
     - halfway between two neighbouring nodes of a charge line
   * - charge midpoint
     - halfway between two neighbouring charge lines of a slice, at every
       transition of either line
   * - centre in a slice
     - halfway in charge between two neighbouring lines and halfway between
       two neighbouring transitions of either, off the grid in transition
       and charge
   * - load midpoint
     - halfway between two slices, at every node of the one with more points
   * - centre between slices
     - halfway between two slices, at the centre of every cell of the one
       with more points, off the grid in all three axes

Each check compares a run with the table value there, read as described
under Soft-delay layout. It passes when the run is within 2 % of the table
or 1 ps, whichever is larger, and when the charge looked up from the run's
soft delay on the table's curve at the check's transition and load is
within 2 % of the check's own charge. The second rule matters where the
curve is steep or flat, because a small delay error there is a large charge
error.

A midpoint check need not be run when a second estimate stands in for the
run. The estimate is the cubic through the two nodes on each side of the
interval along the same line (the quadratic through three at an end of the
axis), and between slices the cubic through the values of the four nearest
slices. When the table's value meets both rules against the estimate
within a third of their bounds, the check is estimated, not run. Every
eighth estimated check, in a fixed order, is run all the same, and if any of
these confirmations misses, every estimated check along that axis is run. An
axis of two nodes has no estimate, and every centre is run. Checks are
judged again in every round, with the runs kept from earlier rounds, so an
interval is checked again at charges added later.

.. list-table::
   :header-rows: 1

   * - missed check
     - split
   * - transition midpoint
     - the midpoint is added to that charge line
   * - charge midpoint
     - a charge line goes in at the midpoint, with the union of the
       transitions of the two lines around it
   * - load midpoint
     - the node is added to whichever of the two slices lacks it, and where
       both hold it, a new slice goes in halfway, with the charges of both
       and on each charge line the union of their transitions there
   * - centre
     - a corner of its cell that a slice involved lacks is added first; then
       the split goes along the axis whose edge checks in the cell use the
       largest share of their bound, a transition split adding the node to
       both lines of the cell; where every edge is exact, the miss lies
       across the cell and every axis along which the cell changes by more
       than the midpoint bound is split, charge where none does

Rounds go on until no check misses. The count of missing checks is no
stopping rule, because every split adds checks, and a count that rises for
some rounds before it falls is the normal way to convergence. What bounds
the rounds is a limit of runs on the soft-delay bench of each arc edge,
the window grid's runs included, the same for every arc edge of a kind of
cell.

.. list-table::
   :header-rows: 1

   * - cell
     - limit of runs of one arc edge
   * - flop, latch or clock gate
     - 60,000
   * - gate
     - 60,000

Both limits lie above the 52,133 runs that inv_1 rise took for six rounds
in run ``grids``. A bench that reaches its limit fails the arc edge with the
misses and the worst misses of its last whole round, and so does a round
whose splits add no point to the grid. The rounds of each arc edge, with
their checks, estimates, confirmations and worst misses, stay in its entry.

When no check misses, the grid is thinned, slices first, then charge lines,
then the transition nodes of each line. An element is dropped when every
run kept from the rounds, grid points and checks alike, that its
interpolation reaches still meets both midpoint rules without it. For a
slice these are the runs between its two neighbours in load. For a charge
line they are the runs between the neighbours of its slice and within three
lines of it along charge, and 2 % further for the charge rule, because the
cubic's slopes carry a line's values two lines along and the blend between
slices puts the other slice's charges on the curve. For a transition node
they are the same runs within two nodes of it along transition. The first
and last slice, the zero and top charge lines, and the first and last
transition of a line of several nodes stay. A line that can do with one
node keeps the one at the fastest transition. A run outside the thinned
table in load, charge or transition counts as a miss. A run that already
missed a rule before thinning, which can happen at a point that was checked
in an earlier round and lies off the checks of the last one, does not hold
the thinning back. Every run is judged again on the thinned grid, and one
that misses there and did not before fails the arc edge. So does a thinned
grid over its cap.

On a committed grid the same tables are assembled from the runs of the
tasks of each arc edge. A grid run that failed, or a grid point that no
task ran, fails the table with the points named.

Soft delay must rise with charge. A table in which it falls between two
neighbouring charge lines at a transition that both lines run is a failed
arc edge and is not smoothed. A failed grid run also fails the table.

The window of vulnerability is tabulated against input transition and
added load on its own committed grid, from the clean runs of the soft-delay
bench, which the first soft-delay task of each arc edge runs together with
the points of its reference decks.

Pin capacitance is the charge that an input draws from the start of its
swing until 1 ns after the swing ends, divided by the swing, rising and
falling, with a ramp at the middle transition of the kit's index
(0.1224745 ns). The charge includes what is drawn while the cell's internal
nodes settle, so the rise and fall capacitance of a pin are nearly equal.
During its swing alone an input draws less on nearly every pin edge, most of
all on a falling edge, and fall_capacitance can then overstate the load that
a falling input presents while it switches. The capacitance of inv_1's A
pin, measured in this way, is the filter capacitance and the first load of
every soft-delay table.

The runs of an arc edge, each with its result or the reason it failed, stay
in build/cells/CORNER/CELL.json beside the tables.

.. list-table::
   :header-rows: 1

   * - entry of an arc edge
     - content
   * - timing
     - index points, delay and transition, and the misses left after
       refinement
   * - window
     - status, transitions, added loads (index_2) and the window
   * - soft_delay
     - status, the slices with their charge lines, each with its
       transitions and values, and on failure the reason with its jumps,
       falls, failed runs or misses
   * - raw
     - every clean run of the timing bench (clean) and of the soft-delay
       bench (filter_clean), and every struck run
   * - runs
     - for each task of the arc edge, its run count, simulation time,
       session loading time and worker folder

Steps in charge
---------------

A step of more than 20 ps between neighbouring charges on a curve of the
grid is followed by bisection in charge. Each step keeps the half that holds
the larger part of the rise. If the rise across the bracket shrinks to that
size or less, the curve is continuous and only steep there. If the bracket
narrows to 0.1 % of its charge while the rise stays larger, the step is a
threshold charge, at which the pulse pulls a slow node back across the
threshold of a filter that has already switched. The bisection takes 20
steps at most.

A threshold, or a step that bisection does not resolve, fails the arc edge,
and the jump is recorded in the arc edge's entry. The threshold charge
tables, and the soft-delay tables on each side of a threshold, are not
written yet (project:feature:threshold_charge_tables).

What is left out
================

An arc edge whose soft-delay table failed gets no soft-delay table and no
window table in the Liberty. Its raw points stay in build/cells. Rows of
signoff/pending also leave parts out of the Liberty.

.. list-table::
   :header-rows: 1

   * - row of signoff/pending
     - effect on the Liberty
   * - NAME:liberty:CELL/CORNER/present
     - the cell is left out of the Liberty of that corner, NAME being the
       sign-off configuration (``--config``, ci by default)
   * - project:soft_delay:CELL/ARC/EDGE/CORNER
     - the soft-delay and window tables of that arc edge are left out, ARC
       being the related pin and the output pin (CLK_Q) and EDGE rise or fall

Each row is a key followed by its reason, and a line of another form is an
error.

Liberty
=======

Each corner has one Liberty file, with the timing and soft-delay tables of
the cells that are written. Its thresholds follow the kit's Liberty, time is
in ns and capacitance in pF. Soft delay sits in groups declared
with ``define_group``, inside the timing group of the arc whose output it
stretches. OpenSTA skips such groups without a warning. OpenSTA does warn on
an ``lu_table_template`` whose variable it does not know, and the soft-delay
tables therefore use a separate template group.

.. list-table::
   :header-rows: 1

   * - name
     - kind
     - content
   * - charge_unit
     - library attribute
     - "1fC"
   * - pulse_rise_tau, pulse_fall_tau
     - library attributes
     - τ\ :sub:`r` and τ\ :sub:`f` of the pulse in ns
   * - soft_delay_template
     - library group
     - variable_1 is input_net_transition, variable_2 is injected_charge and
       variable_3 is total_output_net_capacitance
   * - soft_delay_rise, soft_delay_fall
     - timing groups
     - soft delay (ns) of the rising or falling output edge, one group for
       each charge line of each slice, whose index_1 holds the line's own
       transitions, index_2 its single charge and index_3 the slice's single
       load
   * - vulnerability_window_rise, vulnerability_window_fall
     - timing groups
     - window of vulnerability (ns) on the standard delay template, on the
       axes of the arc edge's delay table
   * - threshold_charge_rise, threshold_charge_fall
     - timing groups
     - declared, not written yet

Beside these groups each cell holds its area, power and ground pins, the ff
group of a flop, input pin capacitance, output functions and max_capacitance,
and the timing tables. The latch has a latch group with enable GATE and
data_in D. The clock gate follows the kit's form: the attribute
clock_gating_integrated_cell ("latch_posedge"), the pin attributes
clock_gate_clock_pin (CLK), clock_gate_enable_pin (GATE) and
clock_gate_out_pin (GCLK), the state_function (CLK*M0) of GCLK on the
internal pin M0, and a statetable in which M0 follows GATE while CLK is low
and holds while it is high. Internal power and leakage are not
characterised yet.

Each check of a cell is a timing group on its constrained pin (on the pin
itself for min_pulse_width), with related_pin, timing_type, and a
rise_constraint and a fall_constraint table where the check has them. The
tables use a template of their own shape (``constraint_template_3x3`` with
related_pin_transition and constrained_pin_transition, and
``constraint_template_3`` for the pulse widths). A table with a point whose
search failed is left out and named by ``jeqcrit liberty``, and so is one
that a row project:constraint:CELL/PIN/TIMING_TYPE/EDGE/CORNER of
signoff/pending leaves out.

Lookup
======

The module jeqcrit.lookup reads the soft-delay and window tables of all
cells back from a Liberty file. The soft_delay groups of an arc edge are
gathered into slices by their load and into charge lines by their charge,
and the transition range of every line is that of the cell_rise or
cell_fall table of the same timing group. A value at a transition, charge
and load, and its inverse, the smallest charge that gives a soft delay at a
transition and load, are read as described under Soft-delay layout. The
window table is interpolated linearly in transition and load.

A transition beyond the delay table, or a charge, load or soft delay beyond
the soft-delay table, is an error and is never extrapolated. A load below
the first one by no more than 1e-4 of it reads as the first load; below
that, the error names the net's load and the table's first load. A group with
more than one charge or load, a line of several nodes that does not run
over the delay table's transitions, two lines at one charge, a table whose
values are garbled, or one whose count of values does not match its axes,
is an error too. So is a negative soft delay, and a soft delay that falls
from one charge line to the next at a transition that both lines hold; the
error names the table, the charges, the transition and the load.

Critical charge
===============

The critical soft delay of a node, for each output edge, is the largest
delay that can be added to that edge before a setup check of the design
fails. The critical charge of the edge is the charge at which the soft-delay
table, read at the node's input transition and load, reaches that delay,
and the node's critical charge is the smaller of its two edges. This is
Step 2 of the method (Soft Delay Error Analysis in Logic Circuits, Section
IV, equation 3), with the delay taken from static timing instead of a timing
simulation of input patterns.

``jeqcrit critical`` reads a design, a Verilog netlist of library cells with
its SDC, into OpenSTA with a Liberty written by jeqcrit. Clocks are
propagated, so a clock gate's delay enters the clock arrival. The Tcl
scripts are in jeqcrit/sta. Every output pin of a cell instance that drives a
net is a node, and OpenSTA gives for each of its edges the setup slack
(slack_max_rise or slack_max_fall), the net's total capacitance as the delay
calculator used it for that edge, and every timing arc into the edge with
the slew at the arc's input for the input edge that causes it. The node is
classed by OpenSTA's own graph.

.. list-table::
   :header-rows: 1

   * - node
     - how it is found
     - critical soft delay
     - where the delay is added
   * - clock
     - OpenSTA marks the pin as a clock (dlclkp_2 GCLK)
     - bisection
     - the clock-to-output arcs of every register whose launching clock
       edge the node's edge becomes, both output edges of each
   * - latch
     - its fanout reaches the D to Q arc of a latch through gates alone
     - bisection
     - every arc of the node's instance into the edge
   * - data
     - every other node
     - the pin's setup slack for the edge
     - every arc of the node's instance into the edge

A data node between flops takes the pin's slack, which covers every path
and every arc through the pin. A latch that borrows time shows zero slack at
its D pin while more delay still meets the check at the next flop, and a
clock-network strike delays the launch edge of the registers it clocks but
not the following capture edge. These nodes therefore take their critical
soft delay by bisection. The delay is added in OpenSTA to the delay of each
struck arc from the clean SDF (``sta::set_arc_delay`` on each arc, because
OpenSTA 3.1 has no ``set_annotated_delay`` and ``set_assigned_delay`` gives
every arc of one pin pair into an edge the same value), and it is bisected to
0.1 ps in 20 steps at most. Each step judges the worst setup slack of the
paths through the struck edges (each struck arc's output pin on its edge)
and through the Q pin of every latch that they reach through gates, so that
a failing path elsewhere in the design does not stop the bisection at zero
(flop_latch_flop_failing.sdc makes the path from the capture flop to the
output fail, and the nodes before the latch keep their delays). The bracket
runs from zero to the largest soft delay that the node's tables hold at its
transitions and load. A node whose judged slack is already below zero gives
zero, and one whose checks are still met at the top of the bracket reads out
of range. The architecture bisects on the worst slack of the whole design,
which the project's design review (R3) found to give every bisected node
zero charge when one unrelated path fails. The setup is counted as met while the worst slack is no more than
1 fs below zero, because a borrowing latch reports exactly zero. A clock
edge that launches no register (the falling edge of GCLK, which clocks a
rising-edge flop) is untimed.

The slacks are read with the clean SDF annotated, so that they and the
bisection start from the same delays. ``write_sdf -digits 4`` rounds each
delay to 0.1 ps, and without the SDF the slacks would differ by up to 0.09 ps
from the bisection's.

Each arc into the edge is looked up at its own input transition and the
net's load, by the inverse described under Soft-delay layout, and the least
charge is kept. A slack at or below zero gives zero. A transition or load
beyond an arc's table leaves the edge out of range, and a soft delay above an
arc's table leaves it out of range unless another arc reaches the soft delay
below that table's top charge. Nothing is extrapolated. A node of a cell
that lacks the soft-delay table of any arc into either edge fails the
analysis, because the least charge over the arcs that remain can be higher
than the true one, and so does a cell with one edge left out. An untimed
edge leaves the node the other edge's charge. An edge whose soft delay lies
above its tables needs more charge than the least top charge of those
tables, so it leaves the node the other edge's charge only where that charge
is no more than this bound, and the node is out of range otherwise.

The report goes to the folder given by ``--out``: critical.txt, a text table
in ps, fF and fC, critical.csv, with one row for each node edge, and
critical.json, with the run, the files read and the seconds taken. Each names
the run that made it. The columns of critical.csv are below.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - run, design
     - the run and the design (with the SDC where its name differs)
   * - instance, cell, pin, net, kind
     - the node
   * - edge
     - rise or fall of the node
   * - arcs, transitions_ns
     - each arc's input pin and its input transition
   * - load_pf
     - OpenSTA's total capacitance of the net for that edge
   * - soft_delay_ns, how
     - the critical soft delay and where it came from (slack or bisection,
       with its steps)
   * - status, charge_fc, least_arc
     - charge, zero, untimed or out of range (with the axis), the critical
       charge and the arc that gave it
   * - node_charge_fc, node_edge
     - the node's critical charge and its edge
   * - stretched_sdf, stretched_worst_slack_ns
     - the stretched SDF of the edge and OpenSTA's worst slack with it

The same folder holds OpenSTA's SDF of the clean design, TOP.sdf, and in
sdf/ a stretched file for each edge with a positive critical soft delay,
INSTANCE_PIN_EDGE.sdf. A stretched file adds the critical soft delay to the
rise or fall value of every IOPATH into the struck edge (for a clock node,
to both values of the clock-to-output IOPATHs of its registers). The sum
keeps the digits it needs, so the added delay is not rounded. OpenSTA reads
every stretched file, and any warning fails the command. Its worst slack
with a stretched file is zero to within the rounding of the clean file for
a data node. That is a test of the writer, not of the model, because the
baseline annotates every arc.

A missing file, a Verilog netlist or SDC that OpenSTA does not read, a
design with no clock, or a garbled SDF ends the command with one line that
names the file. The report is written into a new folder that replaces the
old one only when the analysis ended, so a failed run leaves the report
that was there.

The designs of tests/cases/designs are the project's own. ``make critical``
runs the analysis on each of them with the corner's Liberty.

.. list-table::
   :header-rows: 1

   * - design
     - netlist
     - clock
   * - flop_inv3_flop
     - dfxtp_1, three inv_1, dfxtp_1
     - 0.68 ns; flop_inv3_flop_slow.sdc 2.0 ns, whose slacks of 1.42 to
       1.43 ns lie beyond every table and read out of range
   * - flop_latch_flop
     - dfxtp_1, inv_1, dlxtp_1 with GATE on the clock, dfxtp_1
     - 0.86 ns, high for 0.7 ns, so that the latch borrows and the flop
       after it limits the delay before it; flop_latch_flop_failing.sdc adds a failing
       path from the capture flop to the output port
   * - gated_launch
     - dlclkp_2 gating the launch dfxtp_1's clock, inv_1, dfxtp_1 on the
       ungated clock
     - 0.7 ns

Every internal net has 2 fF of wire (set_load), the output port 5 fF, and
the clock a transition of 0.05 ns.

Critical-charge gate
====================

The lookup is judged against the charge that ngspice itself finds. For each
fixed point, a transition, a load and a target soft delay, the charge read
from the table inverse is compared with the charge that bisection on the
soft-delay bench finds for the same target, and it passes within 5 % of the
bisected charge. ``jeqcrit bisection`` runs the points, and the gate judges
its report.

The points are in tests/cases/critical_charge_CORNER.json, drawn once with a
seed by ``jeqcrit cases --draw-critical`` on the soft-delay tables of a
Liberty and committed with the command that drew them. Each soft-delay arc
edge of the CI sample has seven points, placed as below, and so does each
written soft-delay arc edge of dfrtp_4 and edfxtp_1, drawn with
``--append`` on the Liberty of ``make library``. A target is the
table's soft delay at a charge drawn between two of its charge lines, so no
grid holds the transition, the load or the charge. The five charge-lookup
cases join the points with their run value as target. No threshold charge
is tabulated yet (project:feature:threshold_charge_tables), so the points on
each side of a threshold come with those tables.

.. list-table::
   :header-rows: 1

   * - point
     - transition
     - added load
     - charge of the target
   * - first load, steep
     - inside the axis
     - first interval, from none
     - below the clamp
   * - last load
     - inside the axis
     - last interval
     - last interval
   * - last transition, flat
     - last interval
     - below 16 fF
     - last interval, past the clamp
   * - fastest transition
     - 0.01 to 0.03 ns
     - inside the axis
     - first interval, from a quarter of the first line
   * - fastest transition, flat
     - 0.01 to 0.03 ns
     - below 16 fF
     - last interval, past the clamp
   * - first of all three
     - first interval
     - first interval
     - first interval
   * - last of all three
     - last interval
     - last interval
     - last interval

A point counts as flat where the table's soft delay grows more slowly than
the square root of the charge. The bench is the soft-delay bench of
playback, with one session for each arc edge. For each point a clean run
finds the Vdd/2 crossing, a run at zero charge gives the reference arrival,
and each step of the bisection is one struck run. The bisection halves the
bracket in the logarithm of charge, from 1/32 to 128 fC (the charge axis,
widened below its first line because a charge-lookup case lies at
0.125 fC), and returns a charge only once the bracket lies between a run
below the target and a run at or above it, within 0.1 % of each other. It
takes 30 steps at most and about 14 in practice. The ends of the bracket are
never run, so a target that the bench does not reach inside the bracket, or
a curve that stays below it towards the end, uses up the steps and fails.
The bracket never comes from the table under test, so an error of the table
cannot move the reference that it is judged by. The run value of a
charge-lookup case was measured on the same bench at the case's own charge,
so its bisection is a second simulation of that point, and the judge of the
bisection fails the point, and with it the arc edge and the gate, when the
bisected charge lies more than 1 % from it (in run ``bench21``, on
the committed Liberty sample of run ``ci``, the five cases came within
0.025 %). A bisection that swapped an edge or scaled the charge would miss
that by far.

The worst error of each arc edge in run ``library21`` (``make library JOBS=4``
on a clean clone of f05fdd0, 89 points) is below.
Each bisection took 16 bench runs and 3.8 s on average.

.. list-table::
   :header-rows: 1

   * - arc edge
     - worst error
     - where
   * - dfxtp_1 CLK to Q rise
     - +0.68 %
     - fastest transition
   * - dfxtp_1 CLK to Q fall
     - -0.78 %
     - charge-lookup case fall_slow_clk
   * - dlxtp_1 D to Q rise
     - -0.58 %
     - last transition
   * - dlxtp_1 D to Q fall
     - -0.98 %
     - last transition
   * - dlxtp_1 GATE to Q rise
     - +1.07 %
     - first interval of all three axes
   * - dlxtp_1 GATE to Q fall
     - -0.72 %
     - last transition
   * - dlclkp_2 CLK to GCLK rise
     - -0.85 %
     - first load
   * - dlclkp_2 CLK to GCLK fall
     - +1.00 %
     - last load
   * - inv_1 A to Y rise
     - +0.59 %
     - first interval of all three axes
   * - inv_1 A to Y fall
     - -1.35 %
     - first load
   * - dfrtp_4 CLK to Q rise
     - +2.04 %
     - fastest transition
   * - edfxtp_1 CLK to Q fall
     - +1.08 %
     - fastest transition

The report goes to build/checks/CORNER/critical_charge.json, with the run,
the digest of every file read, and for each point the bisected and the
looked-up charge, the error, the runs and the seconds. ``jeqcrit benchmark``
times the lookup from critical soft delay to critical charge on nodes drawn
inside every table, against the seconds of a bench bisection in that report,
and writes reports/critical_benchmark.rst.

Mapping check
=============

The mapping check shows that a synthesis flow can use the written Liberty
by itself. ``jeqcrit mapping`` maps a small design of the project's own,
from tests/cases/mapping, onto the Liberty of the corner with Yosys, and
links the mapped netlist against the same Liberty in OpenSTA. The run
folder is build/runs/RUN/mapping_DESIGN, and Yosys runs there with HOME and
TMPDIR pointing into it, so that its caches and ABC's files stay in the
folder. TMPDIR is given as tmp, relative to the folder, because Yosys names
ABC's folder under it in a command that ABC reads through readline, and
where TERM is unset readline hangs on a line wider than a dumb terminal.

.. list-table::
   :header-rows: 1

   * - design
     - content
     - cells it needs
   * - johnson.v
     - a 4-bit Johnson counter with no reset
     - dfxtp_1 and inv_1, both in the CI sample
   * - johnson_reset_enable.v
     - the same counter with an asynchronous active-low reset, and a
       4-bit register with a load enable
     - dfrtp_4, edfxtp_1 and inv_1, in the library of ``make library``

Yosys reads the design, runs ``synth -top TOP -flatten`` and maps the flops
with ``dfflibmap -liberty``. Both flops of the second design are mapped by
dfflibmap, the enabled register onto edfxtp_1, whose next_state holds the
enable. The logic is mapped in one of two modes, and the check prints one
line naming the mode and the reason.

.. list-table::
   :header-rows: 1

   * - mode
     - used when
     - logic mapping
   * - abc
     - the Liberty holds combinational cells (an output function and no
       ff, latch or statetable group) of at least three distinct functions
     - ``abc -liberty``
   * - techmap
     - otherwise
     - ``techmap`` of ``$_NOT_`` onto inv_1 (jeqcrit/yosys/inverter.v)

ABC refuses a Liberty whose combinational cells make fewer than three cell
classes, a class being the cells of one function. With inv_1 as the only
logic cell it stops with "Library with only 1 cell classes cannot be used",
so the CI sample is mapped in the techmap mode. The row
project:check:abc_mapping of signoff/pending stands until nand2_1 and
nor2_1 are written.

The check fails when any of the following holds.

* Yosys prints a line that starts with Warning or ERROR into its log, exits
  with an error, or its log does not reach the end of the script.
* The mapped netlist holds no module or no cell, a Yosys internal cell
  (``$_NOT_``, ``$_DFF_P_``) or a cell that the Liberty does not hold.
* OpenSTA prints a warning or an error as it reads the Liberty, reads the
  netlist and links the top module, or does not reach the end of its script.

A missing design, Liberty or tool, a top module that the design does not
hold, or a Liberty in which no library group with cells can be found is a
mistake that ends the command with one line and exit status 2. Otherwise
the command prints the count of each cell in the mapped netlist, one
MAPPING FAIL line for each problem and MAPPING PASS or MAPPING FAIL, and
exits with 1 on a failure. The report goes to
build/checks/CORNER/mapping_TOP.json with the run, the SHA-256 digests of
the Liberty and the design, the mode, the counts and the problems.

Playback
========

Playback compares the Liberty with fresh runs of the soft-delay bench on
build/extracted, at points that the tables did not see. A point's load is
the capacitor added beside the filter, and the tables are read at that load
plus the Liberty's filter_capacitance. Besides the interior and the first
and last intervals, each arc edge has points at no added load, the first
load of its tables. The points are drawn once with a seed
(``jeqcrit cases``) and committed in tests/cases/, with the seed and the
command that drew them.

.. list-table::
   :header-rows: 1

   * - points of each arc edge
     - transition
     - charge
     - load
   * - six interior points
     - second to second-last point
     - first to second-last non-zero point
     - second to second-last point
   * - one in the first and one in the last interval of each axis
     - first or last interval
     - below the first non-zero point (down to a fifth of it), or last
       interval
     - first or last interval
   * - one in the first interval of all three, one in the last of all three
     - first or last interval
     - first or last
     - first or last interval
   * - two at the fastest transitions
     - the first point to three times it (0.01 to 0.03 ns)
     - first to second-last non-zero point
     - second to second-last point

Transitions and loads are those of the kit's index of the arc (0.01 to
1.5 ns), and charges those of the first charge axis. All three are drawn
uniformly on a logarithmic scale, so no point falls on a grid line.

.. list-table::
   :header-rows: 1

   * - check
     - passes when
   * - soft-delay playback
     - at each point, the table is within 5 % of the run or 2 ps, whichever
       is larger
   * - window playback
     - the same bound, at the transitions and loads of the soft-delay points
   * - injected charge
     - at each point, the integral of the source current is within 1 % of
       the stated charge

Each check gives one verdict for each arc edge, with its worst point. A run
that fails, or a point out of the table's range, is a failed point.

.. list-table::
   :header-rows: 1

   * - verdict
     - meaning
   * - pass
     - all points within their bound
   * - miss
     - a point beyond its bound
   * - failed
     - a run failed or a point was out of range
   * - absent
     - the Liberty holds no such table

The report goes to build/checks/CORNER/playback.json and a summary is
printed. Playback itself always exits with success, and the gate judges the
report.

Reference decks
===============

A second simulation, written by hand, checks one point of each arc edge. The
decks are in tests/cases/reference, one for each output edge of each arc of
the sample, at an input transition of 0.1224745 ns, a load of the kit's
fourth load point and 8 fC. The decks of the latch and the clock gate hold
the side input at its level and set the stored level by ``.nodeset`` on the
node that drives the output stage, as the bench does. Each deck computes the pulse
amplitude in its comments, finds the clean output's Vdd/2 crossing with
``meas``, moves the pulse there with ``alter`` and runs again, and prints the
soft delay and the window. Only the paths of the models and netlists are
filled in when it runs, and it runs in the ngspice program, not through the
binding, with a 2 ps step and no breakpoints.

Characterisation runs the point of each deck on the bench of its arc edge,
in the task of the edge's timing grid, because the point need not lie on the
soft-delay grid and an arc edge without one still needs a characterised run
there. ``jeqcrit reference`` compares the deck's figures with these raw
points of the same arc edge in build/cells/CORNER/CELL.json, which are kept
whether or not the arc edge's tables were written. A figure passes within
5 % of the deck or
2 ps, whichever is larger. A swapped pulse direction turns soft delay
negative and a wrong charge scale changes it many times over, and either
shows up here as a value mismatch. The report goes to
build/checks/CORNER/reference.json.

Constraint reference decks
==========================

A second set of hand-written decks finds one constraint of each kind of
check by itself, so that a bench that constrains the wrong edge or gives the
offset the wrong sign is caught. The decks are in
tests/cases/reference_constraints, at tt_025C_1v80, with 0.5 ns transitions
on the related and the constrained pin and the kit's first load point of the
output (0.5 fF for all three cells).

.. list-table::
   :header-rows: 1

   * - cell
     - check
     - stimulus
     - passes when
   * - dfxtp_1
     - setup of rising D
     - D rises before CLK rises, Q starts low
     - Q rises no more than 10 % later than with a 1 ns setup
   * - dfxtp_1
     - hold of rising D
     - D rises after CLK rises, Q starts high with D low
     - Q falls no more than 10 % later than with an 800 ps hold
   * - dfrtp_4
     - recovery of RESET_B
     - RESET_B rises before CLK rises, D high
     - Q rises no more than 10 % later than with a 1 ns recovery
   * - dfrtp_4
     - removal of RESET_B
     - RESET_B rises after CLK rises, D high, CLK stays high
     - Q stays below 10 % of Vdd
   * - dfxtp_1
     - width of a high CLK pulse
     - D high, Q starts low
     - Q rises no more than 10 % later than with a 2 ns pulse
   * - dlclkp_2
     - clock-gating setup of rising GATE
     - GATE rises before CLK rises, CLK high for 1 ns
     - GCLK's pulse width is within 10 % of its width with a 1 ns setup

An output that must move must also stay within 10 % of Vdd of its new level
once it gets there. Every deck starts the cell from a known level and stops
with an error if the output is not at it before the test edge. dfxtp_1 is
clocked into its level by a fast CLK pulse at 0.1 ns, dfrtp_4 starts in
reset, and the clock gate starts with CLK and GATE low, which opens its
latch. The offsets have Liberty's signs, and a pulse narrower than the ramp
is a triangle that peaks below Vdd. A deck runs the relaxed offset, then
the failing end of its bracket, and then bisects to 0.5 ps in at most 12
steps, with ``alter`` on a PWL source between runs. It prints
``constraint_ps``, the passing end, and takes about 15 s.

``jeqcrit.constraint_reference`` reads a deck's point, runs the deck and
compares a characterised constraint with the deck's. A constraint passes
within 10 ps either way. Two correct searches of one point agree to about
1 ps, while the nearest swap at these points, the setup of rising D against
its hold given in the setup's sign, is 34.5 ps away. The clock gate's setup
depends on the width of the CLK pulse, so its bench must use the deck's
1 ns.

Planted faults
==============

Three faults of the specification are planted by ``signoff run
signoff/ci.toml``, each in a copy of the project and its build, as
``[[fault]]`` entries. Each must turn a check that passes on the clean copy
into one that fails on the fault's own arc with a value mismatch.

.. list-table::
   :header-rows: 1

   * - fault
     - planted as
     - rebuilt (``build``)
     - caught by (``command`` or ``fails``)
   * - swap_pulse_polarity
     - tests/faults/swap_pulse_polarity.patch, which gives the strike of a
       rising output edge the source of a falling one and the reverse
     - ``make fault-points``: the points of the reference decks of dfxtp_1,
       rise and fall, on the bench (three runs each)
     - ``make reference-check``, the reference decks of dfxtp_1, which ends
       with one line naming every miss
   * - charge_times_1000
     - tests/faults/charge_times_1000.patch, which makes the pulse amplitude
       1000 times the one that carries the stated charge
     - ``make fault-points``, as above
     - ``make charge-check``, the reference decks and the injected-charge
       check at the playback points of dfxtp_1
   * - clock_length_doubled
     - ``make clock-fault DEVICE=...``, which doubles the channel length of
       one clock-buffer device of dfxtp_1 in build/netlists
     - the same target characterises dfxtp_1 CLK to Q without soft delay and
       writes the Liberty again
     - signoff's arcs check on dfxtp_1 CLK to Q

Each patch says in its first lines that it is a deliberate test bug. The
first two faults rebuild only the points that the reference decks compare,
because those are what their checks read, and take seconds. Their rebuild
installs the patched package into the copy's venv first, because the copy's
``jeqcrit`` command would otherwise run the package as it was installed.

The clock-buffer devices of dfxtp_1 are the inverter on CLK and the inverter
that its output drives, four devices whose source or drain lies on a rail;
the pass devices that the buffer's nodes gate are not among them.
``make clock-shifts`` doubles each device's length in turn on the extracted
netlist and runs the committed CLK to Q timing grid of both edges and the
points that signoff's arcs check ran, as named in its report.json. For each
device it gives the shift of delay and transition as a share of the arc
bound (5 % or 2 ps), over the whole grid and at the judged points, and it
chooses the device and edge whose least share over that edge's judged delay
points is largest, if that least share clears 1. A clock-buffer device moves
the delay of Q and hardly its slew, so the slew items do not enter the
choice. The shifts below were measured on 2026-12-20 at tt, over the 49
points of each committed timing grid and the two points at which signoff
judged each edge's delay.

.. list-table::
   :header-rows: 1

   * - device (l doubled)
     - stage
     - rise delay shift (ps)
     - fall delay shift (ps)
     - least share of the bound, rise and fall grid
   * - X3
     - first inverter, pfet
     - -5.6 to 1.9
     - -6.3 to 1.8
     - 0.01, 0.02
   * - X23
     - first inverter, nfet
     - 25.4 to 38.8
     - 23.8 to 35.6
     - 0.35, 0.57
   * - X14
     - second inverter, nfet
     - 2.9 to 12.6
     - 6.6 to 15.2
     - 0.04, 0.15
   * - X19
     - second inverter, pfet
     - 3.4 to 6.4
     - 92.4 to 103.7
     - 0.04, 2.01

X19 on the fall edge is the only choice that clears the bound everywhere on
its edge, 4.58 times at the judged points and 2.01 times over the whole
grid, and it is the device of the clock_length_doubled fault.

Charge-lookup cases
===================

tests/cases/charge_lookup_CORNER.json holds fixed points at which a charge
looked up from a run once missed. Each case gives its arc edge, transition,
charge and added load and the soft delay of a soft-delay bench run there,
measured by ``jeqcrit cases --measure`` and committed. The gate looks the charge up from
that run value on the written table and compares it with the case's own
charge. A case passes within 5 %. A case that misses stays in the file as a
listed miss, with the row project:case:CELL/ARC/EDGE/CORNER/NAME in
signoff/pending and its figure, and the gate fails on a miss without such a
row and on a row whose case passes.

Cases against a real gate load
==============================

tests/cases/real_load_CORNER.json holds points at which decks with the
filter on the struck node missed the tables of the lumped bench, and points
with two and four inv_1 inputs on the struck node (the case's inputs), with
no added load and with about 11 fF in all, on dfxtp_1 CLK to Q and dlclkp_2
CLK to GCLK, both edges, at 0.1 ns and 2 fC. ``jeqcrit cases --real-load
FILE`` runs the soft-delay bench with the case's inputs on the node, at each
case's transition, charge and added load, and writes the soft delay and the
window of each run into the file. The gate reads the tables at the added
load plus the inputs' capacitance, each the filter_capacitance of the
Liberty, and compares soft delay and window within 5 % or 2 ps and the
charge looked up from the run's soft delay within 5 %.

The tables model one real input and a lumped rest, so a case with several
inputs is expected to read low on a rising edge below the clamp. A case that
misses stays as a listed miss, with the row
project:real_load:CELL/ARC/EDGE/CORNER/NAME in signoff/pending and its
figures, until a receiver model for nets of several inputs passes it. The
gate fails on a miss without such a row and on a row whose case passes.

Gate
====

``jeqcrit gate`` fails, and with it CI, when any of the following holds.

* signoff/pending cannot be read.
* A row of signoff/pending names an accuracy check. These are the rows
  NAME:reference of signoff's kit median and the rows project:check for
  kit_median, playback, window_playback, bisection and timed_paths.
* The playback report is missing, or a playback job crashed.
* The cell results of the sample come from more than one run, or from
  another run than ``--run`` names.
* The playback or the reference report is of another run, or did not read
  the results of every sample cell, or a file that it read (a cell's
  results, or the Liberty for playback) has changed since. Each report holds
  its run and the SHA-256 digest of every file it read, and the gate names
  both the report and the file or both runs.
* A soft-delay or window table that the Liberty holds has the verdict miss
  or failed.
* The injected-charge check of an arc edge has the verdict miss or failed.
* A soft-delay table is absent from the Liberty, and neither its arc edge nor
  its cell is left out by a row of signoff/pending.
* An arc edge of a sample cell that is not left out has no playback points.
* A constraint table of a judged cell is not in its results with every
  point found (a failed search, or a check that did not run), and no row
  project:constraint:CELL/PIN/TIMING_TYPE/EDGE/CORNER lists it.
* The reference report is missing, or a reference deck missed or failed.
  The constraint decks are part of that report.
* A charge-lookup case misses and is not listed, a listed case passes, or a
  case cannot be judged (see Charge-lookup cases).
* A case against a real gate load misses and is not listed, a listed one
  passes, or one cannot be judged.
* The critical-charge report is missing, of another run, did not read the
  results, the Liberty or the points file, or read one that has changed
  since; a bisection job crashed; a point failed its runs, its bisection or
  its lookup; or a point's looked-up charge misses the bisected one by more
  than 5 %.
* The bisection of a charge-lookup case finds a charge more than 1 % from
  the charge at which the case's run value was measured, on the same bench.
* A soft-delay arc edge of a judged cell has no critical-charge points and
  is not left out by a row of signoff/pending, or an arc edge has points but
  no soft-delay table, whether or not a row lists it. An edge left out for a
  critical-charge miss therefore keeps the gate failing.

The gate prints one GATE FAIL line for each problem and ends with GATE PASS
or GATE FAIL. An accuracy miss cannot be excused by a pending row.

CI runs ``make check`` with two jobs. It runs the unit tests, the sample,
the mapping check, playback, the critical-charge bisection, the reference
decks, the critical-charge analysis of the designs, the gate and ``signoff run signoff/ci.toml`` in this
order and stops at the first step that fails, which
fails CI. CI prints signoff/pending in either case.

Command line
============

The package is installed with ``pip install ".[test]"`` into a virtual
environment, build/venv for the make targets, and runs as the ``jeqcrit``
command, ``jeqcrit COMMAND [OPTIONS]``. ``jeqcrit --help`` lists the commands
with a line on each, ``jeqcrit COMMAND --help`` lists the options of one, and
``jeqcrit --version`` prints the version of the package. Each command is a
module of jeqcrit/commands that holds its parser and its handler.

The command is run from the project's root. The corner limits
(signoff/jeqcrit.limits.toml), the committed grids (grids/), the fixed cases
(tests/cases/) and everything under build/ are found relative to the working
directory, while the deck templates and the Tcl scripts for OpenSTA are
installed with the package. CORNER defaults to tt_025C_1v80 and CELLS to the CI
sample. A cell may be named in full or by its short name (dfxtp_1). A mistake
in the command line or in its input ends the command with one line and exit
status 2.

.. list-table::
   :header-rows: 1

   * - command
     - options
     - action
   * - characterise
     - ``--corner``, ``--cells``, ``--jobs`` (cores by default), ``--run``
       (a name from the date and time by default), ``--no-soft-delay``,
       ``--refine``, ``--reference-only``
     - simulates the cells on their committed grids into build/cells/CORNER,
       or with ``--refine`` chooses the grids by refinement, and exits with 1
       if a task failed or a committed grid is refused
   * - grids
     - ``--corner``, ``--cells``, ``--run`` (required)
     - writes grids/CORNER/CELL.json from a refinement run and its playback
       report, and exits with 1 if either is from another run
   * - liberty
     - ``--corner``, ``--cells``, ``--pending`` (signoff/pending),
       ``--config`` (ci)
     - writes build/lib/CORNER from build/cells/CORNER and prints the cells
       written
   * - mapping
     - ``--corner``, ``--design`` (required), ``--top`` (the design's file
       name without .v by default), ``--run``
     - maps the design onto the corner's Liberty with Yosys, links it in
       OpenSTA and exits with 1 if the mapping check fails
   * - cases
     - ``--corner``, ``--cells``, ``--seed`` and ``--out`` with
       ``--append``, or with ``--draw-critical`` and ``--lib``, or
       ``--measure`` FILE or ``--real-load`` FILE with ``--jobs`` and
       ``--run``
     - draws the fixed playback points once, or with ``--draw-critical`` the
       critical-charge points on a Liberty, or measures the run values of a
       charge-lookup cases file, or those of the cases against a real gate
       load; ``--append`` keeps the points of other cells
   * - playback
     - ``--corner``, ``--cases`` (tests/cases/playback_CORNER.json),
       ``--cells``, ``--jobs``, ``--run``
     - runs the bench at the fixed points of the cells named (all by
       default) against the Liberty
   * - reference
     - ``--corner``, ``--cells``, ``--run``, ``--strict``, ``--injected``,
       ``--jobs``
     - runs the reference decks and compares them with the raw points; with
       ``--strict`` it exits with 1 on a miss and ends with a line naming
       every miss, and with ``--injected`` it runs the injected-charge check
       at the playback points of the cells too
   * - bisection
     - ``--corner``, ``--cases`` (tests/cases/critical_charge_CORNER.json),
       ``--lib``, ``--cells``, ``--jobs``, ``--run``
     - bisects the charge of each fixed point on the bench and compares the
       table inverse with it
   * - benchmark
     - ``--corner``, ``--lib``, ``--bisection``, ``--count`` (200), ``--out``
     - times the lookup against the bench bisection of a bisection report
   * - critical
     - ``--lib``, ``--verilog``, ``--sdc`` (all required), ``--top`` (the
       Verilog file's name without .v by default), ``--out`` (required),
       ``--run``
     - the critical soft delay and charge of both edges of every node of the
       design, the report and the clean and stretched SDF in the folder
       ``--out``
   * - clockfault
     - ``measure`` or ``double``, ``--corner``, ``--cell`` (dfxtp_1),
       ``--device``, ``--report``, ``--netlists``, ``--jobs``, ``--run``
     - measures each clock-buffer device's shift and chooses one, or doubles
       the length of one device in build/netlists
   * - budget
     - ``--run`` (required)
     - prints the run counts and times of a run's tasks and soft-delay arc
       edges as tables, and the workers' idle share
   * - gate
     - ``--corner``, ``--cells``, ``--pending``, ``--config``, ``--run``
       (the run of the cell results by default)
     - fails unless every written soft-delay table passed playback, on
       reports of the run and the results judged

.. list-table::
   :header-rows: 1

   * - make target
     - action
   * - install
     - installs the checkout into build/venv again, after a change to the
       package and before the build of a planted fault
   * - netlists
     - extracts the sample cells into build/extracted and copies them to
       build/netlists
   * - grids
     - netlists, then characterise with ``--refine``, liberty, playback and
       grids for the sample; its output is committed
   * - sample
     - netlists, then characterise on the committed grids and liberty for the
       sample
   * - mapping
     - the mapping check of each design of MAPPING_DESIGNS (johnson by
       default) on the Liberty of CORNER
   * - playback
     - playback of the sample's Liberty
   * - reference
     - the reference decks
   * - bisection
     - the critical-charge bisection of the sample's points on the Liberty
       of CORNER
   * - critical
     - the critical-charge analysis of each design of CRITICAL_DESIGNS
       (VERILOG:SDC names of tests/cases/designs) on the Liberty of CORNER,
       into build/critical/CORNER/SDC
   * - gate
     - the gate
   * - signoff
     - ``signoff run signoff/ci.toml``
   * - test
     - the unit tests, with the pytest of build/venv on the installed package
   * - check
     - test, sample, mapping, playback, bisection, reference, critical, gate
       and signoff in this order, printing the time of each step
   * - fault-points
     - install, then characterises only the points of the reference decks of
       dfxtp_1, the rebuild of the polarity and charge faults
   * - reference-check, charge-check
     - the reference decks of dfxtp_1, and with charge-check the
       injected-charge check at its playback points, exiting with 1 and one
       line naming every miss
   * - clock-fault
     - doubles the length of the device DEVICE of dfxtp_1 in build/netlists,
       characterises its timing again and writes the Liberty
   * - clock-shifts
     - measures and chooses the clock-buffer device, from signoff's
       report.json
   * - clean
     - removes build

The variables VENV (build/venv), JEQCRIT (the command in VENV), JOBS (the
number of cores by default), CORNER and RUN (sample by default) are passed to
these commands.
