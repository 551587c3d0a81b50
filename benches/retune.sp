* cumlo retune: the highest band searched at vtune 3.0 V; the receiver's loop then moves vtune to
* 0.3 V, pulses req, and the search runs again in the same band; the amplitude must end in the window
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)

* the receiver's loop, as ramps of 1 V/us on 1 pF. Ramp 1 runs while the circuit is locked (ready and
* amp_ok high) and falls back when it is not, until it passes 1 V: 1 us after the first lock. Then it
* runs on regardless: at 1 V vtune moves to 0.3 V (in about 10 ns), from 1.5 to 1.8 V req is high for
* 0.3 us (a 0.1 us pulse fell between two clocks and was missed, typical). Ramp 2 runs while locked once
* ramp 1 passes 2.3 V, 0.8 us after req rose; the run stops 1 us after the second lock.
b1 0 nr1 i = ((v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) + (v(nr1) > 1) > 0) * (v(nr1) < 2.5) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * (v(nr1) < 1) * v(nr1) / 10k
c1 nr1 0 1p
b2 0 nr2 i = (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2}) * (v(nr1) > 2.3) * (v(nr2) < 1.2) * 1u
+ - (1 - (v(ready) > {vddl/2}) * (v(amp_ok) > {vddl/2})) * v(nr2) / 10k
c2 nr2 0 1p
btune vtune_s 0 v = 0.3 + 2.7 * 0.5 * (1 - tanh((v(nr1) - 1) / 0.003))
breq nreq 0 v = {vddl} * 0.25 * (1 + tanh((v(nr1) - 1.5) / 0.003)) * (1 - tanh((v(nr1) - 1.8) / 0.003))

* 1.2 V controls with 2 ns edges through 1 kohm; band 0
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nb0 0 0
eb1 nb1 0 nb0 0 1
eb2 nb2 0 nb0 0 1
eb3 nb3 0 nb0 0 1

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 8 pF a side is 4 fC, 3.64 uA over the
* pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick vb va pulse(0 3.64u 0.5u 0.1n 0.1n 1n 1)

.save v(vddl_s) v(va) v(vb) v(ready) v(amp_ok) v(req) v(vtune) v(nr1) v(nr2)
.save v(seg0) v(seg1) v(seg2) v(seg3) v(seg4)

.control
set num_threads=1
* 0.5 + 12 + 1.6 + 12 + 1 us at most; the run ends earlier once the second search is measured
stop when v(nr2) > 1
tran 0.4n 27u 0 0.4n
let tend = time[length(time) - 1]
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let lock = (v(ready) gt half) * (v(amp_ok) gt half)
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let tl1 = -1
let tm = -1
let tq = -1
meas tran tl1 when lock=0.5 rise=1 from=0.5u
meas tran tm when v(vtune)=1.65 fall=1
meas tran tq when v(req)=half rise=1
let tl2 = -1
if tq > 0
  meas tran tl2 when lock=0.5 rise=1 from=$&tq
end
if tl1 > 0 and tm > tl1 and tq > tm and tl2 > tq
  let x = 1e6 * (tl1 - 0.5u)
  echo "t_lock_first_us = $&x"
  let x = 1e6 * (tl2 - tq)
  echo "t_lock_after_req_us = $&x"
  let wa = tm - 0.55u
  let wb = tm - 0.05u
  meas tran code_first find code at=$&wb
  meas tran va1 max vd from=$&wa to=$&wb
  meas tran vb1 min vd from=$&wa to=$&wb
  let vpp = va1 - vb1
  echo "code_first = $&code_first"
  echo "vpp_first = $&vpp"
  * the first code at the new tuning voltage, before req
  let wa = tq - 0.3u
  let wb = tq - 0.05u
  meas tran va2 max vd from=$&wa to=$&wb
  meas tran vb2 min vd from=$&wa to=$&wb
  let vpp = va2 - vb2
  echo "vpp_moved = $&vpp"
  let wa = tend - 0.55u
  let wb = tend - 0.05u
  meas tran code_after find code at=$&wb
  meas tran va3 max vd from=$&wa to=$&wb
  meas tran vb3 min vd from=$&wa to=$&wb
  let vpp = va3 - vb3
  echo "code_after = $&code_after"
  echo "vpp_after = $&vpp"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
