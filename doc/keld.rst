=================================
KELD, Kit for End-of-Life Derates
=================================

1. Design
=========

KELD is one C++17 program, ``keld``, with SPICE deck templates in decks/.
It reads the kit's transistor netlists and its shipped tt Liberty, derives
the stress probability α of every PMOS, writes fresh and aged netlists, runs
ngspice on them and writes Liberty whose every table comes from its own runs.
The stages, their folders and what each writes are listed below. The
includes between stages form no cycle, and src/base includes no stage.

.. list-table::
   :header-rows: 1

   * - Stage
     - Source
     - Writes
   * - Shared base
     - src/base
     - nothing of its own (error types, file reading and replacing, text
       helpers, kit, cell, rail and table names, build paths, library.toml,
       command registration)
   * - Kit reader
     - src/kit
     - cell models in memory (devices, pins, functions, arcs, index grids, header)
   * - Stress analysis
     - src/stress
     - build/stress/SCENARIO/CELL.csv, or build/liberty/SET/stress/ for a set
   * - Ageing model
     - src/ageing
     - ΔVth per PMOS, start-up checks of library.toml, the scenario lines of
       netlist and Liberty headers
   * - Netlist writer
     - src/netlist
     - build/netlists/CORNER/CELL.sp, or build/liberty/SET/netlists/ for a set
   * - Deck kinds and runner
     - src/sim, decks/
     - deck text of each kind, build/cache/KEY/ (deck, ngspice log,
       measurement lines and their digest), build/cache/aside/ for entries
       set aside
   * - Arcs, tables, refinement and passes
     - src/char
     - NLDM tables with refined indexes and the step study's
       build/reports/step_study.md
   * - Liberty model and writer
     - src/liberty
     - Liberty text of each corner
   * - Table interpolation
     - src/timing
     - nothing of its own
   * - Derates
     - src/derate
     - derate tables, scalar class derates, the offset netlists and the
       OpenSTA Tcl of each aged corner (build/derates/, build/tcl/, or under
       build/liberty/SET/ for a set), and the first-order fits
   * - Own checks
     - src/check, src/ageing, src/stress
     - one line per item, exit status; the derate check's and the model
       check's Markdown with ``--report``
   * - Reports
     - src/report
     - build/reports/library.md and build/reports/kit_comparison.md, read
       from the sign-off's report.json and reference CSV, and
       build/reports/derates.md, read from the derate files and the derate
       check's report
   * - Commands that wire the stages
     - src/flow
     - build/liberty/keld__CORNER.lib (build/liberty/SET/ for a set),
       build/reports/refinement.txt and build/reports/cost.md (under
       build/reports/SET/ for a set), through the stages above

Each stage offers the commands that it owns in its commands.cpp, and
src/main.cpp only registers them and dispatches the one chosen. A command
that runs several stages in order lives in src/flow: ``keld characterise``
writes the netlists (stage 4), characterises (stages 5 to 7) and calls the
Liberty writer (stage 8), ``keld study step`` writes the netlists of its
corners and runs the study, and ``keld netlists`` checks the kit inputs as
``keld characterise`` does and writes the netlists alone. ``keld derates``
(src/derate) writes its offset netlists, runs the derate decks and writes the
tables, classes and Tcl. Each of the four
keeps every file before it replaces it and puts them all back when it fails
or is stopped. src/char includes no writer of stage 4 or 8. Every file is
written through one routine, which writes a temporary file beside
the target, syncs it and renames it into place, so a failed run leaves no
partial file.

Cells, corners, scenarios and the CI sample are set in library.toml. The
release corners are tt_025C_1v80, tt_085C_1v80 and tt_125C_1v80, each fresh
and aged. The aged scenario 10y_dp50 is 10 years at data probability 0.5 on
every input, stressed at 125 C, for all three aged corners. The stress
temperature sets the threshold shift, and the corner's own temperature sets
the simulation, so a cold aged library carries the shift of a hot life.

2. Ageing model
===============

The threshold shift of each PMOS follows equations (1) and (2) of
"Comparative Analysis of NBTI Effects on Low Power and High Performance
Flip-Flops", section II.A, with the square root over the numerator only::

    ΔVth = ( sqrt(Kv² · Tclk · α) / (1 − βt^(1/2n)) )^(2n)
    βt   = 1 − (2·ξ1·te + sqrt(ξ2 · C · (1 − α) · Tclk)) / (2·tox + sqrt(C · t))

