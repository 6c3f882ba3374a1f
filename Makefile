# ============================================================================
# Makefile                  REMLIM chain runs, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/remlim.toml
SIM     := build/sim

.PHONY: all prepare chain model-quarter plots blocks crossings acquire-search quarter-trip offset-quarter bandwidth test signoff check clean

all: prepare chain plots

# ----------------------------------------------------------------------------
# remlim_ctrl for d_cosim: the whole and quarter-rate benches start past
# power-up with a 2-cycle wait, the power-up bench runs the full 1000 cycles
# ----------------------------------------------------------------------------

COSIM     := build/cosim
CTRL_RTL  := rtl/remlim_ctrl.sv benches/remlim_ctrl_pins.sv
CTRL_TOP  := -g2012 -s remlim_ctrl_pins

.PHONY: cosim
cosim: $(COSIM)/remlim_ctrl_whole.vvp $(COSIM)/remlim_ctrl_powerup.vvp $(COSIM)/remlim_ctrl_quarter.vvp

$(COSIM)/remlim_ctrl_whole.vvp: $(CTRL_RTL)
	mkdir -p $(COSIM)
	iverilog $(CTRL_TOP) -P remlim_ctrl_pins.POWERUP_CYCLES=2 -o $@ $(CTRL_RTL)

$(COSIM)/remlim_ctrl_powerup.vvp: $(CTRL_RTL)
	mkdir -p $(COSIM)
	iverilog $(CTRL_TOP) -o $@ $(CTRL_RTL)

# Leaves reset in low-power mode, with fast not inverted. The pin wrapper's
# own ACQUIRE_QUARTER default would hide remlim_ctrl's, so the RTL's count is
# passed on. benches/quarter_trip.py reads its request times and windows
# from the image (make cosim QUARTER_ACQUIRE=64 tries another count).
QUARTER_ACQUIRE ?= $(shell sed -n 's/^ *parameter int *ACQUIRE_QUARTER *= *\([0-9]*\).*/\1/p' rtl/remlim_ctrl.sv)

$(COSIM)/remlim_ctrl_quarter.vvp: $(CTRL_RTL)
	test -n "$(QUARTER_ACQUIRE)"
	mkdir -p $(COSIM)
	iverilog $(CTRL_TOP) -P remlim_ctrl_pins.POWERUP_CYCLES=2 -P "remlim_ctrl_pins.RESET_RATE=2'b00" \
	  -P remlim_ctrl_pins.FAST_INVERTED=0 -P remlim_ctrl_pins.ACQUIRE_QUARTER=$(QUARTER_ACQUIRE) \
	  -o $@ $(CTRL_RTL)

# ----------------------------------------------------------------------------
# Chain at the typical corner
# ----------------------------------------------------------------------------

chain: prepare
	$(SIGNOFF) sim $(CONFIG) ac eye eye_quarter whole model --corner typ --out $(SIM)
	$(SIGNOFF) sim $(CONFIG) eye --corner slow_hot --out $(SIM)_worst
	$(SIGNOFF) sim $(CONFIG) offset --corner typ --samples 50 --out $(SIM)_samples

model-quarter: prepare
	$(SIGNOFF) sim $(CONFIG) model_quarter --corner typ --out build/model_quarter

plots: chain
	$(PYTHON) model/plots.py --sim $(SIM) --worst $(SIM)_worst --samples $(SIM)_samples --out doc/plots

# datasheet tables from the values of the last `make signoff`
.PHONY: tables
tables:
	$(PYTHON) model/tables.py --build build/signoff --out doc/tables

# ----------------------------------------------------------------------------
# Block benches that no row uses (typ; the device bench at three corners)
# ----------------------------------------------------------------------------

blocks: prepare
	$(SIGNOFF) sim $(CONFIG) gain_stage replica mode_settle input_cm overdrive offset_cell --corner typ --out build/blocks
	for corner in typ slow_hot slow_cold; do \
	  $(SIGNOFF) sim $(CONFIG) device --corner $$corner --out build/device/$$corner || exit 1; \
	done
	$(SIGNOFF) sim signoff/remlim_front.toml front_cn --corner typ --out build/blocks/front

# ----------------------------------------------------------------------------
# Crossings, once outside CI: each block's shortest bench
# ----------------------------------------------------------------------------

