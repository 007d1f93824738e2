# ---------------------------------------------------------------------------
# Makefile    builds, benches, tests and sign-off of watchlock
# ---------------------------------------------------------------------------

export PYTHONPATH := $(CURDIR)
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON  ?= $(VENV)/bin/python3
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all venv build tables logic model-libs model loop loop-full loop-step-check test pytest signoff pending \
        ring divider bias dac detectors steer mismatch behavioural wireload crossings tb clean

all: loop

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------

# Every Python step runs from the venv, and signoff's bench commands find its
# python3 first on PATH.
$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# ---------------------------------------------------------------------------
# Build from source
# ---------------------------------------------------------------------------

build: tables logic model-libs

tables: venv
	$(PYTHON) scripts/tables.py --out build/tables --jobs $(JOBS)

logic: venv
	$(PYTHON) model/build_logic.py

# The model's oscillator (OpenVAF) and its logic (Verilator, for d_cosim)
model-libs: venv
	$(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); import model; model.build_oscillator(); model.build_logic_library()"

# ---------------------------------------------------------------------------
# Main job: the typical transistor loop run
# ---------------------------------------------------------------------------

loop: logic
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png

# The whole loop on transistors from the 100 ps step of each sign, two runs in
# parallel threads of about 30 minutes of CPU each
loop-full: logic
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --workdir build/loop/$(CORNER)_full

# The whole transistor run's step ceiling against a 1 ps run at one corner
loop-step-check: logic
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --step-ps 1 --workdir build/loop/$(CORNER)_1ps \
		> build/loop_$(CORNER)_1ps.txt 2>&1 & one=$$!; \
	$(PYTHON) benches/loop.py --corner $(CORNER) --full --workdir build/loop/$(CORNER)_default \
		> build/loop_$(CORNER)_default.txt 2>&1 & two=$$!; \
	wait $$one; first=$$?; wait $$two; second=$$?; \
	for run in 1ps default; do echo "--- $$run"; \
		grep -E "^(held_error|locked|preset_fine|spur|step_ps|cpu_s)" build/loop_$(CORNER)_$$run.txt; done; \
	test $$first -eq 0 && test $$second -eq 0

# ---------------------------------------------------------------------------
# Block benches, one corner
# ---------------------------------------------------------------------------

ring: venv
	$(PYTHON) benches/ring.py --corner $(CORNER)

divider: venv
	$(PYTHON) benches/divider.py --corner $(CORNER)

bias: venv
	$(PYTHON) benches/bias.py --corner $(CORNER)

dac: venv
	$(PYTHON) benches/dac.py --corner $(CORNER)

detectors: venv
	$(PYTHON) benches/detectors.py --corner $(CORNER)

steer: venv
	$(PYTHON) benches/steer.py --corner $(CORNER)

# 20 seeded threshold draws at tt, each run through the model from lock
mismatch: model-libs
	signoff sim signoff/watchlock.toml mismatch --corner tt --out build/mismatch

behavioural: logic
	$(PYTHON) model/loop_behavioural.py

# One testbench file alone with its own defaults, for example make tb TB=ring
TB ?= ring
tb: venv
	$(PYTHON) scripts/run_tb.py $(TB) --corner $(CORNER)

# ---------------------------------------------------------------------------
# Runs outside CI, recorded in the datasheet
# ---------------------------------------------------------------------------

# Every bench at tt, ss and ff with the wire load on every local net doubled
wireload: logic model-libs
	$(PYTHON) scripts/corner_runs.py wireload --jobs $(JOBS)

# Each block's shortest bench once at the crossings of the ranges
crossings: venv
	$(PYTHON) scripts/corner_runs.py crossings --jobs $(JOBS)

model: model-libs
	$(PYTHON) benches/model.py --corner $(CORNER)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: build pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run signoff/watchlock.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
