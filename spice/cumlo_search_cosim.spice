* cumlo_search as RTL in Icarus through d_cosim, kit buffers on the outputs

.subckt cumlo_search clk rst_n en req band0 band1 band2 band3 cmp seg0 seg1 seg2 seg3 seg4 ready det_rst prech amp_ok
+ vddl vss

aread [clk rst_n en req band0 band1 band2 band3 cmp]
+ [clk_d rst_n_d en_d req_d band0_d band1_d band2_d band3_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* the first node of each vector is the wrapper's msb
asearch [clk_d rst_n_d en_d req_d band0_d band1_d band2_d band3_d cmp_d]
+ [seg0_d seg1_d seg2_d seg3_d seg4_d ready_d det_rst_d prech_d amp_ok_d] null search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cumlo_search.vvp"]

adrive [seg0_d seg1_d seg2_d seg3_d seg4_d ready_d det_rst_d prech_d amp_ok_d]
+ [seg0_b seg1_b seg2_b seg3_b seg4_b ready_b det_rst_b prech_b amp_ok_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* a bridge never drives an analog block itself
xbuf0 seg0 seg0_b vddl vss sg13g2_buf_2
xbuf1 seg1 seg1_b vddl vss sg13g2_buf_2
xbuf2 seg2 seg2_b vddl vss sg13g2_buf_2
xbuf3 seg3 seg3_b vddl vss sg13g2_buf_2
xbuf4 seg4 seg4_b vddl vss sg13g2_buf_2
xbuf5 ready ready_b vddl vss sg13g2_buf_2
xbuf6 det_rst det_rst_b vddl vss sg13g2_buf_2
xbuf7 prech prech_b vddl vss sg13g2_buf_2
xbuf8 amp_ok amp_ok_b vddl vss sg13g2_buf_2

.ends cumlo_search
