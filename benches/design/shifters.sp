cumlo level shifters: delay, static current, and the state with vddl absent

.options method=gear reltol=1e-4

* supplies: vdd up first with vddl absent for 150 ns, vddl after, input held low; the up-shifter
* drives 50 fF on each output (the en shifter's load: the bias switches, detector and seven clamps)
vdd_up vdd_up 0 pwl(0 0 50n {vdd})
vddl_up vddl_up 0 pwl(0 0 150n 0 200n {vddl})
vdd_dn vdd_dn 0 pwl(0 0 50n {vdd})
vddl_dn vddl_dn 0 pwl(0 0 150n 0 200n {vddl})

* up: 1.2 V edges through 1 kohm, clamp off
vin_up src_up 0 pulse(0 {vddl} 400n 1n 1n 399n 800n)
rin_up src_up in_up 1k
xup in_up 0 out_up out_b_up vdd_up vddl_up 0 cumlo_lsup
cload_up out_up 0 50f
cload_b_up out_b_up 0 50f

* the clamped shifter: its input from a collapsed supply through 10 kohm at 0.6 V, clr high until 1.6 us
vcl ncl 0 pwl(0 0 50n {vdd} 1.6u {vdd} 1.61u 0)
vinc srcc 0 0.6
rinc srcc in_c 10k
xupc in_c ncl out_c out_b_c vdd_up vddl_up 0 cumlo_lsup
cload_c out_c 0 50f

* down: 3.3 V edges through 1 kohm into a kit inverter
vin_dn src_dn 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)
rin_dn src_dn in_dn 1k
xdn in_dn out_dn vdd_dn vddl_dn 0 cumlo_lsdn
xload load_dn out_dn vddl_dn 0 sg13g2_inv_1

* with vddl absent (vdd up at 50 ns, vddl at 150 ns): the up-shifter's own state, and its current
.meas tran up_out_vddl_absent find v(out_up) at=140n
.meas tran up_out_b_vddl_absent find v(out_b_up) at=140n
.meas tran i_up_absent avg i(vdd_up) from=100n to=140n
.meas tran up_absent_na param='abs(i_up_absent)*1e9'
.meas tran up_out_at_powerup find v(out_up) at=390n
.meas tran up_out_b_at_powerup find v(out_b_up) at=390n
.meas tran t_in_r when v(in_up)={vddl/2} rise=1 td=350n
.meas tran t_in_f when v(in_up)={vddl/2} fall=1 td=350n
.meas tran t_out_r when v(out_up)={vdd/2} rise=1 td=350n
.meas tran t_out_f when v(out_up)={vdd/2} fall=1 td=350n
.meas tran t_outb_f when v(out_b_up)={vdd/2} fall=1 td=350n
.meas tran t_outb_r when v(out_b_up)={vdd/2} rise=1 td=350n
.meas tran t_10 when v(out_up)={0.1*vdd} rise=1 td=350n
.meas tran t_90 when v(out_up)={0.9*vdd} rise=1 td=350n
.meas tran up_delay_rise_ns param='(t_out_r - t_in_r)*1e9'
.meas tran up_delay_fall_ns param='(t_out_f - t_in_f)*1e9'
.meas tran up_b_delay_fall_ns param='(t_outb_f - t_in_r)*1e9'
.meas tran up_b_delay_rise_ns param='(t_outb_r - t_in_f)*1e9'
.meas tran up_rise_time_ns param='(t_90 - t_10)*1e9'
* the clamp: out low while clr is high, the input's 0.6 V released after 1.6 us
.meas tran clamp_out find v(out_c) at=1.5u
.meas tran clamp_in find v(in_c) at=1.5u
.meas tran clamp_released find v(out_c) at=1.9u
* the input stage switches below vddl, so the down delay starts where the input crosses vddl/2
.meas tran d_in_r when v(in_dn)={vddl/2} rise=1 td=350n
.meas tran d_in_f when v(in_dn)={vddl/2} fall=1 td=350n
.meas tran d_out_r when v(out_dn)={vddl/2} rise=1 td=350n
.meas tran d_out_f when v(out_dn)={vddl/2} fall=1 td=350n
.meas tran dn_delay_rise_ns param='(d_out_r - d_in_r)*1e9'
.meas tran dn_delay_fall_ns param='(d_out_f - d_in_f)*1e9'
* static current: quiet windows with the input high, then low (the clamped copy's supplies are apart)
.meas tran i_up_vdd_hi avg i(vdd_up) from=700n to=790n
.meas tran i_up_vddl_hi avg i(vddl_up) from=700n to=790n
.meas tran i_up_vdd_lo avg i(vdd_up) from=1100n to=1190n
.meas tran i_up_vddl_lo avg i(vddl_up) from=1100n to=1190n
.meas tran i_dn_vdd_hi avg i(vdd_dn) from=700n to=790n
.meas tran i_dn_vddl_hi avg i(vddl_dn) from=700n to=790n
.meas tran i_dn_vdd_lo avg i(vdd_dn) from=1100n to=1190n
.meas tran i_dn_vddl_lo avg i(vddl_dn) from=1100n to=1190n
.meas tran up_static_na param='max(abs(i_up_vdd_hi) + abs(i_up_vddl_hi), abs(i_up_vdd_lo) + abs(i_up_vddl_lo))*1e9'
.meas tran dn_static_na param='max(abs(i_dn_vdd_hi) + abs(i_dn_vddl_hi), abs(i_dn_vdd_lo) + abs(i_dn_vddl_lo))*1e9'

.tran 0.05n 2u

.end
