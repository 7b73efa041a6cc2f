# Hazpod benches, lane and tests
CORNER ?= tt
CONFIG := signoff/hazpod.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := clock delay tx preamp slicer dac rxdig zq
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test lane turnaround codescan signoff plots clean $(BENCHES)

all: $(VENV)/ready
	$(PYTHON) -m compileall -q lane model channel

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

codescan: $(VENV)/ready
	signoff sim $(CONFIG) codescan --corner tt --out build/signoff/codescan

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

plots: $(VENV)/ready
	$(PYTHON) channel/plot_loss.py

clean:
	rm -rf build
