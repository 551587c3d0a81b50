# Design notes

Each entry is a design attempt that failed, with its cause and the fix that replaced it.

## Coil model with opposing halves
The first bench coil gave the tank a differential inductance of 38 nH, and no code would oscillate.
Cause: the second half was written from the tank node to the tap, so its mutual inductance subtracted
(L(1 − k) instead of L(1 + k)). Fix: both halves are written in the winding's direction, tap to end
for the second half, which gives 726 nH end to end.

## Many-finger devices on the tank
A varactor drawn as one 2040 um device with 68 fingers showed a Q of 8 at 100 MHz, and a pair drawn
with 32 fingers lost two thirds of its negative conductance at 100 MHz. Cause: the kit's model does not
scale the gate and well resistance down with the finger count, so a many-finger device carries the
loss of one finger's resistance over its whole capacitance. Fix: every tank device is a one-finger
unit repeated with m (varactor 5 um × 1 um × 408, Q 620 at vtune 0.3 V; pair units 10 um × 0.45 um),
which keeps the conductance flat to 100 MHz.

## Varactor channel length
The plan's 2 um channel gives Cmax/Cmin of 3.7 but a channel Q that falls as L² near the inversion
edge. Fix: 1 um (ratio 3.4), with 2040 um per side for ΔC of 6.7 pF. The capacitance budget absorbs
the larger Cmin (2.8 pF against 2.2 pF) because the core came in below its 1.2 pF.

## Bank: grounded switch per side
Plain grounded switches could not meet Q ≥ 100 at 40 MHz within 0.6 pF off. Cause: the hv nMOS
Ron·Coff is about 0.45 ps, and the MIM's bottom plate adds about 16 fF per unit. Fix: a bridge nMOS
between each bit's two drains, which halves the off capacitance at equal Q, with weak grounded switches
only for the DC level.

## Bank: fast drain collapse
With 8 um per LSB grounded switches, the change from code 0 to 15 kicked the tank's common mode by
1.17 V. Cause: the drains collapse within a few ns once the gate crosses threshold. Fix: long-L weak
grounded switches (4 um long), 37 mV.

## Bank: precharge kick
A precharge pMOS gated by the fast bit edge kicked the common mode by 197 mV. Cause: a milliampere
current step into the tank. Fix: gate it from the slowed switch gate with L of 1 um: 38 mV, and the
drain still reaches 98.6% of vdd in 250 ns.

## Bank: off-drain holder
An rhigh resistor, or a pMOS with its gate at vss, loaded the tank with 1.5 to 3 uS per drain, since
a distributed RC line's loss does not fall with its length. Fix: a diode-connected weak pMOS returned
to the bit's complement, about 5 nS and 1.2 fF. The drain then rests 0.17 V below vdd (0.34 V at slow
and cold) once the precharge has leaked away, still well reverse-biased.

## Detector too slow for a trial
In the first whole-circuit search the lowest band settled on code 25 (0.94 Vpp) and the highest on
code 8 (0.81 Vpp), against codes of about 16 and 7 that reach the threshold in steady state. Cause:
after each reset the hold node took about 1 us to come down to its reading, because its final approach
runs at C·nUT/I0, about 0.9 us with 12.7 pF and 0.5 uA. The replica was reset too, and recovered just as
slowly. Fix: I0 raised to 6 uA with the threshold resistor cut to 16.7 kohm (I0·R still 0.1 V), and the
replica is no longer reset. The droop rises to 12 mV a cycle at 40 MHz, about 5 mV on the mean.

## Bank precharge at every trial
The bank's precharge strobe was first the detector's reset, so it fired at the start of every trial.
Each strobe kicked the tank and cut the amplitude for most of a microsecond, so trials that should
have read high read low. Fix: a separate prech output of the search logic (a twelfth level shifter),
high only for the 250 ns precharge at a band change.

## Level shifter operating point
With an lv inverter making in_b on vddl, the whole circuit's operating point did not converge (gmin
and source stepping both failed), though the shifter alone simulated well. Fix: hv devices for that
inverter; the operating point then converges at once.

## Detector followers at W/L of 1
With square-law followers and the hold node reset to vdd, the hold node read 0.23 V 1.5 us after the
reset instead of 0.1 V. Fix: W/L 40 followers, deep in weak inversion, and a current-limited reset.

## Comparator slew
A mirror-loaded first stage followed by a common-source stage slewed its high-impedance node at
0.3 V/us, so cmp was still low 1.5 us after a 3.7 mV overdrive. Fix: diode loads and 4× mirrors to
the output stage.

## Detector offset
The first sizes gave 3.5 mV sigma, mostly from small I0 sources. Fix: four units in series for each
I0 and a larger pair, 1.85 mV sigma (30 seeds at 0.5 uA, a stand-in bias of that time). With the
threshold from cumlo_bias (R3-2), det_offset at typical over five mismatch samples trips at 0.533 to
0.561 Vpp, a sigma of 0.011 Vpp (2% of the trip), still about twice the offset share of the amplitude
window; the searched amplitudes with their samples stay inside it (search, CI).

## Buffer common mode
A 10 um first follower put the output common mode at 1.69 V. Fix: 20 um, and L of 0.4 um on the
second stage, 1.55 V.

## Search logic glitches
Default-then-set non-blocking writes to det_rst in one block gave zero-width glitches in Icarus,
which the bench counted as edges. Fix: next-state logic in always_comb, one write a register.

## Kit-cell netlist pin order
Kit cells with no module in Yosys got guessed pin orders and floating supplies in write_spice. Fix:
blackboxes in the kit's SPICE pin order, with VDD and VSS connected for each cell.

