# Runtime of KELD

The figures below were measured on this project's machine (8 cores, Intel
Xeon at 2.00 GHz, 24 GiB). Times are wall-clock. The specification's limit
for CI is 60 minutes; the architecture budgets under 45 minutes on 2 cores,
and the issue that built this report keeps the CI run under 45 minutes.

## 1. Runs that made the figures

| Run | What was run |
|---|---|
| CI-2c | `.ci/run` on a clean clone of commit 64951fa, with an empty HOME, limited to 2 cores by `taskset -c 0,1`, on 2026-12-20 from 00:01:51 UTC. The other six cores ran the step study at the same time, so the build stage shared memory and disk with it. |
| DECK-1c | Whole-process timing of `ngspice -b` on one pinned core on 2026-12-20, median of 5 runs after one warm-up run, of two decks copied from CI-2c's cache: a clkinv_8 deck of 39 transients and the same deck with its point count set to 0, which loads the kit's models and the netlist and runs nothing. One such pair at tt_025C_1v80 (`.temp 25`) and one at tt_125C_1v80_10y_dp50 (`.temp 125`), the two pairs on two cores at once. |

DECK-1c can be repeated with public tools: copy a deck from `build/cache/*/deck.sp`, point its `.include` at the netlist, make a copy with `let n_points = 0`, and time both with `taskset -c 4 /usr/bin/time -v ngspice -b DECK` in a folder whose `.spiceinit` holds only a comment.

## 2. CI on 2 cores, by stage (CI-2c)

| Stage | Start (UTC) | Time | Budget (architecture, Continuous integration) |
|---|---|---|---|
| install (`make deps`) | 00:01:51 | 8 s | 3 min |
| build and unit tests (`make test`, 276 tests) | 00:01:59 | 2 min 4 s | 4 min |
| CI sample characterisation (`make sample`) | 00:04:03 | 7 min 55 s | 22 min |
| own checks (`make checks`) | 00:11:58 | 1 s | 5 min |
| signoff/pending printed | 00:11:59 | under 1 s | |
| `signoff run signoff/keld.toml`, of which the two fault builds 165 s | 00:11:59 | 2 min 51 s | 8 min |
| whole run (`time` of `.ci/run`) | | 12 min 59 s | under 45 min |

The install stage found every Debian package already present, so 8 s is
the cost of `apt-get update` and a check; on a fresh machine it also
downloads and unpacks the packages, which was not timed. The whole run used
24 min 11 s of user time and 53 s of system time on its 2 cores.

The CI sample is clkinv_8 at tt_025C_1v80, tt_125C_1v80 and
tt_125C_1v80_10y_dp50. Its two runner passes in CI-2c are below; the
progress line counts measurement lines, two a transient (rising and falling
edge) and two a capacitance deck, and the transients are counted from
them.

| Pass | Decks | Transients | What they hold |
|---|---|---|---|
| 0 | 18 | 507 | for each corner the kit's 7 x 7 grid and 120 probes (36 centres and 84 edge midpoints); 3 capacitance decks |
| 1 | 34 | 1023 | the points inserted by the first check and the probes around them |
| total | 52 | 1530 | |

The points inserted by the second check are probes already simulated in
pass 1, so no third run is needed (build/reports/refinement.txt of CI-2c
gives each table's index growth, from 7 x 7 to between 11 x 10 and 14 x 16).

## 3. One model load and one transient (DECK-1c)

| Deck | Medians: load only | 39 transients | Cost of one transient |
|---|---|---|---|
| clkinv_8, tt_025C_1v80 | 7.26 s | 20.38 s | 0.34 s |
| clkinv_8, tt_125C_1v80_10y_dp50 | 6.86 s | 21.84 s | 0.38 s |

The cost of one transient is (whole deck − load only) / 39. The spread
between the fastest and slowest of the 5 runs was wide (6.3 to 8.7 s for the
load only, 18.9 to 26.4 s for the whole deck) while the two pairs ran at
once; the medians are quoted, and the cross-check below is the test of them.

As a cross-check, CI-2c's sample stage at these costs: 52 decks at about 7 s
of model load and 1530 transients at about 0.36 s give 364 + 551 = 915
core-seconds, 458 s on 2 cores, against the 475 s measured.

## 4. Projection for the CI sample of the architecture

Architecture section Continuous integration sets the CI sample to clkinv_8,
ebufn_2 and mux2i_1 at the three corners above: 10 side-state sets a corner
(clkinv_8 1, mux2i_1 6, ebufn_2 3) against clkinv_8's one today. This
projection assumes that every set costs what clkinv_8's set costs in CI-2c
(510 transients a corner over both passes) and that a transient of the
larger cells costs what one of clkinv_8 costs; both are assumptions, since
neither cell has been simulated yet, and mux2i_1 and ebufn_2 have more
devices, so the figure is more likely low than high.

| Sample | Set-corners | Transients | Decks (45 points) | Core-seconds | On 2 cores |
|---|---|---|---|---|---|
| today: clkinv_8 at 3 corners | 3 | 1530 | 52 | 915 | 7.6 min (measured 7 min 55 s) |
| architecture: all three cells at 3 corners | 30 | 15300 | about 340 | 5510 + 2380 = 7890 | about 66 min |
| mux2i_1 and ebufn_2 at tt_025C_1v80 only | 12 | 6120 | about 136 | 2200 + 950 = 3150 | about 26 min |

The whole sample of the architecture does not fit the 22-minute stage
budget, nor with the other stages the 45-minute limit. Cutting mux2i_1 and
ebufn_2 to the one corner with a kit reference, as the architecture
foresees, comes near the stage budget but still above it. About a third of
the cost is model loads, so more transients a deck (points_per_deck in
library.toml) is the next cut to measure; fewer edge probes would save more
but would weaken the refinement check, and is not proposed. The cut is made
and measured when mux2i_1 joins the sample (issue "The four other
combinational cells").
