# avemdac: build and check from source

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/avemdac.sim
CORNERS := tt,slow_cold,fast_hot

.PHONY: all stage test pytest signoff devices design-benches lock crossings steps

all: test

# the stage at typical, with its transfer
stage: extracted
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

test: extracted pytest signoff

# device table that every length in design/ was chosen from
devices:
	signoff sim signoff/avemdac.toml devices --corner $(CORNERS)
	$(PYTHON) -m sim.devices_table $(RUNS).devices/spec/devices > doc/devices.md

# design benches of the review table, at typical and slow_cold
design-benches:
	for bench in switches comparator op; do \
	  signoff sim signoff/avemdac.toml $$bench --corner tt,slow_cold || exit 1; \
	done

# each transient bench at its deck's step against a 0.1 ns run; writes doc/time-steps.md
steps:
	$(PYTHON) -m sim.time_steps

# drawn blocks: each layout script writes build/gds/BLOCK.gds, and Magic's extraction
# with the fingers merged is the netlist that signoff simulates. Both are file targets,
# so a bench rebuilds them only after a layout script or a schematic changed.
.PHONY: layout layout-png extracted
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := avemdac_amp avemdac_capnet avemdac_comparator avemdac_bias avemdac_drive
AMP_SCHEMATIC := design/avemdac_amp.sp design/avemdac_ota.sp design/avemdac_booster_n.sp \
  design/avemdac_booster_p.sp design/avemdac_cmfb.sp

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(KLAYOUT) -r $<

# The extraction runs from a configuration of its own, because the blocks' signoff
# configurations already name the merged netlists that these targets make.
extracted: $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/gds/%.gds design/%.sp layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

build/extracted/avemdac_amp_merged.spice: $(AMP_SCHEMATIC)

# the other scripts read their sizes from the schematics
build/gds/avemdac_capnet.gds build/extracted/avemdac_capnet_merged.spice: design/avemdac_capnet.sp
build/gds/avemdac_comparator.gds build/extracted/avemdac_comparator_merged.spice: design/avemdac_comparator.sp
build/gds/avemdac_bias.gds build/extracted/avemdac_bias_merged.spice: design/avemdac_bias.sp
build/gds/avemdac_drive.gds build/extracted/avemdac_drive_merged.spice: design/avemdac_drive.sp

# generates doc/BLOCK.png for every drawn block from its layout
layout-png: $(DRAWN:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/png.py
	$(KLAYOUT) -rd block=$* -r layout/png.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# each block's shortest bench at the crossings of the corner ranges, outside CI
# The comparator's eight seeds run at tt and at the crossings at either end of its pairs'
# inversion level (ss_bcs, fast_hot_low), because seeds at every crossing would cost more
# than all the other runs together. Runs go longest first, four at a time.
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	date +%s > build/crossings/started
	git rev-parse --short HEAD > build/crossings/commit
	git status --porcelain --untracked-files=no > build/crossings/changes
	{ echo "signoff/avemdac.toml comparator tt 8"; \
	  for corner in ss_bcs fast_hot_low; do echo "sim/crossings.toml comparator $$corner 8"; done; \
	  for bench in comparator stage stb amp_ac switches op; do \
	    for corner in slow_hot fast_hot_low fast_cold tt_wcs tt_bcs ss_bcs ff_wcs; do \
	      echo "sim/crossings.toml $$bench $$corner 0"; \
	    done; \
	  done; } > build/crossings/jobs
	xargs -P 4 -L 1 bash -c ' \
	  folder=build/crossings/$$2.$$3; options=; \
	  if [ "$$4" != 0 ]; then folder=$$folder.samples; options="--samples $$4"; fi; \
	  mkdir -p $$folder; TIMEFORMAT="%U %S %R"; \
	  { time signoff sim $$1 $$2 --corner $$3 $$options -j 1 --out $$folder/signoff > $$folder/stdout.log 2>&1; } 2> $$folder/time; \
	  status=$$?; echo $$status > $$folder/status; echo "crossings: $$2 $$3 $$options exit $$status"' crossing \
	  < build/crossings/jobs
	date +%s > build/crossings/finished
	$(PYTHON) sim/crossings_report.py build/crossings doc/crossings.md

# avemdac_ctrl: the self-checking bench around the model, the reset test, and the
# stock OpenROAD flow in build/flow (setup and hold slack, route violations)
.PHONY: logic-bench logic-reset flow
logic-bench:
	$(PYTHON) -m sim.logic_bench

logic-reset:
	$(PYTHON) -m sim.logic_bench reset

flow:
	bash flow/run.sh

# generates the doc/*.png curves of the datasheet from tt runs of the benches in build/plots
.PHONY: plots
plots:
	$(PYTHON) -m sim.plots
