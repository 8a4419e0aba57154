# Rhovell build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The macro's configuration runs in front; the others run beside it, since its
# last long runs leave cores idle, and their logs follow it.
MAIN_CONFIG := signoff/rhovell.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

.PHONY: all generated check-generated bist-paths cosim layout layout-png crossings plots demo pytest signoff test clean sigma-fit shmoo vmin-check

all: generated cosim

# netlists and stimulus from their generators
generated:
	$(PYTHON) scripts/gen_levels.py
	$(PYTHON) scripts/gen_stimulus.py

check-generated:
	$(PYTHON) scripts/gen_levels.py --check
	$(PYTHON) scripts/gen_stimulus.py --check
	$(PYTHON) scripts/gen_bist_paths.py --check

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

# datasheet plots from a whole signoff run, outside CI (needs matplotlib)
RUN ?= build/signoff/rhovell
RUN_LABEL ?= Run in $(RUN)
plots:
	$(SIGNOFF) sim signoff/rhovell.toml hsnm --corner tt --at vdd=0.75 --at temp=125 --samples 0
	$(PYTHON) scripts/plots.py --run $(RUN) --label "$(RUN_LABEL)" \
		--butterfly-label "Run of the hsnm bench at tt, 125 C, 0.75 V, no mismatch" \
		$(if $(SHMOO),--shmoo $(SHMOO)) $(if $(SHMOO_LABEL),--shmoo-label "$(SHMOO_LABEL)")

# sigma factors of the margin model, from the mismatch benches' sigmas
sigma-fit:
	$(PYTHON) scripts/sigma_fit.py

# model shmoo of every corner, characterised at each supply, outside CI
SHMOO_JOBS ?= 4
shmoo:
	$(PYTHON) scripts/shmoo.py --jobs $(SHMOO_JOBS)

# checkerboard at the model's minimum supply and 20 mV below, ss and sf, outside CI
vmin-check: layout
	$(PYTHON) scripts/vmin_check.py --jobs $(SHMOO_JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: check-generated cosim layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build
	@for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (beside $(MAIN_CONFIG), log in build/signoff-$$name.log)"; \
		( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG); main=$$?; \
	wait; \
	failed=0; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, as it ran beside $(MAIN_CONFIG):"; \
		cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.rc 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	echo "verdicts:"; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		if [ $$config = $(MAIN_CONFIG) ]; then rc=$$main; else rc=$$(cat build/signoff-$$name.rc 2>/dev/null || echo missing); fi; \
		echo "  $$config: exit $$rc"; \
	done; \
	[ $$main = 0 ] && [ $$failed = 0 ]

test: check-generated pytest signoff

clean:
	rm -rf build

# self-test critical paths at low supply, from the routed stock flow
bist-paths:
	$(PYTHON) benches/bist_flow.py
	$(PYTHON) scripts/gen_bist_paths.py --extract