## Slow bias wake-up
The first wake bench settled 4.5 us after enable at typical, and the oscillator did not start at all
for 3.5 us. Cause: every gate of the bias slewed from vdd at 1 uA to 10 uA into several picofarads
(the cascode gate vbc at 1 uA, the tail reference at 8 uA into 21.6 pF, and the tail's nMOS reference
behind the buffer's large vbp node). Fix: vr, a reference node with only small gates, feeds the nMOS
reference; vbp for the detector and buffer is its own 10 uA diode; vbc runs at 10 uA and the tail
reference at 32 uA into 10.8 pF. The wake then settles in 1.7 to 1.9 us at every corner.

## Boost length and the search time
With the boost at 6 clocks, the lowest band locked 12.01 us after enable at fast. Fix: the boost is
4 clocks (0.5 us), which the faster bias allows: fast then locks in 10.14 us. At slow the lock still
takes 12.01 us (listed), because the logic waits for the comparator after applying a result that had
already read high.

## Sleep bench start
With the logic as kit cells the whole circuit's operating point did not converge, and a start with
uic left the bank's off drains at 0 V, charging through their weak holders for tens of microseconds.
Fix: the logic's supply ramps up after the operating point, and the bank's drains start at vdd.
Superseded (R3-4, R3-5): with the search unpowered in sleep and cumlo_keep's flops held by rst_n at the
operating point, the sleep bench starts plainly, every supply up and no node forced. Without rshunt
the slow corner then had no operating point (a singular matrix at a bank gate resistor's internal
node); rshunt at 10 Tohm fixes it and adds at most 0.36 pA a node to the supply current read.

## Gear damps the tank
The search, wake and sleep benches first ran gear with a 0.5 ns ceiling, 18 points a cycle at 105 MHz.
The bench coil with 5.33 pF a side then decays as a tank of Q 21.6 instead of 29.4 and runs 3% low
(third review, R3-1), so every highest-band code and amplitude came from a lossier tank than the coil.
Fix: each bench's method and ceiling from benches/tank.sp, which rings the coil alone and compares Q
and frequency with a 10 ps reference: trap at 0.25 ns for tune and pnoise, trap at 0.4 ns for the
whole-circuit benches; the tank bench's rows hold each within 3% (Q) and 0.3% (frequency).

## Tail unit by band
With one 2.65 uA tail unit for bands 0 to 3 (a step on band[2] and band[3] only), the sweep at typical
found codes 9 and 12 in band 0 at vtune 0.3 and 3.0 V and 15 and 17 in band 3: band 0 sits below the
window of codes 12 to 28 in which one code step stays smaller than the amplitude window (R3-3), and
bands 0 to 3 need currents that differ by a factor of two, more than one unit can cover with margin.
Fix: every band bit adds its binary weight to the tail reference (12 uA base, +3.5, +7 and +14 uA
for band[1], band[2] and band[3]), so the unit steps by about 0.44 uA a band pair, from 1.5 uA in bands
0 and 1 (1.66 uA measured in the core). Sweep at typical, schematic: codes 15/19 (band 0), 19/22
(band 1), 18/20 (band 2), 20/22 (band 3) at vtune 0.3/3.0 V. The mid-tuning row then needed code 31
in band 0 (next note), and the base went to 14 uA (1.75 uA a unit in bands 0 and 1, 4.8 uA in bands
14 and 15). make sweep at three corners (results/sweep_*.csv): codes 13 to 21 at both tuning ends of
bands 0-4, 7, 8 and 15, 0.540 to 0.596 Vpp at the found code.

## KLU's operating point
With KLU, the sweep's first run (band 0, code 16, vtune 0.3 V, typical) found no operating point:
gmin stepping, source stepping and the transient op all failed, the run was counted as a low reading
and the bisection went one code high. The default solver finds the point (va = vb = 29 uV) from the
same deck. Fix: rshunt from every node to ground in every KLU bench, which gives KLU the same point. 1 Tohm
was enough there, but not in the midtune bench at slow (the same failure); 10 Gohm finds the point in
both, and adds at most 0.33 nA a node.

## Sweep's tuning curve
The sweep's Kvco loop kept the previous point in vectors made after the first transient; each new
transient made a new plot, the vectors were gone, and the run ended with an error after writing the
curve. Fix: the previous point and the largest Kvco live in shell variables.

## Search ending below the threshold
At slow, after a last trial that read low, the result code regrew from a tank that had decayed in
that trial; the hold timed out, ready rose with amp_ok low and the lock came at 12.01 us (R3-9).
Fix: code 31 for two clocks after such a trial, so that the amplitude falls onto the result from
above; a last trial that read high is itself the result and raises ready at once.

## Ready after a restore
A restored code raised ready 4 clocks after the boost, 1.1 us after en, with the tank at 1 to 2% of
its final amplitude (R3-10). Fix: ready waits for the synchronised comparator, with a time-out of 26
clocks that raises ready with amp_ok low so that the receiver can pulse req.

## Threshold from the real bias
det_transfer first fed the detector from a stand-in bias (I0 5.80 uA); cumlo_bias gives more, and the
comparator tripped at 0.636 Vpp at typical, not 0.534 (R3-2). Fix: det_transfer takes its bias from
cumlo_bias, and the four threshold resistors went from 0.5/8 um to 0.5/6.8 um each (14.4 kohm). Trip
(det_transfer, schematic): 0.545 Vpp typical, 0.579 slow, 0.496 fast, the same at 40 and 105 MHz.
I0 is copied from iref, so I0·R follows the rppd corner (about ±8%); the plan's window budget carries
that spread, and the searched amplitudes stay inside 0.45 to 0.75 Vpp with it.

## Varactor channel loss at mid-tuning
The quasi-static model leaves out the loss of the varactor's channel, which is largest near the
inversion edge (second review, case 1). A first bound from that model (gds at Vds = 0 of one 5/1 um
unit at vtune 1.333 V, R_eff = R_ch / 12 in series with its capacitance, 2.05 kohm a side across the
tank, or 4.03 kohm with only the charge to source and drain) stopped band 0's oscillation at code 31
or left it at 0.339 Vpp (midtune, typical, tail unit 1.66 uA). The kit's non-quasi-static model
(rfmode=1) simulates the loss instead: one unit's Q at 92.7 MHz falls to 17.9 at 1.333 V and the loss
conductance peaks at 1.35 to 1.37 V (0.52 uS a unit, 4.7 kohm a side small-signal), against a Q of
1,680 with the quasi-static model. With it, the search in band 0 at vtune 1.333 V needed code 31 for
0.581 Vpp (midtune, typical), with no margin. Fix: the tail base current from 12 to 14 uA (unit 1.75
uA in bands 0 and 1), and the midtune bench at 1.36 V on the non-quasi-static model: codes 29, 27 and
29 and 0.605, 0.629 and 0.517 Vpp at typical, slow and fast (midtune). The non-quasi-static model
doubled the run time of band 0 (a 10 us run at vtune 0.3 V: 150 s against more than 330 s), and a
whole search bench on it ran past 25 CPU minutes, so the core's netlist selects the model with a
parameter, varactor_rf, 0 in its header, and only the midtune bench sets 1.

## Restore reads the trip edge (fixed by the search's margin, R4-1)
After a wake with the kept code, ready came at the 26-clock time-out with amp_ok low at fast (wake,
fast, before R4-1): the tank settled in 2.46 us at 0.497 Vpp, on the trip (0.496 Vpp in det_transfer,
fast). The kept code came from a search that ended after a landing: the result was read while the peak
detector still held the amplitude decaying from code 31, so its own steady amplitude could sit at the
trip rather than above it. The fix is the search's own threshold above the monitor's and a reading
taken only once the tank has settled; see "Amplitude control with margin".

## Level shifters without a state of their own (R3-4)
At the first landing's sleep bench all twelve up-shifters sat with both latch nodes near 3.35 V and
both outputs high: with vddl absent both input devices are off, and a latch of two pMOS and two
input nMOS has no state of its own. Every bank switch and its holder were on at once (15.5 uA in band
0 at fast), and the bias saw en3 equal to en3_b (0.74 mA with vdd up before vddl). No device gated
from a 1.2 V signal can tell "vddl absent" from "input low" without a static current, since a pMOS
with its source at 3.3 V is on at either gate level. Fix: the outputs are the latch's own nodes, and
one nMOS (M3n) from out to vss, gated by out_b, holds out low whenever out_b is high. With both inputs
off, the only active pull-down is M3n, so as vdd rises out_b follows it and out stays low: a state of
its own, with no current, and M3n is off before out must rise, so it never fights the pull-up. The
seven shifters fed from the switched supply (seg, det_rst, prech) clamp their input low by en3_b, the
en shifter's out_b; band and en are never clamped. Seven MOS a shifter, eight with the clamp.
shifters (design bench): with vddl absent and vdd up, out 12 pV and out_b at vdd (slow), 2.6 nA a
shifter from vdd (fast); delays 8.0 ns rising and 2.9 ns falling into 50 fF (slow).

## The holders load the band shifters' out_b
The bank's off-drain holders are diode pMOS fed from each bit's complement, b_b. After power-up the
bank's drains start at 0 V, and the holders draw about 10 uA each from b_b until the drains reach
vdd less a threshold. With the latch's pull-up at 0.3/2 um (14 uA at slow), b1_b to b3_b stood at
2.6 to 2.8 V of 3.3 V 0.7 us after vdd's ramp (supply, typical, order vdd first), off a rail. Fix:
M1p, out_b's pull-up, 1/1 um (66 uA at ss -40 C), and M1n 8 um against it (250 uA at a 1.08 V gate,
ss -40 C); out keeps its weak pull-up, since it drives only gates.

