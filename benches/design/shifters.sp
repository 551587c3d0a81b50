cumlo level shifters: delay and static current


.options method=gear reltol=1e-4

* supplies: vdd up first, vddl after, input held low
vdd_up vdd_up 0 pwl(0 0 50n {vdd})
vddl_up vddl_up 0 pwl(0 0 50n 0 100n {vddl})
vdd_dn vdd_dn 0 pwl(0 0 50n {vdd})
vddl_dn vddl_dn 0 pwl(0 0 50n 0 100n {vddl})

* up: 1.2 V edges through 1 kohm, 1 pF on each output
vin_up src_up 0 pulse(0 {vddl} 200n 1n 1n 199n 400n)
rin_up src_up in_up 1k
xup in_up out_up out_b_up vdd_up vddl_up 0 cumlo_lsup
cload_up out_up 0 1p
cload_b_up out_b_up 0 1p

* down: 3.3 V edges through 1 kohm into a kit inverter
vin_dn src_dn 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)
rin_dn src_dn in_dn 1k
xdn in_dn out_dn vdd_dn vddl_dn 0 cumlo_lsdn
xload load_dn out_dn vddl_dn 0 sg13g2_inv_1

.meas tran up_out_at_powerup find v(out_up) at=190n
.meas tran up_out_b_at_powerup find v(out_b_up) at=190n
.meas tran t_in_r when v(in_up)={vddl/2} rise=1 td=150n
.meas tran t_in_f when v(in_up)={vddl/2} fall=1 td=150n
.meas tran t_out_r when v(out_up)={vdd/2} rise=1 td=150n
.meas tran t_out_f when v(out_up)={vdd/2} fall=1 td=150n
.meas tran t_outb_f when v(out_b_up)={vdd/2} fall=1 td=150n
.meas tran t_outb_r when v(out_b_up)={vdd/2} rise=1 td=150n
.meas tran t_10 when v(out_up)={0.1*vdd} rise=1 td=150n
.meas tran t_90 when v(out_up)={0.9*vdd} rise=1 td=150n
.meas tran up_delay_rise_ns param='(t_out_r - t_in_r)*1e9'
.meas tran up_delay_fall_ns param='(t_out_f - t_in_f)*1e9'
.meas tran up_b_delay_fall_ns param='(t_outb_f - t_in_r)*1e9'
.meas tran up_b_delay_rise_ns param='(t_outb_r - t_in_f)*1e9'
.meas tran up_rise_time_ns param='(t_90 - t_10)*1e9'
* the input stage switches below vddl, so the down delay starts where the input crosses vddl/2
.meas tran d_in_r when v(in_dn)={vddl/2} rise=1 td=150n
.meas tran d_in_f when v(in_dn)={vddl/2} fall=1 td=150n
.meas tran d_out_r when v(out_dn)={vddl/2} rise=1 td=150n
.meas tran d_out_f when v(out_dn)={vddl/2} fall=1 td=150n
.meas tran dn_delay_rise_ns param='(d_out_r - d_in_r)*1e9'
.meas tran dn_delay_fall_ns param='(d_out_f - d_in_f)*1e9'
* static current: quiet windows with the input high, then low
.meas tran i_up_vdd_hi avg i(vdd_up) from=350n to=395n
.meas tran i_up_vddl_hi avg i(vddl_up) from=350n to=395n
.meas tran i_up_vdd_lo avg i(vdd_up) from=550n to=595n
.meas tran i_up_vddl_lo avg i(vddl_up) from=550n to=595n
.meas tran i_dn_vdd_hi avg i(vdd_dn) from=350n to=395n
.meas tran i_dn_vddl_hi avg i(vddl_dn) from=350n to=395n
.meas tran i_dn_vdd_lo avg i(vdd_dn) from=550n to=595n
.meas tran i_dn_vddl_lo avg i(vddl_dn) from=550n to=595n
.meas tran up_static_na param='max(abs(i_up_vdd_hi) + abs(i_up_vddl_hi), abs(i_up_vdd_lo) + abs(i_up_vddl_lo))*1e9'
.meas tran dn_static_na param='max(abs(i_dn_vdd_hi) + abs(i_dn_vddl_hi), abs(i_dn_vdd_lo) + abs(i_dn_vddl_lo))*1e9'

.tran 0.05n 800n

.end
