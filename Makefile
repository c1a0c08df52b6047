# avemdac: build and check from source

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/avemdac.sim
CORNERS := tt,slow_cold,fast_hot

.PHONY: all stage test pytest signoff devices design-benches lock

all: test

# the stage at typical, with its transfer
stage:
	signoff sim signoff/avemdac.toml stage --corner tt
	@grep '^conversion' $(RUNS).stage/spec/stage/tt/run.log

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole; signoff's last line is the verdict
signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: layout pytest signoff

# device table that every length in design/ was chosen from
devices:
	signoff sim signoff/avemdac.toml devices --corner $(CORNERS)
	$(PYTHON) -m sim.devices_table $(RUNS).devices/spec/devices > doc/devices.md

# design benches of the review table, at typical and slow_cold
design-benches:
	for bench in switches comparator op; do \
	  signoff sim signoff/avemdac.toml $$bench --corner tt,slow_cold || exit 1; \
	done

# the core's layout, drawn by its script into build/gds/avemdac_amp.gds
.PHONY: layout layout-png
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/avemdac_amp.py

# generates doc/avemdac_amp.png from the layout
layout-png: layout
	$(KLAYOUT) -r layout/avemdac_amp_png.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .
