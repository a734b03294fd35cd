# Runtime of KELD

The figures below were measured on this project's machine (8 cores, Intel
Xeon at 2.00 GHz, 24 GiB). Times are wall-clock. Core-seconds are either the
user and system time that `/usr/bin/time -v` gives for keld and every ngspice
it ran, or the ngspice processor time that keld writes to
build/reports/cost.md (build/reports/SET/cost.md for a set; cost.txt before
the deck-kinds repair), by corner and cell. The specification's limit for CI is 60 minutes, and the architecture
budgets under 45 minutes on 2 cores.

## 1. Runs that made the figures

The runs below made the figures of sections 2 to 5. Each point is two
transients, a rising and a falling input edge, each from its own DC
operating point (doc/keld.rst, section 5).

| Run | What was run |
|---|---|
| CI-2c | `.ci/run` on a clean clone of commit b9ab225, with an empty HOME, limited to cores 0 and 1 by `taskset`, on 2026-12-20 from 11:09:36 to 11:42:03 UTC. LIB-8c ran on cores 2 to 7 at the same time, and a design review's ngspice runs (at most two at a time) were not held to any cores. |
| LIB-8c | `keld characterise -j 8` (the characterisation of `make library`) at commit b9ab225 in the project's checkout with an empty cache, from 10:06:01 to 11:58:32 UTC. Its eight workers could use all 8 cores until 11:08 and cores 2 to 7 after, when CI-2c took cores 0 and 1, and the design review's runs shared the machine throughout. |
| LIB-2c-25C | `keld characterise --corners tt_025C_1v80 -j 2`, the library's five cells at one corner, in the clean clone of CI-2c (commit b9ab225) with its cache removed, limited to cores 0 and 1, from 11:44:27 to 12:50:10 UTC. LIB-8c (to 11:58), a CI run and a step study on cores 2 to 7 and the design review's runs shared the machine. |
| CI-2c-EBUF | `.ci/run` on a clean clone of commit d62d683, whose sample adds ebufn_2 to clkinv_8 and mux2i_1 at all three corners, with an empty HOME, limited to cores 6 and 7 by `taskset`, on 2026-12-20 from 17:16:41 to 17:50:32 UTC. LIB-6c ran on the other cores. |
| CI-2c-CUT | The same for commit 542ae02, whose sample runs mux2i_1 at tt_025C_1v80 only, from 18:06:44 to 18:29:59 UTC, on cores 6 and 7. LIB-6c ran on cores 0 to 5 until 18:22. |
| LIB-6c | `keld characterise -j 6` (the characterisation of `make library`, six cells at six corners) at commit 87f4736 in a fresh clone with an empty cache, from 16:59:37 UTC for 4973 s. Its workers could use every core for the first minutes and were held to cores 0 to 5 after, while CI-2c-EBUF and CI-2c-CUT ran on cores 6 and 7 and other builds and tests shared the machine. |

## 2. CI on 2 cores, by stage

The stages of CI-2c are below. The run ended SIGNOFF PASS (liberty 30/30,
logic 6/6, arcs 132/132, reference 1/1, faults 2/2) with 375 unit tests
passed.

| Stage | Start (UTC) | Time | Budget (architecture, Continuous integration) |
|---|---|---|---|
| install (`make deps`) | 11:09:36 | 4 s | 3 min |
| build and unit tests (`make test`, 375 tests) | 11:09:40 | 4 min 56 s | 4 min |
| CI sample characterisation (`make sample`) | 11:14:36 | 21 min 30 s | 22 min |
| own checks (`make checks`, with the clkinv_8 set of `make sense-build`) | 11:36:06 | 30 s | 5 min (with Yosys) |
| Yosys mapping (`make map-ci`, five files) | 11:36:36 | 1 s | |
| `signoff run signoff/keld.toml`, of which the two fault builds 316 s | 11:36:37 | 5 min 26 s | 8 min |
| whole run (`time` of `.ci/run`) | | 32 min 27 s | under 45 min |

