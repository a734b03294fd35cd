# KELD, Kit for End-of-Life Derates

KELD turns sky130_fd_sc_hd combinational cell netlists into NBTI-aged timing models, because the kit ships no ageing data. It reads the kit's transistor netlists and its shipped tt Liberty header, derives the stress probability of every PMOS, writes fresh and aged netlists, runs ngspice on them and writes Liberty files whose every table comes from its own runs.

## 1. Before the two commands

The tools below must already be installed, because no Debian package gives them. The versions are the ones that KELD is run with on the project's machine.

| Tool | Version used | Use |
|---|---|---|
| ngspice | ngspice-45 | every simulation, one thread a run |
| sky130A kit, under `$PDK_ROOT` | the kit in /opt/pdk | transistor netlists, the tt Liberty header and index grids, the combined device models |
| OpenSTA (`sta`) | 3.1.0 | reads the written Liberty in the tests and in the sign-off |
| Yosys | 0.69 | maps designs/ onto every written Liberty (scripts/map_design.sh) |
| `signoff` | 1.6c | the project's sign-off of the written Liberty against fresh ngspice runs |

`PDK_ROOT` must be exported and name the folder that holds sky130A (`export PDK_ROOT=/opt/pdk` on the project's machine), and `ngspice`, `sta`, `yosys` and `signoff` must be on `PATH`. The commands run as root, because `make deps` installs Debian packages.

## 2. Commands

The two commands below set up a Debian machine that has the tools of section 1 and run the main job, then run the tests.

| Purpose | Command |
|---|---|
| Install the Debian packages, build, characterise the CI sample and write its Liberty, then its derate tables, scalar derates and OpenSTA Tcl | `make deps sample derates` |
| Build and run the unit tests | `make test` |

`make deps` installs CMake, a C++17 compiler, ccache, Eigen, GoogleTest, toml++, CLI11, OpenSSL, nlohmann/json and Python's matplotlib. The build uses ccache when it is installed, with its cache in build/ccache, so that a copy of the checkout elsewhere (a planted fault's) recompiles only the files that differ. The sample is the CI sample of library.toml: clkinv_8 and ebufn_2 at tt_025C_1v80, tt_125C_1v80 and tt_125C_1v80_10y_dp50, and mux2i_1 at tt_025C_1v80 only, because the whole sample overran its budget on 2 cores ([sample.corners_of] in library.toml, reports/runtime.md). From an empty cache, `make sample` took 13 min 28 s on 2 cores (the sample stage of the run CI-2c-CUT of reports/runtime.md), and the whole of .ci/run 23 min 14 s. A later run reuses the cache under build/cache and takes seconds. `JOBS=N` sets the number of ngspice workers of any target (`make sample JOBS=2`); without it, every core that the process may run on is used.

The sample's files are written to a folder of their own, build/liberty/sample/: its Liberty files keld__CORNER.lib, and beside them its netlists (netlists/CORNER/CELL.sp) and stress tables (stress/SCENARIO/CELL.csv). Every run writes under build/, and a committed copy is made only by the targets marked as copying in the table below.

| Target | What it does |
|---|---|
| `make build` | configures build/cmake and builds keld and its unit tests |
| `make library` | every cell of library.cells at every corner, written to build/liberty/keld__CORNER.lib with the netlists in build/netlists, each Liberty then mapped by Yosys (adder4) |
| `make library-reports` | `signoff run signoff/keld_library.toml` on the library, then build/reports/library.md, build/reports/kit_comparison.md and its histograms, copied to reports/ |
| `make checks` | KELD's own checks on the sample, with the clkinv_8 set of `make sense-build` for the sense check and the derates of `make derates`, whose Tcl OpenSTA reads beside the fresh Liberty |
| `make derates` | derate decks, tables, scalar class derates and OpenSTA Tcl of the sample's aged corner and of the clkinv_8 set |
| `make derate-reports` | derates of every library cell at the three aged corners, their check and the model checks, written to build/reports/derates.md and model.md and copied to reports/ |
| `make map LIB=FILE` | Yosys maps the design that the Liberty's cells build into build/map/FOLDER/NAME (doc/mapping.rst) |
| `make map-ci` | `make map` on every Liberty that CI writes |
| `make liberty-samples` | copies the sample's and the clkinv_8 set's Liberty files to liberty/ |
| `make step-study` | the step study of every library cell, written to build/reports/step_study.md and copied to reports/ |
| `make robustness` | bad inputs tried on the built keld with ngspice, written to build/reports/robustness.md and copied to reports/ |

