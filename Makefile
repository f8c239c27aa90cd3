VENV := .venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib pytest
SIGNOFF := signoff
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/core.py layout/kit.py,$(wildcard layout/*.py)))

# The benches' post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/jarmix.toml
JOBS ?= $(shell nproc)
OTHER_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SIM_LOG := build/sim/twotone_typical.log
CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/jarmix.limits.toml", "rb"))["corner"]))')

.PHONY: test sim vth im2 target toggle ramps crossings band layout pictures clean

test: $(PYTHON) layout
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test" >&2; fi; \
	exit $$status
	$(SIGNOFF) run $(CONFIG)
	@status=0; for config in $(OTHER_CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

sim: $(PYTHON) layout
	@mkdir -p $(dir $(SIM_LOG))
	@status=0; $(SIGNOFF) sim $(CONFIG) twotone --corner typical > $(SIM_LOG) 2>&1 || status=$$?; \
	if ! grep -E '^row (cg_typical|cg|iip2|iip3),' $(SIM_LOG); then cat $(SIM_LOG); exit 1; fi; \
	if [ $$status -ne 0 ]; then grep -v '^row ' $(SIM_LOG); fi; \
	exit $$status

# One corner a call, because the sweep takes no {vdd} and signoff sim asks for it when the supplies differ
vth: $(PYTHON)
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) vth --corner $$corner -j 1 --out build/sim/vth/$$corner || status=1; \
	done; exit $$status

im2: $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) im2_block -j 2 --out build/sim/im2

# The IM2 target diagnostic on signoff's 8 seeds at typical, then the fit (FIT=--write moves the point)
target: $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) im2_target --corner typical --samples 8 -j 8 --out build/sim/im2_target
	$(PYTHON) bench/im2_target_fit.py build/sim/im2_target/spec/im2_target $(FIT)

# EN toggled twice in one run, at each corner
toggle: $(PYTHON)
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) wakeup_toggle --corner $$corner --out build/sim/toggle/$$corner || status=1; \
	done; exit $$status

# Supply ramps of 1 us and 100 us at each corner
ramps: $(PYTHON)
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) startup --corner $$corner --at ramp=1e-6,1e-4 --out build/sim/ramps/$$corner || status=1; \
	done; exit $$status

# The crossings of the specification's ranges, outside CI: every row of the crossing configuration,
# then the IM2 block bench, which no row uses, at each of its corners
CROSSINGS := crossings/jarmix_crossings.toml
CROSSING_CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSINGS)", "rb"))["corner"]))')

crossings: $(PYTHON)
	@test -n "$(CROSSING_CORNERS)" || { echo "no corners read from $(CROSSINGS)" >&2; exit 1; }
	@status=0; $(SIGNOFF) run $(CROSSINGS) || status=1; \
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P $(JOBS) -I{} \
	    $(SIGNOFF) sim $(CROSSINGS) im2_block --corner {} --out build/sim/crossings_im2/{} || status=1; \
	exit $$status

# BAND SWEEP
# The model from 0.8 to 3 GHz at every corner, and the transistor points at typical (the two-tone bench with its
# LO at 0.8, 2.4 and 3 GHz, and the S11 sweep), two simulations at a time. The record is written in any case and
# names each run that failed; the target fails with it.
BAND := build/sim/band

band: $(PYTHON) layout
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@rm -rf $(BAND) && mkdir -p $(BAND)
	@$(PYTHON) bench/band_record.py jobs $(CORNERS) | xargs -P 2 -L 1 sh -c \
	    'name=$$0; $(SIGNOFF) sim $(CONFIG) "$$@" -j 1 --out $(BAND)/$$name > $(BAND)/$$name.log 2>&1; echo $$? > $(BAND)/$$name.rc'
	$(PYTHON) bench/band_record.py record $(BAND) $(CORNERS)

# LAYOUT
# KLayout's Python with IHP's PCells draws each leaf of the core; GDS stays under build/
layout: $(GDS)

build/gds/%.gds: layout/%.py
	$(PYTHON_EXE) layout/core.py build/gds "" $*

# the pictures in doc/ are generated, and committed with their generator
pictures:
	$(PYTHON_EXE) layout/core.py build/gds doc

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PACKAGES)

clean:
	rm -rf build
