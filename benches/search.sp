* cumlo search: the whole circuit finds the lowest band's code at vtune 3.0 V from enable, then,
* once that is locked and measured, the highest band's at vtune 0.3 V after a band change
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
* iscale: the reference's scale for the design runs at its tolerance's ends (R4-2); 1 in the rows
.param iscale=1
iref iref 0 pwl(0 0 0.5u 0 0.51u {10u * iscale})
btune vtune_s 0 v = {0.3 + 2.7} * 0.5 * (1 - tanh((v(nr1) - 1) / 0.003))

* the receiver's controller: a ramp of 1 V/us on 1 pF runs while the circuit is locked (ready and
* amp_ok high) and falls back when it is not. The band changes once the lowest band has been locked
* for 1 us (ramp 1 past 1 V, then held); the run stops once the highest band has been locked for 1 us.
* Each band is measured in the last 0.5 us of its locked microsecond.
b1 0 nr1 i = (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) * (v(nr1) < 1.2) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * (v(nr1) < 1) * v(nr1) / 10k
c1 nr1 0 1p
b2 0 nr2 i = (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) * (v(nr1) > 1) * (v(nr2) < 1.2) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * v(nr2) / 10k
c2 nr2 0 1p

* 1.2 V controls with 2 ns edges through 1 kohm
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
bband nb0 0 v = {vddl} * 0.5 * (1 - tanh((v(nr1) - 1) / 0.003))
eb1 nb1 0 nb0 0 1
eb2 nb2 0 nb0 0 1
eb3 nb3 0 nb0 0 1
vreq nreq 0 0

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 24 pF a side is 12 fC, 10.9 uA over
* the pulse's 1.1 ns (1 ns flat and two 0.1 ns edges), in the lowest band
ikick vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)

.save v(vdd_s) v(vddc_s) v(vddl_s) v(va) v(vb) v(ready) v(amp_ok) v(xchip.det_rst) v(band0)
.save v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) v(nr1) v(nr2)
.save i(vdd) i(vddc) i(vddl) v(xchip.xvco.xbank.da3)

.control
set num_threads=1
* 0.5 + 12 + 1 + 12 + 1 us at most; the run ends earlier once the highest band is measured
stop when v(nr2) > 1
tran 0.4n 26.5u 0 0.4n
let n = length(time)
let tend = time[n - 1]
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let lock = (v(ready) gt half) * (v(amp_ok) gt half)
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let icore = -i(vddc)
let ptot = -(v(vdd_s) * i(vdd) + v(vddc_s) * i(vddc) + v(vddl_s) * i(vddl))
let tend_us = tend * 1e6
echo "t_end_us = $&tend_us"

* each trial: its code where the detector reset ends, and the reading that the search takes, the
* synchronised comparator on amp_ok's pin in the trial's last clock (8.5 clocks after the reset ends);
* each value cleared before its meas, so that a failed meas prints -1, not the previous trial's
let k = 1
while k < 13
  let tr = -1
  meas tran tr when v(xchip.det_rst)=half fall=$&k
  if tr > 0
    let ts = tr + 20n
    let c_at = -1
    meas tran c_at find code at=$&ts
    let tc = tr + 1.0625u
    let a_at = -1
    if tc < tend
      meas tran a_at find v(amp_ok) at=$&tc
    end
    let a = a_at gt half
    if a_at < 0
      let a = -1
    end
    echo "trial_$&k = $&c_at at $&tr s, comparator $&a"
  end
  let k = k + 1
end

* the band change, when the controller moved it
let tb = -1
meas tran tb when v(band0)=half fall=1
* lowest band: from enable to ready, to amp_ok, to locked
let tl1 = -1
let tr1 = -1
meas tran tr1 when v(ready)=half rise=1 from=0.5u
meas tran tl1 when lock=0.5 rise=1 from=0.5u
* highest band: from the band change
let tl2 = -1
let tr2 = -1
if tb > 0
  meas tran tr2 when v(ready)=half rise=1 from=$&tb
  meas tran tl2 when lock=0.5 rise=1 from=$&tb
end
* ready's time and amp_ok's state 5 ns after it (1: ready came with the amplitude above the trip)
if tr1 > 0
  let x = 1e6 * (tr1 - 0.5u)
  let t5 = tr1 + 5n
  meas tran ao1 find v(amp_ok) at=$&t5
  let y = ao1 gt half
  echo "t_ready_low_us = $&x"
  echo "amp_ok_at_ready_low = $&y"
end
if tr2 > 0
  let x = 1e6 * (tr2 - tb)
  let t5 = tr2 + 5n
  meas tran ao2 find v(amp_ok) at=$&t5
  let y = ao2 gt half
  echo "t_ready_high_us = $&x"
  echo "amp_ok_at_ready_high = $&y"
end
if tl1 > 0 and tl2 > 0 and tb > tl1
  let tlock1 = 1e6 * (tl1 - 0.5u)
  let tlock2 = 1e6 * (tl2 - tb)
  let tlock = max(tlock1, tlock2)
  echo "t_lock_low_us = $&tlock1"
  echo "t_lock_high_us = $&tlock2"
  echo "t_lock_us = $&tlock"
  let w1a = tb - 0.55u
  let w1b = tb - 0.05u
  let w2a = tend - 0.55u
  let w2b = tend - 0.05u
  meas tran code_low find code at=$&w1b
  meas tran code_high find code at=$&w2b
  echo "code_low = $&code_low"
  echo "code_high = $&code_high"
  meas tran vmax1 max vd from=$&w1a to=$&w1b
  meas tran vmin1 min vd from=$&w1a to=$&w1b
  meas tran vmax2 max vd from=$&w2a to=$&w2b
  meas tran vmin2 min vd from=$&w2a to=$&w2b
  let vpp1 = vmax1 - vmin1
  let vpp2 = vmax2 - vmin2
  echo "vpp_low = $&vpp1"
  echo "vpp_high = $&vpp2"
  meas tran p_low avg ptot from=$&w1a to=$&w1b
  let pmw = p_low * 1e3
  echo "p_low_mw = $&pmw"
  meas tran ic1 avg icore from=$&w1a to=$&w1b
  meas tran ic2 avg icore from=$&w2a to=$&w2b
  let ratio = 100 * ic2 / ic1
  let ic1u = ic1 * 1e6
  let ic2u = ic2 * 1e6
  echo "i_core_low_ua = $&ic1u"
  echo "i_core_high_ua = $&ic2u"
  echo "i_core_ratio_pct = $&ratio"
  * bank drains and frequency at ready after the band change, against the measured window
  let t3 = tl2 + 20n
  meas tran vd3a find v(xchip.xvco.xbank.da3) at=$&t3
  echo "bank_drain3_at_ready = $&vd3a"
  meas tran r1 when vd=0 rise=1 from=$&tl2
  meas tran r2 when vd=0 rise=21 from=$&tl2
  meas tran e1 when vd=0 rise=1 from=$&w2a
  meas tran e2 when vd=0 rise=21 from=$&w2a
  let ferr = 100 * ((e2 - e1) / (r2 - r1) - 1)
  echo "f_err_at_ready_pct = $&ferr"
end
* the band change for the settling times, then the differential record (scripts/settle.py)
let tb_us = tb * 1e6
echo "t_band_us = $&tb_us"
echo "$&tb" > t_band.txt
* the simulator's own time points: the run stops early, and linearize would fill the rest of the tran interval with zeros
wrdata search.dat vd
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
