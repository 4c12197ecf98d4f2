# ferro-tune build and test

SHELL := /bin/bash
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_esd lna_decap lna_cascode lna_bias lna_tank lna_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := ac noise tran stability startup
CROSSINGS := ss_cold ff_hot_low ff_passives_slow ss_passives_fast
BLOCK_BENCHES := ac tank_sweep bias buffer esd_clamp

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/lna_*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layouts layout-plots schematic-plots datasheet typical test sizing crossings two-tone branch-currents schematics clean

all: netlists layouts typical

# netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# draw each cell from its script, with the kit's device cells in build/layout
layouts: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/%.devices layout/devices.py
	@mkdir -p build/layout
	@echo "drawing $*"
	@KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd CELL=$* -rd TABLE=layout/$*.devices \
	  -rd OUT=build/layout/$*_devices.gds -r layout/devices.py >build/layout/$*_devices.log 2>&1 \
	  || { cat build/layout/$*_devices.log; exit 1; }
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl >$*.log 2>&1 </dev/null \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no layout in $@"; exit 1; }

build/layout/%.gds: build/layout/%.mag layout/write_gds.tcl
	@cd build/layout && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/write_gds.tcl \
	  >$*_gds.log 2>&1 </dev/null || { cat $*_gds.log; exit 1; }
	@test -s $@ || { cat build/layout/$*_gds.log; echo "no GDS in $@"; exit 1; }

# render each drawn cell for the datasheet
layout-plots: layouts
	@for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd GDS=build/layout/$$cell.gds \
	    -rd OUT=doc/plots/layout_$$cell.png -r layout/render.py || exit 1; \
	done

# render each leaf schematic for the datasheet
schematic-plots:
	@mkdir -p "$(HOME)/.xschem"
	@$(PYTHON) design/plot_sheets.py --rcfile $(XSCHEMRC) --out doc/plots $(CELLS)

# Datasheet curves from one run, named in build/datasheet/run.txt: the model
# bench at every corner, and the stability and tank sweep benches at tt
DATASHEET_RUNS := build/datasheet
datasheet: netlists layouts layout-plots schematic-plots sizing
	@rm -rf $(DATASHEET_RUNS) && mkdir -p $(DATASHEET_RUNS)
	@echo "make datasheet of $$(date +%F) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)" \
	  | tee $(DATASHEET_RUNS)/run.txt
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  echo "== model at $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(DATASHEET_RUNS)/model_$$corner \
	    >$(DATASHEET_RUNS)/model_$$corner.log 2>&1 || { cat $(DATASHEET_RUNS)/model_$$corner.log; exit 1; }; \
	  head -1 $(DATASHEET_RUNS)/model_$$corner.log; \
	done
	@for bench in stability tank_sweep; do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out $(DATASHEET_RUNS)/$${bench}_tt \
	    >$(DATASHEET_RUNS)/$${bench}_tt.log 2>&1 || { cat $(DATASHEET_RUNS)/$${bench}_tt.log; exit 1; }; \
	  head -1 $(DATASHEET_RUNS)/$${bench}_tt.log; \
	done
	$(PYTHON) doc/plots/make_plots.py --runs $(DATASHEET_RUNS) --out doc/plots

# run the amplifier benches at typical
typical: netlists
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# sign off every configuration, then print the open items
test: netlists layouts
	@failed=""; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi
	$(PYTHON) -m pytest -v tests

sizing:
	$(PYTHON) design/sizing/snpm.py --out doc/plots

# each block's shortest bench at the crossings of the ranges, then the
# stability bench at every crossing of process, supply and temperature,
# with the trim logic on the macro's vss and on a ground pad of its own
STABILITY_CROSSINGS := tt_low,tt_nom,tt_high,ss_low,ss_nom,ss_high,ff_low,ff_nom,ff_high
crossings: netlists layouts
	@for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner | head -1 || exit 1; \
	  done; \
	done
	@set -o pipefail; $(SIGNOFF) sim benches/crossings.toml stability --corner $(STABILITY_CROSSINGS) \
	  --at temp=-20,27,85 --at logic_pad=0,1 --out build/crossings/stability | grep -E '^(stability|row) '

# Two tones of -30 and -36 dBm each at typical, both levels at once, about
# 12 minutes. The intercept and the product levels go to build/long/.
LONG := benches/long.toml
TWO_TONE_LEVELS := 14.14m 7.089m
two-tone: netlists layouts
	@mkdir -p build/long
	@for level in $(TWO_TONE_LEVELS); do \
	  $(SIGNOFF) sim $(LONG) two_tone --corner tt --at tone=$$level --out build/long/two_tone_$$level \
	    >build/long/two_tone_$$level.log 2>&1 & \
	done; \
	failed=0; for job in $$(jobs -p); do wait $$job || failed=1; done; \
	for level in $(TWO_TONE_LEVELS); do head -1 build/long/two_tone_$$level.log; done; \
	exit $$failed

# DC current of every drawn branch at bias code 111, at every corner
# Its probes name the schematic's instances, hence --schematic, and the
# extraction holds no resistance to change the DC.
BRANCH_RUNS := build/branch_currents
branch-currents: netlists
	@rm -rf $(BRANCH_RUNS) && mkdir -p $(BRANCH_RUNS)
	@echo "make branch-currents of $$(date +%F) at commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)" \
	  | tee $(BRANCH_RUNS)/run.txt
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  echo "== branch_currents at $$corner"; \
	  $(SIGNOFF) sim $(LONG) branch_currents --corner $$corner --schematic \
	    --out $(BRANCH_RUNS)/$$corner >$(BRANCH_RUNS)/$$corner.log 2>&1 || { cat $(BRANCH_RUNS)/$$corner.log; exit 1; }; \
	  grep -hE '^[a-z0-9_]+ = ' $(BRANCH_RUNS)/$$corner/spec/branch_currents/$$corner/run.log | tee $(BRANCH_RUNS)/$$corner.txt; \
	done

# rewrite the generated schematics
schematics:
	$(PYTHON) design/draw_cells.py

clean:
	rm -rf build
