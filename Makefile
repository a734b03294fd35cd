# ---------------------------------------------------------------------------
# Makefile  KELD set-up, build, tests and characterisation
# ---------------------------------------------------------------------------
KELD      := build/cmake/keld
JOBS      ?= $(shell nproc)
APT_DEPS  := build-essential cmake pkg-config libeigen3-dev libgtest-dev libtomlplusplus-dev \
             libcli11-dev libssl-dev nlohmann-json3-dev python3-matplotlib ccache

# Compiler cache under build/, keyed by paths relative to the checkout, so
# that a fault copy elsewhere recompiles only what its patch changed
export CCACHE_DIR     := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
LAUNCHER  := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache,)

.PHONY: deps configure build test sample library library-reports map map-ci liberty-samples checks sense-build \
        derates derate-reports step-study robustness fault-build fault-build-derates pending clean

# Debian packages (run as root, as CI does)
deps:
	apt-get update
	DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $(APT_DEPS)

# A build folder configured in another checkout (a fault copy) is made afresh
configure:
	@if [ -f build/cmake/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(LAUNCHER)

build: configure
	cmake --build build/cmake -j $(JOBS)

test: build
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

# CI sample of library.toml, written to build/liberty/sample
sample: build
	$(KELD) characterise --sample -j $(JOBS)

# Every built cell at every corner, each file mapped with the design that
# its cells build (adder4 for the whole library)
library: build
	$(KELD) characterise -j $(JOBS)
	for lib in build/liberty/keld__*.lib; do $(MAKE) --no-print-directory map LIB=$$lib || exit 1; done

# Sign-off of the whole library, its report, the kit comparison and its
# histograms, written under build/ and copied on purpose to reports/
library-reports: build
	signoff run signoff/keld_library.toml | tee build/signoff_library.log
	$(KELD) report library --signoff build/signoff/keld_library --out build/reports
	scripts/plot.py build/signoff/keld_library/models/reference.tt_025C_1v80.csv \
	    build/reports/kit_comparison
	mkdir -p reports/kit_comparison
	cp build/reports/library.md build/reports/kit_comparison.md reports/
	cp build/reports/kit_comparison/*.png reports/kit_comparison/

# Yosys mapping of every Liberty that CI writes
map-ci:
	for lib in build/liberty/sample/keld__*.lib build/liberty/clkinv_8/keld__*.lib; do \
	    $(MAKE) --no-print-directory map LIB=$$lib || exit 1; done

# Committed Liberty samples of what CI builds, copied on purpose; the
# sign-off's rebuilt check compares them with CI's files
liberty-samples:
	scripts/copy_liberty.sh build/liberty/sample liberty/sample "make sample"
	scripts/copy_liberty.sh build/liberty/clkinv_8 liberty/clkinv_8 "make sense-build"

# Own checks on the CI sample; the sense check reads the clkinv_8 set. Each
# derate Tcl that CI writes is read by OpenSTA beside the fresh Liberty of
# its aged corner's twin.
checks: build sense-build derates
	$(KELD) check model
	$(KELD) check stress
	$(KELD) check netlist --sample
	$(KELD) check disable --sample
	$(KELD) check net-load --sample
	$(KELD) check net-load --cells clkinv_8 --corners tt_125C_1v80 tt_125C_1v80_10y_dp50
	$(KELD) check sense --liberty build/liberty/clkinv_8
	$(KELD) check derates --sample
	scripts/read_derate_tcl.sh build/liberty/sample/keld__tt_125C_1v80.lib \
	    build/liberty/sample/tcl/derates_tt_125C_1v80_10y_dp50.tcl
	scripts/read_derate_tcl.sh build/liberty/clkinv_8/keld__tt_125C_1v80.lib \
	    build/liberty/clkinv_8/tcl/derates_tt_125C_1v80_10y_dp50.tcl

# Derate decks, tables, scalar classes and Tcl of the sample's aged corner,
# and of the clkinv_8 set, which the fault build of alpha_taken_as_dp rewrites
derates: build sense-build
	$(KELD) derates --sample -j $(JOBS)
	$(KELD) derates --cells clkinv_8 --corners tt_125C_1v80 tt_125C_1v80_10y_dp50 -j $(JOBS)

# Derates of every library cell at the three aged corners, their check, and
# the model checks, written under build/ and copied on purpose to reports/
derate-reports: build
	$(KELD) derates -j $(JOBS)
	$(KELD) check derates --report build/reports/derate_check.md
	$(KELD) report derates --check build/reports/derate_check.md --out build/reports/derates.md
	$(KELD) check model --report build/reports/model.md
	scripts/copy_report.sh build/reports/derates.md reports/derates.md "make derate-reports"
	scripts/copy_report.sh build/reports/model.md reports/model.md "make derate-reports"

# clkinv_8 at the two 125 C corners of the sense check, refined as the
# sample is; the refinement keeps every kit point, among them the one that
# the check reads. The files go to build/liberty/clkinv_8, which the fault
# builds rewrite.
sense-build:
	$(KELD) characterise --cells clkinv_8 --corners tt_125C_1v80 tt_125C_1v80_10y_dp50 -j $(JOBS)

# Step study of every cell of library.cells, written under build/ and copied
# on purpose to the committed report. The target fails when a cell's study
# accepts no rule or chooses another than library.toml's, after the copy, so
# that the report of a miss is kept.
step-study: build
	$(KELD) study step -j $(JOBS); status=$$?; \
	scripts/copy_report.sh build/reports/step_study.md reports/step_study.md "make step-study"; \
	[ $$status -eq 0 ]

# Bad inputs tried on the built keld, written under build/ and copied on
# purpose to the committed report
robustness: build
	JOBS=$(JOBS) scripts/robustness.sh
	cp build/reports/robustness.md reports/robustness.md

# Build of a fault copy: keld and clkinv_8 alone, as the clean copy's sense
# check read it, so that the faults' command reads the rebuilt files
fault-build: configure
	cmake --build build/cmake -j $(JOBS) --target keld
	$(MAKE) sense-build

# Build of the alpha_taken_as_dp fault copy: keld, the clkinv_8 set and its
# derates, which the derate check reads
fault-build-derates: fault-build
	$(KELD) derates --cells clkinv_8 --corners tt_125C_1v80 tt_125C_1v80_10y_dp50 -j $(JOBS)

# Yosys mapping of one Liberty, written to build/map/FOLDER/NAME (the
# Liberty's folder and its name less .lib)
map:
	@[ -n "$(LIB)" ] || { echo "map: give LIB=path/to/file.lib" >&2; exit 1; }
	scripts/map_design.sh "$(LIB)" "build/map/$(notdir $(patsubst %/,%,$(dir $(LIB))))/$(basename $(notdir $(LIB)))"

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
