PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

.PHONY: all check test signoff bias plots layout clean

all: $(SETUP)
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt
	$(SIGNOFF) sim signoff/aaf.toml tran --corner tt

check: test signoff

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

bias: $(SETUP)
	$(SIGNOFF) sim signoff/aaf.toml bias --corner tt

plots: $(SETUP)
	$(SIGNOFF) sim signoff/aaf.toml ac --corner tt
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/aaf.sim.ac/spec/ac/tt/ac.raw doc/response.png

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/aaf_int1.tcl

clean:
	rm -rf build .pytest_cache
