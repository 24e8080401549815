# ==============================================================================
# Makefile   Build, benches and sign-off of yanaffedq
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/dq.toml
CORNER  ?= tt
RUNS    := build/signoff/dq.sim

.PHONY: all deps channel lane strobe slicer tx_core tx_window rx_capture tx_driver term termcal vref strobe_vref \
        test unit signoff clean

all: lane

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

channel: deps
	$(PYTHON) channel/make_channel.py --plot doc/plots/channel_loss.png

# ------------------------------------------------------------------------------
# Benches, one corner
# ------------------------------------------------------------------------------

lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)
	cp $(RUNS).lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

strobe slicer tx_core tx_window rx_capture tx_driver term termcal vref strobe_vref: deps
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
