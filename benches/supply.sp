* cumlo supply order: the six orders of vdd, vddc and vddl, en low through the ramps, then en; one order
* a run (order = 0 to 5). The logic is its RTL in
* co-simulation behind kit buffers on its own supply (vddl_sw for the search, vddl for keep), as in
* the search bench: with the kit-cell netlists the run stopped at the enable edge ("timestep too
* small", design notes) and took eight minutes an order; the kit cells' own currents are the sleep
* bench's. Order 0: vdd, vddc, vddl; order 1: vddc, vddl, vdd; order 2: vddl, vdd, vddc (each supply
* first); order 3: vdd, vddl, vddc; order 4: vddc, vdd, vddl; order 5: vddl, vddc, vdd. Each ramp
* takes 0.5 us, 0.5 us apart; band 15 on the pins, which follow vddl as the receiver's 1.2 V domain
* does; rst_n low until all three are up; the clock, stopped through the ramps, starts at 3.2 us; en
* rises at 3.5 us and the run ends 0.8 us later.
* Figures: the peak of the three supplies' current, with the charging during each ramp (its mean
* over the ramp: the bank's and the decoupling capacitors' C dV/dt) apart, and the header's inrush at
* en apart; and the count of shifter outputs off a rail after each supply has come up. Then each
* supply on its own, sign included, over the whole run (R4-4, R4-8): its peak, its least (negative: it
* sinks current) and when, and the most that any one of them sinks; and each supply's settled current
* after each supply has come up, where a path between domains would hold.
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.param order=0
.param t1=0.1u t2=1.1u t3=2.1u tr=0.5u ten=3.5u
* when each supply starts its ramp
.param tvdd={order == 0 ? t1 : order == 1 ? t3 : order == 2 ? t2 : order == 3 ? t1 : order == 4 ? t2 : t3}
.param tvddc={order == 0 ? t2 : order == 1 ? t1 : order == 2 ? t3 : order == 3 ? t3 : order == 4 ? t1 : t2}
.param tvddl={order == 0 ? t3 : order == 1 ? t2 : order == 2 ? t1 : order == 3 ? t2 : order == 4 ? t3 : t1}

vdd vdd_s 0 pwl(0 0 {tvdd} 0 {tvdd + tr} {vdd})
rdd vdd_s vdd 0.2
vddc vddc_s 0 pwl(0 0 {tvddc} 0 {tvddc + tr} {vdd})
rddc vddc_s vddc 0.2
vddl vddl_s 0 pwl(0 0 {tvddl} 0 {tvddl + tr} {vddl})
rddl vddl_s vddl 0.2
* the reference comes from the chip's bias generator, which shares en
iref iref 0 pwl(0 0 {ten} 0 {ten + 10n} 10u)
riref iref 0 10meg
* vtune from the receiver's loop filter, on the same 3.3 V as vddc: it ramps with vddc to 3.0 V, never
* above it, since the varactor's source and drain sit in the well on vddc
vtune vtune_s 0 pwl(0 0 {tvddc} 0 {tvddc + tr} 3.0)
rtune vtune_s vtune 1k

* 1.2 V controls through 1 kohm: band 15 follows vddl; clock running; reset released once all are up
vclk nclk 0 pulse(0 {vddl} 3.2u 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 3.1u 0 3.102u {vddl})
ven nen 0 pwl(0 0 {ten} 0 {ten + 2n} {vddl})
vband nband 0 pwl(0 0 {tvddl} 0 {tvddl + tr} {vddl})
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nband band0 1k
r5 nband band1 1k
r6 nband band2 1k
r7 nband band3 1k
r8 nreq req 1k

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 24 pF a side is 12 fC, 10.9 uA over
* the pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick vb va pulse(0 10.9u {ten} 0.1n 0.1n 1n 1)

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.4 ns, KLU with rshunt, as in the other whole-circuit benches (row tank_q_whole)
.options klu rshunt=1e10 method=trap reltol=1e-3
.save i(vdd) i(vddc) i(vddl) v(vdd) v(vddl)
.save v(xchip.xvco.b0) v(xchip.xvco.b0_b) v(xchip.xvco.b1) v(xchip.xvco.b1_b) v(xchip.xvco.b2)
.save v(xchip.xvco.b2_b) v(xchip.xvco.b3) v(xchip.xvco.b3_b) v(xchip.xvco.en3) v(xchip.xvco.en3_b)
.save v(xchip.xvco.s0) v(xchip.xvco.s0_b) v(xchip.xvco.s1) v(xchip.xvco.s1_b) v(xchip.xvco.s2)
.save v(xchip.xvco.s2_b) v(xchip.xvco.s3) v(xchip.xvco.s3_b) v(xchip.xvco.s4) v(xchip.xvco.s4_b)
.save v(xchip.xvco.rst3) v(xchip.xvco.rst3_b) v(xchip.xvco.prech3) v(xchip.xvco.prech3_b)
.save v(xchip.cmp) v(xchip.vddl_sw)

