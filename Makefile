PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

.PHONY: all check test signoff bias plots supply-plots records layout model crossings clean

all: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt
	$(SIGNOFF) sim signoff/aaf.toml tran --corner tt

check: test signoff

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

bias: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml bias --corner tt

# each signoff sim empties its folder, so one command runs all three corners
plots: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt,slow,fast --samples 0 -j 3
	rm -rf build/plots && mkdir -p build/plots
	for corner in tt:27 slow:-40 fast:85; do \
		$(SIGNOFF) sim signoff/aaf.toml trim --corner $${corner%%:*} --samples 0 --at temp=$${corner#*:} | grep -v '^row ' && \
		cp -r build/signoff/aaf.sim.trim/spec/trim/$${corner%%:*}_temp_* build/plots/trim_$${corner%%:*} || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) doc/plots.py doc/response.png
	$(PYTHON_EXE) doc/layout_png.py

supply-plots: $(SETUP) layout model
	$(SIGNOFF) sim signoff/aaf.toml psrr --corner tt,slow,fast --samples 0 -j 3
	$(SIGNOFF) sim signoff/aaf.toml settle --corner tt,slow,fast --samples 0 -j 3
	PYTHONPATH=. $(PYTHON) doc/supply_plots.py

# the model's records, too long for CI
records: $(SETUP) layout model
	$(SIGNOFF) sim benches/records.toml linearity --corner tt,slow,fast --samples 0 -j 3
	$(SIGNOFF) sim benches/records.toml spectrum --corner tt,slow,fast --samples 0 -j 3
	$(SIGNOFF) sim benches/records.toml trim_curve --corner tt,slow,fast --samples 0 -j 3
	PYTHONPATH=. $(PYTHON) doc/records.py doc

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_high_hot ff_high_hot ss_low_cold ff_low_cold ff_low_hot_low_supply
CROSSING_BENCHES := ac excess loop bias startup thd trim
crossings: $(SETUP) layout model
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 | grep -v '^row '; \
	done; done | tee build/crossings.log

model: build/model/aaf_integrator.osdi

build/model/aaf_integrator.osdi: model/aaf_integrator.va
	mkdir -p $(@D)
	openvaf $< -o $@

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/aaf_int1.tcl

clean:
	rm -rf build .pytest_cache
