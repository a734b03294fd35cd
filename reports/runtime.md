# Runtime of KELD

The figures below were measured on this project's machine (8 cores, Intel
Xeon at 2.00 GHz, 24 GiB). Times are wall-clock, and core-seconds are the
user and system time that `/usr/bin/time -v` gives for keld and every ngspice
it ran. The specification's limit for CI is 60 minutes; the architecture
budgets under 45 minutes on 2 cores.

## 1. Runs that made the figures

| Run | What was run |
|---|---|
| SAMPLE-OLD | `keld characterise --sample -j 2` of commit f129386 (alterparam and reset between points, settle limit 0.5% of VDD, 45 points a deck), in a fresh clone with an empty cache, limited to 2 cores by `taskset -c 0,1`, on 2026-12-20 from 05:06 UTC with no other run on the machine. |
| SAMPLE-NEW | The same for this change (alter, no reset, the window and step of reports/step_study.md, settle limit 0.1% of VDD, 150 points a deck), on cores 0 and 1 right after SAMPLE-OLD ended, with no other run on the machine. |
| DECK-SIZE | The same for this change with points_per_deck 45, 90, 150 and 300, the four runs at once on cores 0-1, 2-3, 4-5 and 6-7, from 04:58 UTC. |
| CI-2c | `.ci/run` on a clean clone of commit 64951fa, with an empty HOME, limited to 2 cores, on 2026-12-20 from 00:01:51 UTC (the stage table of section 5). |

The progress line counts measurement lines, two a transient (rising and
falling edge) and two a state of a capacitance deck, and the transients
below are counted from them. A deck is one model load.

## 2. Side by side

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

SAMPLE-OLD took 1210 core-seconds where CI-2c's sample stage took about
915 for the same work on another day, so the machine's speed varied between
those runs by about a third. The two runs above ran one after the other with
nothing else on the machine, and their ratio is the figure that counts.

## 3. Points a deck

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
transients), against about 7 s and 0.36 s for the decks of CI-2c. 300 points
a deck saves 34 more core-seconds, but each pass then holds as few decks as
the CI sample has corners and sides, so the last deck of a pass runs alone
and the wall time grows. 150 gives the shortest wall time on 2 cores and is
the value in library.toml.

## 4. Projection for the next cells

The architecture's CI sample is clkinv_8, mux2i_1 and ebufn_2 at the three
corners of the sample: 10 side-state sets a corner (clkinv_8 1, mux2i_1 6,
ebufn_2 3) and six input pins (1, 3 and 2). The projection assumes that every
set costs what clkinv_8's set costs (510 transients a corner over both passes
and five arc decks at 150 points) and that a transient of the larger cells
costs what one of clkinv_8 costs. Neither cell has been simulated yet, and
both have more devices, so the figures are more likely low than high. They
are given at the costs of section 3 and, in brackets, scaled by 1.29 to
SAMPLE-NEW's whole run (472.3 against 365 core-seconds from the line).

| Sample | Set-corners | Transients | Model loads | Core-seconds | On 2 cores |
|---|---|---|---|---|---|
| today: clkinv_8 at 3 corners | 3 | 1530 | 18 | 365 (472 measured) | 3.0 min (4.0 min measured) |
| architecture: all three cells at 3 corners | 30 | 15300 | 150 + 18 = 168 | 3550 (4590) | 30 min (38 min) |
| proposed: clkinv_8 at 3 corners, mux2i_1 and ebufn_2 at tt_025C_1v80 | 12 | 6120 | 60 + 8 = 68 | 1430 (1840) | 12 min (15 min) |

The whole architecture sample does not fit the 22-minute stage budget. The
proposed cut keeps clkinv_8 at its three corners, which the sense check and
the faults need, and adds mux2i_1 and ebufn_2 at tt_025C_1v80, the corner at
which the sign-off compares with the kit's tables. It needs a sample whose
corners can differ by cell in library.toml. The fault builds would then
characterise clkinv_8 alone at the two 125 C corners on the kit's grid (four
decks and 98 transients, about 45 core-seconds a fault besides rebuilding
keld), so the signoff stage stays near CI-2c's 3 minutes and the other
cells' arcs checks add their own simulations. With the 2 minutes of the build
and unit tests, .ci/run would take about 20 to 25 minutes on 2 cores, under
45. The cut is made and measured when mux2i_1 and ebufn_2 join the sample.

## 5. CI on 2 cores, by stage (CI-2c)

The stages of CI-2c, on commit 64951fa before the repairs, are below. They
remain the last timed CI run on 2 cores. The sample stage now costs about
half of its figure (section 2).

| Stage | Start (UTC) | Time | Budget (architecture, Continuous integration) |
|---|---|---|---|
| install (`make deps`) | 00:01:51 | 8 s | 3 min |
| build and unit tests (`make test`, 276 tests) | 00:01:59 | 2 min 4 s | 4 min |
| CI sample characterisation (`make sample`) | 00:04:03 | 7 min 55 s | 22 min |
| own checks (`make checks`) | 00:11:58 | 1 s | 5 min |
| signoff/pending printed | 00:11:59 | under 1 s | |
| `signoff run signoff/keld.toml`, of which the two fault builds 165 s | 00:11:59 | 2 min 51 s | 8 min |
| whole run (`time` of `.ci/run`) | | 12 min 59 s | under 45 min |

The install stage found every Debian package already present, so 8 s is the
cost of `apt-get update` and a check; on a fresh machine it also downloads
and unpacks the packages, which was not timed.
