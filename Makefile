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
SLEEP ?= 2u

.PHONY: all help tools netlist logic tb sweep record-sweep startup cal test check lock pnr
all: tools netlist logic layout extract

# every target, what it does and about how long it takes on this 8-core machine (the times of runs of
# each target here); the default target stays all
help:
	@echo "make [TARGET] [CORNER=typical|slow|fast]; without a target: make all"
	@echo "  all                tools, netlist, logic, layout and extract: what every bench needs (10 s from clean)"
	@echo "  help               this list"
	@echo "  tools              checks that ngspice, xschem, iverilog, vvp, yosys, signoff and magic are there (instant)"
	@echo "  netlist            the blocks' netlists from their xschem schematics into build/spice (1 s)"
	@echo "  logic              the search and keep: Icarus co-simulations and yosys gate netlists into build/logic (1 s)"
	@echo "  layout             the core's layout from layout/cumlo_core.tcl by Magic, with its DRC count (3 s)"
	@echo "  extract            the core's Magic extraction, matched to its schematic, fingers merged (6 s)"
	@echo "  layout-png         the core's layout picture into build/plots; needs PYTHON_EXE with klayout (2 s)"
	@echo "  record-layout-png  layout-png, copied to doc/ (2 s)"
	@echo "  kit-rules          the kit's LU.b and spaces beside wide lines, measured on the drawn core (1 s)"
	@echo "  tb                 the whole circuit at one CORNER, TEMP, BAND and VTUNE (142 s)"
	@echo "  sweep              frequency, amplitude, vddc current and the detector's decision for every band, code and"
	@echo "                     SWEEP_VTUNE at CORNER, JOBS runs at once; table and summary into build/ (45 min on 8 free cores)"
	@echo "  record-sweep       sweep at typical, slow and fast, the tables copied to results/ (about 2.5 h on 8 free cores)"
	@echo "  startup            the wake bench at CORNER, EN_EDGE and SLEEP: en, tank, ready and amp_ok plotted into"
	@echo "                     build/plots (193 s with EN_EDGE=1ns, SLEEP=2u; a longer sleep takes longer)"
	@echo "  cal                the search bench at CORNER: the codes found in the lowest and highest bands (226 s at typical)"
	@echo "  model              the model's tables at three corners from the blocks' simulations into build/model (about 10 min)"
	@echo "  record-model       model, the tables copied to model/ (about 10 min)"
	@echo "  pnr                the search logic through the kit's stock OpenROAD flow into build/flow (84 s)"
	@echo "  test               the Python unit tests and the logic's Icarus test (45 s)"
	@echo "  logic-test         the logic's Icarus test alone (1 s)"
	@echo "  logic-bench        the search and keep around the model, as signoff's logic row runs it (12 s)"
	@echo "  lock               compares the locked files with the shared lock (1 s)"
	@echo "  check              all, test and signoff run on every configuration, then the pending list (about 28 min)"
	@echo "  plots              the datasheet's plots at CORNER into build/plots: model curves and amplitude, phase noise (2 min)"
	@echo "  record-plots       plots and startup, copied to doc/ (about 5 min)"

# the machine's EDA tools must be there
tools:
	@for t in ngspice xschem iverilog vvp yosys signoff magic; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/spice $*.sch
	@test -s $@

# the core's layout from its Magic script (Magic's own log in build/layout/magic.log), and its picture
# for the datasheet into build/plots; record-layout-png copies it to doc/
.PHONY: layout layout-png record-layout-png
layout: build/layout/cumlo_core.gds
build/layout/cumlo_core.gds: layout/cumlo_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cumlo_core.tcl \
	  </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^DRC ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ missing or empty"; exit 1; }

# the drawn core as extracted by Magic (signoff extract on the core's configuration without its
# extracted key, which also matches it to the schematic), then its parallel fingers merged into one
# line a device for the benches (scripts/merge_parallel.py); signoff run judges the merged netlist
.PHONY: extract
extract: build/extracted/cumlo_core_merged.spice
build/extracted/cumlo_core_merged.spice: build/layout/cumlo_core.gds $(NETLISTS) signoff/cumlo_core.toml scripts/merge_parallel.py
	@mkdir -p build/extracted
	sed '/^extracted *=/d' signoff/cumlo_core.toml > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml cumlo_core
	mv build/extracted/cumlo_core.spice build/extracted/cumlo_core_magic.spice
	python3 scripts/merge_parallel.py build/extracted/cumlo_core_magic.spice $@