Kv and C follow Arrhenius laws from a reference temperature of 125 C and are
taken at the scenario's stress temperature. Outside 0 < βt < 1 the model
call is an error. At α = 0 the shift is exactly zero. The exponents n = 0.16
(default), 1/4 and 1/6 ("NBTI Effects on Circuit Reliability Performance of
4-bit Johnson Counter Based on Different Simulation Configuration", section
II.A) each have their own Kv, because the unit of Kv depends on n.

The parameters are read from params/nbti_assumed.toml, where every value
carries its unit. Kv, ξ1, ξ2, C and te are assumed, not taken from the paper.
The table below gives the figures that ``keld check model`` printed for the
committed file.

.. list-table::
   :header-rows: 1

   * - Exponent
     - ΔVth at 10 years, α = 0.5, 125 C
     - Slope of log ΔVth on log t, 5 to 10 years
   * - 0.16
     - 39.981 mV
     - 0.9937 n
   * - 1/4
     - 48.027 mV
     - 0.9940 n
   * - 1/6
     - 35.982 mV
     - 0.9937 n

At start-up KELD checks that the selected exponent gives 20 to 60 mV at 10
years, α = 0.5 and 125 C, that n = 1/4 shifts more than n = 1/6, and that
every scenario's stress temperature keeps the 5 to 10 year slope within 1% of
n. With the assumed set the slope limit is met above about 100.6 C, so a
colder stress temperature is refused.

3. Stress analysis
==================

Every input state of a cell is evaluated at switch level through its kit
netlist. The outputs must equal the Liberty function in every state, and a
net driven to both rails, or a PMOS gate that floats, is an error. With
independent inputs, α of a PMOS is the total probability of the states in
which its gate is low. The transistor stacking effect is not modelled.

Every net of a cell's kit netlist that is not a port must join two device
terminals or more, and every gate must be reached by a port or by a device's
drain or source. A renamed drain or a floating gate is an error naming the
netlist file, the cell, the net and the device, at every corner alike and
before any ngspice runs.

The function check runs for every chosen cell at every corner, fresh or aged,
before any netlist is written, so a kit netlist that disagrees with its
Liberty function stops the run with the netlist's file and line, the state
and the nets named. The kit reader also requires every index of a timing
table that it reads to be finite, positive and strictly increasing, and the
header's default_max_transition and each pin's max_capacitance to be
positive, naming the file, line, cell, pin, table and value.

4. Netlists
===========

The fresh netlist is the kit's subcircuit unchanged. The aged netlist renames
the gate of each PMOS instance Xk to Xk_aged_gate and adds the source
``VXk_age Xk_aged_gate GATE ΔVth``, so the device sees a gate higher by ΔVth.
Its first lines name the scenario, the parameter file hash and each
instance's α and ΔVth. The sign-off simulates exactly these files.

5. Decks and measurement
========================

An arc's timing type (combinational, three_state_enable,
three_state_disable, or other for a type KELD does not characterise) and its
sense are enums, read once by the kit reader from the kit's timing group. Arc
planning switches on the timing type in one place and gives each arc its
deck kind. A deck kind is an arc kind or the pin capacitance. Each built kind
is one entry in the table of src/sim/deck_kinds.cpp, which names its template
in decks/, the number of lines a point prints, the function that fills the
template from a deck plan and the function that reads and checks its lines,
with its start rule, and the Liberty tables that the kind measures. The
runner knows no kind. The kinds are listed below.

.. list-table::
   :header-rows: 1

   * - Kind
     - Template
     - Lines a point
     - Start
   * - combinational
     - decks/comb_arc.sp
     - 2 (rising and falling input edge)
     - the DC operating point of the state before the edge, or an earlier
       edge that the plan sets
   * - three_state_enable
     - decks/enable_arc.sp
     - 1 (the enabling edge)
     - the DC operating point with the output off and held at the rail
       opposite its final level by a 1 mS conductance, released between 2
       and 8 ps, before the edge at 20 ps
   * - three_state_disable
     - decks/disable_arc.sp
     - 1 (the disabling edge)
     - the level that the DC operating point drives with 10 kΩ to the
       opposite rail, read 1 ps before the edge and printed
   * - pin_capacitance
     - decks/pin_cap.sp
     - 2 (rising and falling input edge)
     - the DC operating point

Plan, run and store is one function, run_plans in src/char, used by the
characterisation and the step study: each planned deck names its plan, its
settings and where its measures go. A study is a plan over the kinds, never a
kind of its own. A point of the combinational kind can set an earlier edge,
a return edge of the related pin or an edge of one side input into its state,
which runs one ramp after the pre-roll and settles 1 ns before the measured
edge. The tables never set one. nor4_4 A-Y at 1.5 ns and 0.5 fF reads a rise
transition of 178.7 ps from the operating point, 198.5 ps after a return edge
of A and 200.2 ps after D falls first
(CellDecksRealNgspice.EarlierEdgeRunsBeforeTheMeasuredEdge).

