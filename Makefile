PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build phases holds layout layout-png sim test pytest signoff clean

all: build

build: phases holds layout

# PHASE SOURCES AND HELD-STATE PINS OF THE BENCHES
phases:
	$(PYTHON) scripts/phases.py

holds:
	$(PYTHON) scripts/holds.py

# DRAWN OP-AMP CORE
layout: build/gds/goaz_ota.gds

build/gds/goaz_ota.gds: layout/goaz_ota.py spice/ota.spice spice/nested.spice
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/goaz_ota.py $@

# The picture in doc/ is rendered from the script's GDS.
layout-png: build/gds/goaz_ota.gds
	$(KLAYOUT_PYTHON) layout/render.py build/gds/goaz_ota.gds doc/goaz_ota_layout.png

# WHOLE STAGE AT TT, FAST MODE
sim: build
	$(SIGNOFF) sim signoff/goaz.toml function settle_fast --corner tt -j $(JOBS)
	mkdir -p build/sim
	$(PYTHON) scripts/plot_waveform.py build/signoff/goaz.sim.function+settle_fast/spec/settle_fast/tt/settle.dat vod phase2 \
		-o build/sim/settle_fast_tt.png --title "goaz differential output, fast mode, tt"
	@echo "plot: build/sim/settle_fast_tt.png"

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
