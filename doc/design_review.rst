=====================
KELD design review
=====================

1. Scope
========

This table keeps the findings against KELD's plan, each with its failing
case, severity, the fix or the reason for none, and the test or run that
covers it. Section 2 holds the eight findings of the plan's first review,
section 3 the cases of the second review of the plan, and section 4 the
findings of the review made for the first cell, clkinv_8, with the changes it
brought (a stress temperature of its own, edge probes in the grid check, the
pilot step and the settling check). Section 5 holds the review of the
bad-input repair, section 6 findings 12, 9 and 13 of the review of the
changed plan, section 7 the review of the single-edge deck, section 8 the
review of the start-state and deck-kind changes, section 9 the review of
the set folders, stop signals, three-state arcs and the sample's cut, and
section 11 the review of a three-state output's load, and section 12 the
fault of the clkinv_8 set. A
finding whose part is not built yet says so and stands in signoff/pending
under the key given.

2. First review of the plan
===========================

The findings below are those of the KELD design review, section 2, restated
with the test or run that covers each in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - The sense check failed on a correct design
     - high
     - clkinv_8 A-Y fall at 1.5 ns and 0.5 fF drops from 40.8 to 17.5 ps
       aged, and the NMOS fault made the fall faster, not slower.
     - Sense is judged only on clkinv_8 A-Y at the smallest slew and the
       kit's middle load (0.0262825 pF): rise ratio above 1.01, fall ratio
       within 1% of 1. ``keld check netlist`` asserts that every offset source
       sits on a pfet gate with +ΔVth.
     - ``make checks`` in CI; tests Sense.* and Netlist.*; the faults
       shift_on_nmos and offset_sign_inverted of signoff/keld.toml.
   * - 2
     - The α = DP fault could not fail the derate check
     - high
     - At DP 0.1 the patched table and the patched direct run agree to 0.000.
     - Part built now: ``keld check stress`` compares stage 2 with the
       cases in tests/cases/stress, labelled by reading each netlist
       (clkinv_8 at DP 0.25, where α = 0.75). The derate check with its own
       netlists comes with the derates.
     - ``keld check stress`` in CI and StressCheck.*; the rest stands in
       signoff/pending as keld-own:check:derates and
       keld-own:fault:alpha_taken_as_dp.
   * - 3
     - The scalar class derate was a grid maximum checked against itself
     - high
     - clkinv_8 rise ratio 1.034 to 1.647 over the table, and a negative
       fresh delay ranked as 1.77.
     - Not built yet. The derates will take the ratio at the reference point
       from fresh delays of at least 20 ps.
     - signoff/pending: keld-own:output:derate_scalar.
   * - 4
     - Interpolating the derate table in data probability missed 0.01
     - medium
     - DP 0.95 read 1.0275 between 0.9 and 1 against a direct 1.0492.
     - Not built yet. The rule of section 3, case 2, is written into the
       pending row.
     - signoff/pending: keld-own:output:derate_table.
   * - 5
     - The step scaled from the input slew missed fast output edges
     - high
     - clkinv_8 at 1.5 ns and 0.5 fF: a 150 ps step read a 118 ps edge 70%
       long.
     - The step is the shorter of the input ramp and the output edge of the
       point just before at the same load (the pilot at the smallest slew
       leads), over a divisor fixed by a step study.
     - reports/step_study.md from ``keld study step``: divisor 20, largest
       move 0.075% on halving.
   * - 6
     - One Kv served three exponents
     - medium
     - A Kv giving 40 mV at n = 0.16 gave 8.2 mV at 1/4 and 35.5 mV at 1/6.
     - params/nbti_assumed.toml holds one Kv per exponent, and start-up
       checks the 20 to 60 mV range and the 1/4 above 1/6 ordering.
     - AgeingCalibration.*, AgeingReader.* and ``keld check model`` in CI.
   * - 7
     - The CI budget was short and the aged corner had no fresh twin
     - medium
     - 2550 transients plus faults came to 68 minutes on 2 cores.
     - tt_125C_1v80 is in the sample, the fault builds run clkinv_8 at the two
       125 C corners only, and the cache serves their fresh corner.
     - reports/runtime.md, from a timed CI run limited to 2 cores.
   * - 8
     - One IOPATH per non-unate pin pair broke the SDF checks
     - medium
     - fa_1 CIN to SUM rise is 0.10 ns from a rising CIN and 0.43 ns from a
       falling one.
     - Not built yet. SDF and Verilog come with release 2.
     - signoff/pending: keld-own:output:sdf, keld-own:check:sdf and
       keld-own:check:icarus.

3. Second review of the plan
============================

The two cases below were found by reading the plan. Each is entered here
because it held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 2.1
     - One temperature set both the ageing and the timing
     - high
     - A part aged ten years at 125 C and started at 25 C was timed with a
       shift grown at 25 C: 8.8 mV in place of 40.0 mV with the assumed set.
     - Fixed. Each scenario in library.toml carries its stress temperature,
       125 C for 10y_dp50, apart from the corner's timing temperature. The
       aged netlists and Liberty headers state both.
     - CharExpectedDvth.ColdAgedCornerKeepsStressTemperature, and
       AgeingModel's hand calculation at a 25 C stress temperature.
   * - 2.2
     - The derate check compared one simulation with another
     - medium
     - A user reading the released table at DP 0.97 had no defined rule, and
       linear interpolation misses by 0.022 at DP 0.95.
     - Fixed. ``keld derate`` reads the table by interpolation in
       lifetime^n, in DP^n below DP 0.5 and in (1 − DP)^n above it, and
       ``keld check derates`` compares readings at 6 y DP 0.97, 4 y DP 0.03,
       12 y DP 0.4 and 1.5 y DP 0.7 with direct ratios of its own decks.
     - DerateTable.ReadsOffTheGridInBothAxes, ReadsInTheLastIntervalOfEachAxis
       and ReadsEachSideOfHalf; ``keld check derates`` in ``make checks`` on
       the CI sample and in ``make derate-reports`` on the library
       (reports/derates.md, section 3).

4. Review of the first cell
===========================