A three-state arc's side states are the assignments of the other inputs
under which the related pin's edge turns the three_state expression off
(enable) or on (disable), each with the level that the function drives. For
ebufn_2, TE_B's fall enables and its rise disables, A = 1 gives the enable's
cell_rise and the disable's cell_fall (1 to Z), and A = 0 the other tables.
An enable point must start within 0.1% of VDD of the rail opposite its final
level with the hold released, and settle on its final level. A disable
point's delay runs from TE_B's 50% point to Z moving 0.18 V (10% of VDD) from
its printed driven level; the reader requires the threshold to be that printed level moved by
0.18 V, the level to lie on its own side of VDD/2, and Z to have moved past
the threshold by the window's end. With a slow input the driver weakens
before TE_B reaches its 50% point, so a disable delay can be negative. The
kit's own cell_fall table of this arc at tt_025C_1v80 is negative at its two
slowest slews too (-0.104 ns at 1.5 ns and its smallest load), but it is
nearly flat in load, which KELD's 0.18 V definition is not, and the kit's
file does not state its own definition; KELD's disable tables are therefore
not compared with the kit's, and the sign-off's kit comparison holds no
disable entries. A run of ``keld characterise --cells ebufn_2 --corners
tt_025C_1v80 --passes 0`` printed driven levels of 1.027 V for 1 to Z and 0.250 V for 0 to Z, and a 1-to-Z delay of -0.780 ns at 1.5 ns
and the smallest load. Its transitions are written as scalar zero, as the
kit writes them. Each Liberty file that holds a three-state cell states
these definitions in its header. The output's capacitance is the pin
capacitance deck run on Z with the driver off, under every input state in
which three_state is true, with no load on Z.

An own check that gives direct values for what the sign-off does not
simulate runs a deck written for that check alone, with its own ``meas``
lines, and never a characterisation template, so that a fault in a template
cannot agree with itself. A load change that never took effect once read
122.6574 ps at both 1 fF and 20 fF, and a check on the same template would
have read no error (the KELD design review, section 4, finding 10).

A deck covers part of one arc of one cell at one corner. It loads the kit's
combined model library once and loops over its points. Each point sets the
input waveform (the PWL vector), the load capacitor and the side sources'
DC values with ``alter``, reads each back and prints it, and runs no
``reset``, so the circuit is built once a deck. No value is set with
``alterparam``. A value that does not read back as planned fails the deck
and names the point. Each point is two transients, one with a rising and one
with a falling straight ramp on the related pin, whose 20% to 80% time is the
slew. Each transient starts from its own DC operating point, with the pin at
the ramp's first level, so that every internal node starts settled, as in a
cell that has been idle. When the falling edge followed the rising one in a
single transient, the series PMOS nodes of nor4_4 were left part-way, and
A-Y rise at 0.282 ns and 0.5 fF read 203.7 ps against 224.5 ps from a settled
start (CellDecksRealNgspice.SecondEdgeStartsSettled). The operating point
gives the slowest delay, but not always the slowest transition: the design
review (row 7.4) found nor4_4's rise transitions up to 10.9% slower after an
earlier edge, which stands in signoff/pending. Each ramp is written
as 20 PWL segments after a pre-roll of 20 ps, so that its breakpoints
resolve it whatever the step. Delay is measured from 50% of the input to 50%
of the output, and transition from 20% to 80% of the output.

Points are grouped by side state and load and run in rising slew. Each group
begins with a pilot at the kit's smallest slew, whose output edge is guessed
from the load (5 ps and the default maximum transition in proportion to the
load over the pin's max_capacitance, the one input of the rule that keld
gives the deck) and which runs again with a finer step when its own output
edge is shorter than the guess. The window and step rule lives in the deck
template alone. Each point's shorter
output edge over the step divisor sets the maximum step of the next point in
the group. The window after each input edge is 0.05 ns, the ramp, two delays
and four longer output edges of the point before. The output edge lengthens
with the input slew, so the estimate errs towards a finer step. Each edge's
output must start within 0.1% of VDD of one rail (read 10 ps into the
pre-roll) and end within 0.1% of VDD of the other. A point whose output does
not end there runs both edges again with its window doubled, up to five runs
a point, and a run that still misses fails. A side state that does not move
the output fails its start check. The rail is checked before the edges are
measured, because a multi-stage arc can outlast the pilot's first window
(a2bb2o_2 A1_N-X takes 131 ps at the smallest slew and load), and a
measurement on an output that never crossed fails in ngspice
(CellDecksRealNgspice.MultiStagePilotDoublesItsWindow). The deck doubles
a window while the output misses 90% of that limit, because ngspice prints
six digits and a level of 1.79820 V accepted at the limit itself prints as
1.7982, which the reader fails (CellDecksJob.DeckAimsUnderTheSettleLimit).

