# kaybandpass build and verification

PYTHON ?= python3
CONFIG := signoff/kaybandpass.toml
export TMPDIR := /tmp

.PHONY: all build sequencer test typical signoff check clean

all: build

build: sequencer

sequencer: build/cells/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl

build/cells/sequencer.spice: build/sequencer/sequencer.v scripts/sequencer_spice.py
	mkdir -p build/cells
	$(PYTHON) scripts/sequencer_spice.py

# whole circuit at the typical corner, with its spectrum plot
typical: build
	signoff sim $(CONFIG) modulator --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/kaybandpass doc/spectrum_tt.png

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

check: build test signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
