SEARCH_RTL = rtl/cumlo_search.sv
KEEP_RTL = rtl/cumlo_keep.sv
LOGIC_RTL = $(SEARCH_RTL) $(KEEP_RTL)

.PHONY: logic-test

build/logic/cumlo_search.vvp: rtl/cumlo_search_cosim.sv $(SEARCH_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s cumlo_search_cosim -o $@ $^

# ngspice hosts one Icarus engine a process, so cumlo_keep runs in Verilator beside the search.
# vlnggen names its library after a .v source and passes options to ngspice, so the sources go in as
# one file and the top is the only uninstantiated module.
build/logic/cumlo_keep.so: rtl/cumlo_keep_cosim.sv $(KEEP_RTL)
	@rm -rf build/logic/verilator
	@mkdir -p build/logic/verilator
	cat $^ > build/logic/verilator/cumlo_keep.v
	cd build/logic/verilator && ngspice vlnggen cumlo_keep.v < /dev/null > vlnggen.log 2>&1
	@test -s build/logic/verilator/cumlo_keep.so || { cat build/logic/verilator/vlnggen.log; exit 1; }
	mv build/logic/verilator/cumlo_keep.so $@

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