## The logic's leakage and a switched supply (R3-5)
The kit's flops leak 21 to 26 nA each at ff 85 C: 51 of them broke the 1 uA power-down row at 1.9
uA on vddl alone. Fix: the search (39 flops) on vddl_sw behind an hv pMOS header, 40/0.45 um, whose
gate an always-on hv inverter drives from en; cumlo_keep (12 flops: code, tag, valid and two release
flops) stays on vddl and isolates the search's outputs until its release flops have seen two clock
edges after en. sleep (fast, both logic netlists as kit cells, a plain start; CI on a clean clone):
0.426 uA in band 0 and in band 15, of which vddl 0.412 uA, vdd 0.011 uA, vddc 0.003 uA; vddl_sw at
0.3 mV.

## Header decoupling
header (design bench, slow, the search and keep as kit cells at 8 MHz): with 2 x 40x40 um2 of MIM
(4.7 pF) on vddl_sw the droop at a clock edge reached 82 mV (34 mV at the first edges after the
release); the search's mean current is 6.9 uA. Fix: 4 x 40x40 um2 (9.4 pF): 17 to 54 mV over the 21
edges from the release on, 54 mV (5% of 1.08 V) at the worst, vddl_sw at 1.080 V at the release.

## Clocked kit cells stall the step
The header bench under gear stopped at a falling clock edge with "timestep too small" on vddl, with
KLU and without; under trap with KLU at reltol 1e-3 it ran with 4.7 pF of decap but stopped at a
rising edge with 9.4 pF (on vddl, and on clk with vddl ideal). Trap without KLU at reltol 1e-4 runs
through (1,022 s at slow). The supply bench with the kit-cell logic stopped at the enable edge under
gear and under trap with a 1 ns ceiling ("trouble with node va"), and took about eight minutes an
order; it takes the logic in co-simulation, as the search bench does, and the kit cells' currents
are the sleep bench's, which holds them static.

## Two co-simulations in one deck
With cumlo_keep beside the search as a second Icarus d_cosim block, ngspice 45 refused the second
("This VVP simulation has already run and can not be reused") and then crashed; two d_cosim instances
at the default irreversible=1 crash it whatever their engine. A first fix ran keep in Verilator
(ngspice vlnggen) beside the search in Icarus, but at the crossing ss_bcs the seg pins read 16 and 1
where keep held 17 (search, ss_bcs): the Verilator block dropped each output bit that rose on the same
clock edge as another fell. Fix: one Icarus co-simulation of both, cumlo_logic (rtl/cumlo_logic_cosim.sv,
spice/cumlo_logic_cosim.spice), with the search's output buffers on vddl_sw and keep's on vddl; the
kit-cell netlists stay two, joined in spice/cumlo_logic_cells.spice.

## vtune above vddc in the supply bench
A first supply-order run held vtune at 3.0 V from the start: with vddc still absent, the varactors'
source and drain diodes into their well (on vddc) conducted about 2.2 mA into the vddc pin. vtune
comes from the receiver's loop filter on the same 3.3 V; the bench ramps it with vddc, and the
datasheet states vtune's limit against vddc.

## Bench table and CI time
The third review found CI at 85 minutes (R3-8). The table below is from the whole .ci/run on a clean
clone on 25 December 2026 at commit 93d6ce0 (8 cores, signoff running 8 ngspice runs at a time, one
thread each), read from ngspice's own counts that every bench prints at its end (`rusage`): this
ngspice build reports the run's elapsed time, not CPU time; with one thread a run and one run a core
the two stand close. Timepoints are those of a run's last transient, the largest over the bench's runs.

