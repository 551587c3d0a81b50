* cumlo sweep: one band, segment code and tuning voltage; frequency, amplitude, current from vddc and the detector's decision
.include spice/cumlo_vco.spice
.include benches/board.inc
.param band=0 code=16 vt=0.3 iu=10u
* the tank's capacitance a side (bank, varactor, loads), estimated for the start and the step only (the
* frequency is measured): the varactor's 6.7 pF swing lies between 1.2 and 1.5 V at all three corners
.param cside={6.5p + band * 2.35p + 6.7p * min(1, max(0, (vt - 1.2) / 0.3))}
* started near the code's own amplitude: 45 mVpp a code unit in band 0, falling as the fourth root of
* cside over the bands (the tail unit's current rises with the band while the tank's resistance falls),
* fitted to this bench's runs of bands 0 and 15 at both tuning ends at typical (within 15% from code 12
* up); at least 0.1 Vpp, so that a code that holds an oscillation has one to hold
.param a0={max(0.1, 45m * code * pwr(6.5p / cside, 0.25))}
* the transient's ceiling: 38 points a period of the estimated frequency (see the control section)
.csparam tmax={0.25n * sqrt(cside / 6.5p)}
* the point, for the record
.csparam pband={band}
.csparam pcode={code}
.csparam pvt={vt}

* supplies and reference through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 {iu}
riref iref 0 10meg
vtune vtune_s 0 {vt}
rtune vtune_s vtune 1k

* 1.2 V controls through 1 kohm; the code from the start, the detector reset for its first 0.625 us and
* the search's threshold (thr high), as in a trial of the search
vband0 nb0 0 {vddl*(floor(band/1)%2)}
vband1 nb1 0 {vddl*(floor(band/2)%2)}
vband2 nb2 0 {vddl*(floor(band/4)%2)}
vband3 nb3 0 {vddl*(floor(band/8)%2)}
vseg0 ns0 0 {vddl*(floor(code/1)%2)}
vseg1 ns1 0 {vddl*(floor(code/2)%2)}
vseg2 ns2 0 {vddl*(floor(code/4)%2)}
vseg3 ns3 0 {vddl*(floor(code/8)%2)}
vseg4 ns4 0 {vddl*(floor(code/16)%2)}
ven nen 0 {vddl}
vrst nrst 0 pwl(0 {vddl} 625n {vddl} 627n 0)
vpre npre 0 0
vthr nthr 0 {vddl}
r1 nb0 band0 1k
r2 nb1 band1 1k
r3 nb2 band2 1k
r4 nb3 band3 1k
r5 ns0 seg0 1k
r6 ns1 seg1 1k
r7 ns2 seg2 1k
r8 ns3 seg3 1k
r9 ns4 seg4 1k
r10 nen en 1k
r11 nrst det_rst 1k
r12 npre prech 1k
r13 nthr thr 1k

* the start: a charge of a0/4 x cside a side over 2 ns at 20 ns, a0 peak to peak across the tank
ikick vb va pulse(0 {0.25*a0*cside/2n} 20n 0.1n 0.1n 2n 1)

xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4 det_rst prech thr cmp
+ vdd vddc vddl vddl_sw 0 cumlo_vco
cloadp outp 0 1p
cloadn outn 0 1p

* rshunt: 10 Gohm from every node to ground; without it KLU found no operating point (gmin and source
* stepping failed) in the sweep at band 0, code 16, vtune 0.3 V, typical, and with 1 Tohm not in the
* midtune bench at slow. 0.33 nA a node at most
.options klu rshunt=1e10 method=trap reltol=1e-3
.save v(va) v(vb) i(vdd) i(vddc) v(cmp) v(vddl_s)

.control
set num_threads=1
* trap at 38 points a period: 0.25 ns in band 0 at 0.3 V (105 MHz), as the tune bench, whose rows
* tank_q_tune and tank_f_tune hold Q within 3% and the frequency within 0.3% there; trap's error
* goes with the step over the period, so the ceiling follows the period. 1.5 us: the detector's
* reading 0.875 us after its reset
tran 0.25n 1.5u 0 $&tmax
echo "point = $&pband $&pcode $&pvt"
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
* every measured value cleared first (a failed meas keeps the old one) to a value that no run gives; a
* figure whose measure failed is not printed, and scripts/sweep.py fails the point
let a1 = -1e3
let b1 = 1e3
let a2 = -1e3
let b2 = 1e3
let vc = -1e3
let ic = 1e3
let id = 1e3
meas tran a1 max vd from=1.0u to=1.25u
meas tran b1 min vd from=1.0u to=1.25u
meas tran a2 max vd from=1.25u to=1.5u
meas tran b2 min vd from=1.25u to=1.5u
meas tran vc find v(cmp) at=1.5u
if a1 > -1e3 and b1 < 1e3
  let vpp1 = a1 - b1
  echo "vpp_early = $&vpp1"
end
if a2 > -1e3 and b2 < 1e3
  let vpp2 = a2 - b2
  echo "vpp = $&vpp2"
end
if vc > -1e3
  let state = vc gt half
  echo "cmp = $&state"
end
* the frequency over eight periods from 1.25 us (0.21 us at 38 MHz), the currents over the same periods;
* without them (no oscillation) the currents over the last 0.25 us
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 from=1.25u
meas tran t2 when vd=0 rise=9 from=1.25u
if t1 > 0 and t2 > t1
  let f = 8 / (t2 - t1) / 1e6
  echo "f_mhz = $&f"
  meas tran ic avg i(vddc) from=$&t1 to=$&t2
  meas tran id avg i(vdd) from=$&t1 to=$&t2
else
  echo "periods = 0"
  meas tran ic avg i(vddc) from=1.25u to=1.5u
  meas tran id avg i(vdd) from=1.25u to=1.5u
end
if ic < 1e3 and id < 1e3
  let icu = -ic * 1e6
  let idu = -id * 1e6
  echo "i_vddc_ua = $&icu"
  echo "i_vdd_ua = $&idu"
end
rusage totalcputime tranpoints
.endc
.end