CROSSINGS      := slow_cold ss_bcs_hot ss_bcs_cold fast_hot ff_wcs_hot ff_wcs_cold fast_hot_low
BLOCK_BENCHES  := replica mode_settle gain_stage input_cm overdrive offset_cell startup ac loop_front

crossings: prepare
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim signoff/remlim_crossings.toml $(BLOCK_BENCHES) --corner $$corner --at fast=1,0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.txt || exit 1; \
	  $(SIGNOFF) sim signoff/remlim_crossings.toml $(BLOCK_BENCHES) --corner $$corner --at fast=0 \
	    --at quarter=1 --out build/crossings/$${corner}_quarter > build/crossings/$${corner}_quarter.txt || exit 1; \
	done
	cat build/crossings/*.txt

# ----------------------------------------------------------------------------
# Quarter-rate offset over mismatch at fast_cold, which no row runs
# ----------------------------------------------------------------------------

offset-quarter: prepare
	$(SIGNOFF) sim $(CONFIG) offset --corner fast_cold --at fast=0 --at quarter=1 \
	  --samples 50 --out build/offset_quarter

# ----------------------------------------------------------------------------
# Quarter-rate round trip at every corner, as function_quarter runs it
# ----------------------------------------------------------------------------

quarter-trip: prepare
	$(SIGNOFF) sim $(CONFIG) quarter_trip --corner typ,slow_hot,slow_cold,fast_cold --out build/quarter_trip

# ----------------------------------------------------------------------------
# Acquisition with data through the six mode changes, every corner
# ----------------------------------------------------------------------------

# Modes 0 (low power), 1 (quarter rate) and 2 (fast). The rows of
# signoff/remlim.toml run each change at the corner where this search finds
# it worst. ACQUIRE_SEARCH = --schematic runs the front as schematic.
ACQUIRE_SEARCH ?=

acquire-search: prepare
	mkdir -p build/acquire_search
	for target in 0 1 2; do \
	  sources=$$(echo 0 1 2 | tr ' ' '\n' | grep -v $$target | paste -sd, -); \
	  $(SIGNOFF) sim $(CONFIG) acquire_data $(ACQUIRE_SEARCH) --corner typ,slow_hot,slow_cold,fast_cold \
	    --at mode_from=$$sources --at mode_to=$$target --out build/acquire_search/to$$target \
	    > build/acquire_search/to$$target.txt || exit 1; \
	done
	cat build/acquire_search/*.txt

# ----------------------------------------------------------------------------
# Drawn front end: GDS in build/layout, picture in doc/plots
# ----------------------------------------------------------------------------

.PHONY: layout
# The kit's PCell library writes preprocessed modules into the temporary
# folder, so each tree gets its own to let two layout runs overlap.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/remlim_front.py \
	  -rd out=build/layout/remlim_front.gds -rd png=doc/plots/layout_front.png

# ----------------------------------------------------------------------------
# Front end extracted, dummy junctions mended
# ----------------------------------------------------------------------------

# Magic gives each tied-diffusion C_N dummy the whole net's junction or as=0,
# so every configuration simulates this copy with the drawn junctions instead.
# The extraction drops the configuration's own netlist (front_netlist), since
# signoff extract would otherwise check and write that one in place of
# Magic's. The old copy goes first, so that a failed step leaves none behind.
MENDED              := build/mended/remlim_front.spice
FRONT_TIED_DEVICES  := 16

prepare: layout cosim
	rm -f $(MENDED)
	$(SIGNOFF) extract -D front_netlist= signoff/remlim_front.toml remlim_front
	$(PYTHON) layout/dummy_junctions.py build/extracted/remlim_front.spice $(MENDED) \
	  --expect $(FRONT_TIED_DEVICES)

# ----------------------------------------------------------------------------
# Chain bandwidth at the slow corners, fast mode
# ----------------------------------------------------------------------------

bandwidth: prepare
	$(SIGNOFF) sim $(CONFIG) ac --corner slow_hot,slow_cold --at fast=1 --out build/bandwidth

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: prepare
	$(PYTHON) -m pytest -q tests

signoff: prepare
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/remlim_front.toml
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/remlim_crossings.toml

check: prepare test signoff

clean:
	rm -rf build
