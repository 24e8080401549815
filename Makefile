# ==============================================================================
# Makefile   Build, benches and sign-off of yanaffedq
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dq.toml
CORNER  ?= tt
RUNS    := build/signoff/dq.sim

.PHONY: all deps channel rx_delay lane model model-params calibration logic logic_silent logic-lint strobe slicer slicer_delay tx_core rx_capture \
        tx_driver term termcal vref strobe_vref crossed layout layout-plot driver_hiz flow flow-plot \
        spec-table test unit signoff clean

all: lane

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

channel: deps
	$(PYTHON) channel/make_channel.py --plot doc/plots/channel_loss.png

# ------------------------------------------------------------------------------
# Generated netlist
# ------------------------------------------------------------------------------

rx_delay:
	$(PYTHON) circuits/rx_delay.py

# ------------------------------------------------------------------------------
# Driver layout
# ------------------------------------------------------------------------------

# Magic writes the GDS in seconds, so the layout is always redrawn.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tx_driver.tcl < /dev/null
	test -s build/layout/tx_driver.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/tx_driver.gds doc/plots/layout_tx_driver.png

driver_hiz: layout
	$(SIGNOFF) sim signoff/tx_driver.toml driver_hiz --corner $(CORNER)

# ------------------------------------------------------------------------------
# Benches, one corner
# ------------------------------------------------------------------------------

# Benches that hold tx_driver simulate its extraction, so they need its GDS.
lane: deps layout
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)
	cp $(RUNS).lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

model: deps layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	cp $(RUNS).model/spec/model/$(CORNER)/training.png doc/plots/training_$(CORNER).png
	cp $(RUNS).model/spec/model/$(CORNER)/bathtub.png doc/plots/bathtub_$(CORNER).png

tx_core tx_driver: deps layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

strobe slicer slicer_delay rx_capture term termcal vref strobe_vref calibration: deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Model parameters of every corner, committed for the logic bench
# ------------------------------------------------------------------------------

# Each corner's set is written by benches/model_params.py only when every row
# of its run was met, but params_current, which fails by design against the
# set being replaced, and the rows that signoff/pending holds open. The target
# stops at the first corner that misses another row.
# ss_passives_low is the crossed corner on which the logic bench calibrates.
MODEL_CORNERS := tt ss ss_cold ff ss_passives_low
MODEL_RUNS    := build/model-params

model-params: deps layout
	@mkdir -p $(MODEL_RUNS)
	@for corner in $(MODEL_CORNERS); do \
	  config=$(CONFIG); how="make model-params"; \
	  if [ $$corner = ss_passives_low ]; then config=$(CROSSED); how="make model-params, crossed corner of $(CROSSED)"; fi; \
	  $(SIGNOFF) sim $$config model --corner $$corner --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1; \
	  cat $(MODEL_RUNS)/$$corner.log; \
	  $(PYTHON) benches/model_params.py $$corner $(MODEL_RUNS)/$$corner.log \
	    $(MODEL_RUNS)/$$corner/spec/model/$$corner/params_$$corner.txt model/params/$$corner.txt "$$how" $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# The silent-sender case alone, the short bench of the logic's planted fault
logic_silent: deps
	$(SIGNOFF) sim $(CONFIG) logic_silent

# The stock OpenROAD flow, at its own slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow

flow-plot:
	$(PYTHON) benches/flow.py --plot doc/plots/flow_dq_logic.png

logic-lint:
	verilator --lint-only -Wall --top-module dq_logic rtl/*.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv; hierarchy -top dq_logic; synth -top dq_logic"

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------

CROSSED         := benches/crossed.toml
CROSSED_CORNERS := ff_hot,ss_passives_low,ff_passives_high
CROSSED_BENCHES := tx_driver term termcal vref strobe_vref strobe tx_core rx_capture
CROSSED_RUNS    := build/signoff/crossed

crossed: deps layout
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 \
	    --out $(CROSSED_RUNS).$$bench || status=1; \
	done; \
	$(SIGNOFF) sim $(CROSSED) slicer slicer_delay --corner $(CROSSED_CORNERS) --samples 4 \
	  --out $(CROSSED_RUNS).slicer || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: deps
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/; the limits files are included, not run.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

test: unit signoff

# Specification rows of a finished sign-off run, for the datasheet
REPORTS ?= build/signoff

spec-table:
	@test -n "$(RUN)" || { echo "spec-table: give the run's label, RUN=..." >&2; exit 1; }
	$(PYTHON) doc/spec_table.py --run $(RUN) $(REPORTS)/dq/report.json $(REPORTS)/tx_driver/report.json

clean:
	rm -rf build
