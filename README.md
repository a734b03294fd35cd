# KELD, Kit for End-of-Life Derates

KELD turns sky130_fd_sc_hd combinational cell netlists into NBTI-aged timing models, because the kit ships no ageing data. It reads the kit's transistor netlists and its shipped tt Liberty header, derives the stress probability of every PMOS, writes fresh and aged netlists, runs ngspice on them and writes Liberty files whose every table comes from its own runs.

## 1. Commands

The two commands below set up a fresh Debian machine (as root) and run the main job, then run the tests.

| Purpose | Command |
|---|---|
| Install what is needed, build, characterise the default sample and write its Liberty | `make deps sample` |
| Run the unit tests | `make test` |

The sample is the CI sample of library.toml (clkinv_8 and mux2i_1 at tt_025C_1v80, tt_125C_1v80 and tt_125C_1v80_10y_dp50). Its Liberty files are written to build/liberty/sample/keld__CORNER.lib (section 4) and its netlists to build/netlists/CORNER/CELL.sp. The other targets are listed below. Every run writes under build/, and a committed copy is made only by the targets marked as copying.

| Target | What it does |
|---|---|
| `make library` | every cell of library.cells at every corner, written to build/liberty/keld__CORNER.lib, each file then mapped by Yosys (adder4) |
| `make library-reports` | `signoff run signoff/keld_library.toml` on the library, then build/reports/library.md, build/reports/kit_comparison.md and its histograms, copied to reports/ |
| `make checks` | KELD's own checks on the sample, with the clkinv_8 set of `make sense-build` for the sense check |
| `make map LIB=FILE` | Yosys maps the design that the Liberty's cells build into build/map/FOLDER/NAME (doc/mapping.rst) |
| `make map-ci` | `make map` on every Liberty that CI writes |
| `make liberty-samples` | copies the sample's and the clkinv_8 set's Liberty files to liberty/ |
| `make step-study` | the step study, written to build/reports/step_study.md and copied to reports/ |
| `make robustness` | bad inputs tried on the built keld with ngspice, written to build/reports/robustness.md and copied to reports/ |

## 2. Tools

KELD needs the following programs on the machine, besides the Debian packages that `make deps` installs (CMake, Eigen, GoogleTest, toml++, CLI11, OpenSSL, nlohmann/json and Python's matplotlib).

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| the sky130A kit under $PDK_ROOT | transistor netlists, the tt Liberty header and index grids, the combined device models |
| OpenSTA (`sta`) | reads the written Liberty in the tests |
| Yosys 0.69 | maps designs/ onto every written Liberty (scripts/map_design.sh) |
| `signoff` | the project's sign-off of the written Liberty against fresh ngspice runs |

The sign-off is run as `signoff run signoff/keld.toml` after `make sample` and `make checks` (the CI sample, with the committed Liberty samples in liberty/ compared with CI's files), and as `signoff run signoff/keld_library.toml` after `make library` (every cell at every corner). Only its last line SIGNOFF PASS means signed off. What is not built or not met yet stands in signoff/pending, one row each with its reason, and CI prints that list.

## 3. Layout

The repository is laid out by stage, as described in doc/keld.rst. The assumed ageing parameters are in params/nbti_assumed.toml, and every report and aged Liberty names that file, its hash and the line "Kv, ξ1, ξ2, C and te are assumed, not taken from the paper".

## 4. Adding a cell

A cell is added by listing its full kit name (sky130_fd_sc_hd__nand2_2, for example) in library.cells of library.toml. The next `make library` characterises it at every corner. A new cell must meet the following conditions, and `keld characterise` stops with a message naming the cell when one is not met.

1. The kit must hold the cell's transistor netlist and its cell in the tt Liberty, because the pins, functions, arcs and index grids are read from them.
2. Every timing group must be combinational and positive or negative unate, and its sense must follow the cell's function. A pin that is non-unate in the function needs one group of each sense, as the kit writes it, and every group needs at least one side state that moves the output with its sense.
3. The switch-level evaluation of the netlist must agree with the Liberty function in every input state. At the aged corners the α of every PMOS comes from this stress analysis, with every input at the scenario's data probability.

`make checks` compares α with the cases in tests/cases/stress only for the cells that have a case file there. A cell that KELD cannot build yet is left out of library.cells and stands in signoff/pending with its reason.

Only a run on the whole of library.cells writes the library's own files. A run given `--sample` or `--cells` writes its Liberty to a folder of its own, named by the options alone, so that a subset never replaces the library's files and a reader finds a set's files whatever library.cells lists. The folders are given in the table below.

| Options of the run | Liberty files |
|---|---|
| neither `--sample` nor `--cells` (`make library`) | build/liberty/keld__CORNER.lib |
| `--sample` (`make sample`) | build/liberty/sample/keld__CORNER.lib |
| `--cells o21ai_1 nand2_2` | build/liberty/nand2_2+o21ai_1/keld__CORNER.lib, the short names sorted and joined by + |

A set whose joined name would be longer than 100 characters is named "cells-" and the first 12 digits of its SHA-256. Such a run prints a line naming its folder and the library files that it leaves as they are, and its refinement report goes to build/reports/SET/refinement.txt. The unit tests of `make test` do not depend on which cells library.toml lists, because they check the committed file only for what every valid configuration holds.
