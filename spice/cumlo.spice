* cumlo: the analog top with its logic. The search runs on vddl_sw, which the header in cumlo_vco
* switches off while en is low; cumlo_keep stays on vddl and holds the kept code, releases the search's
* reset two clocks after en rises, and isolates the search's outputs until then (cumlo_logic: as kit
* cells in spice/cumlo_logic_cells.spice, as RTL in spice/cumlo_logic_cosim.spice)
.subckt cumlo va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl vss
xvco va vb vtune iref outp outn en band0 band1 band2 band3 sseg0 sseg1 sseg2 sseg3 sseg4
+ det_rst prech thr cmp vdd vddc vddl vddl_sw vss cumlo_vco
xlogic clk rst_n en req band0 band1 band2 band3 cmp sseg0 sseg1 sseg2 sseg3 sseg4 det_rst prech thr
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw vss cumlo_logic
.ends