Each cell runs at the step rule that its own study chose, stated per cell
in library.toml ([step_rule.CELL], a divisor and optionally ngspice's
reltol); a cell without one is an error naming it. ``keld study step``
studies every cell of library.cells against a reference at divisor 160 with
the step also held under the ramp and ``.option reltol=1e-4``, over the
candidates divisor 10, 20 and 40, each at ngspice's default reltol and at
1e-4, and chooses the rule of fewest time points within 0.2% of the
reference (reports/step_study.md, copied by ``make step-study``, which
names the commit). clkinv_8 runs at divisor 20, nor4_4 at 40 with reltol
1e-4, a2bb2o_2 and mux2i_1 at 20 with reltol 1e-4, and fa_1 and ebufn_2 at
40. A rule whose step is also bounded by the point's delay has not been
tried. The library's Liberty files and reports were made at divisor 20 for
every cell, before these rules, and stand in signoff/pending until the
library is characterised again.

The runner keeps one worker per core (``-j N``), one run folder per worker
and one thread per ngspice run, and a lock on build/run refuses a second keld
run in the same build folder. ngspice writes its own log (``-o``), so that an
error line stands after the result lines printed before it, and a failure is
placed at the point under way. The progress line names the pass and counts
the decks done, the cache hits, the measurement lines and the processor time
of the ngspice runs so far. Results are cached under the SHA-256 of the
deck text, the bytes of its included files, the model library path, the
ngspice version line and the run folder's start-up file.

A run fails, and nothing is stored from it, when ngspice exits non-zero,
prints an error, leaves a measurement failed, prints fewer or more result
lines than planned, or gives a value that fails the value checks: each line
must be the planned point with its waveform, load and side sources read
back as planned, settled within 0.1% of VDD, with a positive
transition and an output that crosses after the input began to move (a delay
above minus the input threshold times the input ramp). The message names the
deck, the point (side state, slew and load) and the value. On the first
failure the runner kills every other ngspice that it started, starts no
further deck and exits non-zero.

A cache entry holds the deck text, the ngspice log, the result lines and
the SHA-256 of the lines, and is stored whole by a rename. It is used only
when every file is there, the deck text equals the deck about to run, the
digest matches the lines, the log passes the checks of a fresh run with the
same result lines, and the value checks pass. Any other entry is moved to
build/cache/aside/KEY.N, named in a notice, and its deck runs again.
The digest guards against a corrupted entry, not against a forger: an entry
whose lines, log and digest were all edited to agree is accepted, and no
check of KELD's tells it from a real one.

Runs are bounded by counts. No transient may plan more than 1,000,000 time
points (window over step). The planner checks the capacitance deck's
transient before any deck starts. The arc deck checks every transient before
it starts, the pilot's first included, so a point whose window has doubled
or whose step was refined cannot run past the limit. A pilot at 166.3 ns and
0.5 fF plans 1,000,417 points at divisor 20, as a hand calculation gives, and
the deck stops before its transient
(CellDecksRealNgspice.PilotJustPastLimitStopsBeforeItsTransient).

A characterisation that fails puts back every file that it replaced
(netlists, α tables, Liberty files and the reports) as it was, and removes
each file that did not exist before, so no new netlist stands beside an
older Liberty. The error that ended the run is printed first, and any file
that could not be put back is named after it.