| bench | runs | simulated a run | timepoints | elapsed s, all runs | elapsed s, longest run |
|---|---|---|---|---|---|
| search | 18 (3 corners, nominal and 5 mismatch samples) | about 22 us, stopped 1 us after the second lock | 66,157 | 5,271 | 313 |
| wake | 6 (3 corners, 50 and 2 us sleep) | 69 and 21 us | 180,307 | 2,559 | 623 |
| retune | 3 | about 22 us, stopped 1 us after the second lock | 65,009 | 840 | 287 |
| midtune | 3 | 11.1 us, stopped 1 us after the lock | 62,314 | 592 | 280 |
| tune | 3 | 32 runs of 0.55 us | 2,225 a run | 522 | 181 |
| supply | 9 (3 corners, 3 orders) | 4.3 us | 11,511 | 353 | 44 |
| pnoise | 3 | 2 runs of 1.2 us, .op, .noise and .ac | (last analysis .ac) | 161 | 76 |
| sleep | 1 (fast) | 2 runs of 1.2 us | 614 | 86 | 86 |
| tank | 3 | short rings of the coil | 4,819 | 4 | 1 |

The runs sum to 10,388 s. The spec group took 1,341 s and the two faults 145 s (the bank fault reruns
the tune bench only); the whole .ci/run took 1,502 s (25.0 minutes), against 1,674 s before the
switched supply and 5,124 s at the first landing; two later clean-clone runs (0f3b4b3 and 7e503d7)
gave the same figures in 1,356 and 1,238 s. What it took: KLU with rshunt in every transient
bench but pnoise and sleep (10 Tohm there), no idle time in the search bench (the band changes 1 us
after the lowest band's lock and the run stops 1 us after the highest band's), tune runs started near
their final amplitude (a 0.15·C/1 ns kick) and measured from 0.25 us, the varactors' non-quasi-static
model only in the midtune bench, one co-simulation for the logic, and the long runs first (below).
The 50 us sleep at the 0.4 ns ceiling is the longest run.

