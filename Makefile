# ==================================================================
# Makefile  Build, test and sign off bedcol
# ==================================================================

PYTHON  ?= /usr/bin/python3
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  ?= configs/sky130.toml
KITS    := sky130 sg13g2
JOBS    ?= $(shell nproc)

SIZED   := configs/sky130.toml configs/sg13g2.toml

# numpy's linear algebra would otherwise take every core
export OMP_NUM_THREADS := 1

.PHONY: all size build tables-check charts test signoff compare check crossings clean

all: build

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

size: $(VENV)/.installed
	@for config in $(SIZED); do $(BIN)/bedcol size $$config || exit 1; done

build: size
	$(BIN)/bedcol build $(CONFIG)

# ------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------

# The tables are committed; 'bedcol tables KIT' rebuilds them. The check
# holds one entry per device and corner against a fresh ngspice run.
tables-check: $(VENV)/.installed
	@for kit in $(KITS); do $(BIN)/bedcol tables $$kit --check -j $(JOBS) || exit 1; done

charts: $(VENV)/.installed
	@for kit in $(KITS); do $(BIN)/bedcol tables $$kit --charts-only || exit 1; done

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

test: $(VENV)/.installed
	$(BIN)/python -m pytest -q

# Both kits run side by side; the target fails when either run fails.
signoff: build
	@rm -f build/signoff-*.status
	@for kit in $(KITS); do \
	    ( signoff run signoff/colamp_$$kit.toml > build/signoff-$$kit.out 2>&1; \
	      echo $$? > build/signoff-$$kit.status ) & \
	done; wait
	@status=0; for kit in $(KITS); do \
	    echo "==== signoff colamp_$$kit"; cat build/signoff-$$kit.out; \
	    code=$$(cat build/signoff-$$kit.status); \
	    [ "$$code" = 0 ] || status=1; \
	done; exit $$status

# Predicted rows against the SKY130 report; SG13G2 has no slice to measure yet.
compare: $(VENV)/.installed
	$(BIN)/bedcol compare $(CONFIG)

check: build test tables-check charts signoff compare

# ------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------

crossings: build
	$(BIN)/python -m bedcol.crossings signoff/colamp_sky130_crossings.toml -j $(JOBS) --doc doc/crossings.md

clean:
	rm -rf build
