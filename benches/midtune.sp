* cumlo midtune: the highest band searched from enable at mid-tuning vtune, with the varactor's channel loss
*
* The varactor's loss is largest near the inversion edge, where its channel is weakly inverted and the
* gate charge reaches source and drain through the channel's resistance. A quasi-static model leaves that
* loss out. This bench sets varactor_rf = 1, so that the core's varactors use the kit's non-quasi-static
* model (rfmode=1) and the loss is simulated, not bounded; the other benches keep the quasi-static
* model, with which band 0 runs about twice as fast. Design runs (one 5u/1u unit, gate at 0 V, source and drain on vtune, well
* on vddc, .ac at 92.7 MHz, typical, schematic): the loss conductance peaks at 0.52 uS a unit at vtune
* 1.35 to 1.37 V (Q 18 to 20); at 1.333 V Q is 17.9 against 1680 with rfmode=0. This bench runs at
* vtune 1.36 V, where the loss peaks; band 0's mid-tuning (the frequency halfway between the ends) lies
* at 1.333 V.
*
* The first method, a bound from the quasi-static model, was not kept: gds at Vds = 0 of one unit at
* 1.333 V, 3.88 uS, gives R_ch = 258 kohm and R_eff = R_ch / 12 = 21.5 kohm; in series with the whole
* Cgg (12.8 fF) that is 2.05 kohm a side in parallel with the tank, and with only the 9.14 fF to source
* and drain 4.03 kohm. With those resistors and the tail unit of that time (1.66 uA), the search reached
* code 31 with no oscillation (2.05 kohm) or 0.339 Vpp (4.03 kohm) (midtune, typical). The
* non-quasi-static model gives 4.7 kohm a side small-signal at 1.36 V, and the large swing also visits
* states of lower loss (design notes).
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc

.param vtmid=1.36
* the varactors on the kit's non-quasi-static model; it follows the core's netlist, whose header sets 0
.param varactor_rf=1

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
vtune vtune_s 0 {vtmid}

* the receiver's controller: a ramp of 1 V/us on 1 pF runs while the circuit is locked (ready and
* amp_ok high) and falls back when it is not; the run stops once band 0 has been locked for 1 us
b1 0 nr1 i = (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) * (v(nr1) < 1.2) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * v(nr1) / 10k
c1 nr1 0 1p

* 1.2 V controls with 2 ns edges through 1 kohm; band 0
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nb0 0 0
eb1 nb1 0 nb0 0 1
eb2 nb2 0 nb0 0 1
eb3 nb3 0 nb0 0 1
vreq nreq 0 0

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 8 pF a side is 4 fC, 3.64 uA over the
* pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick vb va pulse(0 3.64u 0.5u 0.1n 0.1n 1n 1)

.save v(vddl_s) v(va) v(vb) v(ready) v(amp_ok) v(nr1) v(vddc_s) i(vddc) v(xchip.det_rst)
.save v(seg0) v(seg1) v(seg2) v(seg3) v(seg4)

.control
set num_threads=1
* 0.5 + 12 + 1 us at most; the run ends 1 us after the lock
stop when v(nr1) > 1
tran 0.4n 14u 0 0.4n
let tend = time[length(time) - 1]
let tend_us = tend * 1e6
echo "t_end_us = $&tend_us"
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let lock = (v(ready) gt half) * (v(amp_ok) gt half)
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let icore = -i(vddc)
let tr = -1
let tl = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
meas tran tl when lock=0.5 rise=1 from=0.5u

* each trial: its code where the detector reset ends, and the reading that the search takes (the
* synchronised comparator on amp_ok's pin in the trial's last clock, 8.5 clocks after the reset ends)
* with the amplitude before it; each value cleared before its meas
let k = 1
while k < 8
  let tt = -1
  meas tran tt when v(xchip.det_rst)=half fall=$&k
  if tt > 0
    let ts = tt + 20n
    let c_at = -1
    meas tran c_at find code at=$&ts
    let tc = tt + 1.0625u
    if tc < tend
      let a_at = -1
      meas tran a_at find v(amp_ok) at=$&tc
      let a = a_at gt half
      let wa = tc - 0.2u
      let va_at = -1
      let vb_at = 1
      meas tran va_at max vd from=$&wa to=$&tc
      meas tran vb_at min vd from=$&wa to=$&tc
      let vpp_at = va_at - vb_at
      echo "trial_$&k = $&c_at at $&tt s, comparator $&a, $&vpp_at Vpp"
    end
  end
  let k = k + 1
end

if tr > 0
  let x = 1e6 * (tr - 0.5u)
  let t5 = tr + 5n
  meas tran ao find v(amp_ok) at=$&t5
  let y = ao gt half
  echo "t_ready_us = $&x"
  echo "amp_ok_at_ready = $&y"
end

* the last 0.5 us of the run: 1 us after the lock, or the end of the run if none held
let locked = 0
if tl > 0 and tend > tl + 0.9u
  let locked = 1
  let x = 1e6 * (tl - 0.5u)
  echo "t_lock_us = $&x"
end
echo "locked = $&locked"
let wa = tend - 0.55u
let wb = tend - 0.05u
meas tran code_found find code at=$&wb
echo "code = $&code_found"
meas tran vmax max vd from=$&wa to=$&wb
meas tran vmin min vd from=$&wa to=$&wb
let vpp = vmax - vmin
echo "vpp = $&vpp"
meas tran ic avg icore from=$&wa to=$&wb
let icu = ic * 1e6
echo "i_core_ua = $&icu"
if vpp > 0.05
  meas tran e1 when vd=0 rise=1 from=$&wa
  meas tran e2 when vd=0 rise=21 from=$&wa
  let fmhz = 20 / (e2 - e1) / 1e6
  echo "f_mhz = $&fmhz"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