The findings below came from a review of the plan for clkinv_8 (the stress
temperature, the deck's pilot and window, refinement, capacitance, the runner
and the sense check), given only the requirements and the plan. Where a case
is marked simulated, the reviewer ran it in ngspice 45 on the kit's tt models.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 3.1
     - Refinement checked only cell centres
     - high
     - Simulated: aged clkinv_8 cell_rise at 125 C, last cell. The centre
       missed by 2.95%, under the 3% trigger, while linear interpolation
       along the 1.5 ns edge missed by 5.07% at 0.7 pF.
     - Fixed. The midpoint of every cell edge is probed as well as the
       centre, and an edge miss inserts the midpoint on its own axis. Still
       open: the grid after the last insertion is not probed again.
     - Refine.CurvedSlewEdgeInsertsOnIndex1Only and the other Refine.*
       tests; the sign-off's arcs check between grid points. The open part
       stands as keld-own:check:final_grid_probes.
   * - 3.2
     - A wrong temperature could not be caught in CI
     - medium
     - Reasoned: a deck that used the stress temperature for ``.temp`` would
       differ only at the cold aged corners, which the CI sample lacks.
     - The model side is fixed and tested (row 2.1). The deck side is judged
       by the sign-off's arcs check at each corner's own temperature, which
       reaches the cold aged corners only in the library configuration.
     - CharExpectedDvth.*; the deck side stands as
       keld-own:corner:tt_025C_1v80_10y_dp50 until that corner is signed off.
   * - 3.3
     - The step used the pilot's longest output edge
     - medium
     - Simulated: nor4_4 A at 25 C, 0.5 fF, slew 0.0531 ns. A step of 8.75 ps
       read the 18.1 ps fall edge 11.9% long.
     - Fixed. The shorter output edge of the point before sets the step,
       its longer edge and delay the window. The step study gained the middle
       slew at the smallest load.
     - reports/step_study.md; nor4_4 itself comes with the four other cells.
   * - 3.4
     - The 5% settling check let an 8% delay error through
     - medium
     - Simulated: clkinv_8 at 0.01 ns and 1.38154 pF, an output 0.084 V off
       its rail before the second edge gave a rise delay 8.4% short.
     - Fixed. The output must be within 0.5% of VDD of its rail before each
       edge. The deck doubles a point's window until it is, up to five runs a
       point, and a run that still misses fails.
     - The CI sample characterisation; a point that cannot settle fails the
       run.
   * - 3.5
     - The derate reference point moved once tables were refined
     - medium
     - Computed from the clkinv_8 refinement: the middle of the 11-point slew
       index is 0.2024 ns, not the kit's 0.1225 ns.
     - Fixed. The reference point of an arc is the middle entry of its kit
       index in slew and in load (0.122474 ns, 0.0262825 pF for clkinv_8),
       read from the kit's tt Liberty, so refinement cannot move it.
     - ClassDerate.ReferencePointIsTheMiddleEntry; the reference points
       printed in build/derates/CORNER/classes.tsv and reports/derates.md.
   * - 3.6
     - The slope limit held only for a hot enough stress
     - low
     - Computed: the 5 to 10 year slope is 0.9937 n at 125 C, 0.9861 n at
       85 C and 0.935 n at 25 C.
     - Fixed. Start-up refuses a scenario whose stress temperature misses the
       1% slope (the limit falls near 100.6 C with the assumed set).
     - AgeingScenarioSlope.ColdStressIsRefused, at 100 C and 101.5 C.
   * - 3.7
     - The cache key missed start-up files and the kit's release
     - low
     - Reasoned: a .spiceinit in HOME could change results under an
       unchanged key.
     - Fixed. Each run folder holds KELD's own .spiceinit, which ngspice reads
       in place of HOME's, and the key holds its text and the kit's
       nodeinfo.json.
     - Runner.RealNgspiceIgnoresHomeSpiceinit.
   * - 3.8
     - Rise and fall capacitance are equal by method
     - low
     - Simulated: clkinv_8 gives 0.01798 pF on both edges, against the kit's
       0.02158 and 0.01884 pF.
     - No change to the method, which the sign-off's charge over swing
       matches (17.98 fF against 17.96 to 17.98 fF at tt_025C_1v80 in the
       ``signoff run signoff/keld.toml`` of the CI sample). The
       Liberty header states that an input's two values agree but for
       leakage; a three-state output's, taken with the driver off, differ.
     - CapMeasure.LinearCellMatchesHandCalculation and the sign-off's arcs
       check.

5. Review of the bad-input repair
=================================

