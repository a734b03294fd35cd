# KELD, Kit for End-of-Life Derates

KELD turns sky130_fd_sc_hd combinational cell netlists into NBTI-aged timing models, because the kit ships no ageing data. It reads the kit's transistor netlists and its shipped tt Liberty header, derives the stress probability of every PMOS, writes fresh and aged netlists, runs ngspice on them and writes Liberty files whose every table comes from its own runs.

## 1. Commands

The two commands below set up a fresh Debian machine (as root) and run the main job, then run the tests.

| Purpose | Command |
|---|---|
| Install what is needed, build, characterise the default sample and write its Liberty | `make deps sample` |
| Run the unit tests | `make test` |

The sample is the CI sample of library.toml. Its Liberty files are written to build/liberty/keld__CORNER.lib and its netlists to build/netlists/CORNER/CELL.sp. Other targets are `make library` (every built cell at every corner), `make checks` (KELD's own checks on the sample) and `make step-study` (the step study, written to build/reports/step_study.md and copied on purpose to reports/step_study.md).

## 2. Tools

KELD needs the following programs on the machine, besides the Debian packages that `make deps` installs (CMake, Eigen, GoogleTest, toml++, CLI11 and OpenSSL).

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| the sky130A kit under $PDK_ROOT | transistor netlists, the tt Liberty header and index grids, the combined device models |
| OpenSTA (`sta`) | reads the written Liberty in the tests |
| `signoff` | the project's sign-off of the written Liberty against fresh ngspice runs |

The sign-off is run as `signoff run signoff/keld.toml` after `make sample`. Only its last line SIGNOFF PASS means signed off. What is not built or not met yet stands in signoff/pending, one row each with its reason, and CI prints that list.

## 3. Layout

The repository is laid out by stage, as described in doc/keld.rst. The assumed ageing parameters are in params/nbti_assumed.toml, and every report and aged Liberty names that file, its hash and the line "Kv, ξ1, ξ2, C and te are assumed, not taken from the paper".
