# ---------------------------------------------------------------------------
# Makefile  KELD set-up, build, tests and characterisation
# ---------------------------------------------------------------------------
KELD      := build/cmake/keld
JOBS      ?= $(shell nproc)
APT_DEPS  := build-essential cmake pkg-config libeigen3-dev libgtest-dev libtomlplusplus-dev \
             libcli11-dev libssl-dev

.PHONY: deps configure build test sample library checks step-study robustness fault-build pending clean

# Debian packages (run as root, as CI does)
deps:
	apt-get update
	DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $(APT_DEPS)

# A build folder configured in another checkout (a fault copy) is made afresh
configure:
	@if [ -f build/cmake/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release

build: configure
	cmake --build build/cmake -j $(JOBS)

test: build
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

# CI sample of library.toml, written to build/liberty/sample
sample: build
	$(KELD) characterise --sample -j $(JOBS)

# Every built cell at every corner
library: build
	$(KELD) characterise -j $(JOBS)

# Own checks on the CI sample
checks: build
	$(KELD) check model
	$(KELD) check stress
	$(KELD) check netlist --sample
	$(KELD) check sense --liberty build/liberty/sample

# Step study, written under build/ and copied on purpose to the committed report
step-study: build
	$(KELD) study step -j $(JOBS)
	cp build/reports/step_study.md reports/step_study.md

# Bad inputs tried on the built keld, written under build/ and copied on
# purpose to the committed report
robustness: build
	JOBS=$(JOBS) scripts/robustness.sh
	cp build/reports/robustness.md reports/robustness.md

# Build of a fault copy: keld and the sample at the two 125 C corners of the
# sense check, on the kit's grid, which holds the point that the check reads.
# The files replace those of the copy's build/liberty/sample, which the sense
# check reads on the clean copy too.
fault-build: configure
	cmake --build build/cmake -j $(JOBS) --target keld
	$(KELD) characterise --sample --corners tt_125C_1v80 tt_125C_1v80_10y_dp50 --passes 0 -j $(JOBS)

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
