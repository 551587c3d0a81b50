* cumlo_logic for the wake from the state that a long sleep leaves (benches/wake_long.sp): as
* spice/cumlo_logic_cosim.spice, with the kept code kcode driven into cumlo_keep at the start
* (benches/logic/cumlo_logic_kept.sv). Same pins as the chip's cumlo_logic.

.subckt cumlo_logic clk rst_n en req band0 band1 band2 band3 cmp sseg0 sseg1 sseg2 sseg3 sseg4 det_rst
+ prech thr seg0 seg1 seg2 seg3 seg4 ready amp_ok vddl vddl_sw vss

* the kept code's bits
vk0 k0 vss {vddl * (floor(kcode / 1) % 2)}
vk1 k1 vss {vddl * (floor(kcode / 2) % 2)}
vk2 k2 vss {vddl * (floor(kcode / 4) % 2)}
vk3 k3 vss {vddl * (floor(kcode / 8) % 2)}
vk4 k4 vss {vddl * (floor(kcode / 16) % 2)}

aread [clk rst_n en req band0 band1 band2 band3 cmp k4 k3 k2 k1 k0]
+ [clk_d rst_n_d en_d req_d band0_d band1_d band2_d band3_d cmp_d k4_d k3_d k2_d k1_d k0_d] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* the first node of each vector is the wrapper's msb
alogic [clk_d rst_n_d en_d req_d band0_d band1_d band2_d band3_d cmp_d k4_d k3_d k2_d k1_d k0_d]
+ [sseg0_d sseg1_d sseg2_d sseg3_d sseg4_d det_rst_d prech_d thr_d seg0_d seg1_d seg2_d seg3_d seg4_d
+ ready_d amp_ok_d] null logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cumlo_logic_kept.vvp"]

adrive [sseg0_d sseg1_d sseg2_d sseg3_d sseg4_d det_rst_d prech_d thr_d seg0_d seg1_d seg2_d seg3_d seg4_d
+ ready_d amp_ok_d]
+ [sseg0_b sseg1_b sseg2_b sseg3_b sseg4_b det_rst_b prech_b thr_b seg0_b seg1_b seg2_b seg3_b seg4_b
+ ready_b amp_ok_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

* a bridge never drives an analog block itself
xbuf0 sseg0 sseg0_b vddl_sw vss sg13g2_buf_2
xbuf1 sseg1 sseg1_b vddl_sw vss sg13g2_buf_2
xbuf2 sseg2 sseg2_b vddl_sw vss sg13g2_buf_2
xbuf3 sseg3 sseg3_b vddl_sw vss sg13g2_buf_2
xbuf4 sseg4 sseg4_b vddl_sw vss sg13g2_buf_2
xbuf5 det_rst det_rst_b vddl_sw vss sg13g2_buf_2
xbuf6 prech prech_b vddl_sw vss sg13g2_buf_2
xbuf14 thr thr_b vddl_sw vss sg13g2_buf_2
xbuf7 seg0 seg0_b vddl vss sg13g2_buf_2
xbuf8 seg1 seg1_b vddl vss sg13g2_buf_2
xbuf9 seg2 seg2_b vddl vss sg13g2_buf_2
xbuf10 seg3 seg3_b vddl vss sg13g2_buf_2
xbuf11 seg4 seg4_b vddl vss sg13g2_buf_2
xbuf12 ready ready_b vddl vss sg13g2_buf_2
xbuf13 amp_ok amp_ok_b vddl vss sg13g2_buf_2

.ends cumlo_logic
