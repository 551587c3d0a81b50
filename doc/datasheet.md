# cumlo datasheet

cumlo is an LC VCO hard block for 40 to 100 MHz on IHP SG13G2, with an off-chip 726 nH centre-tapped
coil. Five binary-weighted pMOS cross-coupled segments, each with its own tail, set the negative
resistance; a 4-bit MIM bank picks one of 16 bands, a pMOS inversion-mode varactor pair tunes within
the band, and a successive-approximation search picks the smallest segment code whose amplitude
crosses the detector's threshold.

Every figure below that involves the core is from the extracted core (the drawn core as Magic
extracts it) with the other blocks from their schematics (leaf cells netlisted from xschem, with
estimated wire loads), simulated in ngspice by the named bench of the sign-off configuration; the
detector's and the header's own benches and make sweep are marked where they still ran on the
schematic core. None is from the model, which does not exist yet.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| va, vb | analog | 0 V DC, ±0.19 V | coil ends, tank nodes |
| vtune | analog in | 0.3 to 3.0 V, never above vddc + 0.3 V | varactor control; frequency falls as vtune rises. The varactors' source and drain sit in a well on vddc: vtune above vddc (vddc absent) forward-biases them |
| iref | analog | 10 uA drawn out of the pin | reference current, off in power-down |
| outp, outn | analog out | about 1.6 V common mode | buffered tank, 1 pF load each |
| en | in, 1.2 V | | high: active; low: power-down, the kept code stays |
| band[3:0] | in, 1.2 V | | bank code: 0 highest band, 15 lowest |
| clk, rst_n | in, 1.2 V | 8 MHz | search clock (may stop while en is low); reset clears the kept code |
| req | in, 1.2 V | | a rising edge starts a new search in the present band |
| seg[4:0] | out, 1.2 V | | segment code in use |
| ready | out, 1.2 V | | the code is searched, or restored after a wake |
| amp_ok | out, 1.2 V | | the synchronised comparator: amplitude above threshold |
| vdd, vddc | supply | 3.0 to 3.6 V | vddc feeds only the core and the varactors' well (joined to vdd on the board, its own pin so that the core's current can be measured) |
| vddl, vss | supply | 1.08 to 1.32 V, 0 V | vddl: the logic (the search through an internal switch) and the level shifters' inputs |

## Operation

At each rise of en the search logic applies code 31 for 4 clocks (0.5 us) with the detector held in
reset, so the oscillator starts fast from the 1 mV left by noise. If the kept code was found in the
present band and no request is pending, the logic restores it and raises ready once the synchronised
comparator reads the amplitude above the threshold, or after 26 clocks with amp_ok low, so that the
receiver can pulse req (vtune may have moved since the search). Otherwise it searches: a 250 ns
precharge of the bank's off drains, then five trials of 14 clocks, MSB first, each starting with a
detector reset. A last trial that reads high is the result, and ready rises at once; after a last
trial that reads low, code 31 is applied for two clocks, then the next code up, so that the amplitude
falls onto the result from above, and ready rises when amp_ok does or after 14 clocks. A band change
or a rising req while en is high starts a search too; req must stay high for at least two clock
periods. en low clears ready and the search at once, with no clock edge needed.

The tail current of every segment unit is stepped by the band: 1.75 uA in bands 0 and 1, and each band
bit adds its binary weight (0.44 uA a band pair, 4.8 uA in bands 14 and 15), so that the code found
at either tuning end lies in 12 to 28 in every band. The varactor's channel loss near the inversion
edge is simulated in the midtune bench with the kit's non-quasi-static model (netlist parameter
varactor_rf = 1); every other bench uses the quasi-static model.

## Power-down and supplies

en low is power-down. The bias, core, detector and buffer turn off through their gates; the search
logic (cumlo_search) loses its supply vddl_sw, which an hv pMOS header switches from vddl, so its
flops' leakage is gone; cumlo_keep stays on vddl and keeps the searched code, its band and a valid
bit. Sleep order: en falls; keep isolates the search's outputs at once (seg, ready and amp_ok read 0)
and holds the search in reset; the seven level shifters fed from the search clamp their inputs low;
the header opens. Wake order: en rises and the header closes; keep releases the search's reset on the
second clock edge after en, by when vddl_sw is up, and lifts the isolation; the search then boosts,
and restores the kept code or searches. The clock may stop while en is low. rst_n clears the kept
code.

Supplies may come up in any order with en low; the level shifters take a state of their own while
vddl is absent (every output low, every complement at vdd), with no current. vtune should not exceed
vddc by more than a diode's threshold while vddc is absent (the receiver's loop filter on the same
3.3 V does this).

## Characteristics

Conditions: the bench coil (two 191 nH halves, k = 0.9, Q = 30 at 40 and 100 MHz), 1 pF of pad and
board a side, 1 pF on each buffer output, iref 10 uA. Corners: typical (tt, 3.3 V, 1.2 V, 27 C), slow
(ss, 3.0 V, 1.08 V, −40 C, resistors and capacitors wcs), fast (ff, 3.6 V, 1.32 V, 85 C, bcs).