Before it writes anything, a run checks the kit netlist of every chosen cell
(section 3), runs one short ngspice deck in a scratch folder outside the
build folder that solves the operating point of one device of each model and
size that the chosen cells use (BSIM4 checks its parameters per size, so one
size of a model can refuse a temperature that another accepts) at every chosen
corner's temperature, and then takes the lock on build/run, so a corner that
the device models refuse (999 C fails BSIM4's parameter check) is
named with its corner, a refused run changes no file, and no empty folder is
left. A second keld run in the same build folder is refused by the lock.

SIGINT, SIGTERM and SIGHUP stop a run. A thread of keld's own waits for them
and kills every ngspice that keld started; the run then stops at its next
check, puts back its files as a failed run does, names the signal and ends by
that same signal, so that a shell loop that ran it stops too (a shell reports
128 plus the signal's number: 130 for Ctrl-C, 143 for SIGTERM). A stop signal
that keld was started with ignored stays ignored, by keld and by its ngspice:
under nohup, SIGHUP changes nothing, and a command that a shell without job
control starts in the background (``keld ... &`` in a script) ignores SIGINT
unless it is started through ``env --default-signal=INT``. An ngspice that
ends by SIGINT or SIGHUP, which a terminal sends to keld's whole process
group, stops the run in the same way, and so does an ngspice that ends by any
signal while a stop signal still waits for keld's thread (a SIGTERM sent to
the whole group), because the ngspice can be reaped before that thread has
taken the signal. A child is forgotten before it is reaped, so a stop never
kills a process id that the kernel may have handed on. Each ngspice is started
so that it dies with the keld thread that started it, so none outlives a keld
that was killed. With no ``-j``, keld runs one worker per core that the
process may run on (its CPU affinity).

6. Tables and refinement
========================

Each table starts from the kit's index for the cell. Pass 0 simulates every
grid point, every grid-cell centre and the midpoint of every cell edge. Where
bilinear interpolation misses a probe by more than 3% or 1.2 ps, the midpoint
of its interval is inserted into that table's index (a centre inserts on both
axes, an edge probe on its own axis), and the probes of the refined grid are
simulated. The check runs twice at most. After the second insertion every new
grid point is an earlier probe, so no further run is needed.

Arcs are read from the kit's timing groups. A pin whose function is
non-unate in the related pin (mux2i_1 S to Y, fa_1 A, B and CIN to SUM) is
written as the kit writes it, as two groups with the same related_pin, one
positive_unate and one negative_unate, and the kit must give both. A cell
with two outputs (fa_1 COUT and SUM) carries the groups of each. The side
states of a group are every assignment of the other inputs under which the
related pin moves the output with the group's sense, and every one is
simulated at every point. Each table entry is the largest value over the
group's side states, for delay and slew separately. The side states of each
cell are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups
     - Side states
   * - clkinv_8
     - A-Y negative
     - 1
   * - nor4_4
     - A, B, C and D to Y, negative
     - 1 each
   * - a2bb2o_2
     - A1_N and A2_N to X negative, B1 and B2 to X positive
     - 3 each
   * - mux2i_1
     - A0 and A1 to Y negative (2 each), S to Y negative and positive (1 each)
     - 6 in all
   * - fa_1
     - A, B and CIN to COUT positive (2 each), to SUM positive and negative
       (2 each)
     - 18 in all

Interpolation is bilinear inside the grid and linear outside it, as in
OpenSTA.

7. Pin capacitance
==================