.control
set num_threads=1
tran 0.4n 4.3u 0 0.4n
let itot = -(i(vdd) + i(vddc) + i(vddl))
let idd = -i(vdd)
let idc = -i(vddc)
let idl = -i(vddl)
let ihv = -(i(vdd) + i(vddc))
meas tran pk_ramp max itot from=0 to=3.4u
meas tran pk_en max itot from=3.5u to=4.3u
meas tran pk_dd max idd from=0 to=3.4u
meas tran pk_dc max idc from=0 to=3.4u
meas tran pk_dl max idl from=0 to=3.4u
meas tran pk_hdr max idl from=3.5u to=3.6u
meas tran pk_hv_en max ihv from=3.5u to=4.3u
* the charging during each ramp: the mean current over its middle (ramps at 0.1, 1.1 and 2.1 us)
meas tran c1 avg itot from=0.15u to=0.55u
meas tran c2 avg itot from=1.15u to=1.55u
meas tran c3 avg itot from=2.15u to=2.55u
meas tran held avg itot from=3.0u to=3.4u
meas tran lo min itot from=0 to=4.3u
let i_peak_ma = max(pk_ramp, pk_en) * 1e3
let i_peak_ramp_ma = pk_ramp * 1e3
let i_peak_en_ma = pk_en * 1e3
let i_peak_vdd_ramp_ma = pk_dd * 1e3
let i_peak_vddc_ramp_ma = pk_dc * 1e3
let i_peak_vddl_ramp_ma = pk_dl * 1e3
let i_charge_first_ma = c1 * 1e3
let i_charge_second_ma = c2 * 1e3
let i_charge_third_ma = c3 * 1e3
let i_header_inrush_ma = pk_hdr * 1e3
let i_peak_en_3v3_ma = pk_hv_en * 1e3
let i_held_ua = held * 1e6
let i_min_ma = lo * 1e3
echo "i_peak_ma = $&i_peak_ma"
echo "i_peak_ramp_ma = $&i_peak_ramp_ma"
echo "i_peak_en_ma = $&i_peak_en_ma"
echo "i_peak_vdd_ramp_ma = $&i_peak_vdd_ramp_ma"
echo "i_peak_vddc_ramp_ma = $&i_peak_vddc_ramp_ma"
echo "i_peak_vddl_ramp_ma = $&i_peak_vddl_ramp_ma"
echo "i_charge_first_ma = $&i_charge_first_ma"
echo "i_charge_second_ma = $&i_charge_second_ma"
echo "i_charge_third_ma = $&i_charge_third_ma"
echo "i_header_inrush_ma = $&i_header_inrush_ma"
echo "i_peak_en_3v3_ma = $&i_peak_en_3v3_ma"
echo "i_held_ua = $&i_held_ua"
echo "i_min_ma = $&i_min_ma"
* every shifter output at a rail after each supply has come up (10% of vdd from either)
let offr = 0
let nodes = 0
foreach tc 1.05u 2.05u 3.05u
  foreach n b0 b0_b b1 b1_b b2 b2_b b3 b3_b en3 en3_b s0 s0_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b rst3 rst3_b prech3 prech3_b
    let vn = 0
    let vv = 0
    meas tran vn find v(xchip.xvco.$n) at=$tc
    meas tran vv find v(vdd) at=$tc
    if vv > 1
      if vn > 0.1 * vv and vn < 0.9 * vv
        let offr = offr + 1
        echo "off a rail: $n at $tc, $&vn V of $&vv"
      end
    end
    let nodes = nodes + 1
  end
end
echo "rail_checks = $&nodes"
echo "off_rail = $&offr"

