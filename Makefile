# Rhovell build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generated check-generated cosim layout layout-png crossings demo sigma-fit pytest signoff test clean

all: generated cosim

# netlists and stimulus from their generators
generated:
	$(PYTHON) scripts/gen_levels.py
	$(PYTHON) scripts/gen_stimulus.py

check-generated:
	$(PYTHON) scripts/gen_levels.py --check
	$(PYTHON) scripts/gen_stimulus.py --check

# self-test image for the d_cosim bench
cosim:
	sh scripts/build_bist_cosim.sh

# drawn core, and its picture
layout:
	$(PYTHON_EXE) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# the main job: checkerboard at typical
demo: check-generated layout
	$(PYTHON) scripts/demo.py

# column benches at the crossings of the ranges, outside CI
crossings: check-generated
	$(PYTHON) scripts/crossings.py

# sigma factors of the margin model, from the mismatch benches' sigmas
sigma-fit:
	$(PYTHON) scripts/sigma_fit.py

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: check-generated cosim layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated pytest signoff

clean:
	rm -rf build
