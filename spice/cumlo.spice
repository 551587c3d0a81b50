* cumlo: the analog top with its search logic
.subckt cumlo va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl vss
xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4
+ det_rst prech cmp vdd vddc vddl vss cumlo_vco
xlogic clk rst_n en req band0 band1 band2 band3 cmp seg0 seg1 seg2 seg3 seg4 ready det_rst
+ prech amp_ok vddl vss cumlo_search
.ends
