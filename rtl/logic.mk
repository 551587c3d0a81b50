LOGIC_RTL = rtl/cumlo_search.sv

.PHONY: logic-test

build/logic/cumlo_search.vvp: rtl/cumlo_search_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_search_cosim -o $@ $^

# abc writes its scratch files under TMPDIR
build/logic/cumlo_search_cells.spice: rtl/synth.tcl rtl/cumlo_search_pins.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	@test -s $@

build/logic/cumlo_search_tb.vvp: tests/logic/cumlo_search_tb.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_search_tb -o $@ $^

logic-test: build/logic/cumlo_search_tb.vvp
	vvp -n $< > build/logic/cumlo_search_tb.log
	@cat build/logic/cumlo_search_tb.log
	@grep -qx 'failures = 0' build/logic/cumlo_search_tb.log
	@grep -qx 'reset_unknowns = 0' build/logic/cumlo_search_tb.log