The targets call the program build/cmake/keld, whose commands and main options are listed below. `keld COMMAND --help` lists every option.

| Command | What it does | Main options |
|---|---|---|
| `keld characterise` | netlists, ngspice runs and one Liberty file a corner | `--sample`, `--cells C...`, `--corners K...`, `--passes N` (grid refinement passes, 0 to 2, default 2; below the default, the tables are not held to the specification's bound between grid points), `-j N`, `--config FILE` |
| `keld netlists` | the fresh and aged netlists and stress tables only | `--sample`, `--cells`, `--corners`, `--config` |
| `keld study step` | the step rule study of each cell, one report for all | `--cells C...` (default: every cell of library.cells), `--corners K...`, `--report FILE`, `-j N` |
| `keld derates` | derate decks of the chosen aged corners, then each cell's derate table, the scalar class derates and the OpenSTA Tcl file of each aged corner | `--sample`, `--cells`, `--corners`, `-j N` |
| `keld derate` | one reading of a derate table by its interpolation rule, and with `--simulate` the direct ratio of a derate deck at that scenario | `--cell C`, `--corner K`, `--years Y`, `--dp P`, `--set SET`, `--simulate` |
| `keld report library` | library.md and kit_comparison.md from a sign-off run | `--config`, `--signoff FOLDER`, `--out FOLDER` |
| `keld report derates` | derates.md from the derate files of a set, the first-order reference and the derate check's report | `--sample`, `--cells`, `--corners`, `--check FILE`, `--out FILE` |
| `keld check model` | slope of the ageing model, zero at α = 0, rise with α | `--config`, `--report FILE` |
| `keld check stress` | α against the hand-enumerated cases in tests/cases/stress | `--config` |
| `keld check netlist` | every offset source of every aged netlist of a set | `--sample`, `--cells`, `--corners` |
| `keld check disable` | every three_state_disable table of a set against direct runs of a deck written for the check | `--sample`, `--cells`, `--corners` |
| `keld check net-load` | the tables of each point in tests/cases/net_load, read at the external load plus the output's own capacitance as OpenSTA reads them, against direct runs of the decks written for the derate and disable checks, with the external capacitor alone on the output | `--sample`, `--cells`, `--corners`, `-j N` |
| `keld check sense` | clkinv_8 A-Y aged over fresh at 125 C | `--liberty FOLDER` |
| `keld check derates` | derate table entries, scalar class derates and table readings against direct runs of decks written for the check, on aged netlists whose α comes from tests/cases/derates | `--sample`, `--cells`, `--corners`, `--report FILE` |

## 3. Tools and sign-off

The sign-off is run as `signoff run signoff/keld.toml`, `signoff run signoff/keld_125c.toml` and `signoff run signoff/keld_clkinv8.toml` after `make sample` and `make checks` (the CI sample at tt_025C_1v80 with its three cells, the sample at the two 125 C corners with clkinv_8 and ebufn_2, whose netlists it reads from build/liberty/sample/netlists, and the clkinv_8 set of `make sense-build` at the same two corners, with its netlists in build/liberty/clkinv_8/netlists; the first also compares the committed Liberty samples in liberty/ with CI's files and runs the planted faults), and as `signoff run signoff/keld_library.toml` after `make library` (every cell at every corner, with the netlists in build/netlists). Only its last line SIGNOFF PASS means signed off. What is not built or not met yet stands in signoff/pending, one row each with its reason, and CI prints that list.

## 4. Runs, sets and interruptions

Only a run on the whole of library.cells writes the library's own files. A run given `--sample` or `--cells` writes to a set folder of its own, named by the options alone, that holds its Liberty, netlists and stress tables, so that a subset never replaces the library's files or another set's. The folders are given in the table below.

| Options of the run | Liberty files | Netlists and stress tables |
|---|---|---|
| neither `--sample` nor `--cells` (`make library`) | build/liberty/keld__CORNER.lib | build/netlists, build/stress |
| `--sample` (`make sample`) | build/liberty/sample/keld__CORNER.lib | build/liberty/sample/netlists, build/liberty/sample/stress |
| `--cells nor4_4 clkinv_8` | build/liberty/clkinv_8+nor4_4/keld__CORNER.lib | build/liberty/clkinv_8+nor4_4/netlists and stress |

The derates of a set lie beside its netlists in the same folder (build/ for the library): derates/FRESH_CORNER/CELL.tsv holds a cell's derate table at that corner's temperature, derates/AGED_CORNER/classes.tsv the scalar class derates, derates/netlists the offset netlists of the derate decks, and tcl/derates_AGED_CORNER.tcl the file that OpenSTA sources after the fresh twin's Liberty. `keld derates` reads the set's Liberty files of each aged corner and its fresh twin, so it runs after `keld characterise` on the same selection.

A set whose joined name would be longer than 100 characters is named "cells-" and the first 12 digits of its SHA-256. `keld study step` writes its netlists to build/liberty/step_study/netlists. `--cells` takes only cells that library.cells lists; a cell of the kit that is not listed there is added first as section 5 describes.

One keld run at a time may use a build folder. A run takes the lock build/run/.lock before it writes anything, and a second run is refused with a message naming the lock. Before the lock, every run checks the kit netlist of each cell (a floating gate or a net that touches one device terminal and no port is an error naming the net and the device) and runs ngspice once at every chosen corner's temperature, so that a temperature that the device models refuse is named with its corner before any folder is made.

A run stopped by Ctrl-C, SIGTERM or SIGHUP kills every ngspice that it started, puts back every netlist, stress table, Liberty file and report that it replaced (a file that did not exist before is removed), names the signal and ends by that same signal, which a shell reports as 128 plus its number (130 for Ctrl-C, 143 for SIGTERM), so a shell loop that ran it stops too. A signal that keld was started with ignored stays ignored: SIGHUP under nohup, and SIGINT for `keld ... &` in a script, unless started through `env --default-signal=INT`. The cache keeps the entries of the decks that finished, and no entry of a deck that did not: an entry is stored whole by a rename. A failed run puts back its files in the same way, and its first line names the fault, before any file that could not be put back.

## 5. Adding a cell

A cell is added by listing its full kit name (sky130_fd_sc_hd__nand2_2, for example) in library.cells of library.toml. The next `make library` characterises it at every corner, and `keld characterise --cells nand2_2` then accepts it. A new cell must meet the following conditions, and `keld characterise` stops with a message naming the cell when one is not met.

1. The kit must hold the cell's transistor netlist and its cell in the tt Liberty, because the pins, functions, arcs and index grids are read from them.
2. Every timing group must be combinational, three_state_enable or three_state_disable, and positive or negative unate. A combinational group's sense must follow the cell's function, and a three-state group's the pin's three_state expression. A pin that is non-unate in the function needs one group of each sense, as the kit writes it, and every group needs at least one side state that moves the output with its sense.
3. Every net of the netlist that is not a port must join two device terminals or more, and every gate must be reached by a port or a device's drain or source.
4. The switch-level evaluation of the netlist must agree with the Liberty function in every input state. At the aged corners the α of every PMOS comes from this stress analysis, with every input at the scenario's data probability.

`make checks` compares α with the cases in tests/cases/stress only for the cells that have a case file there. A cell that KELD cannot build yet is left out of library.cells and stands in signoff/pending with its reason. The unit tests of `make test` do not depend on which cells library.toml lists, because they check the committed file only for what every valid configuration holds.

## 6. Layout

The repository is laid out by stage, as described in doc/keld.rst. The assumed ageing parameters are in params/nbti_assumed.toml, and every report and aged Liberty names that file, its hash and the line "Kv, ξ1, ξ2, C and te are assumed, not taken from the paper". Each Liberty file's header also names the kit netlist file that its netlists were written from, with its SHA-256.
