# ==================================================================
# Makefile  Build, test and sign off bedcol
# ==================================================================

PYTHON  ?= /usr/bin/python3
VENV    := .venv
BIN     := $(VENV)/bin
CONFIG  ?= configs/sky130.toml
KITS    := sky130 sg13g2
JOBS    ?= $(shell nproc)

.PHONY: all build test signoff check crossings clean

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

build: $(VENV)/.installed
	$(BIN)/bedcol build $(CONFIG)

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

check: build test signoff

# ------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------

crossings: build
	$(BIN)/python -m bedcol.crossings signoff/colamp_sky130_crossings.toml -j $(JOBS) --doc doc/crossings.md

clean:
	rm -rf build
