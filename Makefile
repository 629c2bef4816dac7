# Hemiq

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON := .venv/bin/python
CONFIG := signoff/hemiq.toml
RUNS := build/signoff/hemiq.sim.modulator/spec/modulator
JOBS ?= $(shell nproc)
HEMIQ_JOBS ?= $(shell echo $$(( $$(nproc) + 4 )))

.PHONY: setup tables loop unit layout layout-picture modulator crossings test signoff-hemiq signoff-quantizer clean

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

# Draw the PSQ quantizer core into build/gds/quantizer.gds
layout: setup
	$(PYTHON) layout/quantizer.py

# Render the committed picture of the core
layout-picture: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/quantizer.gds \
		-rd png=doc/quantizer_layout.png -rd width=760 -rd height=1040 -r layout/snapshot.py

modulator: layout
	signoff sim $(CONFIG) modulator --corner tt
	$(PYTHON) scripts/plot_spectrum.py $(RUNS)/tt/codes.txt doc/spectrum.png

# Run each block's shortest bench at the crossings of the supply, temperature and process
# ranges, with the passives crossed against the process. Its results are kept in
# doc/crossings.rst, and it is not part of CI.
CROSSINGS := ss_low_cold,ss_low_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ff_high_cold,ff_high_hot

crossings: layout
	mkdir -p build
	signoff sim -j $(JOBS) --out build/crossings crossings/crossings.toml ota1_loop ota1_cmfb ota2_loop \
		ota2_cmfb loop_step coarse_cm quantizer_timing dac_step --corner $(CROSSINGS) 2>&1 | tee build/crossings.log

# Run both configurations side by side
# The modulator's four corners set the time. signoff starts the rows in the order of the locked
# limits, where the quantizer's benches and mismatch samples come first, so four slots more than
# the cores let the modulator start early, and the quantizer's own runs yield to it. The layout
# is drawn once here, as a prerequisite of both configurations.
test: unit
	mkdir -p build
	$(MAKE) --no-print-directory -j 2 signoff-hemiq signoff-quantizer

signoff-hemiq: layout
	signoff run -j $(HEMIQ_JOBS) signoff/hemiq.toml 2>&1 | tee build/signoff-hemiq.log

signoff-quantizer: layout
	nice -n 10 signoff run -j 2 signoff/quantizer.toml 2>&1 | tee build/signoff-quantizer.log

clean:
	rm -rf build .venv
