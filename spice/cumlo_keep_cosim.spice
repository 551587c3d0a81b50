* cumlo_keep as RTL in Verilator through d_cosim, kit buffers on vddl on the outputs

.subckt cumlo_keep clk rst_n en store target0 target1 target2 target3 sseg0 sseg1 sseg2 sseg3 sseg4
+ sready samp_ok srst_n kcode0 kcode1 kcode2 kcode3 kcode4 ktag0 ktag1 ktag2 ktag3 kvalid seg0 seg1
+ seg2 seg3 seg4 ready amp_ok vddl vss

aread [clk rst_n en store target0 target1 target2 target3 sseg0 sseg1 sseg2 sseg3 sseg4 sready samp_ok]
+ [clk_d rst_n_d en_d store_d target0_d target1_d target2_d target3_d sseg0_d sseg1_d sseg2_d sseg3_d
+ sseg4_d sready_d samp_ok_d] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* the first node of each vector is the wrapper's msb. Verilator, because ngspice hosts one Icarus
* engine a process and the search has it. Every d_cosim instance in a deck needs its own place among
* the irreversible models: two at the default 1 crash ngspice 45.
akeep [clk_d rst_n_d en_d store_d target0_d target1_d target2_d target3_d sseg0_d sseg1_d sseg2_d
+ sseg3_d sseg4_d sready_d samp_ok_d]
+ [srst_n_d kcode0_d kcode1_d kcode2_d kcode3_d kcode4_d ktag0_d ktag1_d ktag2_d ktag3_d kvalid_d
+ seg0_d seg1_d seg2_d seg3_d seg4_d ready_d amp_ok_d] null keep_rtl
.model keep_rtl d_cosim simulation="$ROOT/build/logic/cumlo_keep.so" irreversible=2

adrive [srst_n_d kcode0_d kcode1_d kcode2_d kcode3_d kcode4_d ktag0_d ktag1_d ktag2_d ktag3_d kvalid_d
+ seg0_d seg1_d seg2_d seg3_d seg4_d ready_d amp_ok_d]
+ [srst_n_b kcode0_b kcode1_b kcode2_b kcode3_b kcode4_b ktag0_b ktag1_b ktag2_b ktag3_b kvalid_b
+ seg0_b seg1_b seg2_b seg3_b seg4_b ready_b amp_ok_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* a bridge never drives an analog block itself
xbuf0 srst_n srst_n_b vddl vss sg13g2_buf_2
xbuf1 kcode0 kcode0_b vddl vss sg13g2_buf_2
xbuf2 kcode1 kcode1_b vddl vss sg13g2_buf_2
xbuf3 kcode2 kcode2_b vddl vss sg13g2_buf_2
xbuf4 kcode3 kcode3_b vddl vss sg13g2_buf_2
xbuf5 kcode4 kcode4_b vddl vss sg13g2_buf_2
xbuf6 ktag0 ktag0_b vddl vss sg13g2_buf_2
xbuf7 ktag1 ktag1_b vddl vss sg13g2_buf_2
xbuf8 ktag2 ktag2_b vddl vss sg13g2_buf_2
xbuf9 ktag3 ktag3_b vddl vss sg13g2_buf_2
xbuf10 kvalid kvalid_b vddl vss sg13g2_buf_2
xbuf11 seg0 seg0_b vddl vss sg13g2_buf_2
xbuf12 seg1 seg1_b vddl vss sg13g2_buf_2
xbuf13 seg2 seg2_b vddl vss sg13g2_buf_2
xbuf14 seg3 seg3_b vddl vss sg13g2_buf_2
xbuf15 seg4 seg4_b vddl vss sg13g2_buf_2
xbuf16 ready ready_b vddl vss sg13g2_buf_2
xbuf17 amp_ok amp_ok_b vddl vss sg13g2_buf_2

.ends cumlo_keep