* each supply on its own over the whole run, sign included: peak, least and the time of the least (the
* last sample at the vector's own minimum: meas rounds its value to 7 digits); a value still at its
* reset after its meas failed, and then none of these prints
let nfail = 0
let pk_vdd = -1e30
let lo_vdd = 1e30
let tlo_vdd = -1
meas tran pk_vdd max idd from=0 to=4.3u
meas tran lo_vdd min idd from=0 to=4.3u
let tw = time * (idd le vecmin(idd))
meas tran tlo_vdd max tw from=0 to=4.3u
if pk_vdd < -1e29 or lo_vdd > 1e29 or tlo_vdd < 0
  let nfail = nfail + 1
  echo "failed meas: the peak or least current of vdd"
end
let pk_vddc = -1e30
let lo_vddc = 1e30
let tlo_vddc = -1
meas tran pk_vddc max idc from=0 to=4.3u
meas tran lo_vddc min idc from=0 to=4.3u
let tw = time * (idc le vecmin(idc))
meas tran tlo_vddc max tw from=0 to=4.3u
if pk_vddc < -1e29 or lo_vddc > 1e29 or tlo_vddc < 0
  let nfail = nfail + 1
  echo "failed meas: the peak or least current of vddc"
end
let pk_vddl = -1e30
let lo_vddl = 1e30
let tlo_vddl = -1
meas tran pk_vddl max idl from=0 to=4.3u
meas tran lo_vddl min idl from=0 to=4.3u
let tw = time * (idl le vecmin(idl))
meas tran tlo_vddl max tw from=0 to=4.3u
if pk_vddl < -1e29 or lo_vddl > 1e29 or tlo_vddl < 0
  let nfail = nfail + 1
  echo "failed meas: the peak or least current of vddl"
end
if nfail = 0
  let i_vdd_peak_ma = pk_vdd * 1e3
  let i_vdd_least_ua = lo_vdd * 1e6
  let t_vdd_least_us = tlo_vdd * 1e6
  let i_vddc_peak_ma = pk_vddc * 1e3
  let i_vddc_least_ua = lo_vddc * 1e6
  let t_vddc_least_us = tlo_vddc * 1e6
  let i_vddl_peak_ma = pk_vddl * 1e3
  let i_vddl_least_ua = lo_vddl * 1e6
  let t_vddl_least_us = tlo_vddl * 1e6
  let i_sink_ua = 0
  if -i_vdd_least_ua > i_sink_ua
    let i_sink_ua = -i_vdd_least_ua
  end
  if -i_vddc_least_ua > i_sink_ua
    let i_sink_ua = -i_vddc_least_ua
  end
  if -i_vddl_least_ua > i_sink_ua
    let i_sink_ua = -i_vddl_least_ua
  end
  echo "i_vdd_peak_ma = $&i_vdd_peak_ma"
  echo "i_vdd_least_ua = $&i_vdd_least_ua"
  echo "t_vdd_least_us = $&t_vdd_least_us"
  echo "i_vddc_peak_ma = $&i_vddc_peak_ma"
  echo "i_vddc_least_ua = $&i_vddc_least_ua"
  echo "t_vddc_least_us = $&t_vddc_least_us"
  echo "i_vddl_peak_ma = $&i_vddl_peak_ma"
  echo "i_vddl_least_ua = $&i_vddl_least_ua"
  echo "t_vddl_least_us = $&t_vddl_least_us"
  echo "i_sink_ua = $&i_sink_ua"
end
* each supply's settled current after the first, the second and the third supply is up (the mean over
* 0.8-1.05, 1.8-2.05 and 2.8-3.05 us, en low): a path between domains shows here as a supply that sinks
* current held, where a capacitor's charge at another supply's ramp does not
let nfail = 0
let i_sink_held_ua = 0
foreach k 1 2 3
  let ta = 0.8u + ($k - 1) * 1u
  let tb = ta + 0.25u
  let hd = 1e30
  let hc = 1e30
  let hl = 1e30
  meas tran hd avg idd from=$&ta to=$&tb
  meas tran hc avg idc from=$&ta to=$&tb
  meas tran hl avg idl from=$&ta to=$&tb
  if hd > 1e29 or hc > 1e29 or hl > 1e29
    let nfail = nfail + 1
    echo "failed meas: the settled currents after supply $k"
  else
    let hd_ua = hd * 1e6
    let hc_ua = hc * 1e6
    let hl_ua = hl * 1e6
    echo "i_vdd_after{$k}_ua = $&hd_ua"
    echo "i_vddc_after{$k}_ua = $&hc_ua"
    echo "i_vddl_after{$k}_ua = $&hl_ua"
    if -hd_ua > i_sink_held_ua
      let i_sink_held_ua = -hd_ua
    end
    if -hc_ua > i_sink_held_ua
      let i_sink_held_ua = -hc_ua
    end
    if -hl_ua > i_sink_held_ua
      let i_sink_held_ua = -hl_ua
    end
  end
end
if nfail = 0
  echo "i_sink_held_ua = $&i_sink_held_ua"
end
* ngspice's own counts, for the bench table in the design notes
rusage totalcputime tranpoints traniter
.endc
.end