The repair of bad inputs (a cache that checks itself, runs that stop at the
first failure, inputs checked where they enter, no silent loss of a cell)
changes the runner, the cache entry and the Liberty file names, so two
reviewers read it while it was being built. The first was to be
given the requirements and the plan, but its brief held the requirements
only, so it read the requirements against the code as it stood during the
change, built that code in a folder of its own and ran the cases marked ran.
The second was given the requirements and the plan and ran the cases marked
ran in ngspice 45. Rows 4.1 to 4.7 are the second reviewer's and rows 4.8 to
4.10 the first's. The first reviewer's other findings repeat rows 4.1, 4.4
and 4.6.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 4.1
     - Liberty sets broke the readers of the sample
     - high
     - Reasoned: with nand2_2 added to library.cells, ``make sample`` and
       the fault builds would write to a set folder while ``keld check
       sense`` and the sign-off read build/liberty, so they would fail or
       judge files of an older run.
     - Fixed. The set is named by the options alone: none without
       ``--cells`` and ``--sample``, "sample" for ``--sample``, the sorted
       short names for ``--cells``. The Makefile, the sense check's folder
       and signoff/keld.toml name those folders, and the fault builds
       rewrite the sample's two 125 C files, which the fault command reads
       on the clean copy as well.
     - BaseSelection.* and .ci/run (``make checks``, the sign-off and the
       fault command read build/liberty/sample).
   * - 4.2
     - A failure was placed at the point before
     - medium
     - Ran: a deck whose third transient had a zero step. With the output
       and error streams in one file, the error stood before the result
       lines printed earlier, so the message named the second point.
     - Fixed. ngspice writes its own log with ``-o``, which keeps the order,
       and its standard output goes to ngspice.out, whose error lines also
       fail the run.
     - Runner.RealNgspiceErrorPlacedAtPoint, Runner.ErrorOnStandardErrorFails.
   * - 4.3
     - A child started just after a failure could run to its end
     - medium
     - Reasoned: a worker that forks after another worker failed and killed
       the running children would not be in the list.
     - Fixed. The failure flag is read again under the lock before the fork,
       and a child registered after a failure is killed at once.
     - Runner.FirstFailureKillsOtherRuns covers the kill; the gap itself is
       reasoned, not run.
   * - 4.4
     - The time-point limit covered only a point's first transient
     - medium
     - Computed: the pilot of clkinv_8 at 0.01 ns and 1.38154 pF plans 22,352
       points at divisor 20 and, with its window doubled four times,
       357,632; a refined step has no floor.
     - Fixed. The arc deck checks every transient against 1,000,000 time
       points before it starts, and the planner checks the capacitance
       deck's transient before any deck starts. Since the deck-kinds repair
       the arc deck's window rule lives in the deck alone, so the planner no
       longer checks a pilot's first transient and the deck stops it.
     - CellDecksRealNgspice.DeckStopsTransientOverLimit,
       CellDecksRealNgspice.PilotJustPastLimitStopsBeforeItsTransient,
       CellDecksTimePoints.*.
   * - 4.5
     - Two keld runs in one build folder mixed their results
     - medium
     - Reasoned: a second run removes the first's worker folder, and the
       first reads the second's log under its own key.
     - Fixed. A run locks build/run and a second run is refused with a
       message.
     - Runner.SecondRunInOneFolderIsRefused.
   * - 4.6
     - A failed run left new netlists beside an older Liberty
     - medium
     - Reasoned, and ran by the first reviewer: the netlists are written
       before any deck runs, and Liberty files were replaced one corner at a
       time.
     - Fixed. Every file that a characterisation replaces is kept and put
       back when it fails, and every corner's text is made before the first
       Liberty file is replaced. A keld process that is itself killed
       cannot put files back.
     - CharCharacterise.FailedRunPutsBackReplacedFiles.
   * - 4.7
     - Cache housekeeping
     - low
     - Reasoned: an entry stored meanwhile, half-stored entries after a
       crash, two runs choosing one aside name, set names past the file
       name limit.
     - Fixed. An entry found in place is kept, half-stored entries are
       cleared at the start of a run, aside names are chosen under the run
       lock, and a set name over 100 characters is a hash.
     - Runner.HalfStoredEntriesAreCleared, Runner.AsideNumbersCount,
       BaseSelection.LongSetIsNamedByHash.
   * - 4.8
     - One cell named twice failed a correct run
     - high
     - Ran: ``--cells clkinv_8 sky130_fd_sc_hd__clkinv_8`` planned each deck
       twice under one key, and the second store failed.
     - Fixed. A cell or corner chosen twice, and a cell listed twice in
       library.cells, is refused with both spellings named.
     - BaseSelection.CellChosenTwiceThrows, LibraryConfig.DuplicateCellThrows.
   * - 4.9
     - A wrapper's ngspice outlived the kill
     - medium
     - Ran: an ngspice on PATH that started the real ngspice as its child,
       not by exec. keld killed the wrapper and exited, and the real
       ngspice went on in build/run/w1.
     - Not changed. Putting each child in a process group of its own would
       take ngspice out of the terminal's group, so an interrupt from the
       keyboard would no longer stop it. keld starts ngspice itself; a
       wrapper must exec it.
     - None.
   * - 4.10
     - Kit header values that the decks use were not checked
     - low
     - Reasoned: a zero default_max_transition or max_capacitance gives a
       deck a zero or infinite first window.
     - Fixed. The kit reader requires both to be positive, and the deck
       settings require default_max_transition.
     - KitLiberty.LimitsUsedByDecksMustBePositive.

6. Review of the changed plan
=============================

