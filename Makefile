# gangtrack receiver slice

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# Runs that signoff starts at once. Each bench starts up to four ngspice runs of its own, and on a
# crowded machine every run's CPU time grows, so the CPU account stays lower with fewer at once.
SIGNOFF_CORES ?= 4

.PHONY: all deps test pytest signoff lane lane-behavioural lane-channel2 lane-codes params channel crossed flow flow-image clean

all: test

# Python environment
deps: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Tests, then every sign-off configuration
test: deps
	$(MAKE) pytest
	$(MAKE) signoff

pytest: deps
	python -m pytest -q tests

signoff: deps
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

# Lane at one corner through signoff
lane: deps
	signoff sim signoff/gangtrack.toml lane --corner $(CORNER)

lane-behavioural: deps
	python benches/lane.py --behavioural --codes benches/lane_codes_behavioural.json

# Lane at tt on the second channel, outside CI. Every run of the bench, the model's block runs too,
# includes the ladder that GANGTRACK_CHANNEL names.
lane-channel2: deps
	GANGTRACK_CHANNEL=channel/channel_long.sp signoff sim signoff/gangtrack.toml lane --corner tt --out build/lane_channel2_tt

# Search of PI, tap, level and trim codes on the transistor lane at tt
lane-codes: deps
	python benches/lane_codes.py --corner tt

# Model parameter files from block runs at each corner
params: deps
	for corner in tt ss ff; do python -m model.blocks --corner $$corner --write model/params/$$corner.json || exit 1; done

# Block benches at the crossed corners, outside CI
crossed: deps
	python benches/crossed.py

# Channel ladders from their generator
channel: deps
	python channel/gen_channel.py
	python channel/gen_channel.py --channel long

# Logic through the stock OpenROAD flow, outside signoff (build/flow)
flow:
	tclsh flow/flow.tcl

# Image of the routed logic from the last flow run
flow-image:
	$${PYTHON_EXE:-python3} benches/flow_image.py

clean:
	rm -rf build
