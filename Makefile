PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 3
SIM_OPTIONS ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

# a piped simulation fails its recipe, not only the last command of the pipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all check test signoff bias plots supply-plots records layout model cosim tune-50mhz crossings clean

all: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt
	$(SIGNOFF) sim signoff/aaf.toml tran --corner tt

check: test signoff

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout model cosim
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

bias: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml bias --corner tt

# each signoff sim empties its folder, so one command runs all three corners
plots: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	# signoff sim judges supply_trimmed at every corner that it runs, where signoff run takes tt alone,
	# so a part trimmed at slow misses it here; every other row must still be met
	$(SIGNOFF) sim signoff/aaf.toml trim --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) > build/plots_trim.log || true
	grep -v '^row ' build/plots_trim.log
	! grep '^row ' build/plots_trim.log | grep -v ' met ' | grep -v '^row supply_trimmed, missed .* at slow; .*, 1 outside$$'
	PYTHONPATH=. $(PYTHON) doc/plots.py doc/response.png
	$(PYTHON_EXE) doc/layout_png.py

# a missed row fails the target, but only after the curves are drawn
supply-plots: $(SETUP) layout model
	status=0; \
	$(SIGNOFF) sim signoff/aaf.toml psrr --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) || status=1; \
	for bench in settle settle_mid settle_vdd; do \
		$(SIGNOFF) sim signoff/aaf.toml $$bench --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) || status=1; \
	done; \
	PYTHONPATH=. $(PYTHON) doc/supply_plots.py && exit $$status

# the model's records, too long for CI
records: $(SETUP) layout model
	$(SIGNOFF) sim benches/records.toml linearity --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	$(SIGNOFF) sim benches/records.toml spectrum --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	$(SIGNOFF) sim benches/records.toml trim_curve --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	PYTHONPATH=. $(PYTHON) doc/records.py doc

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# every run is kept in the log, and one that fails fails the target at the end
CROSSINGS ?= ss_high_hot ff_high_hot ss_low_cold ff_low_cold ff_low_hot_low_supply
CROSSING_BENCHES ?= ac excess loop bias startup thd trim
crossings: $(SETUP) layout model
	{ status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 $(SIM_OPTIONS) | grep -v '^row ' || status=1; \
	done; done; exit $$status; } | tee build/crossings.log

model: build/model/aaf_integrator.osdi

build/model/aaf_integrator.osdi: model/aaf_integrator.va
	mkdir -p $(@D)
	openvaf $< -o $@

# the tuning logic in its d_cosim wrapper, one build a clock, with the target that aaf.tune computes for it
COSIM_SOURCES := $(filter-out %_tb.sv,$(wildcard logic/*.sv))
COSIM_CLOCKS_MHZ := 8 50
cosim: $(foreach clock,$(COSIM_CLOCKS_MHZ),build/cosim/aaf_control_$(clock)mhz.vvp)

build/cosim/aaf_control_%mhz.vvp: $(COSIM_SOURCES) aaf/tune.py
	mkdir -p $(@D)
	target=$$($(PYTHON) -m aaf.tune --clock-mhz $* --target) && \
	iverilog -g2012 -s aaf_control_cosim -P aaf_control_cosim.CLOCK_MHZ=$* \
		-P aaf_control_cosim.TARGET=$$target -o $@ $(COSIM_SOURCES)

# the tuning run once at 50 MHz at tt, outside CI, kept with its search in doc/tune_50mhz.txt
tune-50mhz: $(SETUP) layout model cosim
	$(SIGNOFF) sim signoff/aaf.toml tune_50mhz --corner tt --samples 0 -j 1 --out build/tune_50mhz $(SIM_OPTIONS) \
		> build/tune_50mhz.log
	cat build/tune_50mhz/spec/tune_50mhz/tt/tune.log build/tune_50mhz.log | tee doc/tune_50mhz.txt

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/aaf_int1.tcl

clean:
	rm -rf build .pytest_cache
