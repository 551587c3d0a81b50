* cumlo_search as RTL in Icarus through d_cosim, kit buffers on vddl_sw on the outputs

.subckt cumlo_search clk rst_n req band0 band1 band2 band3 cmp kcode0 kcode1 kcode2 kcode3 kcode4
+ ktag0 ktag1 ktag2 ktag3 kvalid seg0 seg1 seg2 seg3 seg4 ready det_rst prech amp_ok store target0
+ target1 target2 target3 vddl_sw vss

aread [clk rst_n req band0 band1 band2 band3 cmp kcode0 kcode1 kcode2 kcode3 kcode4
+ ktag0 ktag1 ktag2 ktag3 kvalid]
+ [clk_d rst_n_d req_d band0_d band1_d band2_d band3_d cmp_d kcode0_d kcode1_d kcode2_d kcode3_d
+ kcode4_d ktag0_d ktag1_d ktag2_d ktag3_d kvalid_d] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* the first node of each vector is the wrapper's msb
asearch [clk_d rst_n_d req_d band0_d band1_d band2_d band3_d cmp_d kcode0_d kcode1_d kcode2_d kcode3_d
+ kcode4_d ktag0_d ktag1_d ktag2_d ktag3_d kvalid_d]
+ [seg0_d seg1_d seg2_d seg3_d seg4_d ready_d det_rst_d prech_d amp_ok_d store_d target0_d target1_d
+ target2_d target3_d] null search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cumlo_search.vvp"]

* the bridge swings to vddl whatever the switched supply does: the buffers on vddl_sw take its
* outputs down with it in sleep
adrive [seg0_d seg1_d seg2_d seg3_d seg4_d ready_d det_rst_d prech_d amp_ok_d store_d target0_d
+ target1_d target2_d target3_d]
+ [seg0_b seg1_b seg2_b seg3_b seg4_b ready_b det_rst_b prech_b amp_ok_b store_b target0_b target1_b
+ target2_b target3_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* a bridge never drives an analog block itself
xbuf0 seg0 seg0_b vddl_sw vss sg13g2_buf_2
xbuf1 seg1 seg1_b vddl_sw vss sg13g2_buf_2
xbuf2 seg2 seg2_b vddl_sw vss sg13g2_buf_2
xbuf3 seg3 seg3_b vddl_sw vss sg13g2_buf_2
xbuf4 seg4 seg4_b vddl_sw vss sg13g2_buf_2
xbuf5 ready ready_b vddl_sw vss sg13g2_buf_2
xbuf6 det_rst det_rst_b vddl_sw vss sg13g2_buf_2
xbuf7 prech prech_b vddl_sw vss sg13g2_buf_2
xbuf8 amp_ok amp_ok_b vddl_sw vss sg13g2_buf_2
xbuf9 store store_b vddl_sw vss sg13g2_buf_2
xbuf10 target0 target0_b vddl_sw vss sg13g2_buf_2
xbuf11 target1 target1_b vddl_sw vss sg13g2_buf_2
xbuf12 target2 target2_b vddl_sw vss sg13g2_buf_2
xbuf13 target3 target3_b vddl_sw vss sg13g2_buf_2

.ends cumlo_search
