SEARCH_RTL = rtl/cumlo_search.sv
KEEP_RTL = rtl/cumlo_keep.sv
LOGIC_RTL = $(SEARCH_RTL) $(KEEP_RTL)

.PHONY: logic-test logic-bench

# the search and keep in one Icarus co-simulation: ngspice hosts one Icarus engine a process
build/logic/cumlo_logic.vvp: rtl/cumlo_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_logic_cosim -o $@ $^

# abc writes its scratch files under TMPDIR
build/logic/%_cells.spice: rtl/synth.tcl rtl/%_pins.sv rtl/%.sv
	@mkdir -p build/logic
	TMPDIR=/tmp LOGIC_TOP=$* yosys -q -l build/logic/$*_synth.log -c rtl/synth.tcl
	@test -s $@

# both logic benches include the wiring of search and keep and the search's supply from one file
LOGIC_HARNESS = benches/logic/cumlo_logic_harness.svh

build/logic/cumlo_logic_tb.vvp: tests/logic/cumlo_logic_tb.sv $(LOGIC_RTL) $(LOGIC_HARNESS)
	@mkdir -p build/logic
	iverilog -g2012 -I benches/logic -s cumlo_logic_tb -o $@ $(filter %.sv,$^)

logic-test: build/logic/cumlo_logic_tb.vvp
	vvp -n $< > build/logic/cumlo_logic_tb.log
	@cat build/logic/cumlo_logic_tb.log
	@grep -qx 'failures = 0' build/logic/cumlo_logic_tb.log
	@grep -qx 'reset_unknowns = 0' build/logic/cumlo_logic_tb.log

build/logic/cumlo_model_logic_tb.vvp: benches/logic/cumlo_model_logic_tb.sv $(LOGIC_RTL) model/cumlo_model.sv \
  model/cumlo_tables_typical.svh $(LOGIC_HARNESS)
	@mkdir -p build/logic
	iverilog -g2012 -I model -I benches/logic -s cumlo_model_logic_tb -o $@ $(filter %.sv,$^)

# the logic around the model; its figures are judged by signoff, and a run that prints no figures fails
logic-bench: build/logic/cumlo_model_logic_tb.vvp
	vvp -n $< > build/logic/cumlo_model_logic_tb.log; status=$$?; cat build/logic/cumlo_model_logic_tb.log; test $$status -eq 0
	@test $$(grep -cx 'failures = [0-9][0-9]*' build/logic/cumlo_model_logic_tb.log) -eq 1
	@test $$(grep -cx 'reset_unknowns = [0-9][0-9]*' build/logic/cumlo_model_logic_tb.log) -eq 1
	@test $$(grep -cx 'code_misses = [0-9][0-9]*' build/logic/cumlo_model_logic_tb.log) -eq 1
