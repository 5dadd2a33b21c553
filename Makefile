PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := cells/rt_bias.spice cells/rt_preamp.spice cells/rt_trimdac.spice cells/rt_core.spice cells/rt_stage2.spice cells/rintrim.spice
LAYOUT := layout/rt_core.py layout/kit.py layout/preamp.py layout/trimdac.py

.PHONY: all setup test typical signoff layout figures record crossings model-records clean

all: build/rintrim.spice build/layout/rt_core.gds build/cosim/rt_trimctl_cosim.so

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

# rt_trimctl for d_cosim
build/cosim/rt_trimctl_cosim.so: rtl/rt_trimctl.sv bench/cosim/rt_trimctl_cosim.v bench/cosim/build.sh
	sh bench/cosim/build.sh $@

test: setup
	$(PYTHON) -m pytest -q tests

typical: setup all
	signoff sim signoff/rintrim.toml zcd --corner tt

signoff: setup all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the codes, application and model pictures read the last `make signoff` run
figures: setup all
	signoff sim signoff/rintrim.toml delay --corner tt --at temp=-40,0,27,85,125 --at vdd=1.05,1.32 -j 8 \
		--out build/figures/delay_temp > build/figures_delay.log
	$(PYTHON) doc/figures/plot_delay.py build/figures/delay_temp
	$(PYTHON) doc/figures/plot_codes.py
	$(PYTHON) doc/figures/plot_application.py
	$(PYTHON) doc/figures/plot_model.py
	$(PYTHON) doc/figures/plot_layout.py build/layout/rt_core.gds
	$(PYTHON) doc/make_results.py --run "signoff run signoff/rintrim.toml"

# 300 mismatch samples of the trim and codes benches, outside CI; failed runs are counted, not hidden
RECORD := build/record
record: setup all
	mkdir -p $(RECORD)
	-signoff sim signoff/rintrim.toml trim --corner tt --samples 300 --seed 300 --schematic -j 6 --out $(RECORD)/trim_tt > $(RECORD)/trim_tt.log
	-signoff sim signoff/rintrim.toml trim --corner ss_cold --samples 300 --seed 300 --schematic -j 6 --out $(RECORD)/trim_ss_cold > $(RECORD)/trim_ss_cold.log
	-signoff sim signoff/rintrim.toml codes --corner tt --samples 300 --seed 300 --schematic -j 8 --out $(RECORD)/codes_tt > $(RECORD)/codes_tt.log
	$(PYTHON) bench/record.py trim:tt:$(RECORD)/trim_tt trim:ss_cold:$(RECORD)/trim_ss_cold codes:tt:$(RECORD)/codes_tt

# model records outside CI: linearity over 300 parts and drift populations, with parameters from the model bench
# at -40, 27 and 125 C
MODEL_RECORDS := build/model_records
model-records: setup all
	$(PYTHON) model/records.py --out $(MODEL_RECORDS) --jobs 2

# each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI
# (op and gm1 read device currents by instance name, so they run on the schematic); one log a run in
# build/crossings, CROSSING_JOBS runs at a time
CROSSINGS := "tt --at temp=125 --at vdd=1.05" "ss_hot" "ff_hot --at vdd=1.05" "ss_cold" "ff_hot --at temp=-40" \
	"ff_hot_wcs" "ss_cold_bcs" "fs_cold" "fs_hot" "sf_cold" "sf_hot" "ff_hot --at temp=-40 --at vdd=1.05" \
	"tt --at temp=-40 --at vdd=1.32" "ss_hot_bcs" "ss_cold_high" "ff_hot_low"
CROSSING_BENCHES := codes delay clamp supply enable bias_loss bias_good bias_ripple wake
CROSSING_JOBS ?= 4
crossings: setup all
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
		name=$$(echo "$$crossing" | sed 's/ --at /_/g; s/[=.]/_/g'); \
		for bench in op gm1; do \
			echo "$$bench $$name --schematic --corner $$crossing"; \
		done; \
		for bench in $(CROSSING_BENCHES); do \
			echo "$$bench $$name --samples 0 --corner $$crossing"; \
		done; \
	done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
		'bench=$$0; name=$$1; shift; signoff sim bench/crossings.toml $$bench "$$@" \
		--out build/crossings/$$bench/$$name > build/crossings/$${bench}_$$name.log 2>&1; \
		head -n 1 build/crossings/$${bench}_$$name.log'

clean:
	rm -rf build