## CI time with the drawn core
The whole .ci/run on a clean clone (25 December 2026, commit ce4a12f, 8 cores) took 1,358 s (22.6
minutes): the whole circuit's spec group 1,162 s, its two faults 142 s, the core's configuration
(DRC, LVS, the merged netlist's match, the core bench at three corners, the layout fault) about 40 s,
and the build with the layout, its extraction and the kit-rules script the rest. Elapsed seconds of
ngspice's own rusage lines, all runs of each bench (longest run): search 4,437 (264), wake 2,217
(548), retune 744 (254), midtune 627 (315), tune 468 (161), supply 307 (35), pnoise 114 (39), sleep
77, tank 3; 8,995 s in all, against 10,388 s on the schematic core. Two earlier clean-clone runs of
this issue's final circuit (b9ae65c and 05bc7f8, before pnoise's shunts) took 1,475 and 1,465 s.
The first clean-clone run of this issue (commit 6bb7d94), with a private middle node in each of the
31 tail units, took 1,612 s for the spec group alone (see the drawn core's design failures).

## CI time after the switched supply
The first clean-clone CI run with the switched supply (commit 5c84632) was stopped after 17 minutes:
its search runs took 420 to 525 s each under eight-way load, against at most 307 s at the landing
before, with the search in Icarus and keep in Verilator as two co-simulations, 33 kit buffers between
them. With one Icarus co-simulation of both and 14 buffers a search run took 280 s at typical beside
two other runs. Three changes order the work: signoff starts runs in its rows' order, locked rows
first, so the wake bench now sleeps 50 us by default, which the locked startup row takes and which
starts among the first runs, and the 2 us sleep is the project row wake_short_sleep; the project's rows
stand longest first; and the tune bench reads its ten periods from 0.25 us, in 0.55 us runs instead of
0.75 us (typical: 38.154 and 108.485 MHz, 5.19% overlap, against 38.15, 108.52 and 5.19 before).

## Bench faults found in the runs
- With the extracted core, two of the pnoise bench's code-0 .ac operating points at fast converged
  only by ngspice's transient fallback (gmin and source stepping failed; signoff noted it), and the
  tank's Rp read 14.24 kohm there against 14.70 from a clean operating point. With code 0 the pair
  sources rest on leakage alone. Fix: rshunt of 1 Tohm in the pnoise bench (its noise current is
  1e-8 of the tank's); rerun at three corners (pnoise, extracted core): no fallback, −115.81, −116.54
  and −115.17 dBc/Hz, F 2.76, 3.07 and 2.58.
- Every start was to begin from a 1 mV differential imbalance, but the kick of 24 uA for 1 ns (1.1 ns
  with its edges) puts 26 fC into the tank, 2.2 mV differential on 24 pF a side (found while the core
  bench was written). Fix: 10.9 uA, and 3.64 uA where the tank is 8 pF a side (retune, midtune).
- The search bench wrote its record after `linearize`, which fills the tran interval past the early
  stop with zeros; the second settling read found no cycles in its final window. Fix: the record is
  written at the simulator's own time points, which settle.py takes as they are.
- The retune bench's req pulse was 0.1 us long, shorter than a clock period, and the synchroniser
  missed it (typical): no second search. Fix: req high for 0.3 us.
- signoff judged a row at {tsleep} only if the deck writes `{tsleep}` itself; the wake bench used it
  inside a longer expression, so the run was refused. The deck now names it once
  (`.param sleep_len={tsleep}`) and builds its times from that.
- The first clean-clone CI run failed on the four tank rows: a passive bench does not use the
  corners' vdd, and each row must say so. Each row now gives that reason.

## The drawn core (issue 8)
layout/cumlo_core.tcl draws the core with the kit's Magic generator (sg13g2::sg13_hv_pmos) and plain
paint: 86.0 × 337.7 um, 29,044 um² (signoff's figure), against the plan's 16,000 um². The extra area
is a tap ring on every one of the 16 varactor rows, a p+ ring to vss around each of the six wells,
the dummy ring of 28 units around the 4 × 8 tail grid, and 18.3 um unit rows, which carry sixteen
metal3 tracks each (five g, five t, five n, vbc) and the vddc plate.
- Pair: one row a segment, 2^(k+2) fingers 10/0.45 ABBA on shared sources and a dummy finger each
  end, its outer diffusion and gate on n_k (off; the schematic lists the two dummies of each
  segment); gates of A on a metal3 line above the row (vb), of B below (va); drains and sources on
  three metal3 tracks over the row. Each row sits in its own n-well, tapped by the generator's ring
  to n_k. Both row ends are A drains, so va carries the dummies' inner diffusions: 136.8 um² of
  drain against vb's 117.8 um² (Magic), about 15 fF.
- Tails and cascodes: a unit is a 4/2 tail over a 4/1 cascode joined by a metal2 link to its
  segment's t track; the units sit point-symmetric about the grid's centre, segment 4 in the outer
  rows, 3, 2 and 1 inward, segment 0 beside the centre with a dummy opposite. g, t and n of each
  segment are joined through the four rows on metal4.
- Varactor: 16 rows of 51 units 5/1, va and vb rows alternating, gates joined along each row and
  taken to the va trunk (left) or the vb trunk (right), mirror images; vtune on a metal4 spine.
- Extracted (Magic, capacitance only): 1,080 devices and 3,133 fF of wiring capacitance; va carries
  1,150 fF and vb 1,136 fF, of which 500 and 497 fF go to vddc (the varactor's gate ends, straps and
  lines over its well), 303 and 304 fF to vtune (gate to source and drain contacts), and 98 fF is va
  to vb. The schematic's estimate was 50 fF a side.

Design failures on the way:
- The generator's gate strap with vias (conn_gates with viagate) puts a metal2 bar 0.105 um from the
  source and drain columns' metal2 (M2.b): 8,936 errors in Magic on the varactor rows. Fix: no
  generator vias on the varactor's gates (viagate 0), and one via1 and via2 of the script's own on
  each gate over the metal1 strap.
- The pair rows' gate contacts each leave a 0.23 × 0.29 um metal2 pad, under Metal2's minimum area
  (M2.d, 804 errors). Fix: each pad grown upward (top) or downward (bottom) to 0.69 um, away from the
  diffusion's columns.
- The kit's deck (signoff's drc) found 42 places of the tail grid's P+ more than 20 um from a well tie
  (LU.a): the tail well had taps only at its sides, 27 um from the centre. Fix: an n+ tap strip
  under every unit row, joined to the side taps on metal1.
- The first grid gave each tail unit its own middle node, and the schematic had to write 31 unit
  stacks; the extracted core then held 52 more kit MOS than the schematic's, and CI's spec group took
  1,612 s against 1,094 to 1,341 s (first clean-clone run of this issue, commit 6bb7d94). Joining the
  parallel stacks in the merged netlist broke its match to the schematic. Fix: a t track a segment in
  every unit row, so each segment's tails share one node as in the schematic, and the merge gives one
  tail and one cascode a segment.
- The first dummies had source, drain and gate on va. Magic gives a net's whole diffusion to the
  first device on it and, where source and drain are one net, counted it again: va read 490.7 um² of
  diffusion and 4.26 mm of perimeter, vb 117.8 um² and 0.64 mm, which would have put about 0.5 pF
  more junction on va than on vb. Fix: the dummies' outer diffusion and gate on n_k.

## Merged fingers for simulation
Magic writes the core finger by finger: 1,080 kit MOS lines, where the schematic has 37, and each one
a PSP instance in every bench. scripts/merge_parallel.py (make extract) writes each group of
devices on the same four nets with the same model, w and l as one line with m = its count, as the
schematic does: 37 lines, the grid's all-vddc dummies left out. Magic gives a net's whole diffusion
to one device on it (the vtune varactor unit carries 1,213 um²); ext2spice's own `merge` keeps that
value and writes M beside it, so the kit's model, which multiplies areas by m, would count it m
times. The script shares each net's diffusion area and perimeter among the sources and drains on it
by width, and writes each group's sum per device. The varactor lines get the schematic's
rfmode={varactor_rf}, which Magic cannot know, so that the midtune bench can still choose the kit's
non-quasi-static model. The core's configuration signs off on this netlist (`extracted`): signoff
matches it to the schematic and compares its capacitance with Magic's own.

## The kit-rules script
scripts/kit_rules.py measures LU.b and the spaces beside wide lines on the drawn core (`make
kit-rules`, printed in CI). On the core it finds no N+ outside a well (the core is all pMOS), the least
space beside a wide line 0.300 um on Metal3 and 0.600 um on Metal4, and no breach. The kit's deck,
run on the script's test shapes (tables latchup, metal1, metaln and topmetal2, one thread), did not
report a gap between two lines that are both wide: two 0.5 um Metal2 lines at 0.23 um over 2 um and
two 12 um Metal3 lines at 0.5 um came back clean, while a wide line beside a narrow one was flagged.
The deck's LU.b, as its rule file reads, flags only N+ areas that lie wholly beyond a tie grown in
0.5 um octagon steps; the script reports any part beyond 20 um, measured as a Euclidean distance. On
the core both agree: nothing to flag.

## The model's tables (issue of the model)
The model (model/cumlo_model.sv) takes its tables from block simulations at the corner being judged
(benches/model, scripts/cumlo_char.py): each block's differential admittance across va-vb by .ac,
the tails' current by segment and band pair, the core's describing function by transient, and the
detector's trip by bisection. The attempts that failed on the way:
- One .ac deck with every block on its own pair of tank nodes took 42 s a corner, because every
  alterparam re-solved the operating point of the whole circuit, and it had no operating point at
  all without rshunt (gmin stepping failed at the detector's threshold string). Fix: one deck a block
  group (bank 1 s, coil with detector and buffer 1 s, core with bias 7 s), rshunt of 10 Gohm where the
  detector is.
- The describing function, first taken at each band pair's mid-tuning frequency, put band 0's
  amplitude at code 13 7.6% under the transistors' (0.545 against 0.590 Vpp, typical): the core's
  fundamental rises 2.7% from 80 to 108 MHz (core_df, typical, 0.55 Vpp), and the amplitude about
  1.4 times as much near the operating point. Fix: both ends of each band pair's range, interpolated in
  frequency; band 0 at code 13 then reads 0.572 Vpp and band 15 at code 20 0.555 Vpp, against 0.590
  and 0.579 on transistors (search, typical, extracted core).
- A slow amplitude ramp through the trip (0.40 to 0.75 Vpp over 3 us) read the trip at 0.595 Vpp
  against 0.546 Vpp by bisection: the hold node lags a rising amplitude by about 0.4 us. Fix: the
  bisection of det_transfer, 8 runs of 1.4 us at a 1 ns step under trap, which gives the same trip as
  0.1 ns under gear (0.5459 Vpp, typical) in 9 s instead of 35.
- The model's reading first followed the amplitude with a time constant fitted to one step (1.1 times
  the trip) and was held against the bisected trip itself. At the bisection's reading time the lag
  left the reading 0.7% short, so codes settling within 0.5% above the trip read low in the model
  (bands 8 and 9 at vtune 0.3 V, logic bench, 3 failures). Normalised to the bisection's reading time
  (1.27 us), the trials, which read 11 clocks (1.375 us) after the reset, tripped 0.2% under the trip
  instead (4 failures the other way). Fix: the trip is bisected at the search's own reading time, 11
  clocks after the reset ends, and the reading is held against vth (1 − exp(−t_char/τ)), so an
  amplitude at the trip reads it exactly when a trial does.

## The logic bench around the model
The first check of the bench held each search's code to the smallest code whose settled model
amplitude reaches the trip. After the fixes above one search still missed it: band 13 at vtune 3.0
V kept code 20, which settles at 0.5435 Vpp, 0.2% under the trip (0.5447 Vpp), where 21 gives 0.5754
(logic bench, typical tables). The logic did what it is specified to do: the last trial read low, the
landing applied code 31 and then 20, and the detector read 20 high while its amplitude still fell
from code 31's (the second review's R4-1). The bench now checks the logic against its own trials'
readings (the code found is the smallest that a trial read high; failures), and counts apart each
search whose code is not the smallest settled crossing (code_misses, the project row
logic_smallest_code), which stays pending until a code is read only once the tank has settled on it.
A trial cut from 14 to 10 clocks shows only in code_misses (13 against 1), so the logic's fault in the
sign-off is the result one code low (search_result_off_by_one: 61 failures). With the slow and fast
tables (the same bench compiled against them, outside CI) every code is the smallest settled crossing.

## Amplitude control with margin (R4-1)
The search kept the smallest code read high against the same comparator level that amp_ok and a
restore read, and read a code while the amplitude still fell from the one before. The kept code's
steady amplitude then lay anywhere from the trip to one code step above it: +0.9 to +3.3% at slow and
+1.0 to +3.0% at fast (second review, extracted core), and a wake at fast settled on the trip. The
logic bench around the model counted one such search (band 13 at vtune 3.0 V, code 20, 0.2% under
the trip).
Fix, in three parts:
- Two thresholds from one rppd string. R0, five string units in parallel above the four units of
  the monitor's string, adds 5%; the comparator's input is the top (thr high, the search's trials) or
  R1's top (thr low, amp_ok and the restore), through two 1/0.45 um nMOS taps that drive only MP1's
  gate. thr comes from the search through one more up-shifter, clamped low in sleep. The search's
  trip stands 4.6 to 5.9% over the monitor's at the corners and crossings (det_budget, schematic
  detector and bias).
- A trial is 14 clocks as before, but the detector stays in reset for its first five (0.625 us, three
  envelope time constants at the lowest band, whose 2RC is about 0.19 us) while the tank settles on
  the new code, and the reading is the synchronised comparator at the trial's end, seven clocks of
  hold after the reset. The first version of the reset (one clock) let a code read high on the decay
  from the code before.
- Only a code read high is stored: the last trial's code where it read high, or the result after a
  last trial that read low, which an earlier trial read high. The landing's own reading, against the
  monitor's threshold, only raises ready. Where no trial read high (code 31 never tried), the landing
  reads 31 against the search's threshold and stores it only if it reads high.
Figures: the logic bench around the model (typical tables) now finds the smallest code whose settled
amplitude reaches the search's trip in every one of its 34 searches (code_misses = 0, the row
logic_smallest_code), and every kept code settles 5.5 to 12.2% over the monitor's trip (tables re-recorded after the string was shortened). The
search bench (extracted core) locks in 9.64 us at typical and 10.50 us at slow against 12 us, with
amp_ok high at ready in both bands; the kept codes settle at 0.616 and 0.592 Vpp at typical (monitor
trip then 0.561 Vpp) and 0.645 and 0.655 Vpp at slow (0.591), before the string was shortened for the
window budget below. The model's reading follows: det_trip bisects both trips at the new reading time
(0.875 us after the reset), and the model takes thr.

