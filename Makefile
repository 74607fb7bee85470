# kaybandpass build and verification

PYTHON ?= python3
CONFIG := signoff/kaybandpass.toml
export TMPDIR := /tmp

.PHONY: all setup build sequencer layout layout-plot typical test flow signoff check crossings channel dout-study degeneration-drift clean

all: build

setup:
	bash scripts/setup.sh

build: sequencer layout

sequencer: build/cells/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl

build/cells/sequencer.spice: build/sequencer/sequencer.v scripts/sequencer_spice.py
	mkdir -p build/cells
	$(PYTHON) scripts/sequencer_spice.py

# drawn resonator core, with the kit's PCells in the project's own environment
LAYOUT_PYTHON := build/venv/bin/python

build/venv/bin/python:
	$(PYTHON_EXE) -m venv build/venv
	build/venv/bin/pip install gdsfactory==8.32.2

layout: build/layout/resonator.gds

build/layout/resonator.gds: layout/resonator.py cells/resonator.spice cells/gm_cell.spice cells/q_cell.spice | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/resonator.py $@

layout-plot: build/layout/resonator.gds | $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/plot.py $< doc/resonator_layout.png

# whole circuit at the typical corner, with its spectrum
# A missed row is printed with its open item; only a run that leaves no bit stream fails here.
typical: setup build
	$(PYTHON) scripts/typical.py

test:
	$(PYTHON) -m pytest -q tests

# sequencer through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

signoff: build
	signoff run $(CONFIG)

# everything that CI runs
# The configurations run side by side, because the whole circuit's long runs leave cores idle. The
# smaller configurations get two cores each, so that they do not slow those runs, and each log is
# printed whole when all have ended.
check: setup build test
	@mkdir -p build/check; status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  cores=""; [ $$name = kaybandpass ] || cores="-j 2"; \
	  signoff run $$cores $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$config:$$name"; \
	done; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; rest=$${entry#*:}; config=$${rest%%:*}; name=$${rest#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	done; \
	echo "== open items (signoff/pending)"; \
	grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

# crossings of the supply, temperature and passive ranges, outside CI
crossings: setup build
	signoff run crossings/crossings.toml

# datasheet curves on two cores, outside CI: trim curves at tt, wake-up at ss and tt
CURVES := curves/curves.toml

curves: setup build
	mkdir -p build/curves
	signoff sim $(CURVES) trim_curves --corner tt -j 1 --out build/curves/trim > build/curves/trim.log 2>&1 & trim=$$!; \
	signoff sim $(CURVES) wakeup --corner ss,tt -j 1 --out build/curves/wakeup; wakeup=$$?; \
	wait $$trim; trim_status=$$?; cat build/curves/trim.log; \
	[ $$wakeup -eq 0 ] && [ $$trim_status -eq 0 ]
	$(PYTHON) scripts/plot_curves.py build/curves/trim/spec/trim_curves/tt \
	  build/curves/wakeup/spec/wakeup/ss build/curves/wakeup/spec/wakeup/tt --doc doc

# SNDR against input level on the model at ss, for the datasheet
SWEEPS := build/sweeps
level-sweep: setup build
	signoff sim $(CONFIG) model --corner ss --out $(SWEEPS)/model.ss
	$(PYTHON) scripts/level_sweep.py $(SWEEPS)/model.ss/spec/model/ss/parameters.json \
	  --plot doc/sndr_level_ss.png --title "SNDR against level, loop model at ss (make level-sweep)"

# Cost of equal DAC weights under the measured excess delay, at each corner
excess-delay: setup build
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(SWEEPS)/model.$$corner || exit 1; \
	done
	$(PYTHON) scripts/excess_delay.py $(SWEEPS)/model.tt/spec/model/tt/parameters.json \
	  $(SWEEPS)/model.ss/spec/model/ss/parameters.json $(SWEEPS)/model.ff/spec/model/ff/parameters.json

# Whole circuit and model at -40 dBFS, outside CI
low-level: setup build
	signoff run sweeps/sweeps.toml

# Gm cell drift with part of its degeneration in xhigh_po, on the kit's own ngspice library
degeneration-drift:
	$(PYTHON) scripts/degeneration_drift.py

# What the bit stream shows of f0 and Q, on the ideal loop model
dout-study: setup
	$(PYTHON) scripts/dout_trim_study.py

# Whole circuit at ss and ff for 4096 clocks, judged in the 200 kHz channel and in +/-1 MHz against the model,
# outside CI
CHANNEL_RUN := build/signoff/channel/spec/modulator_channel
channel: setup build
	signoff run sweeps/channel.toml; status=$$?; \
	for corner in ss ff; do \
	  $(PYTHON) scripts/channel_spread.py $(CHANNEL_RUN)/$$corner || exit 1; \
	  $(PYTHON) scripts/record_agreement.py $(CHANNEL_RUN)/$$corner || exit 1; \
	done; exit $$status

clean:
	rm -rf build
