PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 3
SIM_OPTIONS ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

# a piped simulation fails its recipe, not only the last command of the pipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all check test signoff bias spread schematic-figures plots supply-plots records osc-periods layout model crossings logic logic-bench flow cosim tune-50mhz clean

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

# signoff renumbers the devices of an extracted cell, and these two benches read or shift devices
# inside the bias, so they run on the schematic
SCHEMATIC_BENCHES := bias spread

bias: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml bias --corner tt --schematic

spread: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml spread --corner tt --samples 0 --schematic

# each signoff sim empties its folder, so one command runs all three corners
plots: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	# signoff sim judges supply_trimmed at every corner that it runs, where signoff run takes tt alone,
	# so a part trimmed at slow misses it here; every other row must still be met
	$(SIGNOFF) sim signoff/aaf.toml trim --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) > build/plots_trim.log || true
	grep -v '^row ' build/plots_trim.log
	! grep '^row ' build/plots_trim.log | grep -v ', met: ' | grep -v '^row supply_trimmed, missed: .* at slow; .*, 1 outside$$'
	PYTHONPATH=. $(PYTHON) doc/plots.py doc/response.png
	$(PYTHON_EXE) doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py build/layout/aaf_int2.gds doc/int2_layout.png
	$(PYTHON_EXE) doc/layout_png.py build/layout/aaf_int3.gds doc/int3_layout.png
	$(PYTHON_EXE) doc/layout_png.py build/layout/aaf_bias.gds doc/bias_layout.png
	$(PYTHON_EXE) doc/layout_png.py build/layout/aaf_sf.gds doc/sf_layout.png

# a missed row fails the target, but only after the curves are drawn
supply-plots: $(SETUP) layout model
	status=0; \
	$(SIGNOFF) sim signoff/aaf.toml psrr --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) || status=1; \
	for bench in settle settle_mid settle_vdd; do \
		$(SIGNOFF) sim signoff/aaf.toml $$bench --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS) || status=1; \
	done; \
	PYTHONPATH=. $(PYTHON) doc/supply_plots.py && exit $$status

# every row's bench on the schematic at the three corners, for the figures beside signoff run's
# extracted ones; signoff sim judges supply_trimmed at slow and fast too, where it misses
ROW_BENCHES := ac tran thd excess loop startup enable iq offset noise settle settle_mid settle_vdd tune_osc trim model tune
schematic-figures: $(SETUP) layout model cosim
	{ status=0; for bench in $(ROW_BENCHES); do \
		$(SIGNOFF) sim signoff/aaf.toml $$bench --corner tt,slow,fast --samples 0 --schematic -j $(JOBS) \
			--out build/schematic/$$bench $(SIM_OPTIONS) || status=1; \
	done; exit $$status; } | tee build/schematic.log

# the model's records, too long for CI
records: $(SETUP) layout model
	$(SIGNOFF) sim benches/records.toml linearity --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	$(SIGNOFF) sim benches/records.toml spectrum --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	$(SIGNOFF) sim benches/records.toml trim_curve --corner tt,slow,fast --samples 0 -j $(JOBS) $(SIM_OPTIONS)
	PYTHONPATH=. $(PYTHON) doc/records.py doc

# the tuning oscillator's period at every code at tt, for the logic's behavioural oscillator
osc-periods: $(SETUP) layout model
	$(SIGNOFF) sim benches/records.toml osc_periods --corner tt --samples 0 --out build/osc_periods $(SIM_OPTIONS)
	mkdir -p logic
	cp build/osc_periods/spec/osc_periods/tt/osc_periods.txt logic/osc_periods.txt

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# every run is kept in the log, and one that fails fails the target at the end
CROSSINGS ?= ss_high_hot ff_high_hot ss_low_cold ff_low_cold ff_low_hot_low_supply
CROSSING_BENCHES ?= ac excess loop bias startup thd trim
crossings: $(SETUP) layout model
	{ status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		options="$(SIM_OPTIONS) $$(case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) echo --schematic;; esac)"; \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 $$options | grep -v '^row ' || status=1; \
	done; done; exit $$status; } | tee build/crossings.log

# the tuning logic, in the signoff run's folder when it runs there
LOGIC_SOURCES := logic/aaf_tune.sv logic/aaf_control.sv
LOGIC_BUILD ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,build/logic)
FLOW_BUILD ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,build/flow)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# nearest the project's slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners
SLOW_LIBERTY := $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
FAST_LIBERTY := $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# compiled afresh, so that a failed compilation leaves no old bench to run
logic:
	mkdir -p $(LOGIC_BUILD)
	rm -f $(LOGIC_BUILD)/aaf_control_tb.vvp
	iverilog -g2012 -Wall -o $(LOGIC_BUILD)/aaf_control_tb.vvp $(LOGIC_SOURCES) logic/aaf_control_tb.sv

logic-bench: logic
	vvp -n $(LOGIC_BUILD)/aaf_control_tb.vvp +periods=logic/osc_periods.txt

# the stock flow in a folder of its own, then the figures from the routed design
# Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
flow:
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	cd $(FLOW_BUILD) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/logic/flow/config.mk WORK_HOME=$(abspath $(FLOW_BUILD)) \
		SLOW_LIB_FILES=$(SLOW_LIBERTY) FAST_LIB_FILES=$(FAST_LIBERTY) > flow.log 2>&1 \
		|| { tail -n 20 flow.log >&2; exit 1; }
	RESULTS_DIR=$(abspath $(FLOW_BUILD))/results/sky130hd/aaf_control/base \
		REPORTS_DIR=$(abspath $(FLOW_BUILD))/reports/sky130hd/aaf_control/base \
		SLOW_LIB_FILES=$(SLOW_LIBERTY) FAST_LIB_FILES=$(FAST_LIBERTY) \
		openroad -no_init -no_splash -exit logic/flow/report.tcl > $(FLOW_BUILD)/report.log 2>&1 \
		|| { tail -n 20 $(FLOW_BUILD)/report.log >&2; exit 1; }
	grep '^[a-z0-9_]* = ' $(FLOW_BUILD)/report.log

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

# Magic exits 0 when its script fails, so each GDS is removed first and must be written again
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	for cell in aaf_bias aaf_sf; do rm -f build/layout/$$cell.gds; $(MAGIC) layout/$$cell.tcl && test -f build/layout/$$cell.gds || exit 1; done
	for cell in aaf_int1 aaf_int2 aaf_int3; do rm -f build/layout/$$cell.gds; CELL=$$cell $(MAGIC) layout/aaf_int.tcl && test -f build/layout/$$cell.gds || exit 1; done

clean:
	rm -rf build .pytest_cache