## The detector in sleep (R4-7, R4-9)
After a long sleep, ready could rise at the restore's first reading with the tank far below the
threshold. The wake_long bench starts the whole circuit from its operating point with en low and a
code already in cumlo_keep, the state that any long sleep leaves; it showed the fault in three layers,
each found in its own run (wake_long, typical and slow, extracted core):
- With nothing defined in sleep, hold and the replica sank toward ground. The first fix held both at
  vdd with en low (pMOS holders on en) and opened the followers' drains (nMOS switches on en), so that
  no current flows. ready still rose 1.01 us after en with the tank at 7 mV (typical): at the wake
  hold and rep fell from vdd by 2.6 V in about 0.1 us, and the pair's gates coupled its tail node to
  -1.4 V; the 4 uA tail took 1.3 us to bring it back, and s2, which the first detector held low in
  sleep, kept cmp high until then.
- s2 and the pair's tail were then held at vdd in sleep, so that the comparator wakes reading zero.
  At slow, ready still rose at 1.01 us with amp_ok low a clock later: MP1's gate tc, behind an nMOS
  tap, sat a threshold below vdd (2.1 V at slow), so MP1 conducted from the held tail in sleep and
  charged d1, whose mirror pulled s2 low the moment en rose. The same path drew 1.16 uA from vdd in
  sleep at fast, which took power_down to 1.61 uA against its 1 uA (sleep bench, fast).
- tc is now held at vdd as well. From the long-sleep state ready rises 2.76 us (typical), 2.51 us
  (fast) and 3.51 us (slow) after en with the tank at 0.61, 0.65 and 0.58 Vpp, and amp_ok stays high
  to the run's end; power_down reads 0.456 uA at fast with the clock running (sleep bench).
The restore's first reading already follows a reset with the bias up: det_rst is high through the
boost, by which time vbp has settled (about 1 us after en at slow).

