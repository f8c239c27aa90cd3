PYTHON := $(if $(wildcard .venv/bin/python3),.venv/bin/python3,python3)
SIGNOFF := signoff

# The benches' post scripts call python3, which must be the one with numpy and scipy
ifneq ($(wildcard .venv/bin/python3),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif

CONFIG := signoff/jarmix.toml
OTHER_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SIM_LOG := build/sim/twotone_typical.log
CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/jarmix.limits.toml", "rb"))["corner"]))')

.PHONY: test sim vth im2 clean

test:
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test" >&2; fi; \
	exit $$status
	$(SIGNOFF) run $(CONFIG)
	@status=0; for config in $(OTHER_CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

sim:
	@mkdir -p $(dir $(SIM_LOG))
	@status=0; $(SIGNOFF) sim $(CONFIG) twotone --corner typical > $(SIM_LOG) 2>&1 || status=$$?; \
	if ! grep -E '^row (cg_typical|cg|iip2|iip3),' $(SIM_LOG); then cat $(SIM_LOG); exit 1; fi; \
	if [ $$status -ne 0 ]; then grep -v '^row ' $(SIM_LOG); fi; \
	exit $$status

# One corner a call, because the sweep takes no {vdd} and signoff sim asks for it when the supplies differ
vth:
	@test -n "$(CORNERS)" || { echo "no corners read from the limits" >&2; exit 1; }
	@status=0; for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) vth --corner $$corner -j 1 --out build/sim/vth/$$corner || status=1; \
	done; exit $$status

im2:
	$(SIGNOFF) sim $(CONFIG) im2_block -j 2 --out build/sim/im2

clean:
	rm -rf build