The install stage found every Debian package present, so 4 s is the cost of
`apt-get update` and a check. The build and unit tests took 56 s over their
stage budget, of which 43 s were the tests (three of them run ngspice on the
kit's cells). The whole run holds the 45-minute budget with 12.5 minutes to
spare.

## 3. The CI sample

The CI sample is the architecture's sample less ebufn_2, which comes with
its own issue: clkinv_8 and mux2i_1 at tt_025C_1v80, tt_125C_1v80 and
tt_125C_1v80_10y_dp50, with no corner cut. CI-2c's build/reports/sample/cost.txt
gives its cost by corner and cell below (94 decks, 2 workers, 1288.9 s of
keld's own wall time).

| Corner | clkinv_8 decks | clkinv_8 core-seconds | mux2i_1 decks | mux2i_1 core-seconds |
|---|---|---|---|---|
| tt_025C_1v80 | 6 | 174.7 | 26 | 609.4 |
| tt_125C_1v80 | 6 | 147.3 | 25 | 549.1 |
| tt_125C_1v80_10y_dp50 | 6 | 168.4 | 25 | 627.7 |
| whole sample | 18 | 490.4 | 76 | 1786.2 |

The sample stage took 21 min 30 s against its budget of 22 minutes, so the
sample held with no room for ebufn_2. The fault builds characterise clkinv_8
alone at the two 125 C corners (`make sense-build`, on the kit's grid alone
in this run, refined since the clkinv_8 set's repair, section 8), and the
sense check reads those files, so the faults' cost does not grow with the
sample.

### 3.1 The sample with ebufn_2, and its cut

With ebufn_2 at all three corners beside clkinv_8 and mux2i_1, CI-2c-EBUF's
sample stage took 22 min 16 s (17:21:56 to 17:44:12), over its budget of 22
minutes, so the sample takes the cut that the architecture's section on
continuous integration gives: mux2i_1 runs at tt_025C_1v80 only, and
ebufn_2 at tt_025C_1v80 and at tt_125C_1v80_10y_dp50 with its fresh twin
([sample.corners_of] in library.toml). The 125 C files then hold clkinv_8
and ebufn_2 and map the inverter chain with a three-state output, and the
sign-off of the sample has two configurations, signoff/keld.toml at the kit
reference and signoff/keld_125c.toml at the 125 C corners. The ngspice
processor time of both samples, from each run's
build/reports/sample/cost.md, is below in core-seconds.

| Corner | clkinv_8 | mux2i_1, whole | mux2i_1, cut | ebufn_2 |
|---|---|---|---|---|
| tt_025C_1v80 | 133.0 and 117.3 | 515.9 | 481.0 | 223.4 and 217.0 |
| tt_125C_1v80 | 110.4 and 117.5 | 436.6 | not run | 289.2 and 265.0 |
| tt_125C_1v80_10y_dp50 | 130.0 and 108.8 | 483.7 | not run | 255.7 and 250.8 |
| whole sample | 2578.0 in 150 decks (CI-2c-EBUF) | | 1557.3 in 100 decks (CI-2c-CUT) | |

Each pair is CI-2c-EBUF's figure, then CI-2c-CUT's. The stages of CI-2c-CUT
are below; the run ended SIGNOFF PASS for both configurations (keld:
liberty 13/13, rebuilt 5/5, logic 3/3, reference 1/1, arcs 62/62, faults
2/2; keld-125c: liberty 20/20, logic 4/4, arcs 54/54) with 454 unit tests
passed.

| Stage | CI-2c-EBUF | CI-2c-CUT | Budget |
|---|---|---|---|
| build and unit tests | 5 min 12 s | 4 min 42 s | 4 min |
| CI sample characterisation | 22 min 16 s | 13 min 28 s | 22 min |
| own checks, Yosys mapping | 48 s | 36 s | 5 min |
| sign-off (with the two fault builds) | 5 min 32 s | 4 min 25 s | 8 min |
| whole run | 33 min 51 s | 23 min 14 s | under 45 min |

The cut saved 1020.7 of 2578.0 ngspice core-seconds (40%) and 8 min 48 s of
the stage's wall time. The build and unit tests stay over their own stage
budget, as in CI-2c, and the whole run holds its budget with 21 minutes to
spare. Since the repair of runs that own their files, the sample and the
clkinv_8 set of the sense check write netlists of their own, so their
decks no longer share cache entries; `make sense-build` now runs its
clkinv_8 decks anew within the own checks stage.

## 4. make library on the full core count, by cell and corner

LIB-8c characterised every cell at every corner in 6750 s (1 h 52 min 30 s)
of wall time, with 35,569 s of user time and 1,104 s of system time. Its
build/reports/cost.txt gives the ngspice processor time below, in
core-seconds, 36,430 in all. The 15 capacitance decks of tt_025C_1v80 were
cache hits left by an earlier trial run of the same decks, so that corner's
figures lack them (about 1 core-second each).

| Cell | tt_025C_1v80 | tt_085C_1v80 | tt_125C_1v80 | tt_025C_1v80_10y_dp50 | tt_085C_1v80_10y_dp50 | tt_125C_1v80_10y_dp50 | All corners |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 153 | 145 | 123 | 173 | 168 | 159 | 922 |
| nor4_4 | 1553 | 1561 | 1434 | 2121 | 1835 | 1840 | 10344 |
| a2bb2o_2 | 865 | 718 | 639 | 1075 | 961 | 689 | 4947 |
| mux2i_1 | 614 | 520 | 563 | 662 | 593 | 796 | 3748 |
| fa_1 | 2559 | 2433 | 2236 | 2973 | 2868 | 3402 | 16470 |
| all cells | 5742 | 5377 | 4994 | 7004 | 6426 | 6886 | 36430 |

The cost of a point differs by cell as below. A point is both edges at one
side state, slew and load. The points include the probes between grid
points and the points that the first refinement pass added. The second pass
inserted only earlier probes, so it ran no deck.

| Cell | Side states a corner | Decks | Points | Core-seconds a point |
|---|---|---|---|---|
| clkinv_8 | 1 | 36 | 3108 | 0.296 |
| nor4_4 | 4 | 144 | 12750 | 0.811 |
| a2bb2o_2 | 12 | 140 | 14541 | 0.340 |
| mux2i_1 | 6 | 152 | 15378 | 0.244 |
| fa_1 | 18 | 259 | 27714 | 0.594 |

fa_1 takes 45% of the library's time, because it has 18 side states at
each corner and its transients are the slowest but one. nor4_4 costs the
most a point (it has 32 devices). The aged corners cost 20% (85 C), 22%
(25 C) and 38% (125 C) more than their fresh twins.

### 4.1 The library with ebufn_2

LIB-6c characterised the six cells at every corner with the deck of the
deck-kinds repair, in 4973 s of keld's own wall time on 6 workers. Its
build/reports/cost.md gives the ngspice processor time below, in
core-seconds, 28,815 in all over 841 decks. Its workers shared the machine
with the CI runs and builds of section 1, so its figures are not those of
an idle machine and are not compared with LIB-8c's.

| Cell | tt_025C_1v80 | tt_085C_1v80 | tt_125C_1v80 | tt_025C_1v80_10y_dp50 | tt_085C_1v80_10y_dp50 | tt_125C_1v80_10y_dp50 | All corners |
|---|---|---|---|---|---|---|---|
| clkinv_8 | 132 | 115 | 110 | 111 | 135 | 110 | 712 |
| nor4_4 | 1308 | 1180 | 1072 | 1396 | 1398 | 1099 | 7452 |
| a2bb2o_2 | 642 | 529 | 481 | 812 | 738 | 569 | 3770 |
| mux2i_1 | 401 | 420 | 434 | 524 | 444 | 503 | 2727 |
| fa_1 | 2047 | 2064 | 1923 | 2291 | 2232 | 2138 | 12694 |
| ebufn_2 | 220 | 255 | 238 | 226 | 254 | 267 | 1459 |
| all cells | 4749 | 4562 | 4258 | 5358 | 5202 | 4686 | 28815 |

ebufn_2 costs 5% of the library: its enable and disable arcs have one
transient a point, and its combinational arc one side state.

## 5. make library on 2 cores

LIB-2c-25C characterised the five cells at tt_025C_1v80 on 2 cores in
3943 s of keld's own wall time (1 h 5 min 43 s for the command, 6806 s of
user and 210 s of system time). Its cost.txt and LIB-8c's give the
core-seconds of that corner below. The same decks ran in both; LIB-8c's
capacitance decks were cache hits.

| Cell | LIB-2c-25C core-seconds | LIB-8c core-seconds | Ratio |
|---|---|---|---|
| clkinv_8 | 182.2 | 153.1 | 1.19 |
| nor4_4 | 2026.2 | 1552.6 | 1.31 |
| a2bb2o_2 | 1223.7 | 864.6 | 1.42 |
| mux2i_1 | 644.2 | 613.5 | 1.05 |
| fa_1 | 2917.1 | 2558.6 | 1.14 |
| all cells | 6993.4 | 5742.4 | 1.22 |

The 2-core run took 1.22 times LIB-8c's core-seconds for the same decks.
Both runs shared the machine with other runs (section 1), so neither is the
cost on an idle machine. The 2-core run's wall time is 0.564 of its
core-seconds (3943 s for 6993), close to the half that two busy workers
give.

The whole of `make library` was not run on 2 cores. At LIB-2c-25C's
0.564 s of wall time per core-second, the 36,430 core-seconds of LIB-8c
would take about 5 h 42 min on 2 cores, and at LIB-2c-25C's own core cost,
1.22 times LIB-8c's, about 7 hours. The full run on 2 cores stands in
signoff/pending. LIB-8c's 6750 s on 8 workers (6 cores for its last 50
minutes) is 0.185 of its core-seconds.

## 6. Earlier runs: the cost of a point

The runs below were made on the deck of the cost repair, which ran both
edges of a point in one transient, on clkinv_8 alone. They fixed the use of
`alter` without `reset`, the PWL ramps and 150 points a deck, which the
single-edge deck keeps.

| Run | What was run |
|---|---|
| SAMPLE-OLD | `keld characterise --sample -j 2` of commit f129386 (alterparam and reset between points, settle limit 0.5% of VDD, 45 points a deck), in a fresh clone with an empty cache, limited to 2 cores by `taskset -c 0,1`, on 2026-12-20 from 05:06 UTC with no other run on the machine. |
| SAMPLE-NEW | The same for the cost repair (alter, no reset, the window and step of the step study, settle limit 0.1% of VDD, 150 points a deck), on cores 0 and 1 right after SAMPLE-OLD ended, with no other run on the machine. |
| DECK-SIZE | The same with points_per_deck 45, 90, 150 and 300, the four runs at once on cores 0-1, 2-3, 4-5 and 6-7, from 04:58 UTC. |

In these runs the progress line counted measurement lines, two a transient
(rising and falling edge) and two a state of a capacitance deck, and the
transients below are counted from them. A deck is one model load.

### 6.1 Side by side

The table below gives SAMPLE-OLD and SAMPLE-NEW by pass. Both ran the same
1530 transients, because both refinement passes inserted the same points
(the two build/reports/sample/refinement.txt files are identical).
SAMPLE-NEW's progress line gives the processor time of its ngspice runs for
each pass. SAMPLE-OLD's runner does not, so its core-seconds by pass are
estimated as twice the pass's wall time, which adds up to 1242 against the
1210 measured for the whole run.

| Pass | Transients | Model loads, old | Model loads, new | Wall, old | Wall, new | Core-seconds, old | Core-seconds, new |
|---|---|---|---|---|---|---|---|
| 0 | 507 and 3 capacitance decks | 18 | 9 | 215.7 s | 97.6 s | about 431 (estimated) | 192 (ngspice) |
| 1 | 1023 | 34 | 9 | 405.6 s | 141.2 s | about 811 (estimated) | 279 (ngspice) |
| whole run | 1530 | 52 | 18 | 621.4 s | 238.9 s | 1210.1 measured | 472.3 measured |

SAMPLE-NEW used 0.39 times the core-seconds of SAMPLE-OLD (472.3 against
1210.1) and 0.38 times its wall time, within the goal of at most half.
Every table value of the three Liberty files of SAMPLE-NEW lies within 0.2%
or 0.05 ps, whichever is larger, of SAMPLE-OLD's. The largest changes, as
shares of that limit, are 0.327 at tt_025C_1v80 (a fall_transition entry,
0.74398 to 0.744466 ns, +0.065%), 0.281 at tt_125C_1v80 (a rise_transition
entry, 0.71437 to 0.713969 ns) and 0.265 at tt_125C_1v80_10y_dp50 (a
rise_transition entry, 0.030364 to 0.0303801 ns). The pin capacitances are
equal to every printed digit. The grids are those of the kit and of the
same insertions.

SAMPLE-OLD took 1210 core-seconds where the sample stage of the CI run of
commit 64951fa took about
915 for the same work on another day, so the machine's speed varied between
those runs by about a third. The two runs above ran one after the other with
nothing else on the machine, and their ratio is the figure that counts.

### 6.2 Points a deck

The DECK-SIZE runs below fixed points_per_deck at 150. They ran four at once,
so each is slower than it would be alone (SAMPLE-NEW, alone, took 472
core-seconds where the 150-point run took 364).

| points_per_deck | Model loads | Wall on 2 cores | Core-seconds |
|---|---|---|---|
| 45 | 52 | 324.6 s | 633.9 |
| 90 | 25 | 205.5 s | 402.8 |
| 150 | 18 | 185.9 s | 364.3 |
| 300 | 12 | 191.5 s | 329.9 |

A least-squares line through the four runs gives 7.75 core-seconds a model
load and 0.147 core-seconds a transient (225 core-seconds for the 1530
transients), against about 7 s and 0.36 s for the decks of the CI run of
commit 64951fa. 300 points
a deck saves 34 more core-seconds, but each pass then holds as few decks as
the CI sample has corners and sides, so the last deck of a pass runs alone
and the wall time grows. 150 gives the shortest wall time on 2 cores and is
the value in library.toml.


## 7. Derates

The runs below measured the derate stage and its check. They ran on this
session's machine, whose processor reads as AMD EPYC (8 cores, 24 GiB), so
their figures are compared with each other only, not with the runs above.

| Run | What was run |
|---|---|
| DERATE-LIB | `keld derates -j 5` on the library's six cells at the three aged corners, on the working tree that became commit 9b41517, with an empty cache for these decks, limited to cores 0 to 4, from 21:05:24 UTC for 9 min 46 s. Helpers' builds and tests ran on cores 6 and 7. |
| CHECK-LIB | `keld check derates` on the library at commit 03d37e8, cores 0 to 5, from 21:29:43 UTC for 6 min 33 s, while CI-2c-DERATE ran on cores 6 and 7. |
| CI-2c-DERATE | `.ci/run` on a clean clone of commit 03d37e8, with an empty HOME, limited to cores 6 and 7 by `taskset`, from 21:30:38 to 22:08:41 UTC. CHECK-LIB and other builds ran on cores 0 to 5. |
| CI-2c-CCACHE | The same for commit 08e6bbf, which builds through ccache with its cache in build/ccache, from 22:12:55 to 22:36:45 UTC, on cores 6 and 7. Four step studies in another clone ran on cores 0 to 5 until 22:24. |
| DECK-PAIR | One derate deck of clkinv_8 at 125 C (78 offset sets, 156 transients) against one deck of the derate check (one netlist, 2 transients), each run three times after a warm-up by `ngspice -b` alone, timed from outside the process, in turn, pinned to core 0, at 21:57 UTC while CI-2c-DERATE ran on cores 6 and 7. |

`make derate-reports` at commit f03c603 found every deck of DERATE-LIB and CHECK-LIB and the three first-order sweeps in the cache (75, 252 and 3 hits), so the deck text of those runs was that of the code then committed. reports/derates.md was made again after the three-state load repair (section 8) and no longer holds their figures.

The library's derate decks took 2369 ngspice core-seconds in 75 decks
(20,592 measurement lines) in DERATE-LIB, about a twelfth of LIB-6c's
characterisation (section 4.1, on the other machine). CHECK-LIB took 2276
core-seconds in 252 decks, one a netlist: six cells at three aged corners
and 14 scenarios each. In DECK-PAIR the derate deck's median was 17.9 s of
processor time and the check's deck 7.1 s, a ratio of 2.53, so loading the
model library costs about 6 s of each deck and a transient about 0.08 s.
Fourteen check decks of one cell at one corner thus cost about 84 s, of
which about 80 s is model loads; one deck a cell would cost about a tenth
of that, and is not built.

The stages of the two CI runs are below, against the architecture's budget.
Both ended SIGNOFF PASS for both configurations (keld: liberty 13/13,
rebuilt 5/5, reference 1/1, logic 3/3, arcs 62/62, faults 3/3; keld-125c:
liberty 20/20, logic 4/4, arcs 54/54), with 568 unit tests passed and one
listed miss skipped.

| Stage | CI-2c-DERATE | CI-2c-CCACHE | Budget |
|---|---|---|---|
| install | 3 s | 3 s | 3 min |
| build and unit tests | 7 min 21 s | 6 min 39 s | 4 min |
| CI sample characterisation | 11 min 54 s | 11 min 52 s | 22 min |
| own checks with the derates, Yosys mapping | 3 min 11 s | 2 min 52 s | 5 min |
| sign-off (with the three fault builds) | 15 min 34 s | 2 min 24 s | 8 min |
| whole run | 38 min 3 s | 23 min 50 s | under 45 min |

In the own checks stage the sample's derates took 46 ngspice core-seconds
(4 decks) and the clkinv_8 set's 13 (1 deck), and the sample's derate check
194 (28 decks). The sign-off's faults took 924 s: each fault copy rebuilt
keld from nothing on one core (`cmake --build -j 1`), because a copy in
another folder reconfigures its build, and the sources now include the
derate stage and its check. CI-2c-CCACHE builds through ccache with the
cache copied with the build folder, so a fault copy recompiles only the
files that its patch changes (a trial fault build of alpha_as_dp on one
core recompiled 1 of 69 files and took 54 s with its sense build), and its
three faults took 137 s. The build and unit tests stay over their stage
budget, which stands in signoff/pending; the whole run holds its budget
with 21 minutes to spare.

## 8. The three-state load repair and the refined clkinv_8 set

The runs below measured CI after ebufn_2's decks began to leave Z's own
capacitance off the capacitor and `make sense-build` began to refine the
clkinv_8 set. They ran on the machine of section 7, which other runs shared,
so their stage times are upper figures.

| Run | What was run |
|---|---|
| SENSE-2J | `make sense-build JOBS=2` in the project's checkout at the code of commit 19c6a7d, on 2026-12-21 at about 08:47 UTC, while a library characterisation ran with 5 workers. |
| CI-3c-LOAD | `.ci/run` on a clean clone of commit 1c9d43d, with an empty HOME, limited to cores 5 to 7 by `taskset`, from 08:44:25 to 09:12:50 UTC, while a library characterisation ran with 5 workers on any core. |
| CI-2c-SET | `.ci/run` on a clean clone of commit 63157ba, with an empty HOME, limited to cores 6 and 7, from 09:55:24 to 10:34:36 UTC. A library sign-off and `make derate-reports` with 4 workers ran on any core until 10:18. |

The stages of both CI runs are given in the table below.

| Stage | CI-3c-LOAD | CI-2c-SET |
|---|---|---|
| install | 4 s | 6 s |
| build and unit tests | 7 min 8 s | 8 min 41 s |
| CI sample characterisation | 13 min 59 s | 19 min 28 s |
| own checks with the derates, Yosys mapping | 4 min 34 s | 6 min 46 s |
| sign-off (three configurations in CI-2c-SET, with the three fault builds) | 2 min 40 s | 4 min 11 s |
| whole run | 28 min 25 s | 39 min 12 s |

SENSE-2J took 2 min 14 s and 218.5 ngspice core-seconds in 12 decks, of
which the 2 capacitance decks were cache hits. Each of the three fault
builds runs `make sense-build` in its copy, and the faults check took 238 s
in CI-2c-SET. CI-2c-SET ended within 60 minutes with the refined set and the
third sign-off configuration, though it shared the machine with the
library's derates for its first 23 minutes, and its sample stage ran 7 min
36 s longer than in CI-2c-CCACHE (section 7).
