* cumlo_logic: cumlo_search on vddl_sw and cumlo_keep on vddl as kit cells (make logic, Yosys), wired as
* in the chip; the sleep bench includes this with build/logic/cumlo_search_cells.spice and
* build/logic/cumlo_keep_cells.spice
.subckt cumlo_logic clk rst_n en req band0 band1 band2 band3 cmp sseg0 sseg1 sseg2 sseg3 sseg4 det_rst
+ prech thr seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw vss
xsearch clk srst_n req band0 band1 band2 band3 cmp kcode0 kcode1 kcode2 kcode3 kcode4
+ ktag0 ktag1 ktag2 ktag3 kvalid sseg0 sseg1 sseg2 sseg3 sseg4 sready det_rst prech samp_ok thr store
+ target0 target1 target2 target3 vddl_sw vss cumlo_search
xkeep clk rst_n en store target0 target1 target2 target3 sseg0 sseg1 sseg2 sseg3 sseg4
+ sready samp_ok srst_n kcode0 kcode1 kcode2 kcode3 kcode4 ktag0 ktag1 ktag2 ktag3 kvalid
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl_keep vss cumlo_keep
* keep's own branch of vddl, a 0 V source, so that the sleep bench reads keep's share of vddl's current
vkeep vddl vddl_keep 0
.ends
