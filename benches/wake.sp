* cumlo wake: lowest band searched at vtune 3.0 V, a power-down of tsleep, wake with the kept code
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc

* sleep from 13 us for tsleep (10 us, the startup row; 2 us for the row wake_short_sleep); the wake edge tw.
* A sleep of any length longer than these is the wake_long bench's, which starts from the operating
* point with en low; a 50 us sleep here took 180,000 timepoints at the 0.4 ns ceiling against 80,000
.param en_edge=2n tsleep=10u
.param sleep_len={tsleep}
.param tw={13u + sleep_len}
* the same times for the control section: 6 us after the wake edge for the settling and the final window
.csparam tw={13u + sleep_len}
.csparam tstop={13u + sleep_len + 6u}

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u 13u 10u 13.01u 0 {tw} 0 {tw + 10n} 10u)
vtune vtune_s 0 3.0

* 1.2 V controls with 2 ns edges (EN_EDGE) through 1 kohm
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 {0.5u+en_edge} {vddl} 13u {vddl} {13u+en_edge} 0 {tw} 0 {tw+en_edge} {vddl})
vband nb0 0 {vddl}
eb1 nb1 0 nb0 0 1
eb2 nb2 0 nb0 0 1
eb3 nb3 0 nb0 0 1
vreq nreq 0 0

* 1 mV differential imbalance at each enable edge: 0.5 mV on about 24 pF a side is 12 fC, 10.9 uA over
* the pulse's 1.1 ns (1 ns flat and two 0.1 ns edges)
ikick1 vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)
ikick2 vb va pulse(0 10.9u {tw} 0.1n 0.1n 1n 1)

.save v(va) v(vb) v(en) v(ready) v(amp_ok) v(vddl_s)

.control
set num_threads=1
tran 0.4n $&tstop 0 0.4n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let ts0 = tw - 0.5u
meas tran vsleep max vd from=$&ts0 to=$&tw
echo "v_residue_at_wake = $&vsleep"
* ready's time, and amp_ok's state 5 ns after it (1: ready came with the amplitude above the trip)
let tr = -1
meas tran tr when v(ready)=half rise=1 from=$&tw
if tr > 0
  let trus = 1e6 * (tr - tw)
  let t5 = tr + 5n
  meas tran ao find v(amp_ok) at=$&t5
  let a = ao gt half
  echo "t_ready_us = $&trus"
  echo "amp_ok_at_ready = $&a"
end
echo "$&tw" > t_wake.txt
* the simulator's own time points, as the search bench writes them
wrdata wake.dat vd
* en, ready and amp_ok for make startup's plot
wrdata wake_logic.dat v(en) v(ready) v(amp_ok)
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