| parameter | condition | typical | slow | fast | unit | bench |
|---|---|---|---|---|---|---|
| lowest frequency | band 15, vtune 3.0 V | 38.47 | 37.19 | 39.88 | MHz | tune |
| highest frequency | band 0, vtune 0.3 V | 109.12 | 108.99 | 109.10 | MHz | tune |
| least band overlap | adjacent bands | 4.38 | 3.49 | 5.45 | % | tune |
| amplitude, lowest band | searched at vtune 3.0 V | 0.579 | 0.584 | 0.501 | Vpp diff | search |
| amplitude, highest band | searched at vtune 0.3 V | 0.590 | 0.598 | 0.511 | Vpp diff | search |
| amplitude over mismatch | both bands, 5 samples a corner | | | | Vpp diff | search: 0.499 to 0.617 over all |
| code found | lowest / highest band | 20 / 13 | 21 / 13 | 17 / 12 | | search |
| code found at the tuning ends | bands 0-4, 7, 8, 15 at vtune 0.3 and 3.0 V | 13 to 20 | 13 to 21 | 13 to 20 | | make sweep (schematic core) |
| largest Kvco | band 0 / band 15, between 0.3 V steps | 94 / 8.2 | 95 / 7.2 | 89 / 9.2 | MHz/V | make sweep (schematic core) |
| amplitude at mid-tuning | band 0, vtune 1.36 V, channel loss simulated | 0.584 | 0.632 | 0.544 | Vpp diff | midtune |
| amplitude after a retune | band 0, searched at 3.0 V, moved to 0.3 V, req | 0.592 | 0.599 | 0.512 | Vpp diff | retune |
| search time | band change to ready, amplitude above threshold | 10.89 | 9.64 | 11.00 | us | search |
| wake-up | within 10% and 0.5% of final, 50 / 2 us sleep | 2.21 / 2.24 | 2.07 / 2.07 | 2.59 / 2.56 | us | wake |
| ready after a wake | from en; amp_ok high at ready, 50 us sleep | 3.14, yes | 3.64, yes | 3.89, no (time-out) | us | wake |
| active power | lowest band | 2.00 | 1.80 | 2.16 | mW | search |
| core current | lowest / highest band, from vddc | 105 / 25.2 | 108 / 24.8 | 91 / 23.7 | uA | search |
| power-down current | band 0 / band 15, all supplies | 0.0079 / 0.0079 | 0.0006 / 0.0006 | 0.425 / 0.425 | uA | sleep |
| power-down current by supply | vdd / vddc / vddl, band 15 | 0.0003 / 0.0001 / 0.0076 | 0.0001 / 0.00003 / 0.0004 | 0.011 / 0.002 / 0.412 | uA | sleep |
| peak supply current, any order | 0.5 us ramps, en low, then en | 1.07 | 0.85 | 1.40 | mA | supply |
| header inrush at en | into vddl_sw's 9.4 pF | 0.51 | 0.21 | 0.90 | mA | supply |
| charging during a ramp | mean over a supply's ramp, largest | 0.086 | 0.067 | 0.105 | mA | supply |
| vddl_sw droop at a clock edge | 21 edges of a search | | 17 to 54 | | mV | header |
| phase noise (estimate) | 100 kHz, band 0, vtune 0.3 V | −115.8 | −116.5 | −115.2 | dBc/Hz | pnoise |
| phase noise (estimate) | 100 kHz, band 0, mid-tuning, 1 kohm on vtune | −105.4 | −105.4 | −105.4 | dBc/Hz | pnoise |
| noise factor | band 0, vtune 0.3 V | 2.76 | 3.07 | 2.58 | | pnoise |
| detector threshold | sine, 40 and 105 MHz | 0.545 | 0.579 | 0.496 | Vpp diff | det_transfer (detector alone) |
| detector threshold over mismatch | 40 MHz, 5 samples | 0.533 to 0.561 | | | Vpp diff | det_offset |

All figures are from the whole CI run on a clean clone on 25 December 2026 (commit ce4a12f, extracted
core), except make sweep, det_transfer, det_offset and header (design benches, run on their own
before the core was drawn, on the schematic core or without the core) and the power-down current at
typical and slow (the sleep bench at those corners, run on its own with the schematic core; CI runs
it at fast, where the row is judged). At slow the power-down reading lies at the level of the
10 Tohm shunts that the sleep bench puts on every node (at most 0.36 pA each). The figures without
mismatch are single runs at the nominal corner; the sign-off adds five mismatch samples at each corner
for the amplitude rows. In power-down nearly all the current is on vddl: cumlo_keep's twelve kit flops
and its isolation gates. At fast, a wake with the
kept code raises ready at the time-out with amp_ok low, because that code's amplitude sits on the
trip (design notes). The phase noise is a Leeson estimate from .noise at a fresh DC operating point,
not a periodic noise analysis; at mid-tuning it is set by the 1 kohm source the bench puts on vtune
(a loop filter of 1 kohm) through a Kvco of −186 MHz/V.

## The drawn core

The core (cross-coupled segments, tails and cascodes, switches, varactor pair) is drawn by
layout/cumlo_core.tcl: 86.0 × 337.7 um, 29,044 um², pins va and vb at the top of their trunks, the
controls (s0-s4, s0_b-s4_b, vbt) on the right edge, vtune, vbc and vddc at the bottom, vss on the
outer p+ ring. Its extracted wiring capacitance is 3,133 fF: 1,150 fF on va and 1,136 fF on vb, 98
fF between them (Magic, make extract). Its own sign-off (signoff/cumlo_core.toml): zero DRC errors in
the kit's deck, an LVS match, and start-up alone on the bench coil from a 1 mV imbalance in 0.210,
0.219 and 0.245 us at typical, slow and fast (core bench, extracted core).

![The drawn core, from the built GDS; drawn by make layout-png (scripts/layout_png.py)](cumlo_core_layout.png)

![Tuning range of the 16 bands, schematic, tune bench, typical; drawn by scripts/plot.py tune from the bench's log](tune_typical.png)

![Wake with the kept code after a 2 us sleep, schematic, wake bench, typical; drawn by make startup (scripts/plot.py wake)](wake_typical.png)
