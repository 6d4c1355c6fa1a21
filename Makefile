# uxmal-drift: make drift, make test, make lib

VENV := .venv
PYTHON := $(VENV)/bin/python
DRIFT := $(VENV)/bin/uxmal-drift
JOBS ?= $(shell nproc)
CORNERS ?= tt ss ff
# make lib and make drift build both integration methods; the other targets build METHOD
METHODS ?= trap gear
METHOD ?= trap

# signoff runs the bench commands of signoff/drift.toml, which name uxmal-drift
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all drift kit compare baseline lib vivo vivo-sample firststage timing timing-sample timing-write timing-grids grids samples map ring path driver-waveform test pytest signoff clean lock

all: lib

# Remade when missing or older than pyproject.toml
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# Extraction and LVS, the pin capacitance with both methods in one pool, and the written library
# from the trap build
lib: $(VENV)/installed
	$(DRIFT) --jobs $(JOBS) lib --corners $(CORNERS) --method $(METHODS)

# The whole matrix, three corners and both methods, the trap half of each step before the gear
# half, then the comparison with baseline/ and the per-pin summary
drift: lib
	$(DRIFT) --jobs $(JOBS) vivo --corners $(CORNERS) --method $(METHODS)
	$(DRIFT) --jobs $(JOBS) firststage --corners $(CORNERS) --method $(METHODS)
	$(DRIFT) --jobs $(JOBS) timing --corners $(CORNERS) --method $(METHODS)
	$(DRIFT) --jobs $(JOBS) ring --corners $(CORNERS) --method $(METHODS)
	$(DRIFT) compare

# The kit comparisons of pin capacitance, Miller parts, propagated noise and DC tables, at the
# corners where the kit ships noise data; full tables under build/report/, summaries printed.
# Needs make drift (or make lib vivo firststage) first
kit: $(VENV)/installed
	$(DRIFT) --jobs $(JOBS) kit --corners $(CORNERS)

# build/ against baseline/: build/report/drift.md, drift.json and drift.png; exit 1 when a row moved
# or is missing
compare: $(VENV)/installed
	$(DRIFT) compare

# Rewrites baseline/ from the results of the last make drift; commit it with the reason
baseline: $(VENV)/installed
	$(DRIFT) baseline

# VIVO tables of every cell on the committed grids; needs the extraction of make lib
vivo: lib
	$(DRIFT) --jobs $(JOBS) vivo --corners $(CORNERS) --method $(METHOD)

# The fixed sample of ci/sample.toml, which CI builds in place of make vivo
vivo-sample: lib
	$(DRIFT) --jobs $(JOBS) vivo --sample ci/sample.toml

# First-stage models of every input pin for the victim solver, in the states of the committed grids
firststage: lib
	$(DRIFT) --jobs $(JOBS) firststage --corners $(CORNERS) --method $(METHOD)

# Delay and transition tables of every combinational arc on the committed grids, written into
# build/lib/timing/ and, as grids/timing_write.csv decides, into the written library; needs make lib
timing: lib
	$(DRIFT) --jobs $(JOBS) timing --corners $(CORNERS) --method $(METHOD)

# The fixed sample of ci/sample.toml, which CI builds in place of make timing: whole cells written
# as grids/timing_write.csv decides, the ring's arcs of other cells into build/lib/timing/ only.
# Then the sampled cells' medians against the kit's tables.
timing-sample: lib
	$(DRIFT) --jobs $(JOBS) timing --sample ci/sample.toml
	$(DRIFT) timing-table --sample ci/sample.toml

# The write decision: signoff's reference check on the full timing library, then each cell's own
# median against 10%. signoff fails the check where some cell misses, so only its exit status 2
# (a configuration it cannot read) stops here; timing-write checks that the tables are fresh.
timing-write: lib
	$(DRIFT) --jobs $(JOBS) timing --corners $(CORNERS) --timing-library-only
	signoff run signoff/drift.toml --only reference -D lib_dir=build/lib/timing; test $$? -le 1
	$(DRIFT) timing-write --corners $(CORNERS)

# Refines the timing grids from the kit's index; CI never runs it
timing-grids: $(VENV)/installed
	$(DRIFT) --jobs $(JOBS) extract
	$(DRIFT) --jobs $(JOBS) timing-grids --corners tt ss ff

# Refines the VIVO grids at midpoints and rewrites grids/; CI never runs it
grids: $(VENV)/installed
	$(DRIFT) --jobs $(JOBS) extract
	$(DRIFT) --jobs $(JOBS) grids --corners tt ss ff

# The ring oscillator at every corner: ngspice on the extracted cells, OpenSTA on build/lib/timing/
# with ring/ring.spef, the SDF round trip, and the kit's Liberty beside it, into ring.csv; needs
# the timing tables of make timing or make timing-sample
ring: $(VENV)/installed
	$(DRIFT) --jobs $(JOBS) ring --corners $(CORNERS) --method $(METHOD)

# Fanout-of-4 chains of each cell that carries timing in build/lib/uxmal_CORNER.lib, OpenSTA against
# ngspice on the extracted cells; needs make timing or make timing-sample
path: $(VENV)/installed
	$(DRIFT) path --corners $(CORNERS) --method $(METHOD)

# Prints the driver waveform's points from a chain of the kit's inv_1 at tt, for driver.py and
# signoff/drift.toml; CI never runs it
driver-waveform: $(VENV)/installed
	$(DRIFT) driver-waveform

# tests/cases/map_design.v mapped by Yosys onto lib/uxmal_CORNER.lib and timed by OpenSTA;
# test_mapping.py runs the same check in CI
map: $(VENV)/installed
	$(DRIFT) map --corners $(CORNERS)

# lib/ holds what CI writes, the written library with the sample's timing
samples: lib timing-sample
	mkdir -p lib
	cp build/lib/uxmal_*.lib lib/

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# signoff/drift.toml plays back the VIVO sample; make signoff, after make vivo, every cell
ALL_CELLS := nand3_1 a221oi_1 mux2i_2 ebufn_4 sdfxtp_1 clkinv_8
VIVO_CELLS ?= $(ALL_CELLS)
define run_signoff
	signoff run signoff/drift.toml $(1); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
endef

signoff: $(VENV)/installed
	$(call run_signoff,-D vivo_cells="$(VIVO_CELLS)")

# CI's build, its comparison with baseline/ (which fails on a moved or missing row), then sign-off
test: pytest lib vivo-sample firststage timing-sample ring compare
	$(call run_signoff)

clean:
	rm -rf build

# Copy the locked limits from the shared lock; CI only compares them (signoff lock)
lock:
	cp ../shared/lock/signoff/drift.limits.toml signoff/drift.limits.toml
