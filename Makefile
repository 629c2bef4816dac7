# Hemiq

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/hemiq.toml
RUNS := build/signoff/hemiq.sim.modulator/spec/modulator
JOBS ?= $(shell nproc)

.PHONY: setup tables loop unit modulator test signoff-hemiq signoff-quantizer clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) scripts/gmid.py generate

loop: setup
	$(PYTHON) scripts/loop_design.py

unit: setup
	$(PYTHON) -m pytest -q tests

modulator: setup
	signoff sim $(CONFIG) modulator --corner tt
	$(PYTHON) scripts/plot_spectrum.py $(RUNS)/tt/codes.txt doc/spectrum.png

# Run both configurations side by side. The quantizer's own runs are short and fit beside the
# modulator's four corners, which set the time.
test: unit
	mkdir -p build
	$(MAKE) --no-print-directory -j 2 signoff-hemiq signoff-quantizer

signoff-hemiq: setup
	signoff run -j $(JOBS) signoff/hemiq.toml 2>&1 | tee build/signoff-hemiq.log

signoff-quantizer: setup
	signoff run -j 2 signoff/quantizer.toml 2>&1 | tee build/signoff-quantizer.log

clean:
	rm -rf build .venv
