# ============================================================================
# Makefile                  REMLIM chain runs, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/remlim.toml
SIM     := build/sim

.PHONY: all chain plots blocks test signoff check clean

all: chain plots

# ----------------------------------------------------------------------------
# Chain at the typical corner
# ----------------------------------------------------------------------------

chain:
	$(SIGNOFF) sim $(CONFIG) ac eye whole --corner typ --out $(SIM)

plots: chain
	$(PYTHON) model/plots.py --sim $(SIM) --out doc/plots

# ----------------------------------------------------------------------------
# Block benches that no row uses (typ; the device bench at three corners)
# ----------------------------------------------------------------------------

blocks:
	$(SIGNOFF) sim $(CONFIG) gain_stage replica input_cm overdrive offset_cell --corner typ --out build/blocks
	for corner in typ slow_hot slow_cold; do \
	  $(SIGNOFF) sim $(CONFIG) device --corner $$corner --out build/device/$$corner || exit 1; \
	done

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
