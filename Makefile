SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

# PYTHON
# Every target that runs Python uses a virtual environment of its own, built on first use, and puts it
# first on PATH so that the benches' measurement scripts find its packages too.
BASE_PYTHON := $(shell command -v python3.11 || command -v python3)
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build phases holds layout layout-png sim test pytest signoff crossings clean

all: build

$(VENV)/ready: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

build: phases holds layout

# PHASE SOURCES AND HELD-STATE PINS OF THE BENCHES
phases: $(VENV)/ready
	$(PYTHON) scripts/phases.py

holds: $(VENV)/ready
	$(PYTHON) scripts/holds.py

# DRAWN OP-AMP CORE
layout: build/gds/goaz_ota.gds

build/gds/goaz_ota.gds: layout/goaz_ota.py spice/ota.spice spice/nested.spice $(VENV)/ready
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

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs on two cores beside the stage's, whose runs take the rest, so
# that the two together fit the CI time. Its output follows the stage's.
signoff:
	@mkdir -p build/logs
	@status=0; \
	$(SIGNOFF) run signoff/goaz_ota.toml -j 2 > build/logs/goaz_ota.log 2>&1 & core=$$!; \
	echo "== signoff run signoff/goaz.toml"; \
	$(SIGNOFF) run signoff/goaz.toml -j $(JOBS) || status=1; \
	wait $$core || status=1; \
	echo "== signoff run signoff/goaz_ota.toml"; \
	cat build/logs/goaz_ota.log; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# CROSSINGS BEYOND CI
# Outside CI. Writes doc/crossings.md, failures included, and exits non-zero on any miss.
crossings: build
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --run-name "$(or $(RUN),make crossings)"

clean:
	rm -rf build
