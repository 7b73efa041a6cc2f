# Hazpod benches, lane and tests
SHELL := /bin/bash
CORNER ?= tt
CONFIG := signoff/hazpod.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := clock reset delay tx preamp slicer dac rxdig zq sso model
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all layout ami ibis flow test lane turnaround codescan pam3write model-cases crossed signoff plots clean lint synth logic $(BENCHES)

all: $(VENV)/ready layout ami
	$(PYTHON) -m compileall -q lane model channel tb ibis

# drawn blocks
layout: build/gds/slicer.gds

build/gds/slicer.gds: layout/slicer.py $(VENV)/ready
	$(PYTHON) layout/slicer.py $@

# IBIS-AMI receiver library
ami: build/ami/hazpod_rx.so

build/ami/hazpod_rx.so: ami/hazpod_rx.cpp
	@mkdir -p build/ami
	g++ -std=c++17 -O2 -fPIC -shared -o $@ $<

# channel logic through OpenROAD-flow-scripts, outside CI until it closes
flow: $(VENV)/ready
	$(PYTHON) -m flow.run

# IBIS file from the ibis bench at tt, ss and ff, outside CI
ibis: $(VENV)/ready
	$(PYTHON) -m ibis.generate --config $(CONFIG) -j 3

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

lane: $(VENV)/ready
	signoff sim $(CONFIG) lane --corner $(CORNER)

# lane runs outside CI
turnaround: $(VENV)/ready
	signoff sim $(CONFIG) turnaround --corner tt,ss,ff -j 3 --out build/signoff/turnaround

# link model files of tt, ss and ff for the logic bench, from the lane's block runs
model-cases: $(VENV)/ready
	signoff sim $(CONFIG) fit --corner tt,ss,ff -j 3 --out build/signoff/fit
	for corner in tt ss ff; do cp build/signoff/fit/spec/fit/$$corner/model.json tests/cases/model_$$corner.json; done

codescan: $(VENV)/ready
	signoff sim $(CONFIG) codescan --corner tt --out build/signoff/codescan

# PAM3 write estimate from the driver's transition responses, outside CI
pam3write: $(VENV)/ready
	signoff sim $(CONFIG) pam3write --corner tt,ss,ff --out build/signoff/pam3write

# block benches at the crossed corners, outside CI (the DAC bench runs its span only); signoff's own
# table and log of the run are kept in build/signoff/crossed
CROSSED_BENCHES := rxdig clock reset delay tx preamp slicer dac zq sso
CROSSED_CORNERS := slow_cold,fast_hot_low,ss_bcs_passives,ff_wcs_passives
CROSSED_JOBS ?= 2
crossed: $(VENV)/ready
	@mkdir -p build/signoff
	signoff sim crossed/hazpod-crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(CROSSED_JOBS) \
		--out build/signoff/crossed 2>&1 | tee build/signoff/crossed.log; exit $${PIPESTATUS[0]}

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

# channel logic
RTL := $(addprefix rtl/,reset_sync.sv prbs.sv dbi_dc.sv tx_gear.sv rx_gear.sv hazpod_regs.sv hazpod_train.sv hazpod_channel.sv)
PLANNED_CELLS := 6000

lint:
	verilator --lint-only -Wall --top-module hazpod_channel $(RTL)

# The count is printed against the plan's budget; a count that is over it stays on signoff/pending.
synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -s rtl/synth.ys >/dev/null
	@cells=$$(awk '$$NF == "cells" && $$1 ~ /^[0-9]+$$/ { count = $$1 } END { print count }' build/logic/synth.log); \
	if [ -z "$$cells" ]; then echo "synth: no cell count in build/logic/synth.log"; exit 1; fi; \
	echo "cells = $$cells"; \
	if [ "$$cells" -ge $(PLANNED_CELLS) ]; then echo "synth: over the $(PLANNED_CELLS) cells planned, see signoff/pending"; fi

logic: $(VENV)/ready
	$(PYTHON) -m tb.logic

plots: $(VENV)/ready layout
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) layout/plot.py build/gds/slicer.gds doc/slicer_layout.png
	$(PYTHON) -m lane.plot_training
	$(PYTHON) -m lane.plot_bathtub
	$(PYTHON) -m lane.plot_pam3_eye

clean:
	rm -rf build
