* cumlo search: the whole circuit finds the lowest band's code at vtune 3.0 V from enable,
* then the highest band's at vtune 0.3 V after a band change
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_search_cosim.spice
.include benches/board.inc

* supplies, reference and tuning voltage through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
riref iref 0 10meg
vtune vtune_s 0 pwl(0 3.0 14u 3.0 14.1u 0.3)
rtune vtune_s vtune 1k

* 1.2 V controls with 2 ns edges through 1 kohm
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nband 0 pwl(0 {vddl} 14u {vddl} 14.002u 0)
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nband band0 1k
r5 nband band1 1k
r6 nband band2 1k
r7 nband band3 1k
r8 nreq req 1k

* 1 mV differential imbalance at the enable edge
ikick vb va pulse(0 24u 0.5u 0.1n 0.1n 1n 1)

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

.save v(vdd_s) v(vddl_s) v(va) v(vb) v(ready) v(amp_ok) v(xchip.det_rst) v(seg0) v(seg1) v(seg2) v(seg3) v(seg4)
.save i(vdd) i(vddl) v(xchip.xvco.xbank.da3) v(xchip.xvco.xbank.db3)
.save @n.xchip.xvco.xcore.xmc0.nsg13_hv_pmos[ids] @n.xchip.xvco.xcore.xmc1.nsg13_hv_pmos[ids]
.save @n.xchip.xvco.xcore.xmc2.nsg13_hv_pmos[ids] @n.xchip.xvco.xcore.xmc3.nsg13_hv_pmos[ids]
.save @n.xchip.xvco.xcore.xmc4.nsg13_hv_pmos[ids]

.control
tran 0.5n 26.5u 0 0.5n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let lock = (v(ready) gt half) * (v(amp_ok) gt half)
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let icore = -(@n.xchip.xvco.xcore.xmc0.nsg13_hv_pmos[ids] + @n.xchip.xvco.xcore.xmc1.nsg13_hv_pmos[ids] + @n.xchip.xvco.xcore.xmc2.nsg13_hv_pmos[ids] + @n.xchip.xvco.xcore.xmc3.nsg13_hv_pmos[ids] + @n.xchip.xvco.xcore.xmc4.nsg13_hv_pmos[ids])
let ptot = -(v(vdd_s) * i(vdd) + v(vddl_s) * i(vddl))

* each trial: its code where the detector reset ends, and the synchronised comparator as it closes
let k = 1
while k < 11
  let tr = -1
  meas tran tr when v(xchip.det_rst)=half fall=$&k
  if tr > 0
    let ts = tr + 20n
    meas tran c_at find code at=$&ts
    let tc = tr + 1.6u
    meas tran a_at find v(amp_ok) at=$&tc
    let a = a_at gt half
    echo "trial_$&k = $&c_at at $&tr s, comparator $&a"
  end
  let k = k + 1
end

* lowest band: from enable to locked
let tl1 = -1
meas tran tl1 when lock=0.5 rise=1 from=0.5u to=14u
* highest band: from the band change to locked
let tl2 = -1
meas tran tl2 when lock=0.5 rise=1 from=14u
if tl1 > 0 and tl2 > 0
  let tlock = 1e6 * max(tl1 - 0.5u, tl2 - 14u)
  let tlock1 = 1e6 * (tl1 - 0.5u)
  let tlock2 = 1e6 * (tl2 - 14u)
  echo "t_lock_low_us = $&tlock1"
  echo "t_lock_high_us = $&tlock2"
  echo "t_lock_us = $&tlock"
  meas tran code_low find code at=13.9u
  meas tran code_high find code at=26.4u
  echo "code_low = $&code_low"
  echo "code_high = $&code_high"
  meas tran vmax1 max vd from=13.0u to=13.9u
  meas tran vmin1 min vd from=13.0u to=13.9u
  meas tran vmax2 max vd from=25.5u to=26.4u
  meas tran vmin2 min vd from=25.5u to=26.4u
  let vpp1 = vmax1 - vmin1
  let vpp2 = vmax2 - vmin2
  echo "vpp_low = $&vpp1"
  echo "vpp_high = $&vpp2"
  meas tran p_low avg ptot from=13.0u to=13.9u
  let pmw = p_low * 1e3
  echo "p_low_mw = $&pmw"
  meas tran ic1 avg icore from=13.0u to=13.9u
  meas tran ic2 avg icore from=25.5u to=26.4u
  let ratio = 100 * ic2 / ic1
  let ic1u = ic1 * 1e6
  let ic2u = ic2 * 1e6
  echo "i_core_low_ua = $&ic1u"
  echo "i_core_high_ua = $&ic2u"
  echo "i_core_ratio_pct = $&ratio"
  * bank drains and frequency at ready after the band change
  let t3 = tl2 + 20n
  meas tran vd3a find v(xchip.xvco.xbank.da3) at=$&t3
  echo "bank_drain3_at_ready = $&vd3a"
  meas tran r1 when vd=0 rise=1 from=$&tl2
  meas tran r2 when vd=0 rise=21 from=$&tl2
  meas tran e1 when vd=0 rise=1 from=25.5u
  meas tran e2 when vd=0 rise=21 from=25.5u
  let ferr = 100 * ((e2 - e1) / (r2 - r1) - 1)
  echo "f_err_at_ready_pct = $&ferr"
end
.endc
.end