Input capacitance is the charge that the input source delivers over a whole
ramp, divided by the swing, at the middle slew of the kit's index, with each
output loaded by the smallest index load. The largest value over the pin's
side states is written. Because the charge runs between the same two
settled states on either edge, an input's rise and fall capacitance agree but
for leakage. A three-state output's capacitance is taken the same way on the
output with its driver off (ebufn_2's Z with TE_B high), with no load on it,
and its two values differ (3.18 and 2.99 fF for Z at tt_025C_1v80 in the CI
sample of ``make sample``). The deck reproduces a 25 fF linear test cell to
0.5% (CapMeasure.LinearCellMatchesHandCalculation).

The load index of every table is total_output_net_capacitance, as in the kit,
whose ebufn_2 grid starts at 0.5 fF plus its own Z capacitance of 2.7537 fF.
A timing tool forms that total by adding the driving pin's own capacitance to
the rest of the net, and OpenSTA adds a three-state output's
rise_capacitance or fall_capacitance by the output edge. Every deck of a
three-state output therefore holds the index value less that capacitance of
the same corner and output edge on its capacitor (a 0-to-Z disable edge takes
the rise value), reads the capacitor back and prints both. The capacitance
decks run before any arc deck for this reason. An index value under the own
capacitance gets no capacitor, because ngspice's time step stalls on a
negative one (a deck with -0.25 fF on Z at 125 C stopped at 5.4 ps), so its
run gives the value at a net of the own capacitance. Its entry is written as
the straight line through that value and the entry of the first index value
above it, so that a reading between the two is exact at both simulated nets,
and the refinement does not judge a probe under the own capacitance.
ebufn_2's first index, 3.2537 fF, lies under both of Z's capacitances at both
125 C corners (3.507 fF rise and 3.337 fF fall at tt_125C_1v80 in ``make
sample``). The Liberty header states this reading. An output
without a three_state has no capacitance in the written Liberty, and its
capacitor holds the index value. The derate decks take the capacitance of
the fresh twin's Liberty for every offset set, and the disable and derate
checks put on the output the capacitor of the deck whose value they check.

8. Liberty
==========

Each corner is one file, build/liberty/keld__CORNER.lib, whose library name is
the file name. Only a run on every cell of library.cells writes these files
and the netlists and stress tables in build/netlists and build/stress. A run
given ``--sample`` writes build/liberty/sample/, and one given ``--cells`` a
folder named by the short cell names, sorted and joined by +; each such set
folder holds the set's Liberty files and beside them its own netlists/ and
stress/, so that no run replaces another set's files. The sign-off
configuration of the sample reads the sample's netlists, and the library's
reads build/netlists. The step study's netlists are a set of their own,
build/liberty/step_study/. Units, thresholds, the slew derate, nominal process and
voltage, the voltage map and each cell's area, pins, pg_pins, function and
timing-group strings are carried from the kit's tt Liberty. The operating
conditions and nom_temperature carry the corner's temperature. An aged file
names its scenario, the stress and timing temperatures and the parameter file
with its hash. Every file names the folder of the netlists that were run and
the kit netlist file that they were written from, with its SHA-256. Each file is written to a temporary name and renamed, so a
failed run leaves no partial Liberty.

9. Derates
==========

9.1 Derate decks. The derate stage (``keld derates``) runs, for every chosen
aged corner and every cell at it, one deck a timing group at the corner's
temperature. Each deck is a plan over the arc's own deck kind (combinational,
three_state_enable or three_state_disable), so each edge starts as section 5
gives for its timing type. Its points are the arc's reference point, the
middle entry of the arc's kit index in slew and in load (for clkinv_8,
0.122474 ns and 0.0262825 pF), under every side state and every offset set.
The reference load is a net's total capacitance, so a three-state output's
capacitor holds it less the output's own capacitance in the fresh twin's
Liberty (section 7) in every set, aged ones too.
The netlist is the cell's offset netlist (SET/derates/netlists/CELL.sp), the
kit subcircuit with a 0 V source on every PMOS gate. The plan carries an
offset schedule: set 0 is fresh (every source at 0 V), and each further set
holds the ΔVth of every PMOS for one scenario, from the stress analysis with
every input at the scenario's data probability and the ageing model at the
stress temperature of the aged corners (125 C). Before each point the deck
sets every source with ``alter v.xdut.vxN_age dc = ...`` and reads it back
with ``@v.xdut.vxN_age[dc]`` into the point's line, and the reader fails a
deck whose read-back value differs from its set's (an ``alterparam`` without
a reset leaves the old value, design review finding 10). A plan without a
schedule fills the offset placeholders of the templates with nothing, so the
characterisation's deck text and cache keys are unchanged. The scenarios are
the table's 77 (lifetimes 1, 2, 3, 5, 7, 10 and 15 years by DP 0, 0.01, 0.05,
0.1, 0.25, 0.5, 0.75, 0.9, 0.95, 0.99 and 1) and any aged corner's scenario
that is not among them. The first point of each side state is its pilot.

