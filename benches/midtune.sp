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

.param vtmid=1.36
* the varactors on the kit's non-quasi-static model; it follows the core's netlist, whose header sets 0
.param varactor_rf=1

* supplies, reference and tuning voltage through their source impedance; the core on its own pin
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
riref iref 0 10meg
vtune vtune_s 0 {vtmid}
rtune vtune_s vtune 1k

* the receiver's controller: a ramp of 1 V/us on 1 pF runs while the circuit is locked (ready and
* amp_ok high) and falls back when it is not; the run stops once band 0 has been locked for 1 us
b1 0 nr1 i = (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) * (v(nr1) < 1.2) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * v(nr1) / 10k
c1 nr1 0 1p

* 1.2 V controls with 2 ns edges through 1 kohm; band 0
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nband 0 0
vreq nreq 0 0
r1 nclk clk 1k
r2 nrst rst_n 1k
r3 nen en 1k
r4 nband band0 1k
r5 nband band1 1k
r6 nband band2 1k
r7 nband band3 1k
r8 nreq req 1k

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 8 pF a side is 4 fC, 3.64 uA over the
* pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick vb va pulse(0 3.64u 0.5u 0.1n 0.1n 1n 1)

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.4 ns (row tank_q_whole), KLU and rshunt as in the search bench
.options klu rshunt=1e10 method=trap reltol=1e-3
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

* each trial: its code where the detector reset ends, the comparator and the amplitude as it closes
let k = 1
while k < 8
  let tt = -1
  meas tran tt when v(xchip.det_rst)=half fall=$&k
  if tt > 0
    let ts = tt + 20n
    meas tran c_at find code at=$&ts
    let tc = tt + 1.6u
    if tc < tend
      meas tran a_at find v(amp_ok) at=$&tc
      let a = a_at gt half
      let wa = tc - 0.2u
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