layout-png: layout
	@test -n "$$PYTHON_EXE" || { echo "layout-png: PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	@mkdir -p build/plots
	$$PYTHON_EXE scripts/layout_png.py build/layout/cumlo_core.gds build/plots/cumlo_core_layout.png
record-layout-png: layout-png
	cp build/plots/cumlo_core_layout.png doc/

include rtl/logic.mk

logic: build/logic/cumlo_logic.vvp build/logic/cumlo_logic_kept.vvp build/logic/cumlo_search_cells.spice \
  build/logic/cumlo_keep_cells.spice

# the logic's co-simulation with a kept code already in cumlo_keep, for the wake from the state that a
# long sleep leaves (benches/wake_long.sp)
build/logic/cumlo_logic_kept.vvp: benches/logic/cumlo_logic_kept.sv rtl/cumlo_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_logic_kept -o $@ $^

# the whole circuit at one band and tuning voltage
tb: all
	signoff sim benches/design.toml tb --corner $(CORNER) --at temp=$(TEMP) --at band=$(BAND) --at vtune=$(VTUNE)

# frequency, amplitude (Vpp diff), current from vddc and the detector's decision (cmp with thr high,
# read 0.875 us after a 0.625 us reset, as a trial of the search) for every band, every segment code
# and the tuning voltages SWEEP_VTUNE at one corner: benches/design/sweep.sp, one 1.5 us ngspice run a
# point started near its amplitude, JOBS at once, through scripts/sweep.py, which prints progress and
# the code that the detector picks in each band and vtune. The table and a summary go to build/: 1,536
# runs, 348 CPU min at typical, about 45 min on 8 free cores (79 min beside other simulations);
# record-sweep runs the three corners and copies the tables to results/. SWEEP_VTUNE: the ends and
# mid-tuning; the varactor's swing lies between 1.2 and 1.5 V at all three corners, and a fourth
# voltage would take the sweep to an hour
JOBS ?= 8
SWEEP_VTUNE ?= 0.3,1.35,3.0
SWEEP_CORNERS = typical slow fast
sweep: all
	python3 scripts/sweep.py --corner $(CORNER) --jobs $(JOBS) --vtune $(SWEEP_VTUNE) --out build/sweep_$(CORNER) \
	  --table build/sweep_$(CORNER).csv --summary build/sweep_$(CORNER)_summary.txt
record-sweep: all
	for c in $(SWEEP_CORNERS); do $(MAKE) --no-print-directory sweep CORNER=$$c || exit 1; done
	mkdir -p results
	cp $(SWEEP_CORNERS:%=build/sweep_%.csv) results/

# the wake bench (benches/wake.sp) at one corner with en edges of EN_EDGE and a power-down of SLEEP:
# en, the tank's differential voltage, ready and amp_ok through the power-down and the wake, plotted
# into build/plots/wake_$(CORNER).png (extracted core, the other blocks from their schematics, the
# search and keep as RTL in an Icarus co-simulation). The bench simulates the whole sleep at its 0.4 ns
# ceiling: SLEEP=50u took 180,000 timepoints
startup: all
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	signoff sim signoff/cumlo.toml wake --corner $(CORNER) --samples 0 --at en_edge=$(EN_EDGE) --at tsleep=$(SLEEP) \
	  --out build/startup_$(CORNER)
	@mkdir -p build/plots
	run=$$(ls -d build/startup_$(CORNER)/spec/wake/*/ | head -1); \
	  python3 scripts/plot.py startup $$run build/plots/wake_$(CORNER).png \
	  "Power-down and wake with the kept code, sleep $(SLEEP)s, en edges $(EN_EDGE); extracted core, other blocks from their schematics, logic as RTL in Icarus, wake bench at $(CORNER), make startup"

# the search bench at one corner (benches/search.sp): the lowest band's code found from enable at vtune
# 3.0 V, then the highest band's at 0.3 V; on the extracted core (Magic extraction of
# layout/cumlo_core.tcl) with the other blocks from their schematics, which is what signoff's word
# "schematic" in its last line counts, and the search and keep as RTL in an Icarus co-simulation
cal: all
	@echo "make cal: the search bench at $(CORNER); extracted core; bank, bias, detector, buffer, shifters and supply switch from their schematics; search and keep as RTL in Icarus"
	signoff sim signoff/cumlo.toml search --corner $(CORNER)

# the model's tables at three corners from the model bench's block simulations, into build/model;
# record-model copies them to model/, where a receiver simulation finds them with -I model
MODEL_CORNERS = typical slow fast
.PHONY: model record-model
model: all
	@mkdir -p build/model
	for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/cumlo.toml model --corner $$c --samples 0 --out build/model/$$c || exit 1; \
	  cp build/model/$$c/spec/model/$$c/cumlo_tables.svh build/model/cumlo_tables_$$c.svh || exit 1; \
	done
record-model: model
	cp $(MODEL_CORNERS:%=build/model/cumlo_tables_%.svh) model/

# LU.b and the spaces beside wide lines, measured on the drawn core by the project's own script
KIT_RULES_GDS ?= build/layout/cumlo_core.gds
.PHONY: kit-rules
kit-rules: layout
	$${PYTHON_EXE:-python3} scripts/kit_rules.py $(KIT_RULES_GDS) cumlo_core

# the search logic through the kit's stock OpenROAD flow, into build/flow
pnr:
	flow/pnr.sh

test: all
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest
	python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install -q klayout
	python3 -m pytest -q tests
	$(MAKE) logic-test

lock:
	signoff lock

check: all test
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
	@echo "pending:"; cat signoff/pending

# the datasheet's plots at one corner, into build/plots: the model's tuning curves and Kvco at a fixed
# code from the committed tables, the amplitude of the model's search in every band (model bench),
# and the phase-noise estimate over offset (pnoise bench); record-plots copies them to doc/
PLOT_CODE ?= 20
PLOTS = model_tuning model_kvco model_amplitude pnoise
.PHONY: plots record-plots
plots: all
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	@mkdir -p build/plots
	python3 scripts/model_curves.py model/cumlo_tables_$(CORNER).svh build/plots/model_curves_$(CORNER).txt --code $(PLOT_CODE)
	python3 scripts/plot.py curves build/plots/model_curves_$(CORNER).txt build/plots/model_tuning_$(CORNER).png \
	  "Tuning curves of the 16 bands at code $(PLOT_CODE); model, $(CORNER) tables (model/cumlo_tables_$(CORNER).svh), make plots"
	python3 scripts/plot.py kvco build/plots/model_curves_$(CORNER).txt build/plots/model_kvco_$(CORNER).png \
	  "Kvco of the 16 bands at code $(PLOT_CODE); model, $(CORNER) tables (model/cumlo_tables_$(CORNER).svh), make plots"
	signoff sim signoff/cumlo.toml model --corner $(CORNER) --samples 0 --out build/plots/model
	python3 scripts/plot.py amplitude build/plots/model/spec/model/$(CORNER)/command.log build/plots/model_amplitude_$(CORNER).png \
	  "Amplitude at the searched code, both tuning ends; model, its search in every band (model bench at $(CORNER))"
	signoff sim signoff/cumlo.toml pnoise --corner $(CORNER) --samples 0 --out build/plots/pnoise
	python3 scripts/plot.py pnoise build/plots/pnoise/spec/pnoise/$(CORNER)/pnoise.txt build/plots/pnoise_$(CORNER).png \
	  "Phase noise of band 0 (highest), pnoise bench at $(CORNER); estimate: Leeson from .noise, not a periodic noise analysis; extracted core, other blocks from their schematics"
record-plots: plots startup
	cp $(PLOTS:%=build/plots/%_$(CORNER).png) build/plots/wake_$(CORNER).png doc/
