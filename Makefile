VENV := .venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib pytest
SIGNOFF := signoff
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/core.py layout/kit.py,$(wildcard layout/*.py)))
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

# The benches' post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/jarmix.toml
JOBS ?= $(shell nproc)
OTHER_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SIM_LOG := build/sim/twotone_typical.log
CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/jarmix.limits.toml", "rb"))["corner"]))')

.PHONY: test merged sim vth im2 target trim trim-rows toggle wakeup-records wakeup-crossings ramps crossings iip2-records band band5 datasheet layout pictures clean

test: $(PYTHON) merged
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test" >&2; fi; \
	exit $$status
	$(SIGNOFF) run $(CONFIG)
	@status=0; for config in $(OTHER_CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

sim: $(PYTHON) merged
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

# IIP2 TRIM
# The trim search on signoff's 8 seeds at typical writes each seed's code to bench/trim_codes.txt and its record;
# the trimmed rows then run with those codes at typical and at the corners that reuse them
TRIM_RUNS := build/sim/trim
TRIM_CORNERS := typical slow_cold fast_hot
TRIM_JOBS ?= 2

trim: $(PYTHON) merged
	@rm -rf $(TRIM_RUNS) && mkdir -p $(TRIM_RUNS)
	$(SIGNOFF) sim $(CONFIG) trim_search --corner typical --samples 8 -j $(TRIM_JOBS) --out $(TRIM_RUNS)/search
	$(PYTHON) -m jarmix.trim codes $(TRIM_RUNS)/search/spec/trim_search bench/trim_codes.txt --record doc/records/trim.md \
	    --about "make trim at $$(git describe --always --dirty), typical, signoff's 8 seeds"
	@status=0; for corner in $(TRIM_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) trimmed --corner $$corner --samples 8 -j $(TRIM_JOBS) --out $(TRIM_RUNS)/$$corner || status=1; \
	done; exit $$status

# Every bench with a row, at TRIM codes 0, +63 and -63 and no mismatch, at each corner and at the crossing
# where the gain margin is least, then the record of how far each row moves from code 0
TRIM_ROW_RUNS := build/sim/trim_rows
TRIM_ROW_BENCHES := twotone s11 wakeup power op
TRIM_ROW_CROSSING := ss_bcs_low_hot

trim-rows: $(PYTHON) merged
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@rm -rf $(TRIM_ROW_RUNS) && mkdir -p $(TRIM_ROW_RUNS)
	@printf 'config = %s\ncrossings = %s\ncommit = %s\ncorners = %s\n' $(CONFIG) $(CROSSINGS) \
	    "$$(git describe --always --dirty)" "$(CORNERS)" > $(TRIM_ROW_RUNS)/about
	@{ for corner in $(CORNERS); do for bench in $(TRIM_ROW_BENCHES); do echo "$(CONFIG) $$bench $$corner"; done; done; \
	    echo "$(CROSSINGS) twotone $(TRIM_ROW_CROSSING)"; } | xargs -P $(TRIM_JOBS) -L 1 sh -c \
	    '$(SIGNOFF) sim $$0 $$1 --corner $$2 --samples 0 --at code=0,63,-63 -j 1 --out $(TRIM_ROW_RUNS)/$$1_$$2 \
	    > $(TRIM_ROW_RUNS)/$$1_$$2.log 2>&1; echo $$? > $(TRIM_ROW_RUNS)/$$1_$$2.status'
	$(PYTHON) bench/trim_rows_record.py $(TRIM_ROW_RUNS) --table doc/records/trim_rows.md

# EN toggled twice in one run, at each corner
toggle: $(PYTHON)
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) wakeup_toggle --corner $$corner --out build/sim/toggle/$$corner || status=1; \
	done; exit $$status

# WAKE-UP RECORDS
# The toggled wake-up bench at each corner, two runs at a time, then the record of their figures.
# Each run leaves its log and exit status beside its folder, and the record script fails on any failed run.
WAKEUP_RUNS := build/sim/wakeup_records
WAKEUP_CROSSING_RUNS := build/sim/wakeup_crossings

define wakeup_runs
	@test -n "$(2)" || { echo "no corners for $(1)" >&2; exit 1; }
	@rm -rf $(3) && mkdir -p $(3)
	@printf 'config = %s\ncommit = %s\ncorners = %s\n' $(1) "$$(git describe --always --dirty)" "$(2)" > $(3)/about
	@printf '%s\n' $(2) | xargs -P 2 -I{} sh -c \
	    '$(SIGNOFF) sim $(1) wakeup_toggle --corner {} --out $(3)/{} > $(3)/{}.log 2>&1; echo $$? > $(3)/{}.status'
endef

wakeup-records: $(PYTHON) merged
	$(call wakeup_runs,$(CONFIG),$(CORNERS),$(WAKEUP_RUNS))
	$(PYTHON) bench/wakeup_records.py $(WAKEUP_RUNS) --table doc/records/wakeup.md --plot doc/wakeup_envelope.png

wakeup-crossings: $(PYTHON) merged
	$(call wakeup_runs,$(CROSSINGS),$(CROSSING_CORNERS),$(WAKEUP_CROSSING_RUNS))
	$(PYTHON) bench/wakeup_records.py $(WAKEUP_CROSSING_RUNS) --table doc/records/wakeup_crossings.md

# SUPPLY RAMPS
# The start-up bench with supply ramps of 1 us and 100 us at each corner, two corners at a time and one simulation
# each, then the record of their figures. The record script fails on any run that failed or printed no figure.
RAMPS := build/sim/ramps
RAMP_TIMES := 1e-6,1e-4

ramps: $(PYTHON) merged
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@rm -rf $(RAMPS) && mkdir -p $(RAMPS)
	@printf 'config = %s\ncommit = %s\ncorners = %s\nramps = %s\n' $(CONFIG) "$$(git describe --always --dirty)" \
	    "$(CORNERS)" $(RAMP_TIMES) > $(RAMPS)/about
	@printf '%s\n' $(CORNERS) | xargs -P 2 -I{} sh -c \
	    '$(SIGNOFF) sim $(CONFIG) startup --corner {} --at ramp=$(RAMP_TIMES) -j 1 --out $(RAMPS)/{} > $(RAMPS)/{}.log 2>&1; echo $$? > $(RAMPS)/{}.status'
	$(PYTHON) bench/ramps_record.py $(RAMPS) --table doc/records/ramps.md

# IIP2 against mismatch on the model at typical: the model's slopes, the quad's and loads' draws of 1,000 seeds, then
# the record against the transistor samples of a sign-off run (VALUES, from `signoff run`, the same netlist)
VALUES ?= build/signoff/jarmix/spec/values.csv
VALUES_RUN ?=
DRAW_SAMPLES ?= 1000
# the gate lever of the trimmed distribution, such as --gate-step 0.5 --gate-limit 31 (mV a code, +- codes)
IIP2_TRIM ?=

iip2-records: $(PYTHON) merged
	@test -f $(VALUES) || { echo "no sign-off values at $(VALUES); run signoff run $(CONFIG) first" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model_iip2 --corner typical --out build/sim/iip2_model
	$(SIGNOFF) sim $(CONFIG) model_draws --corner typical --samples $(DRAW_SAMPLES) -j $(JOBS) --out build/sim/iip2_draws
	@printf 'config = %s\ncommit = %s\ncorners = %s\n' $(CONFIG) "$$(git describe --always --dirty)" typical \
	    > build/sim/iip2_model/about
	$(PYTHON) -m model.iip2_record build/sim/iip2_model/spec/model_iip2/typical build/sim/iip2_draws/spec/model_draws \
	    $(VALUES) doc --run "$(VALUES_RUN)" --about build/sim/iip2_model $(IIP2_TRIM)

# The crossings of the specification's ranges, outside CI: every row of the crossing configuration,
# then the IM2 block bench, which no row uses, at each of its corners
CROSSINGS := crossings/jarmix_crossings.toml
CROSSING_CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSINGS)", "rb"))["corner"]))')

crossings: $(PYTHON) merged
	@test -n "$(CROSSING_CORNERS)" || { echo "no corners read from $(CROSSINGS)" >&2; exit 1; }
	@status=0; $(SIGNOFF) run $(CROSSINGS) -j $(JOBS) || status=1; \
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P $(JOBS) -I{} \
	    $(SIGNOFF) sim $(CROSSINGS) im2_block --corner {} --out build/sim/crossings_im2/{} || status=1; \
	exit $$status

# BAND SWEEP
# The model from 0.8 to 5 GHz at every corner, and the transistor points at typical (the two-tone bench with its
# LO at 0.8, 2.4, 3 and 5 GHz, and the S11 sweep), two simulations at a time. The record is written in any case and
# names each run that failed; the target fails with it.
BAND := build/sim/band

band: $(PYTHON) merged
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@rm -rf $(BAND) && mkdir -p $(BAND)
	@printf 'config = %s\ncommit = %s\ncorners = %s\n' $(CONFIG) "$$(git describe --always --dirty)" "$(CORNERS)" > $(BAND)/about
	@$(PYTHON) bench/band_record.py jobs $(CORNERS) | xargs -P 2 -L 1 sh -c \
	    'name=$$0; $(SIGNOFF) sim $(CONFIG) "$$@" -j 1 --out $(BAND)/$$name > $(BAND)/$$name.log 2>&1; echo $$? > $(BAND)/$$name.rc'
	$(PYTHON) bench/band_record.py record $(BAND) $(CORNERS)

# BAND TO 5 GHZ
# Outside CI: IIP2 at LO 5 GHz over signoff's 8 seeds at typical, and gain and IIP3 at every corner of the crossing
# configuration with the LO at 5 GHz and at 2.4 GHz, two simulations at a time. The record is written in any case and
# names each run that failed or row that was missed; the target fails with it.
BAND5 := build/sim/band5
BAND5_JOBS ?= 2

band5: $(PYTHON) merged
	@rm -rf $(BAND5) && mkdir -p $(BAND5)
	@printf 'config = %s %s\ncommit = %s\ncorners = %s\n' $(CONFIG) $(CROSSINGS) "$$(git describe --always --dirty)" \
	    "$$($(PYTHON) bench/band5_record.py corners)" > $(BAND5)/about
	@$(PYTHON) bench/band5_record.py jobs | xargs -P $(BAND5_JOBS) -L 1 sh -c \
	    'name=$$0; $(SIGNOFF) sim "$$@" -j 1 --out $(BAND5)/$$name > $(BAND5)/$$name.log 2>&1; echo $$? > $(BAND5)/$$name.rc'
	$(PYTHON) bench/band5_record.py record $(BAND5)

# The datasheet's tables and plots, from the sign-off run and the crossing run left under build/
datasheet: $(PYTHON)
	$(PYTHON) doc/datasheet_tables.py doc/datasheet.md
	$(PYTHON) doc/datasheet_plots.py

# LAYOUT
# KLayout's Python with IHP's PCells draws each leaf of the core; GDS stays under build/
layout: $(GDS)

build/gds/%.gds: layout/%.py
	$(PYTHON_EXE) layout/core.py build/gds "" $*

# MERGED EXTRACTION
# Magic's netlist of each drawn leaf, from the leaf's own analog configuration, with the fingers of each device
# merged back into the schematic's instance, so the sign-off draws mismatch once a device as the schematic does.
# The quad's wiring capacitance is printed with its mismatch under the quad's two symmetries.
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds ip/%.sp jarmix/fingers.py jarmix/spice_values.py | $(PYTHON)
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) -m jarmix.fingers $* ip/$*.sp build/extracted/$*.spice $@
	$(if $(filter quad,$*),$(PYTHON) -m jarmix.couplings $@)

# the pictures in doc/ are generated, and committed with their generator
pictures:
	$(PYTHON_EXE) layout/core.py build/gds doc

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PACKAGES)

clean:
	rm -rf build
