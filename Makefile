PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := cells/rt_bias.spice cells/rt_preamp.spice cells/rt_trimdac.spice cells/rt_core.spice cells/rt_stage2.spice cells/rintrim.spice
LAYOUT := layout/rt_core.py layout/kit.py layout/preamp.py layout/trimdac.py

.PHONY: all setup test typical signoff layout figures record clean

all: build/rintrim.spice build/layout/rt_core.gds

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole macro in one netlist, for integration
build/rintrim.spice: $(CELLS)
	mkdir -p build
	cat $(CELLS) > $@

# drawn core
layout: build/layout/rt_core.gds

build/layout/rt_core.gds: $(LAYOUT)
	$(PYTHON) layout/rt_core.py $@

test: setup
	$(PYTHON) -m pytest -q tests

typical: setup all
	signoff sim signoff/rintrim.toml zcd --corner tt

signoff: setup all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

figures: setup layout
	$(PYTHON) doc/figures/plot_codes.py
	$(PYTHON) doc/figures/plot_layout.py build/layout/rt_core.gds

# 300 mismatch samples of the trim and codes benches, outside CI; failed runs are counted, not hidden
RECORD := build/record
record: setup all
	mkdir -p $(RECORD)
	-signoff sim signoff/rintrim.toml trim --corner tt --samples 300 --seed 300 --out $(RECORD)/trim_tt > $(RECORD)/trim_tt.log
	-signoff sim signoff/rintrim.toml trim --corner ss_cold --samples 300 --seed 300 --out $(RECORD)/trim_ss_cold > $(RECORD)/trim_ss_cold.log
	-signoff sim signoff/rintrim.toml codes --corner tt --samples 300 --seed 300 --out $(RECORD)/codes_tt > $(RECORD)/codes_tt.log
	$(PYTHON) bench/record.py trim:tt:$(RECORD)/trim_tt trim:ss_cold:$(RECORD)/trim_ss_cold codes:tt:$(RECORD)/codes_tt

clean:
	rm -rf build