9.2 Scalar derates. An arc class is a cell's timing type and output edge. Its
scalar derate at an aged corner is the largest aged-over-fresh delay ratio
of its arcs and side states at the aged corner's scenario, against set 0 at
the same temperature. A class whose fresh delay is under 20 ps at any of its
arcs and states gets the shift of greatest magnitude, with its sign, in ps
instead, and so does every three_state_disable class. A disable delay is
mostly the 10 kΩ pull resistor's decay through the load, which ageing barely
moves: at 125 C ebufn_2's 0-to-Z class is 58.7 ps fresh, over the floor,
with a ratio of 0.996, and its 1-to-Z class -4.7 ps (``make derates`` on the
CI sample). The disable check judges
the aged disable tables against direct runs, which bounds the shift. Beside each scalar the least and greatest ratio of the written
Liberty tables (the aged corner's against its fresh twin's, cell_rise or
cell_fall of the class's groups, at the index values common to both files)
over the entries whose fresh delay is at least 20 ps is given as its
spread. The classes of an aged corner are written to
SET/derates/CORNER/classes.tsv.

9.3 Derate tables. For each cell at each aged corner's temperature and each
output edge, the table gives the largest reference-point ratio of the cell's
ratio classes for every scenario of 9.1, in SET/derates/FRESH_CORNER/CELL.tsv
(the fresh corner at that temperature names it). The file names the cell,
the temperatures, its axes, the parameter file with its hash and the line
that the parameters are assumed, and each entry names the arc and state that
give it with both delays. ``keld derate --cell C --corner K --years Y --dp P``
reads the table at the temperature of corner K by bilinear interpolation
whose weights are taken in lifetime^n and, in data probability, in DP^n
within an interval below 0.5 and in (1 − DP)^n within an interval above it
(n of the parameter file); DP 0.5 is an entry, so no interval straddles it.
It also prints the factor of each input edge as OpenSTA takes it (9.4).
``--simulate`` adds the ratio of a derate deck of set 0 and that scenario on
the set's offset netlist, through the runner and its cache. That deck shares
the template and the stress analysis with the table, so it checks the
reading rule; the check of 9.6 is the independent one. A
lifetime that is not positive, a DP outside [0, 1], a scenario outside the
table's axes and a scenario outside the model's range each stop the command
with a message naming it. The worst derate over data probabilities at one
lifetime is the greatest reading over the DP entries, and of equal readings
the first. It covers one DP on every input, as the table does; inputs at
different data probabilities can stress a cell harder (ebufn_2's pull-up
devices on !A and on TE_B age most with A at DP 1 and TE_B at DP 0), and no
table of KELD covers them.

9.4 Tcl for OpenSTA. SET/tcl/derates_CORNER.tcl is read beside the fresh
Liberty of the aged corner's twin. OpenSTA holds one cell_delay factor per
library cell, early or late and edge, and in OpenSTA 3.1 the edge of
``set_timing_derate -cell_delay -rise`` is the input edge of an arc (on an
inverter it scales the falling output). The file therefore gives each cell
and input edge one ``set_timing_derate -late -cell_delay`` command with the
largest ratio over the ratio classes whose output edge that input edge
reaches through the cell's arcs, by each arc's timing sense (the same edge
for a positive unate arc, the other for a negative unate one, both for a
non-unate cell; ebufn_2's enable arcs start on TE_B falling and its disable
arcs on TE_B rising). Its header says so, names the class that gives each
factor with the spread of its table ratios, and lists each class without a
ratio with its shift, which OpenSTA cannot exempt from the factor of its
input edge. The factors are late ones and are written as measured, so a
factor under 1 shortens late delays; no early factor is written, and hold
paths are not derated by the file. A factor is the ratio at the reference
point: away from it the ratio spreads (clkinv_8 rise at 125 C from 1.04 to
1.65 over the entries of at least 20 ps), so a path far from the reference
point ages more than its factor says, and the aged corner's Liberty is the
model that holds every entry.
scripts/read_derate_tcl.sh reads the file into OpenSTA with the Liberty and
fails on any error or warning.

9.5 First-order reference. Beside each scalar the derate report prints the
relation of the Johnson counter paper, section III.B,
Δtpd = α·ΔVth/(VGS − Vth0)·tpd0, where α is the velocity saturation index of
the alpha-power law. α and Vth0 are fitted (Eigen) to an ngspice DC sweep of
the kit's pfet_01v8_hvt at the size of the cell's widest PMOS
(decks/pfet_sweep.sp, |VDS| = VDD) at the corner's temperature, with
VGS = VDD, tpd0 the class's fresh delay and ΔVth the largest shift of the
cell's PMOS. The relation gates nothing.

10. Own checks
==============

The checks below cover what the sign-off does not judge. Each prints one line
per item with its figure and limit, and exits non-zero on a miss or an input
it cannot read.

.. list-table::
   :header-rows: 1

   * - Command
     - Compares
     - Limit
   * - ``keld check model``
     - slope of log ΔVth on log t, ΔVth at α = 0, rise in α, calibration
     - slope within 1% of n; exactly 0; rising; 20 to 60 mV
   * - ``keld check stress``
     - α against the cases in tests/cases/stress
     - exact
   * - ``keld check netlist``
     - every offset source of every aged netlist against +ΔVth of its pfet
     - 1e-6 relative or 1 nV
   * - ``keld check sense``
     - clkinv_8 A-Y aged over fresh at 125 C, smallest slew, load 0.0262825 pF
     - rise ratio above 1.01, fall ratio within 1% of 1
   * - ``keld check disable``
     - cell_rise and cell_fall of every three_state_disable table, fresh and
       aged, on and between grid points, against direct ngspice runs
     - 5% of the direct delay or 2 ps, whichever is larger
   * - ``keld check net-load``
     - every table of a three-state output's arc kinds at the rows of
       tests/cases/net_load, read at the external load plus the output's
       written rise or fall capacitance, against direct runs with the
       external load alone on the output
     - 5% of the direct value or 2 ps, whichever is larger
   * - ``keld check derates``
     - derate table entries at 10 y and DP 0.01, 0.05, 0.1, 0.5, 0.95 and
       0.99, every scalar class derate with a ratio, and table readings at
       6 y DP 0.97, 4 y DP 0.03, 12 y DP 0.4, 1.5 y DP 0.7 and 10 y DP
       0.001, 0.995 and 0.999, against direct ratios of the check's own decks
     - 0.01 in the ratio

The disable check compares cell_rise (0 to Z) and cell_fall (1 to Z) of each
written disable table, at an interior grid entry and at the midpoint of the
interval above it, with runs of decks/check_disable.sp on the netlist that
the characterisation ran. That deck is written for the check alone, with
its own ``meas`` lines, and shares no template with the characterisation. It
holds Z at its driven level with 10 kΩ to the opposite rail and measures from
TE_B's 50% point to Z moving 10% of VDD away from that level, which on a
linear stand-in cell gives 9.635 ps and 96.35 ps at 5 fF and 50 fF, as
R C ln(V0 / (V0 − 0.18 V)) does
(DisableCheckRealNgspice.RcDecayMatchesHandCalculation). A selection without
a three-state cell fails, because it leaves nothing to judge. Each point's
capacitor is its index value less Z's capacitance in the file, for the
table's edge, as for the characterisation.

The net-load check reads each table as OpenSTA reads it: at the row's input
slew and at the row's external load plus the output's own capacitance of the
written file for the table's output edge (rise_capacitance for cell_rise and
rise_transition, a 0-to-Z disable edge among them, fall_capacitance for the
others). The direct value runs the external load alone on the output, in
decks/check_derate.sp for combinational and enable rows (which measures the
20% to 80% transition too) and in decks/check_disable.sp for disable rows,
on the set's netlist of the corner, and takes the largest over the side
states that give the table's edge, as the tables do. ebufn_2's rows are each
arc kind at the kit's second slew with 0.3 fF and 0.5 fF, and at its middle
slew with 5 fF; at 0.3 fF every net lies between the first two index values
at the three sample corners. clkinv_8's row lies inside the kit grid's
intervals (0.8863 ns, 0.2203 pF), where Y adds no capacitance of its own,
and ``make checks`` runs it on the sample and on the clkinv_8 set at both
125 C corners. The sign-off's direct runs put the index value
on Z as its capacitor, so its arcs items of ebufn_2 stand in signoff/pending
with this check in their place.

