* cumlo wake_long: a wake from the state that a long sleep leaves (R4-7, R4-9). The run starts at the
* operating point with en low, every supply up and the reference off: every node at its DC level, as
* after a sleep of any length, and the kept code kcode of the lowest band in cumlo_keep (the bench's
* logic wrapper, benches/logic_kept.inc). en rises at 0.5 us with the clock running; the restore must
* not raise ready before the tank has crossed the monitor threshold.
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include benches/logic_kept.inc
.include benches/board.inc
* the kept code: one that the search finds in the lowest band at vtune 3.0 V (search bench: 21 at
* typical); any code whose amplitude reaches the monitor threshold shows the same reading
.param kcode=21

* supplies, reference and tuning voltage through their source impedance; the core on its own pin
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
* the chip's bias generator shares en
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
riref iref 0 10meg
vtune vtune_s 0 3.0
rtune vtune_s vtune 1k

* 1.2 V controls with 2 ns edges through 1 kohm; the clock runs through the sleep, rst_n stays high
vclk nclk 0 pulse(0 {vddl} 10n 2n 2n 60.5n 125n)
vrst nrst 0 {vddl}
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband nband 0 {vddl}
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
ikick vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)

xchip va vb vtune iref outp outn en band0 band1 band2 band3 clk rst_n req
+ seg0 seg1 seg2 seg3 seg4 ready amp_ok vdd vddc vddl 0 cumlo
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.4 ns (row tank_q_whole), KLU with rshunt as in the other whole-circuit benches
.options klu rshunt=1e10 method=trap reltol=1e-3
.save v(va) v(vb) v(ready) v(amp_ok) v(vddl_s) v(en) v(seg0) v(seg1) v(seg2) v(seg3) v(seg4)
.save v(xchip.xvco.xdet.hold) v(xchip.xvco.xdet.rep)

.control
set num_threads=1
tran 0.4n 5.5u 0 0.4n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
* the detector's nodes as the sleep left them
let hold0 = v(xchip.xvco.xdet.hold)[0]
let rep0 = v(xchip.xvco.xdet.rep)[0]
echo "hold_in_sleep = $&hold0"
echo "rep_in_sleep = $&rep0"
* ready's time; amp_ok 5 ns after it and its least value from then to the end (1: high all along)
let tr = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
if tr > 0
  let trus = 1e6 * (tr - 0.5u)
  let t5 = tr + 5n
  let ao = -1
  meas tran ao find v(amp_ok) at=$&t5
  let amin = -1
  meas tran amin min v(amp_ok) from=$&t5 to=5.5u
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
  meas tran fmx max vd from=5.25u to=5.5u
  meas tran fmn min vd from=5.25u to=5.5u
  let vpp_end = fmx - fmn
  let c_end = -1
  meas tran c_end find code at=5.5u
  echo "t_ready_us = $&trus"
  echo "amp_ok_at_ready = $&a"
  echo "amp_ok_held = $&held"
  echo "vpp_before_ready = $&vpp_ready"
  echo "vpp_end = $&vpp_end"
  echo "code_end = $&c_end"
end
* ngspice's own counts, for the bench table in the design notes
rusage totalcputime tranpoints traniter
.endc
.end
