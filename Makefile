# ---------------------------------------------------------------------------
# Makefile    builds, benches, tests and sign-off of watchlock
# ---------------------------------------------------------------------------

export PYTHONPATH := $(CURDIR)
PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= 4

.PHONY: all build tables logic loop test pytest signoff pending \
        ring divider bias dac detectors behavioural crossings clean

all: loop

# ---------------------------------------------------------------------------
# Build from source
# ---------------------------------------------------------------------------

build: tables logic

tables:
	$(PYTHON) scripts/tables.py --out build/tables --jobs $(JOBS)

logic:
	$(PYTHON) model/build_logic.py

# ---------------------------------------------------------------------------
# Main job: the typical transistor loop run
# ---------------------------------------------------------------------------

loop: logic
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_transient.png

# ---------------------------------------------------------------------------
# Block benches, one corner
# ---------------------------------------------------------------------------

ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

divider:
	$(PYTHON) benches/divider.py --corner $(CORNER)

bias:
	$(PYTHON) benches/bias.py --corner $(CORNER)

dac:
	$(PYTHON) benches/dac.py --corner $(CORNER)

detectors:
	$(PYTHON) benches/detectors.py --corner $(CORNER)

behavioural: logic
	$(PYTHON) model/loop_behavioural.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/watchlock.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
