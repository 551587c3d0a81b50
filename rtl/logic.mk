SEARCH_RTL = rtl/cumlo_search.sv
KEEP_RTL = rtl/cumlo_keep.sv
LOGIC_RTL = $(SEARCH_RTL) $(KEEP_RTL)

.PHONY: logic-test

# the search and keep in one Icarus co-simulation: ngspice hosts one Icarus engine a process
build/logic/cumlo_logic.vvp: rtl/cumlo_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_logic_cosim -o $@ $^

# abc writes its scratch files under TMPDIR
build/logic/%_cells.spice: rtl/synth.tcl rtl/%_pins.sv rtl/%.sv
	@mkdir -p build/logic
	TMPDIR=/tmp LOGIC_TOP=$* yosys -q -l build/logic/$*_synth.log -c rtl/synth.tcl
	@test -s $@

build/logic/cumlo_logic_tb.vvp: tests/logic/cumlo_logic_tb.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_logic_tb -o $@ $^

logic-test: build/logic/cumlo_logic_tb.vvp
	vvp -n $< > build/logic/cumlo_logic_tb.log
	@cat build/logic/cumlo_logic_tb.log
	@grep -qx 'failures = 0' build/logic/cumlo_logic_tb.log
	@grep -qx 'reset_unknowns = 0' build/logic/cumlo_logic_tb.log