The derate check writes its own netlists under the set's check/derates
folder: the kit subcircuit, and aged netlists whose α is taken from
tests/cases/derates, where each PMOS gate is written as a logic function of
the cell's inputs, labelled by reading each netlist line. The check
enumerates the input states itself, so a fault in the stress analysis moves
the tables but not the direct runs (taking α as DP fails clkinv_8 A-Y rise at
DP 0.1 by 0.023). It runs them in decks/check_derate.sp, which is written for
the check alone with its own ``meas`` lines, at each arc's reference point,
under every side state; an enable point holds the output at the other rail
through a switch that opens before the edge. The direct ratio of an item is
the largest aged-over-fresh ratio over the arcs and states concerned. Every
three_state_disable class is printed as not judged, with its shift, because
it gives no ratio; the disable check judges its tables. ``--report FILE``
writes the items as a Markdown summary. ``keld check model --report FILE``
writes the model checks as Markdown, from the same items that it prints.

11. Sign-off and CI
===================

The CI sample is clkinv_8 and ebufn_2 at tt_025C_1v80, tt_125C_1v80 and
tt_125C_1v80_10y_dp50, and mux2i_1 at tt_025C_1v80 only: the whole sample
overran its 22 minutes on 2 cores, and the cut is the one that the
architecture gives ([sample.corners_of] in library.toml). The sign-off judges
every listed cell at every corner of one configuration, so the sample has
two. ``signoff run signoff/keld.toml`` judges the tt_025C_1v80 file of the
three cells against fresh ngspice runs of the same netlists, on and between
grid points, against the kit's tt tables at 25 C, compares the committed
Liberty samples with CI's files, and runs three planted faults: the shift on
the NMOS gates and the offset's sign inverted, each of which must fail the
sense check on clkinv_8 A-Y rise, and α taken as DP in the stress analysis,
which must fail the derate check on clkinv_8 A-Y rise at DP 0.1. ``signoff run signoff/keld_125c.toml``
judges the two 125 C files of clkinv_8 and ebufn_2, fresh and aged, and
``signoff run signoff/keld_clkinv8.toml`` the two files of the clkinv_8 set,
which ``make liberty-samples`` commits beside the sample. Only a
last line SIGNOFF PASS means signed off. .ci/run installs the Debian
packages, builds, runs the unit tests, characterises the CI sample, writes
the derates of its aged corner and of the clkinv_8 set, runs the own checks
with the derate check, reads the sample's derate Tcl into OpenSTA with the
fresh Liberty, maps every written Liberty, prints signoff/pending and runs
the three sign-offs. Its measured cost is in reports/runtime.md.
