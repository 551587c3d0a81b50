* cumlo wake_long: a wake from the state that a long sleep leaves (R4-7, R4-9). The run starts at the
* operating point with en low, every supply up and the reference off: every node at its DC level, as
* after a sleep of any length, and the kept code kcode of the lowest band in cumlo_keep (the bench's
* logic wrapper, benches/logic_kept.inc). en rises at 0.5 us with the clock running; the restore must
* not raise ready before the tank has crossed the monitor threshold.
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include benches/logic_kept.inc
.include benches/board.inc
.include benches/chip.inc
* the kept code: one that the search finds in the lowest band at vtune 3.0 V (search bench: 21 at
* typical); any code whose amplitude reaches the monitor threshold shows the same reading
.param kcode=21

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
* the chip's bias generator shares en
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
vtune vtune_s 0 3.0

* 1.2 V controls with 2 ns edges through 1 kohm; the clock runs through the sleep, rst_n stays high
vrst nrst 0 {vddl}
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nb0 0 {vddl}
eb1 nb1 0 nb0 0 1
eb2 nb2 0 nb0 0 1
eb3 nb3 0 nb0 0 1
vreq nreq 0 0

* 1 mV differential imbalance at the enable edge: 0.5 mV on about 24 pF a side is 12 fC, 10.9 uA over
* the pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)

.save v(va) v(vb) v(ready) v(amp_ok) v(vddl_s) v(en) v(seg0) v(seg1) v(seg2) v(seg3) v(seg4)
.save v(xchip.xvco.xdet.hold) v(xchip.xvco.xdet.rep)

.control
set num_threads=1
tran 0.4n 6.5u 0 0.4n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
* the detector's nodes as the sleep left them
let hold0 = v(xchip.xvco.xdet.hold)[0]
let rep0 = v(xchip.xvco.xdet.rep)[0]
echo "hold_in_sleep = $&hold0"
echo "rep_in_sleep = $&rep0"
* ready's time; amp_ok 5 ns after it and its least value from then to the end, 6 us after en (1: high
* all along)
let tr = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
if tr > 0
  let trus = 1e6 * (tr - 0.5u)
  let t5 = tr + 5n
  let ao = -1
  meas tran ao find v(amp_ok) at=$&t5
  let amin = -1
  meas tran amin min v(amp_ok) from=$&t5 to=6.5u
  let a = ao gt half
  let held = (ao gt half) * (amin gt half)
  * the tank over the 0.25 us before ready and over the last 0.25 us
  let tq = tr - 0.25u
  let vmx = -1
  let vmn = 1
  meas tran vmx max vd from=$&tq to=$&tr
  meas tran vmn min vd from=$&tq to=$&tr
  let vpp_ready = vmx - vmn
  let fmx = -1
  let fmn = 1
  meas tran fmx max vd from=6.25u to=6.5u
  meas tran fmn min vd from=6.25u to=6.5u
  let vpp_end = fmx - fmn
  let c_end = -1
  meas tran c_end find code at=6.5u
  echo "t_ready_us = $&trus"
  echo "amp_ok_at_ready = $&a"
  echo "amp_ok_held = $&held"
  echo "vpp_before_ready = $&vpp_ready"
  echo "vpp_end = $&vpp_end"
  echo "code_end = $&c_end"
end
* the differential record for the settling time from en (scripts/settle.py, as in the wake bench)
wrdata wake_long.dat vd
* ngspice's own counts, for the bench table in the design notes
rusage totalcputime tranpoints traniter
.endc
.end