The findings below are findings 12, 9 and 13 of the KELD design review,
section 4, restated with the study or CI step that covers each. Finding 12
came with the repair of the cost of a point, which changed the deck's window
and step rule, and findings 9 and 13 with the four other combinational
cells, which brought the designs for Yosys and the committed copies of the
library's reports.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 12
     - The settling limit was five times the step study's bound
     - low
     - Simulated in the review: clkinv_8 at 0.01 ns and 0.0263 pF, a second
       edge that starts 9 mV (0.5% of VDD) off its rail reads its delay 0.7
       to 1% short.
     - Fixed. The output must be within 0.1% of VDD (1.8 mV) of its rail
       before each edge, in every deck and in the step study's reference,
       or the point's window doubles, up to five runs a point.
     - CellDecksArc.SettleJustPastLimitFails (1.79 and 1.81 mV) and
       reports/step_study.md, whose every point, the reference's included,
       met the limit.
   * - 9
     - The CI libraries could not be mapped
     - high
     - No CI library holds fa_1, and ABC's Liberty mapper needs a buffer and
       a two-input gate that none of the cells is (on a copy of a KELD
       Liberty cut to clkinv_8 and mux2i_1 it stops with "Library with only
       2 cell classes cannot be used", and on the five built cells with
       "ABC failed with status B").
     - Fixed. Yosys maps through ``synth -noabc`` and, where nor4_4 is
       needed, ``abc -g NOR,MUX,NMUX``, then the techmap rules in
       designs/techmap place each generic gate on a library cell (doc/mapping.rst).
       scripts/map_design.sh picks the design that a Liberty's cells build
       (adder4, mux_bus, tbuf_chain or inv_chain), finding its cells by
       function, and fails on any Yosys error or warning and on any cell
       that is not the library's.
     - The "Yosys mapping" stage of .ci/run (``make map-ci``), which maps
       every Liberty that CI writes (the sample's tt_025C_1v80 file with
       mux_bus, its two 125 C files with tbuf_chain, the clkinv_8 set's two
       with inv_chain); ``make library``, which maps adder4 with each of the
       six library files; tests/map_test.sh in ``make test``.
   * - 13
     - Generated files were written into committed folders
     - low
     - A run on the sample that wrote reports/*.md or a Liberty sample in a
       tracked folder would overwrite the committed full-library versions
       with sample-only content.
     - Fixed. Every run writes under build/. reports/library.md,
       reports/kit_comparison.md with its histograms and the Liberty samples
       in liberty/ are copies made on purpose by ``make library-reports`` and
       ``make liberty-samples``, and each copy names the target that made it
       and the run.
     - The "tracked paths" stage of .ci/run, which fails when ``git status
       --porcelain --untracked-files=all`` lists any file after the run, and
       the sign-off's rebuilt check of the liberty/ samples against CI's
       files.

7. Review of the single-edge deck
=================================

A sign-off run of the four new cells at tt_025C_1v80 found the second edge
of every point fast, so each point became two transients, each from its own
DC operating point. That changes the plan's section on decks and runs, and
one reviewer, given only the requirements and the plan of the change, was
set to hunt for cases where the new deck reads fast, fails to run or costs
too much, in ngspice 45. Rows 7.1 to 7.3 are the finding that started the
change and two found while it was built. Rows 7.4 to 7.9 are the reviewer's,
who simulated 2816 transients of nor4_4, mux2i_1, fa_1 and a2bb2o_2 from the
operating point and after earlier edges (0.01 and 1.5 ns, smallest and
largest kit loads, fresh and aged at 25 and 125 C) and reasoned the
clkinv_8 and ebufn_2 disable cases. Its report came after the library of
reports/library.md was made, so rows 7.4 and 7.5 are not fixed yet and stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 7.1
     - The second edge of a point started from nodes left part-way
     - high
     - Signed off on the kit's grid at tt_025C_1v80: nor4_4 A-Y rise at
       0.282 ns and 0.5 fF read 203.7 ps against 224.6 ps, the greatest of
       the sign-off's ngspice values, and 224.5 ps from a direct run that
       starts from the operating point. Other second edges read 1 to 4%
       fast (mux2i_1 A0-Y rise slew, fa_1 B-SUM fall).
     - Fixed. Each edge is its own transient from its own DC operating
       point, after a 20 ps pre-roll, with its start level read and checked
       against the other rail.
     - CellDecksRealNgspice.SecondEdgeStartsSettled against the independent
       deck tests/cases/sim/nor4_4_a_fall.sp; CellDecksArc.StartJustPastLimitFails;
       reports/library.md, whose on-grid delays of nor4_4 lie within 0.5% of
       the sign-off's greatest value.
   * - 7.2
     - A multi-stage pilot measured its edges on a window too short
     - high
     - a2bb2o_2 A1_N-X at 0.01 ns and 0.5 fF: the 131 ps delay outlasts the
       pilot's first window, and the delay measurement on the short window
       failed in ngspice, which failed the run before the window could
       double.
     - Fixed. The settle check runs before the edge measurements, which
       run only on a settled window or on the last run.
     - CellDecksRealNgspice.MultiStagePilotDoublesItsWindow
   * - 7.3
     - A level accepted at the settle limit failed when printed
     - medium
     - Seen in make library: nor4_4 D-Y rise at tt_025C_1v80_10y_dp50,
       0.0531 ns and 0.5 fF, ended at a level that the deck took as within
       1.8 mV of VDD and that ngspice printed as 1.7982 V, 1.8000 mV off,
       which the reader failed.
     - Fixed. The deck doubles a window while the output misses 90% of the
       limit, and the reader keeps the limit.
     - CellDecksJob.DeckAimsUnderTheSettleLimit
   * - 7.4
     - The operating point is not the slowest start for the rise
       transition of nor4_4's series-PMOS arcs
     - high
     - Simulated by the reviewer: nor4_4 A-Y rise at 1.5 ns and 0.5 fF,
       fresh 25 C, reads a 178.7 ps transition from the operating point and
       197.3 ps (+10.4%) after an earlier edge one old window before, still
       +5.4% after 30 ns; C or D falling 0.5 ns before gives +13.3%. Aged
       25 C A-Y +10.9%, B-Y +6.6%; at 125 C +1.6 to +2.8%. At the sign-off's
       point (0.282 ns, 0.5 fF) +3.6%. Delay stays slowest from the
       operating point (a history slows it by at most 0.41%, fa_1 CIN-COUT),
       and other cells' slews move by at most 2.1% and 0.61 ps.
     - Not fixed yet. The reviewer's fix is to read each edge a second time
       after the return edge one old window later and keep the greater
       delay and the greater transition. It needs a library run of about
       two hours and came after this session's library run. The sign-off
       passed all 1146 items of the library, whose sampled points did not
       reach the worst case.
     - keld-own:method:history_start_slew in signoff/pending
   * - 7.5
     - The operating point cannot start an enable arc of ebufn_2
     - high (ebufn_2)
     - Simulated by the reviewer: ebufn_2 TE_B to Z at 25 C, 10 ps, 0.5 fF
       with A = 1 starts Z at 1.345 V, not 0 V, so there is no 50% crossing
       to measure; with A = 0 at 0.448 V.
     - Not fixed; ebufn_2 is not built. Its enable deck must hold Z at the
       other rail through the operating point and release it at t = 0.
     - keld-own:cell:sky130_fd_sc_hd__ebufn_2 in signoff/pending, for the
       three-state issue
   * - 7.6
     - A state that does not move the output passed the settle check and
       printed zeros
     - low
     - The reviewer ran a copy of a generated fa_1 A-COUT deck with the
       non-sensitising state B = CIN = 0: both lines printed a delay and a
       transition of 0, and the pilot refined its step to 0.
     - The reader rejects such lines by the start check (the output must
       start within 0.1% of VDD of the other rail), which is in doc/keld.rst.
       The step refinement after a failed measurement is not guarded in the
       deck; the run fails at the reader.
     - CellDecksArc.StartJustPastLimitFails ("output fall started at 0 V")
   * - 7.7
     - The pilot's step refinement can follow the fifth run
     - low
     - In the same copy, one point reported six runs (twelve transients).
     - Not changed. The run count stays bounded at six; the limit of five
       runs bounds the window doublings, and one refinement can follow.
     - reasoned only
   * - 7.8
     - The level of an isolated stack node depends on gmin
     - low
     - Simulated by the reviewer: nor4_4 A-Y rise at 0.282 ns and 0.5 fF,
       a_27_297# at 0.542 V with the default gmin and 0.433 V with 1e-15;
       the delay goes from 224.5 to 228.2 ps (+1.6%).
     - No change. Every deck and the step study's reference keep ngspice's
       default gmin, as the sign-off's runs do.
     - the deck templates, which set no gmin
   * - 7.9
     - A 0.1 ns pre-roll after an operating point wastes time points
     - low
     - Simulated by the reviewer: clkinv_8 at 10 ps and 0.5 fF, 2090 time
       points against 1619 for the two-edge transient.
     - Fixed before the review: the pre-roll is 20 ps, which gives 1350.
     - reports/runtime.md (LIB-8c)

8. Review of the start-state and deck-kind changes
==================================================

The plan's sections on decks, start states, arc and deck kinds and the
library's cost changed after the five combinational cells were signed off.
One reviewer, given only the requirements and the changed plan, worked cases
through the changed sections in ngspice 45. The findings below are findings
14 to 18 of the KELD design review, section 5, each with the issue that
builds its fix and the test or run that covers it or will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 14
     - A three-state edge cannot start from the operating point
     - high
     - With TE_B high, ebufn_2's Z floats to 1.345 V (A = 1) and 0.448 V
       (A = 0) at 25 C, past its 50% point, so the enable delay has no
       crossing to measure. With the 10 kΩ of the disable arc in place, the
       driven level is 1.03 V and 0.25 V, and a start checked against the
       rail fails by 773 and 250 mV.
     - Fixed by the three-state issue. The start follows the timing type: an
       enable edge starts with Z held at the other rail by a 1 mS
       conductance released between 2 and 8 ps, before the edge at 20 ps,
       and the deck prints the hold's control at 15 ps; a disable edge
       starts from the driven level that the deck prints, and its threshold
       is that level moved by 0.18 V.
     - ThreeStateDecks.EnableHoldNotReleasedFails,
       ThreeStateDecks.EnableStartJustPastLimitFails,
       ThreeStateDecks.DisableThresholdMustFollowThePrintedLevel; the
       sign-off's arcs check of ebufn_2's enable tables.
   * - 15
     - Derate and history decks would each need the three-state start
     - medium
     - ebufn_2 three_state_enable rise at the reference point from a derate
       template of its own starts at 1.3447 V and fails.
     - Fixed by the deck-kinds repair. A deck kind is an arc kind or the pin
       capacitance, one template and one entry each in the table of
       src/sim/deck_kinds.cpp; the step study, the derate table and the
       history study are plans over the kinds (points, an alter schedule of
       the offset sources, earlier edges). The earlier edges are built; the
       offset schedule comes with the derate issue.
     - CellDecksRealNgspice.EarlierEdgeRunsBeforeTheMeasuredEdge (nor4_4 A-Y
       rise transition 178.7 ps from the operating point, 198.5 ps after a
       return edge of A and 200.2 ps after D falls first);
       DeckKinds.UnknownKindNameFailsNamed and DeckKinds.UnbuiltKindFailsNamed.
   * - 16
     - A disable check on the characterisation's template agrees with
       itself
     - medium
     - A load change that never took effect gave 122.6574 ps at 1 and
       20 fF (finding 10 of the KELD design review, section 4). The same fault in the
       disable template makes a flat table, a check on that template reads
       0% error, and equal deck text even hits the cache.
     - Fixed by the three-state issue. ``keld check disable`` runs
       decks/check_disable.sp, written for the check alone with its own meas lines, its
       own ramp start, step rule and window, and shares no template with the
       characterisation, as "KELD, Kit for End-of-Life Derates", section 5,
       states. A 20 kΩ pull, the pull on the wrong rail, a 20% threshold, a
       load that never changed and a 30% trip point, each tried in a copy of
       the deck, failed its RC test.
     - DisableCheckRealNgspice.RcDecayMatchesHandCalculation (9.6350 and
       96.3496 ps at 5 and 50 fF against the hand figure
       R·C·ln(V0 / (V0 − 0.18 V)) from 1.027 V); ``keld check disable`` on
       the CI sample in ``make checks``.
   * - 17
     - The history row would wait on a check that cannot see it
     - medium
     - The path deck starts from the operating point, so no cell on it sees
       an earlier edge; 12% on nor4_4's 0.36 ns edge at 18.5 fF moves the
       next clkinv_8's delay by about 3.5 ps, inside the 10% band of the
       path check.
     - To be fixed by the method issue. reports/history.md gives the
       figures, and the Liberty header and datasheets state the start
       convention and each cell's largest history figure; the row leaves
       signoff/pending once they do.
     - Not built. ``keld study history`` and reports/history.md.
   * - 18
     - A 2-core time is not core-seconds over two
     - low
     - One corner took 3943 s on 2 cores against 5742 core-seconds on 8
       (1.37 times the quotient); the same sample cost 915 and 1210
       core-seconds on two days.
     - To be fixed by the method issue. reports/runtime.md records
       core-seconds on the whole machine with the processor and the other
       load, states the factor with any 2-core estimate, and compares costs
       as ratios within one run.
     - Not built. reports/runtime.md as the method issue remakes it.

9. Review of set folders, stop signals, three-state arcs and the cut
====================================================================

The plan for the files that a run owns, stopping a run, ebufn_2's
three-state arcs and the CI sample's cut changed four parts of the
architecture. One reviewer, given only the requirements and that plan, read
the sources and ran cases in ngspice and on the built keld; its seventeen
findings are below, each with what was run here after it. The reviewer also
measured, and found sound: an enable start within 0.61 µV of its rail, the
release of the hold against a hold kept to the edge within 0.0003%, a
disable's driven level at 19 ps equal to its operating point, Z's
capacitance with the driver off (2.54, 3.18 and 2.97 fF at 25 C), the net
check on all 437 cells of the kit netlist, and the sense check's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - The third planted fault of the specification (α taken as DP) is not
       in the sign-off's fault list
     - medium
     - signoff/keld.toml runs two faults.
     - No fix yet: the fault is caught by the derate check, which comes with
       the derates; ``keld check stress`` already fails on it.
     - Not built; stands in signoff/pending as
       keld-own:fault:alpha_taken_as_dp.
   * - 2
     - The committed Liberty samples were thought to be compared at 25 C
       only
     - none
     - None: the [[rebuilt]] entries of signoff/keld.toml name all five
       committed files, the 125 C ones included.
     - No fix needed.
     - The sign-off's rebuilt check, 5/5 items in CI.
   * - 3
     - The probe's log could put an error under the wrong corner
     - low
     - The reviewer's run joined ngspice's standard error to its output, in
       which the echo lines and error lines are not kept in order.
     - No fix needed: keld runs ngspice with ``-o probe.log``, which keeps
       the echo lines and errors in order, and reads that file.
     - TemperatureProbe.RefusedCornerIsNamed,
       RunControl.TemperatureTheModelsRefuseIsNamed.
   * - 4
     - The probe solved one device of each model, at the size of its first
       use
     - medium
     - Operating points of one device each with the kit's combined model
       library, at 300 to 999 C, refused the 0.64 µm PMOS from 440 C and
       the 1 µm PMOS only from 600 C. a2bb2o_2 lists its 1 µm PMOS first,
       so its 500 C corner passed the probe and failed later in a deck.
     - Fixed: the probe deck holds one device of each model and size.
     - TemperatureProbe.DeckHoldsEachSizeOfAModel and
       TemperatureProbeRealNgspice.SecondSizeRefusesTheHotCorner (a2bb2o_2
       at 400 C passes, at 500 C is refused); both fail on the earlier
       probe.
   * - 5
     - A run killed by SIGKILL leaves new netlists beside the earlier
       Liberty
     - medium
     - The set's netlists are written before the decks and its Liberty at
       the end; SIGKILL or the out-of-memory killer leaves no process to put
       them back. Cache entries are whole, since each is stored by a rename.
     - Not fixed: it needs the files of a run published as one set, a
       larger change than this issue's.
     - Stands in signoff/pending as keld-own:run:killed_run_mixed_files.
   * - 6
     - Files that no set owns yet
     - low
     - Tcl derates, SDF and derate reports will be written per corner
       without a set folder.
     - No fix now: none of them is built. Each is to be written under the
       set's folder when it is built; reports are already per set.
     - The pending rows of those outputs.
   * - 7
     - A SIGHUP that keld was started with ignored (nohup) still stopped
       the run
     - medium
     - ``nohup keld characterise ...`` then SIGHUP and SIGTERM: the
       earlier build printed "stopped by SIGHUP".
     - Fixed: a stop signal whose inherited action is to ignore it is left
       ignored, by keld and by its ngspice.
     - RunControl.HangupIgnoredUnderNohupStaysIgnored, which fails on the
       earlier build in each of five runs.
   * - 8
     - A stop could kill a process id after its child was reaped
     - low
     - wait_child reaped with wait4 and only then forgot the pid, so the stop
       thread could kill a pid that the kernel had handed on. Found by
       reading; not reproduced.
     - Fixed: the child is waited for without being reaped (waitid with
       WNOWAIT), forgotten, then reaped; a child that failed to start is
       forgotten before it is reaped.
     - The stop-signal cases of RunControl; no test makes the race happen.
   * - 9
     - A SIGTERM to the whole group could fail a deck instead of stopping
       the run
     - medium
     - ngspice ended by SIGTERM can be reaped before keld's own thread
       takes its SIGTERM; the deck then failed with "ngspice ended by signal
       15". Not seen in five runs of the earlier build.
     - Fixed: a child ended by any signal while a stop signal still waits
       for keld's thread is taken as a stop. A window remains between that
       thread taking the signal and recording it.
     - RunControl.TermToTheGroupIsAStopNotAFailedDeck.
   * - 10
     - keld exited with 128 plus the signal's number instead of ending by
       the signal
     - medium
     - SIGINT to the group of ``bash -c 'for i in 1 2; do keld
       characterise ...; done'`` with the sleeping ngspice stand-in: the
       earlier build's loop went on to its second run after status 130,
       since bash takes a child that exits after SIGINT as one that handled
       it; this build's loop stopped.
     - Fixed: once the files are put back and its lines are printed, keld
       ends by the same signal with its default action.
     - RunControl.TermStopsNgspiceAndPutsBackFiles and
       RunControl.InterruptToTheGroupStopsNgspiceAndPutsBackFiles now
       require the wait status to name the signal.
   * - 11
     - The run lock and a second holder in the same process
     - none
     - None: the lock is counted within the process and its file is opened
       with O_CLOEXEC, so no ngspice holds it.
     - No fix needed.
     - RunControl.LockIsTakenBeforeAnyFile.
   * - 12
     - The disable definition was said to match the kit's table
     - low
     - The kit's cell_fall of ebufn_2's disable arc is nearly flat in load,
       so it is measured another way; only its sign at slow slews agrees.
     - Fixed in doc/keld.rst, section 5: the kit's disable tables are not
       compared, and the sign-off's kit comparison holds no disable
       entries.
     - None needed beyond the text.
   * - 13
     - Enable delays can be negative at slow slews
     - low
     - The reviewer read -39.4 ps (fresh, 125 C, 1.5 ns, 0.5 fF); 0.5 fF is
       below the enable tables' smallest load of 3.25 fF.
     - Not reproduced in the written tables: no entry of an enable table
       in the six Liberty files of LIB-6c is negative; their negative
       entries are all disable cell_fall (83 to 112 a corner, least
       -0.806 ns at tt_025C_1v80_10y_dp50).
     - Read from build/liberty of LIB-6c's tree.
   * - 14
     - The sample's cut
     - none
     - None: the cut was measured, CI-2c-EBUF against CI-2c-CUT.
     - No fix needed.
     - reports/runtime.md, section 3.1.
   * - 15
     - mux2i_1's S-Y arcs are never aged in CI
     - low
     - The cut keeps mux2i_1 at tt_025C_1v80 only.
     - Accepted: the architecture's cut keeps mux2i_1 at the kit
       reference; the library run ages it at the three aged corners.
     - The library sign-off (signoff/keld_library.toml).
   * - 16
     - The sample and the clkinv_8 set no longer share cache entries
     - low
     - Since each set names its own netlists, ``make sense-build`` runs its
       clkinv_8 decks anew; the own checks stage took 36 s in CI-2c-CUT
       against 48 s in CI-2c-EBUF.
     - Accepted: a set's decks must read its own netlists.
     - reports/runtime.md, section 3.1.
   * - 17
     - The disable check's mapping of tables to side states
     - none
     - None: the check maps cell_rise to A = 0 by itself, not through the
       characterisation's plan.
     - No fix needed.
     - DisableCheckRealNgspice.* and ``keld check disable`` in CI.

10. Review of the derate plan
=============================

The derates of release 1 bring findings 10 and 11 of the KELD design review,
section 4, which are restated first with what covers them. Row 10.1 was found
while the Tcl file was built, by running OpenSTA on one-cell paths. One reviewer, given only the requirements and the derate plan (doc/keld.rst,
section 9, and the plan of the derate check and of CI), then read the plan
and the built tables, ran its own ngspice decks and two OpenSTA scripts, and
did not run keld; its twelve findings are rows 10.2 to 10.13. The reviewer
also found sound: the α = DP fault failing at DP 0.1 by 0.023 (1.0548
against 1.0781), the reference-point ratios of clkinv_8 rise (1.0711) and
ebufn_2 enable rise (1.0576) in decks of its own, the table following
α^n·t^n to about 0.1%, deck noise under 1e-4 (ratios of 0.99993 at DP 1,
where every offset is 0 V), and the floor of 20 ps, which no combinational
class comes near (least reference-point delay 44.6 ps).

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 10
     - The derate deck's ``alterparam`` never took effect
     - high
     - Without ``reset``, ``alterparam`` edits only the stored deck, so a
       table made that way reads 1.000 everywhere.
     - Fixed. A derate plan's offset schedule sets every source with
       ``alter v.xdut.vxN_age dc = ...`` and reads it back with
       ``@v.xdut.vxN_age[dc]`` into each point's line, and the reader fails
       a deck whose value differs from its set's.
     - OffsetScheduleRealNgspice.AlterChangesTheOffsetsBetweenSets (clkinv_8
       rise grows at 40 and 80 mV), DeckWhoseOffsetsStayFails (the same deck
       with its alter lines made comments fails at the first aged set),
       OffsetSchedule.OffsetsThatDidNotChangeFailTheDeck; ``keld check
       derates`` against decks of its own.
   * - 11
     - The Tcl file could not hold a derate per arc class
     - medium
     - OpenSTA keeps one cell_delay factor per library cell and edge, so a
       second command for ebufn_2 replaces the first.
     - Fixed. Each cell and edge takes the largest ratio over the classes
       that reach it, and the header says so and names the class.
     - DerateTcl.* (the one-cell OpenSTA path against the fresh delay times
       the factor, as a hand calculation in the test gives it, to 1e-4 ns);
       scripts/read_derate_tcl.sh in ``make checks``.
   * - 10.1
     - OpenSTA picks a cell_delay factor by the arc's input edge
     - high
     - In OpenSTA 3.1, ``set_timing_derate -late -cell_delay -rise 1.5`` on
       an inverter took a falling-output path from 0.0385 to 0.05775 ns and
       left the rising output at 0.0505 ns, so a factor written per output
       edge lands on the other arcs of every negative unate cell.
     - Fixed. The Tcl gives each cell and input edge the largest ratio of
       the classes whose output edge that input reaches through the cell's
       arcs, by timing sense. ``keld derate`` prints the input-edge factors
       beside its output-edge readings.
     - DerateTcl.* (writing per output edge fails three of them, among them
       the OpenSTA path test), DerateTcl.NonUnateKitCellTakesTheLargerRatioOnBothEdges.
   * - 10.2
     - The factor at the reference point understates ageing over much of a
       table
     - high
     - Computed from the sample: clkinv_8 rise at 125 C has a factor of
       1.0711, while at 1.5 ns and 0.5 fF its delay goes from 46.5 to
       76.5 ps; 56 of its 137 entries of at least 20 ps exceed the factor by
       more than 0.01, and 48 of 108 of ebufn_2's enable rise class.
     - Not changed. The specification and the architecture define the scalar
       at the reference point with its spread beside it, and the aged
       corner's Liberty holds every entry. The spread is now printed in the
       Tcl header beside each factor as well as in classes.tsv and the
       report, with a sentence that a path far from the reference point ages
       more than its factor says.
     - The Tcl header and reports/derates.md, section 1 (spread column).
   * - 10.3
     - A late factor can be under 1, and no early factor is written
     - medium
     - clkinv_8's rising-input factor is 0.99528, which shortens late
       delays; its falling output at 1.5 ns and 0.5 fF drops from 40.8 to
       17.5 ps aged, which no early factor shows.
     - Stated, not changed. The factor is written as measured, and the Tcl
       header and doc/keld.rst, section 9.4, say that a factor under 1
       shortens late delays and that hold paths are not derated by the file.
     - The Tcl header; doc/keld.rst, section 9.4.
   * - 10.4
     - The table is by output edge, OpenSTA by input edge
     - medium
     - clkinv_8 at 10 y and DP 0.1 reads 1.0781 rise and 0.9949 fall; given
       as -rise and -fall they scale the wrong arcs.
     - Fixed. ``keld derate`` prints each input edge's OpenSTA factor from
       the readings (clkinv_8 at 10 y, DP 0.1: input fall 1.0781, input rise
       0.9949).
     - A run of ``keld derate --cell clkinv_8 --corner
       tt_125C_1v80_10y_dp50 --years 10 --dp 0.1 --set clkinv_8`` at commit
       03d37e8.
   * - 10.5
     - The check's readings could not tell the reading rule from a linear one
     - medium
     - Computed: at the four readings the two rules differ by at most 0.002;
       at 10 y and DP 0.999 clkinv_8 reads 1.0262 by the rule and 1.0037
       linearly, against 1.0263 from the model.
     - Fixed. The check also reads 10 y at DP 0.001, 0.995 and 0.999.
     - ``keld check derates`` on the sample in CI and on the library
       (reports/derates.md, section 3).
   * - 10.6
     - The floor of 20 ps split the disable classes
     - medium
     - ebufn_2's 0-to-Z disable class is 62.2 to 63.8 ps fresh (ratio
       0.9959 at 125 C), its 1-to-Z class −6.5 to 4.2 ps, so one had a ratio
       that no deck of the check could time.
     - Fixed otherwise than proposed: every three_state_disable class gives
       its shift, because its delay is mostly the pull resistor's decay
       through the load, which ageing barely moves; the derate check prints
       each as not judged with that reason, and ``keld check disable``
       judges the aged disable tables against direct runs.
     - ClassDerate.DisableClassGivesAShiftOverTheFloor; ``keld check
       disable`` in CI.
   * - 10.7
     - CI cannot see ageing evaluated at the timing temperature
     - low
     - Its only derate temperature, 125 C, equals the stress temperature;
       stressed at 25 C the shift at 10 y and α 0.5 would be 8.78 mV, not
       39.98 mV.
     - A unit test instead of a 25 C table in CI; the library run derates at
       25 and 85 C.
     - DerateStage.ColdAgedCornerKeepsTheStressTemperature;
       ``make derate-reports``.
   * - 10.8
     - The worst over DP covers one DP on every input only
     - low
     - Estimated from the sample table: ebufn_2 with A at DP 1 and TE_B at
       DP 0 reaches about 1.064 against 1.0578 at the best common DP.
     - Stated in doc/keld.rst, section 9.3: the tables and the worst over DP
       take one DP on every input, as the specification's tables do.
     - doc/keld.rst, section 9.3.
   * - 10.9
     - The shift was the largest signed one
     - low
     - Read in the code: a class whose shifts are all negative would report
       the smallest.
     - Fixed. The class gives the shift of greatest magnitude, with its sign.
     - ClassDerate.ShiftOfGreatestMagnitudeInBothOrders.
   * - 10.10
     - ``--simulate`` was called a direct ratio
     - low
     - Reasoned: it runs the same template with the same α as the table, so
       under the α = DP fault it agrees with the table.
     - Fixed. It prints a simulated ratio, and doc/keld.rst, section 9.3,
       says that it checks the reading rule and that ``keld check derates``
       is the independent check.
     - doc/keld.rst, section 9.3.
   * - 10.11
     - The plan's edge rule was wrong for three-state arcs
     - low
     - Read in the plan text; the code and the Tcl header were right.
     - Fixed in doc/keld.rst, section 9.4.
     - DerateTcl.* (the enable path in OpenSTA).
   * - 10.12
     - No non-unate cell's Tcl mapping is tried
     - low
     - mux2i_1 runs at 25 C only in CI.
     - A unit test on mux2i_1's kit arcs.
     - DerateTcl.NonUnateKitCellTakesTheLargerRatioOnBothEdges.
   * - 10.13
     - The derates had no line in the CI budget
     - low
     - Estimated: about 936 derate transients and 110 in the check, 3 to 4
       minutes on 2 cores, each deck loading the model library in about 6 s.
     - Measured on 2 cores: the derates and their check add about 2 minutes
       to the own checks stage, while the third fault build took the
       sign-off to 15 min 34 s, over its 8 minutes, until the build went
       through ccache. The check keeps one deck a netlist (about 80 of its
       84 core-seconds a cell and corner are model loads).
     - reports/runtime.md, section 7 (CI-2c-DERATE and CI-2c-CCACHE).

11. Review of a three-state output's load
=========================================

Row 11.0 is the fault that the change repairs. One reviewer, given only the
requirement and the plan with its uncommitted code, read the code and ran
nothing; its findings are rows 11.1 to 11.8.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 11.0
     - ebufn_2's tables read at Z's capacitance more load
     - high
     - A-Z rise, 25 C, 0.5 fF: 92.77 against 63.32 ps.
     - Fixed. The capacitor holds the index less Z's capacitance.
     - ``keld check net-load``.
   * - 11.1
     - The check of the fault came last and reads the table by KELD's own
       rule
     - high
     - Z's rise and fall capacitances differ by 0.185 fF at 25 C, about
       1.7 ps, under the 2 ps bound, so no row of the check can see the
       two swapped.
     - The check was built first and failed on all 90 items of the
       unrepaired sample. The edge rule is tested with capacitances 1 fF
       apart. A planted fault is not added, because its build would have to
       characterise ebufn_2 again in the sign-off's faults check.
     - OwnLoadRealNgspice.EachEdgeRunsOnItsOwnCapacitor (each edge against
       a plain deck at its own capacitor, within 0.1%),
       NetLoadCapacitance.RiseTableTakesRiseAndFallTableFall (unequal
       capacitances in both orders).
   * - 11.2
     - Entries under Z's capacitance describe no net of their index
     - medium
     - At both 125 C corners Z's rise and fall capacitances (3.507 and
       3.337 fF at tt_125C_1v80) exceed the first index, 3.2537 fF, and a
       capacitor of zero puts the value at a net of the own capacitance on
       that index.
     - Fixed. Such an entry is the straight line through its run and the
       entry of the first index above the own capacitance, and the
       refinement does not judge a probe under it. The Liberty header says
       so.
     - OwnLoad.EntriesUnderTheOwnCapacitanceAreExtended; the net-load rows
       at 0.3 fF, whose nets lie between the first two index values at the
       125 C corners.
   * - 11.3
     - The plan left out the remade files, reports and path run
     - medium
     - Read in the plan.
     - The sample's committed Liberty, the library, its reports and the
       derates were made again, and the path was run; the commit messages
       give the figures.
     - The commits of the repair.
   * - 11.4
     - The step study does not run the capacitors that production runs
     - medium
     - ebufn_2's divisor 40 was chosen with the index value on Z.
     - Not changed. The step rule scales with each point's own output edge,
       and the study is not run again under this repair.
     - signoff/pending, keld-own:step_study:other_cells.
   * - 11.5
     - The Liberty header did not state the reading
     - low
     - Read in the writer.
     - Fixed. Every file with a three-state cell states it.
     - The committed sample's headers.
   * - 11.6
     - The derate stage ran a reference load under the own capacitance
       without a word
     - low
     - Reasoned: ``derate_points`` refused it, the derate decks did not.
     - Fixed. Both refuse it, naming the cell and arc.
     - Derate decks of ``make derates``.
   * - 11.7
     - The disable check's deck cannot run with no capacitor
     - low
     - Its step comes from the pull resistor and the capacitor alone.
     - Not changed. Its points lie at the middle of the grid, and a point
       whose capacitor would not be positive is refused with its table and
       load.
     - DisableCheckRealNgspice.HandTablesPass.
   * - 11.8
     - No test gives each arc the capacitance of its own corner
     - low
     - Reasoned from the code of ``run_capacitances``.
     - The net-load check reads each corner's Liberty, whose capacitances
       differ by corner, against direct runs at that corner.
     - ``keld check net-load`` at the three sample corners.

12. The clkinv_8 set
====================

No design review was held, because the repair changes one option of one
make target. The row below gives the fault.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 12.0
     - The committed clkinv_8 set held the kit grid alone
     - high
     - tt_125C_1v80 A-Y rise, 0.8863 ns, 0.2203 pF: 0.38266 against
       0.41383 ns.
     - Fixed. make sense-build refines.
     - keld_clkinv8.toml; ``keld check net-load``.
