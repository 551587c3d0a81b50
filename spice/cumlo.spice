* cumlo: the analog top with its logic. The search runs on vddl_sw, which the header in cumlo_vco
* switches off while en is low; cumlo_keep stays on vddl and holds the kept code, releases the search's
* reset two clocks after en rises, and isolates the search's outputs until then
.subckt cumlo va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl vss
xvco va vb vtune iref outp outn en band0 band1 band2 band3 sseg0 sseg1 sseg2 sseg3 sseg4
+ det_rst prech cmp vdd vddc vddl vddl_sw vss cumlo_vco
xsearch clk srst_n req band0 band1 band2 band3 cmp kcode0 kcode1 kcode2 kcode3 kcode4
+ ktag0 ktag1 ktag2 ktag3 kvalid sseg0 sseg1 sseg2 sseg3 sseg4 sready det_rst prech samp_ok store
+ target0 target1 target2 target3 vddl_sw vss cumlo_search
xkeep clk rst_n en store target0 target1 target2 target3 sseg0 sseg1 sseg2 sseg3 sseg4
+ sready samp_ok srst_n kcode0 kcode1 kcode2 kcode3 kcode4 ktag0 ktag1 ktag2 ktag3 kvalid
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vss cumlo_keep
.ends