## Amplitude window budget (R4-2)
The kept code's amplitude lies between the search's trip and one code step above it, moved by the
detector's offset; it must stay inside the specification's 0.45 to 0.75 Vpp. Each part from a run
(det_budget: the detector and the bias from their schematics, both trips bisected at the search's
reading time, 0.875 us after a 125 ns reset, on a 40 MHz tank sine; iref ideal at 10 uA, or a current
V/R, 1.2 V across a 0.5/236 um rppd of the detector's resistor type, 10.0 uA at typical):

| part | figure | run |
|---|---|---|
| monitor trip, locked corners, iref ideal | 0.541 (typical), 0.572 (slow), 0.495 Vpp (fast) | det_budget, three corners |
| monitor trip, corners and the six crossings, iref ideal | 0.471 (ss_bcs) to 0.622 Vpp (ff_wcs), ±14% | det_budget, nine corners |
| the same with iref V/R on rppd | 0.522 (ff_hot_lo) to 0.570 Vpp (ff_wcs), ±4.4% | det_budget, ivr = 1 |
| of which rppd's corner through I0·R | about ±10%, gone with iref V/R; the rest is temperature and process of the followers and mirrors | the two rows above |
| detector offset, 3 sigma of the trip, 30 samples | 0.045 Vpp at fast, 0.045 at ff_hot_lo, 0.044 at ss_bcs (about 8% of the trip) | det_budget, --samples 30 |
| one code step at the lowest code found | 9.8% at code 13 to 14 | logic bench around the model, typical tables |
| search margin, search trip over monitor trip | 4.6 to 5.9% | det_budget, nine corners |

The monitor trip was centred with the string's units shortened from 0.5/6.8 to 0.5/6.55 um (3.6%).
At the locked corners, the lowest kept amplitude, the lowest search trip less the offset, is
0.524 − 0.045 = 0.479 Vpp (fast), and the highest, the highest search trip times one step plus the
offset, 0.598 · 1.10 + 0.045 = 0.703 Vpp (slow): 6.5% above 0.45 and 6.7% under 0.75. At the
crossings with iref ideal the window does not hold (0.451 at ss_bcs, 0.763 Vpp at ff_wcs); with iref
made V/R on rppd it does: 0.504 to 0.704 Vpp. The datasheet asks for that reference and gives it ±5%,
which takes the range to 0.479 to 0.734 Vpp; the search bench at slow with iref +5% and at fast with
iref −5% is in the review table (R4-2). Referred to the threshold voltage I0·R, the offset is
about 8% of it: R0's 5% of I0·R moves the trip by 0.027 Vpp (typical), so 0.045 Vpp at 3 sigma is
some 8% of I0·R, about 7 mV, over the plan's 3 mV. The window holds with it; the miss is listed in
the pending list (det_offset_budget), and a detector with three times the follower and pair area is
the fix left for the detector's layout.

## A clock that runs in sleep (R4-3, R4-10)
keep's flops took clk directly, so an 8 MHz clock with en low drew 6.45 uA from vddl at fast (second
review). The kit's clock-gating cell would still switch its own two clock inverters at every edge,
0.25 to 0.41 uA at 8 MHz by its Liberty. Fix: keep's clock is clk AND en, one kit sg13g2_and2_1,
which holds low with en low; the release flops and the kept bits run on it. en rising while clk is
high makes a first edge that may be a runt, so a third release flop makes the release come on the
third gated edge after en, never before the second full edge; isolation holds until the release.
Synthesis fails unless the AND is the gated clock's only driver and every flop of keep sits on it, and
the flow's constraints take en as asynchronous at the AND (en is a pin, and its runt is designed for);
every other path from en keeps its input delay.
Figures: sleep bench at fast, 85 C, 8 MHz clock, en low, averaged over four whole cycles: keep draws
0.436 uA in both bands, 0.434 uA with the clock stopped, so the running clock costs 2 nA where it cost
6.45 uA ungated; power_down 0.456 uA in all (limit 1 uA). Logic test: a wake with en rising 2.5 ns
before clk falls releases on the second full edge with the kept bits unchanged; a two-flop version
failed it (kept bits overwritten). Flow: 0 violations, setup 73.27 ns, hold 0.109 ns at slow and fast
with a 5% derate.
The model bench's own testbench had set reset and en low by their declarations, at time 0, which no
always block sees as an edge; with keep's clock gated by en no clock edge applied the reset either,
and every search read unknown. Fix: both driven low at 1 ns.

## Supplies apart (R4-4, R4-8)
The tail reference leg in cumlo_bias (the Mtd diode, its power-down pull-up Pt and the tail-gate
capacitor Ct) and the five segment shifters sat on vdd, while the tails they control sit on vddc.
With vddc up and vdd absent, each segment shifter's outputs sat at 0 V, so both tail-gate switches
conducted and vbt was pulled against the bias's junctions on vdd: 321 uA from vddc into vdd. With vdd
up and vddc absent, Pt took vbt to vdd and, through Rt, forward-biased the on switch's source junction
in the core's well: 224 uA into vddc (DC operating point, typical, extracted core, en low). The supply
rows summed the three currents, so both loops cancelled there.
Fix: Mtd, Pt and Ct sit on vddc and the segment shifters are fed from vddc, so that vdd and vddc meet
only at nMOS drains and gates. The same operating points read 0.6 nA and 1.7 nA, nothing flowing into
the other supply. The supply bench runs all six orders of the three supplies and prints each supply's
peak, least and settled current; every settled current lies within 0.024 uA of zero in every order
at typical (before: 224 to 318 uA sunk), and the summed peak is unchanged (1.215 mA at typical).
current_scaling reads 26.75% at typical with the reference leg in i(vddc) (search).
Two brief negative currents remain in every order, and the row supply_order_sink judges the settled
current, not them: about 54 uA from vddc for some 10 ns at the end of its own ramp (vtune's 1 kohm
source lags vddc by 16 ns into the varactors' well capacitance, 0.73 pC, with a 480 MHz common-mode
ring of the coil; with vtune driven ideally it falls to 6.3 uA), and 26 uA (typical) to 57 uA (slow)
from vddl at the search's first trial edge, where prech and thr drive the gates of two shifters'
input pMOS whose source and well are on vddl (about 1.4 fC). Neither is a path between domains; both
were there before the fix, under the 300 uA loops (supply bench, typical; order 1 at slow and fast).
A regulator with a few nF at the pin takes them.

