PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build phases sim test pytest signoff clean

all: build

build: phases

# PHASE SOURCES OF THE BENCHES
phases:
	$(PYTHON) scripts/phases.py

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
