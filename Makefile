# ============================================================================
# Makefile                  REMLIM chain runs, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/remlim.toml
SIM     := build/sim

.PHONY: all chain plots test signoff check clean

all: chain plots

# ----------------------------------------------------------------------------
# Chain at the typical corner
# ----------------------------------------------------------------------------

chain:
	$(SIGNOFF) sim $(CONFIG) ac eye whole --corner typ --out $(SIM)

plots: chain
	$(PYTHON) model/plots.py --sim $(SIM) --out doc/plots

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build