## make sweep as asked (R4-6, R4-5)
The old sweep bisected each band's code against a fixed 0.54 Vpp after kicking the tank to 1.08 Vpp,
covered 8 bands, printed nothing for 18 minutes and overwrote a committed table. It now runs one
short deck a point (band, code, vtune), 1.5 us from an amplitude near the point's own, trap at 38
points a period, and reads the detector's own decision: cmp with the search threshold selected, 0.875
us after a 0.625 us reset, as a trial reads it. scripts/sweep.py runs the points through signoff sim
with JOBS at once, prints progress, marks a code that does not oscillate (under 20 mVpp, or falling
more than 3% between its last two 0.25 us windows) as none, and tables the smallest code read high in
each band and vtune. The vtune grid is 0.3, 1.35 and 3.0 V: nearly all the tuning lies between 1.2 and
1.5 V, so 1.2 V repeats 0.3 V within 0.6% and 2.1 V repeats 3.0 V within 0.3% (band 3, typical), and a
fourth voltage would take the sweep to about 58 minutes.
The whole sweep at typical, 1,536 runs, took 79 minutes of wall time on a machine shared with other
runs (348 CPU minutes, about 44 minutes on 8 free cores); 506 points are marked none, the lowest code
that oscillates is 7 to 12, and the comparator read monotonically in code everywhere. It ran on the
detector's first 0.5/6.8 um string; codes pick − 2 to pick rerun on the final string at both tuning
ends gave (make sweep's deck, typical, extracted core):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vtune 0.3 V | 13 | 17 | 17 | 19 | 18 | 19 | 18 | 19 | 18 | 19 | 18 | 19 | 18 | 19 | 18 | 19 |
| vtune 3.0 V | 17 | 20 | 19 | 21 | 20 | 21 | 20 | 21 | 20 | 21 | 20 | 21 | 20 | 20 | 19 | 20 |

The search bench finds 13 in band 0 at 0.3 V and 20 in band 15 at 3.0 V at typical, as here. Odd
bands need one or two codes more than even ones, because the tail current steps only on band bits 1
to 3. The three corners' tables (make record-sweep) were not recorded in this issue.

## CI time with the model, the logic bench and the flow
The whole .ci/run on a clean clone (25 December 2026, commit 7de62e1, 8 cores) took 1,657 s (27.6
minutes), within the specification's aim of 30: the whole circuit's spec group 1,244 s, its three
faults 360 s (the logic fault reruns the logic bench, the bias fault the model bench at three corners
with its samples, the bank fault the tune bench), the core's configuration about 34 s, and the build,
tests and kit-rules script the rest. An earlier clean-clone run of the same benches (commit 282fe18)
took 1,710 s. Each bench's share of the runs, from ngspice's own elapsed-time line for the ngspice
benches and from the wall time of each command run for the command benches (model, tune, logic,
flow):

| bench | runs | elapsed s, all runs | longest run, s | share |
|---|---|---|---|---|
| search | 18 (3 corners, nominal and 5 mismatch samples) | 4,141 | 241 | 43.9% |
| wake | 6 (3 corners, 50 and 2 us sleep) | 2,168 | 526 | 23.0% |
| retune | 3 | 689 | 239 | 7.3% |
| model | 15 (3 corners, 5 mismatch samples) | 670 | 47 | 7.1% |
| midtune | 3 | 617 | 312 | 6.5% |
| tune | 3 (the transistor runs and the model's own tables) | 519 | 174 | 5.5% |
| supply | 9 (3 corners, 3 orders) | 310 | 35 | 3.3% |
| pnoise | 3 | 120 | 42 | 1.3% |
| flow | 1 (both blocks, slow and fast) | 112 | 112 | 1.2% |
| sleep | 1 (fast) | 76 | 76 | 0.8% |
| logic | 1 | 10 | 10 | 0.1% |
| tank | 3 | 4 | 1 | 0.0% |

The runs sum to 9,436 s. The wake bench's 50 us sleep at fast (526 s) and the midtune run at fast
(312 s) are the longest single runs, and the search bench's eighteen runs are the largest share; the
model bench's runs are short (47 s at most) because each block is simulated on its own.

## CI time with the amplitude control's benches (over the budget)
The whole .ci/run on a clean clone (26 December 2026, commit ac1b992, before the last documents and the pending list were written, 8
cores, nothing else running) took 1,980 s (33.0 minutes): the whole circuit's spec group 1,501 s, its three faults
428 s, the core's configuration about 40 s, and the build, tests and kit-rules script the rest.
That is over the 30 minutes that the issue allows; the previous issue's run took 1,683 s. Each bench's
share of the spec group's runs (elapsed seconds from ngspice's own line; wall time for the command
benches):

| bench | runs | elapsed s, all runs | longest run, s | share |
|---|---|---|---|---|
| search | 18 (3 corners, nominal and 5 mismatch samples) | 5,124 | 324 | 43.8% |
| wake | 6 (3 corners, 10 and 2 us sleep) | 1,687 | 322 | 14.4% |
| retune | 3 | 949 | 344 | 8.1% |
| model | 15 (3 corners, 5 mismatch samples) | 836 | 62 | 7.1% |
| midtune | 3 | 818 | 378 | 7.0% |
| tune | 3 | 659 | 223 | 5.6% |
| wake_long | 8 (3 corners, 5 mismatch samples at fast) | 593 | 79 | 5.1% |
| supply | 12 (3 corners, orders 0-2; orders 3-5 at typical) | 497 | 46 | 4.2% |
| pnoise | 3 | 296 | 105 | 2.5% |
| sleep | 1 (fast, clock at 8 MHz) | 119 | 119 | 1.0% |
| flow | 1 | 110 | 110 | 0.9% |
| logic | 1 | 10 | 10 | 0.1% |
| tank | 3 | 4 | 1 | 0.0% |

The runs sum to 11,703 s. The same decks took longer a run than in the previous issue's measurement
with the same timepoints and iterations (search at typical: 61,970 timepoints, 324 s here against
61,614 and 258 s then), so part of the growth is the machine's; the rest is the new benches
(wake_long 593 s, the supply bench's three more orders, pnoise's own search) less the wake bench's
shorter sleep (76,577 timepoints against 179,643). Two earlier clean-clone runs of this issue, with
other simulations on the machine, took 42.3 and 42.6 minutes with every row met. Cuts not yet made:
the wake_long samples at fast (about 400 s of runs, which the issue allows as CI time allows), the
wake bench's own sleep shortened to 5 us, the tune bench's detector characterisation that only the
model's compile needs (about 26 s a corner).
