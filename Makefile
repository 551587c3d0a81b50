PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = $(basename $(notdir $(wildcard xschem/cumlo_*.sch)))
NETLISTS = $(CELLS:%=build/spice/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= typical
TEMP ?= 27
BAND ?= 0
VTUNE ?= 1.2
EN_EDGE ?= 2ns

.PHONY: all netlist logic tb sweep startup cal test check lock
all: netlist logic

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/spice $*.sch
	@test -s $@

include rtl/logic.mk

logic: build/logic/cumlo_search.vvp build/logic/cumlo_search_cells.spice

# the whole circuit at one band and tuning voltage
tb: all
	signoff sim benches/design.toml tb --corner $(CORNER) --at temp=$(TEMP) --at band=$(BAND) --at vtune=$(VTUNE)

# the code found at both tuning ends, Kvco over vtune and the amplitude at iref +-10%, in the bands at
# the tail unit's steps (R3-3), at one corner
SWEEP_BANDS ?= 0,1,2,3,4,7,8,15
sweep: all
	signoff sim benches/design.toml sweep --corner $(CORNER) --samples 0 --at band=$(SWEEP_BANDS) \
	  --out build/sweep_$(CORNER); status=$$?; mkdir -p results; \
	  cat build/sweep_$(CORNER)/spec/sweep/*/sweep.csv | awk 'NR == 1 || !/^band/' > results/sweep_$(CORNER).csv; exit $$status

startup: all
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	signoff sim signoff/cumlo.toml wake --corner $(CORNER) --samples 0 --at en_edge=$(EN_EDGE) --out build/startup_$(CORNER)
	run=$$(ls -d build/startup_$(CORNER)/spec/wake/*/ | head -1); \
	  python3 scripts/plot.py wake $$run/wake.dat doc/wake_$(CORNER).png "schematic, wake bench, $(CORNER)" $$(cat $$run/t_wake.txt)

cal: all
	signoff sim signoff/cumlo.toml search --corner $(CORNER)

test: all
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest
	python3 -m pytest -q tests
	$(MAKE) logic-test

lock:
	signoff lock

check: all test
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
	@echo "pending:"; cat signoff/pending
