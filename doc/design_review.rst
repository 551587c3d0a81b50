Design review
=============

The plan was reviewed before any circuit existed, and again later from the specification and the plan
alone. Each finding below was worked through on a concrete case. The table gives the failing case, its
severity, the fix (or the reason for none) and the run that covers it. Results are from the schematic
at the typical corner unless the line says otherwise; the runs are named by bench, and every bench is
run by ``signoff`` at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR-1
     - A follower into a hold node reads about 75% of the per-side peak, so a threshold set from the peak lands the tank at 0.68 to 0.84 Vpp.
     - high
     - Threshold I0·R set from the detector's own transfer (0.1 V for 0.54 Vpp), wells on the sources, replica at the hold node's current.
     - det_transfer (design bench): the comparator trips at 0.534 Vpp at 40 and 105 MHz, typical. search: the searched codes give 0.666 Vpp (lowest band) and 0.706 Vpp (highest band) at typical, 0.669 and 0.704 at slow, 0.621 and 0.693 at fast (no mismatch).
   * - DR-2
     - The amplitude at a kept code moves with vtune by Rp ∝ ω, so a code found at one tuning end is wrong at the other.
     - medium
     - The search runs at the vtune of the moment: the lowest band at 3.0 V, the highest at 0.3 V; req starts a new search once the loop has settled.
     - search bench conditions as stated. make sweep (results/sweep_*.csv, extracted core): the codes found at vtune 0.3 and 3.0 V in bands 0-4, 7, 8 and 15 differ by up to 4 codes between the ends (band 0: 13 and 17 at typical). Model bench (model, all 16 bands searched at both ends, three corners, five mismatch samples each): 0.485 to 0.641 Vpp at the searched code (amplitude_model_min and _max pass). retune (extracted core): band 0 searched at 3.0 V, moved to 0.3 V, req: 0.592, 0.599 and 0.512 Vpp.
   * - DR-3
     - Source, drain and well all on vtune give Cmax/Cmin of 2.5 to 2.8, short of 2.9.
     - high
     - Inversion-mode connection: gate on the tank, source and drain on vtune, well on vdd through an RC filter.
     - varactor_cv (design bench), typical: ΔC 6.73 pF a side, ratio 2.66 with the core's own fixed capacitance. tune: coverage 38.0 to 108.3 MHz, overlap 5.29% at typical; 36.8 to 108.1 MHz and 4.32% slow; 39.3 to 107.6 MHz and 6.42% fast.
   * - DR-4
     - One follower into 1 pF feeds −28 to −44 uS a side into the tank at 105 MHz.
     - high
     - A small first follower isolates the tank from the 1 pF driver.
     - buf_yin (design bench), typical: Re(Yin) −0.50, −2.26 and −6.18 uS a side at 40, 73 and 105 MHz; input 11 to 13 fF.
   * - DR-5
     - At 85 C the kept code's loop gain is near 1, and after a 2 us sleep the tank holds only microvolts, so a noiseless restart never starts.
     - high
     - Code 31 for 4 clocks at each rise of en, then the kept code; the bench injects the 1 mV imbalance by a current pulse at the enable edge. The bias was also made to settle within about 0.5 us of a wake (design notes).
     - wake, schematic: settles in 2.10 us (typical), 1.95 us (slow), 2.46 us (fast) after a 2 us sleep, against 4 us; the row wake_long_sleep runs the same bench after a 50 us sleep: 2.48 us at fast. CI: startup 2.46 us and wake_long_sleep 2.48 us worst (fast).
   * - DR-6
     - At gm/Id 15 the pair does not switch fully, the code step grows and the lowest band at MIM +10% needs more than code 31.
     - high
     - Pair units at gm/Id about 20 at typical (10 um/0.45 um a finger, 2 uA), unit tail 4 uA for bands 0-7 and 6 uA (measured 4.4 and 6.4) for 8-15.
     - search: codes found 20 (lowest band) and 13 (highest) at typical, 22 and 13 at slow, 17 and 12 at fast, with the tail unit stepped by band (R3-3). Model bench (model, 16 bands at both tuning ends, nominal tables): codes 13 to 21 at typical, 14 to 23 at slow, 13 to 20 at fast, none at 31. gm/Id 20 is met at typical only; at 85 C it is near 13, not yet fixed.
   * - DR-7
     - The final code was applied only after 11 us, so settling and the synchroniser took the search to 12.4 us.
     - high
     - Trials start right after a 0.25 us precharge; the result is held until the synchronised comparator reads high, at most 12 clocks, then ready. W is 14 clocks (second review, case 5).
     - search: each trial's code and comparator reading printed; lock in 11.01, 10.89 and 11.25 us at typical, slow and fast against 12 us (see R3-9). Icarus bench: 11.50 us worst case from the synchronised en for a band changed in power-down, with the landing of R3-9.
   * - DR-8
     - Drains biased to vdd through resistors take over 10 us to charge, resistors to vdd draw current in sleep, and a large bit kicks the tank's common mode.
     - high
     - Holders returned to the bit's complement (a weak diode-connected pMOS), a 250 ns precharge of off drains at each band change, bit edges slowed to about 50 ns by rppd in the gates.
     - bank_prech (design bench), typical: MSB drain 3.25 V 250 ns after 15 → 0, common-mode kick 38 mV. search: the MSB drain reads 3.17 V at ready after the band change (typical).. sleep: band 0 and band 15 both run; see DR-9.
   * - DR-9
     - A code for each of 16 bands is about 130 flops, whose leakage at fast 85 C exceeds 1 uA.
     - high
     - Only the band in use keeps its code (52 flops). The leakage is still too high: see the sleep result.
     - sleep with the Yosys kit-cell netlist: 1.90 uA on vddl at fast 85 C, against 0.4 uA; the logic leaks 21 to 27 nA a flop there, so DR-9's fix is not enough. Not fixed yet: the logic must lose its supply in sleep.
   * - DR-10
     - Phase noise had no noise-factor budget.
     - low (stretch)
     - Budget F ≤ 2.2 with a filtered tail gate and long-L tails.
     - Superseded by R3-7: pnoise now runs .noise on a fresh operating point; see R3-7 and R3-12 for its figures.
   * - R2-1
     - The varactor's 2 um channel is lossy near the inversion edge, so the highest band can stop near 95 MHz at mid-tuning vtune.
     - high
     - Channel shortened to 1 um (loss falls as L²), capacitance budget redone (Cmin 2.8 pF a side).
     - midtune (project row midtune_amplitude): band 0 searched at vtune 1.36 V, where the loss peaks, with the varactors on the kit's non-quasi-static model: code 29 and 0.605 Vpp at typical, 27 and 0.629 Vpp at slow, 29 and 0.517 Vpp at fast. CI: the same figures. A bound from the quasi-static model had stopped the oscillation (design notes).
   * - R2-2
     - Amplitude leaves the window when vtune moves after the search.
     - medium
     - A req input: a rising edge starts a new search in the present band.
     - Icarus bench: req starts a search. retune (project row retune_search), typical: band 0 searched at vtune 3.0 V, code 17 at 0.561 Vpp; moved to 0.3 V it reads 0.865 Vpp, out of the window; after req, code 13 at 0.588 Vpp. CI: 0.588, 0.599 and 0.506 Vpp at typical, slow and fast.
   * - R2-3
     - After a retune and a sleep, ready never rises, or rises falsely on the boost's reading.
     - high
     - First a restored code raised ready a fixed 4 clocks after the boost; R3-10 replaced that with a wait for the comparator and a 26-clock time-out. The detector is held in reset through the boost and one clock into the kept code, so the boost's reading is never taken; amp_ok brings the comparator's state out.
     - Icarus bench: restore with the comparator never high, ready 30 clocks after the synchronised en; see R3-10 for the wake bench.
   * - R2-4
     - If clk stops as en falls, the logic never sees the power-down.
     - high
     - en low asynchronously clears ready, the search and the boost; only a completed code is kept; en's release is synchronised.
     - Icarus bench: en falling with the clock stopped, from the locked state and mid-search.
   * - R2-5
     - A search right after a wake in a new band can take 12.5 us.
     - high
     - W cut to 14 clocks and the boost to 4: 0.5 + 0.25 + 5 × 1.75 + 1.5 us plus synchronisation.
     - Icarus bench: band change in power-down with the comparator's final high delayed to the end of its wait: 11.00 us from the synchronised en.
   * - R3-1
     - Gear with a 0.5 ns ceiling damps the bench coil's tank to Q 21.6 instead of 29.4 and runs it 3% low, so every highest-band code and amplitude came from a lossier tank than the coil.
     - high
     - Each transistor bench's method and ceiling from a tank-only bench with a 10 ps reference: trap at 0.25 ns for tune and pnoise, trap at 0.4 ns for the whole-circuit benches. Project rows tank_q_tune, tank_f_tune, tank_q_whole and tank_q_pnoise hold them.
     - tank (typical): against the 10 ps reference (Q 29.06, 104.94 MHz), Q +0.19% and frequency −0.22% under the tune and pnoise settings, Q +2.27% and frequency −0.57% under the whole-circuit settings, at 105 MHz; all within 0.08% at 38 MHz. CI (clean clone, 25 December 2026): the four tank rows met at three corners, Q within +2.27% and frequency within −0.25%. The highest band's search, rerun: code 13 at 0.588 Vpp (search, typical).
   * - R3-2
     - det_transfer fed the detector from a stand-in bias, so the real trip was about 0.64 Vpp, not 0.534.
     - high
     - det_transfer takes its bias from cumlo_bias; the threshold resistors cut from 0.5/8 to 0.5/6.8 um each.
     - det_transfer (design bench): trip 0.545, 0.579 and 0.496 Vpp at typical, slow and fast, the same at 40 and 105 MHz. det_offset (design bench), typical, five mismatch samples: 0.533 to 0.561 Vpp. search, no mismatch: codes 20 and 13 (lowest and highest band) at 0.577 and 0.588 Vpp at typical, 22 and 13 at 0.611 and 0.599 Vpp at slow, 17 and 12 at 0.497 and 0.506 Vpp at fast; every trial's code and reading printed.
   * - R3-3
     - One code step spans the amplitude window in the highest band (codes 6 to 9).
     - high
     - The tail unit is stepped by every band bit with binary weights (14 uA base, +3.5, +7 and +14 uA for band[1], band[2] and band[3] into the tail reference), 1.75 uA a unit in bands 0 and 1, 0.44 uA more a band pair.
     - make sweep (results/sweep_typical.csv, _slow, _fast, extracted core, re-recorded at commit 7a41320): the codes found at vtune 0.3 and 3.0 V lie in 13 to 21 in bands 0-4, 7, 8 and 15 at all three corners (band 0: 13 and 17; band 15: 18 and 19 at typical), 0.541 to 0.597 Vpp at the found code; the amplitude at iref ±10% is in the same files. CI on a clean clone (commit 7de62e1, extracted core): amplitude_low_band 0.499 to 0.614 Vpp and amplitude_high_band 0.504 to 0.617 Vpp over the nominal runs and five mismatch samples at each of three corners (worst: fast, sample 4). Model bench (model, all 16 bands at both tuning ends): codes 13 to 21, 14 to 23 and 13 to 20 at typical, slow and fast (nominal tables, make model), 0.485 to 0.641 Vpp at the searched code over the three corners and their samples. The planted fault bias_step_on_band2 (band[3]'s tail-reference leg switched by band[2]) fails amplitude_model_min at 0.420 Vpp (slow, sample 3; 13 of 15 runs out), a slip in bands 8 to 11 that the transistor benches' two bands do not reach.
   * - R3-4
     - The level shifters have no state of their own: at the sleep bench's operating point all twelve sat with both outputs high (every bank switch and holder on, 15.5 uA in band 0 at fast), and with vdd up before vddl they drew 0.74 mA.
     - high
     - Up-shifters of seven MOS whose outputs are the latch's own nodes, with one nMOS that holds out low while out_b is high: with vddl absent both inputs are off and the cell powers up with out low, with no current. The seven fed from the switched supply (seg, det_rst, prech) clamp their input low by en3_b; band and en are never clamped. out_b's pull-up 1/1 um, so that it feeds the bank's holders at a rail.
     - sleep, a plain start (no node forced, both logic netlists as kit cells), CI on a clean clone (25 December 2026): 0.426 uA in band 0 and in band 15 at fast (vdd 0.011, vddc 0.003, vddl 0.412 uA). supply, each supply first with en low, then en, 0.5 us ramps: no shifter output off a rail after any supply's arrival in any order at three corners; peak 1.07, 0.85 and 1.37 mA at typical, slow and fast, at en, of which the header's inrush 0.51, 0.21 and 0.90 mA; the charging during a ramp 0.11 mA at most. shifters (design bench): with vddl absent out at 0 V and out_b at vdd at slow and fast, and at the six crossings (doc/crossings.md). No bench's operating point came from ngspice's transient fallback in that CI run.
   * - R3-5
     - The kit's flops leak 21 to 26 nA each at ff 85 C: the search's 51 flops alone break the 1 uA power-down row.
     - high
     - The search (39 flops) on vddl_sw behind an hv pMOS header, 40/0.45 um, gated from en through an always-on hv inverter, with 4 x 40x40 um2 of MIM on vddl_sw; cumlo_keep (12 flops: code, tag, valid, two release flops) on vddl releases the search's reset two clock edges after en and isolates the search's outputs until then.
     - sleep, fast, CI: 0.426 uA, 0.412 uA of it on vddl, with vddl_sw at 0.3 mV; typical and slow (run on their own): 0.008 and 0.0006 uA. header (design bench, slow, kit cells at 8 MHz): vddl_sw at 1.080 V when keep releases the search, droop 17 to 54 mV at the 21 clock edges after. Icarus bench (make test): sleep and wake with the clock running and stopped, a band change in sleep, keep's bits held through a sleep with every search output unknown; failures 0, reset_unknowns 0. Flops: 39 in the search, 12 in keep (Yosys, kit cells).
   * - R3-6
     - The search bench read the core's current by device name, which an extracted netlist renumbers.
     - high
     - The core on its own supply pin vddc; every bench reads i(vddc).
     - search: the core's current from i(vddc), 104.9 uA (lowest band) and 25.2 uA (highest), 24.1% (typical); 113.3 and 24.8 uA at slow, 90.7 and 23.7 uA at fast. With the extracted core (CI on a clean clone, 25 December 2026, commit ce4a12f): 104.9 and 25.2 uA at typical, 108.1 and 24.8 at slow, 90.7 and 23.7 at fast; amplitude, function and power rows met at three corners and over the mismatch samples.
   * - R3-7
     - .noise ran on the operating point left by the transient (va = vb = 5.5 V).
     - high
     - A fresh operating point, checked (va, vb within 10 mV of 0); F as the noise current of every device into a noiseless differential short, over 4kT/Rp of the code-0 .ac of the same deck.
     - pnoise, typical, code 13 (the searched code): F 2.74, Q 29.3, Rp 14.4 kohm, −115.8 dBc/Hz at 100 kHz (labelled estimate); largest contributors the coil's loss resistance rcp (27%) and the pairs of segments 3 and 2 (37% and 19%). CI: −115.8, −116.6 and −115.2 dBc/Hz at typical, slow and fast (F 2.74, 3.05, 2.56), contributors printed at each.
   * - R3-8
     - CI took 85 minutes, mostly whole-circuit searches at slow.
     - high
     - KLU (with rshunt, see the design notes) in every transient bench but pnoise; the search bench changes band once the lowest band is locked for 1 us and stops 1 us after the second lock; tune runs start near their final amplitude; the bank fault runs the tune bench only; a bench table in the design notes.
     - CI on a clean clone, 25 December 2026: the whole .ci/run in 1,674 s (27.9 minutes) on 8 cores; with the switched supply, the supply bench and the 50 us sleep as the startup row's, 1,502 s (25.0 minutes), and 1,356 and 1,238 s in two later runs with the same figures. The bench table is in the design notes. With the drawn core extracted in every bench, the core's own configuration and the kit-rules script: 1,358 s (22.6 minutes).
   * - R3-9
     - After a last trial that read low, the result regrew from a decayed tank and the lock came at 12.01 us at slow.
     - high
     - Code 31 for two clocks after such a trial, then the result; a last trial that read high raises ready at once.
     - Icarus bench: both endings, 88 clocks at most from the search's start, 11.5 us from the synchronised en for a band changed in power-down. search: ready with amp_ok high 11.01, 10.89 and 11.25 us after the band change at typical, slow and fast (no mismatch); slow ended on a last trial that read high, typical and fast after a landing. CI: function 11.25 us worst (fast), function_typical 11.01 us; 11.38 us in the worst mismatch sample (typical).
   * - R3-10
     - After a restore, ready rose 1.1 us after en with the tank at 1 to 2% of its final amplitude.
     - high
     - ready waits for the synchronised comparator, with a time-out of 26 clocks that raises it with amp_ok low.
     - Icarus bench: restore with the comparator never high (ready 30 clocks after the synchronised en) and late (24 clocks). wake: ready 3.14 us (typical) and 2.89 us (slow) after en, with amp_ok high, against settling in 2.10 and 1.95 us. At fast ready came at the time-out, 3.89 us, with amp_ok low, the amplitude settling in 2.46 us on the trip (listed as open; design notes, 'Restore reads the trip edge').
   * - R3-11
     - The tuning curve is nearly a step; no row limits it.
     - medium
     - Kvco over vtune recorded in every swept band by make sweep and in the datasheet; spreading the varactor's transition over the tuning range is later work.
     - make sweep: the largest Kvco between the 0.3 V steps of the curve at the found code, 93.7 MHz/V in band 0 falling to 8.2 MHz/V in band 15 (typical; 95.4 to 7.2 slow, 88.8 to 9.2 fast); results/sweep_*.csv hold the curves.
   * - R3-12
     - The varactor's well through 26 kohm of rppd puts its noise on the capacitance, about −106 dBc/Hz at 100 kHz at mid-tuning.
     - medium
     - The well straight on vddc; pnoise adds an FM term from the noise on vtune and vddc times each node's Kvco, at vtune 0.3 V and at mid-tuning in the highest band.
     - pnoise, typical: at vtune 0.3 V Kvco is −0.02 MHz/V and both FM terms lie below −184 dBc/Hz; at mid-tuning (1.336 V) Kvco is −186 MHz/V, the vtune term −105.4 dBc/Hz from the bench's 1 kohm source (4.07 nV/√Hz), the vddc term −154.1 dBc/Hz, −105.0 dBc/Hz in all (l100k_mid_dbc, printed beside the row's figure).
   * - R4-1
     - The search keeps the smallest code read high against the same level that amp_ok and a restore read, read while the amplitude still falls: the kept code settles from the trip to one step above it (+0.9 to +3.3% at slow, +1.0 to +3.0% at fast), and a wake at fast came at the time-out with amp_ok low.
     - high
     - Two thresholds from one rppd string, the search's 5% above the monitor's, chosen by thr through its own shifter; each trial resets the detector for five clocks while the tank settles and reads at its end; only a code read high is stored; ready and amp_ok read the monitor's.
     - det_budget: the search's trip 4.6 to 5.9% over the monitor's at the corners and crossings. Logic bench around the model (typical tables): code_misses 0 (row logic_smallest_code), every kept code 5.5 to 12.2% over the monitor trip; model bench: the least searched amplitude 5.5% (typical), 4.8% (slow) and 5.7% (fast) over the monitor trip. search and wake (extracted core): amp_ok high at ready after every search and wake (rows search_amp_ok_low, _high, wake_amp_ok, wake_amp_ok_short_sleep); function 11.01 us at every corner against 12 us (clean-clone run of ac1b992). With the slow and fast tables, outside CI, one search each keeps a code settling 0.02% and 0.1% under the search's trip (still 4.8% and 5.7% over the monitor's).
   * - R4-2
     - The trip is I0·R with I0 from an ideal 10 uA: ±13% over the crossings, a 3-sigma offset from five samples only, no bench varying iref and no tolerance stated.
     - high
     - The window budget in the design notes, each part from a run; the monitor trip centred (string units 0.5/6.55 um); the datasheet asks for iref as a current V/R on rppd, ±5%; det_budget prints both trips with iref ideal or V/R.
     - det_budget (schematic detector and bias): monitor trip 0.541, 0.572, 0.495 Vpp at typical, slow, fast; over the nine corners 0.471 to 0.622 Vpp with iref ideal, 0.522 to 0.570 with iref V/R; offset 3 sigma 0.045 Vpp from 30 samples at fast and ff_hot_lo, 0.044 at ss_bcs (over the plan's 3 mV: listed as det_offset_budget). search at slow with iref +5% and at fast with iref −5% (extracted core): 0.644 / 0.630 and 0.510 / 0.544 Vpp (lowest / highest band), amp_ok high at ready, 10.89 and 11.01 us.
   * - R4-3
     - The sleep bench held clk at 0; with an 8 MHz clock keep drew 6.45 uA from vddl at fast.
     - high
     - keep's clock is clk AND en; the sleep bench runs the clock at 8 MHz and prints keep's share.
     - sleep (fast, 85 C, 8 MHz): power_down 0.456 uA, keep 0.436 uA (0.434 uA with the clock stopped).
   * - R4-4
     - vddc up with vdd absent fed 0.32 mA into vdd through both tail-gate switches; the supply rows summed the currents.
     - high
     - The segment shifters on vddc; each supply's current judged on its own.
     - DC operating point (typical, extracted core, vddc alone, en low): 321 uA from vddc into vdd before, 0.6 nA after. supply, six orders: every settled current within 0.024 uA of zero (typical); row supply_order_sink.
   * - R4-5
     - Benches measured something else than they said: the sweep's codes from a fixed 0.54 Vpp, pnoise at code 13 at every corner, trial readings not cleared, labels saying schematic where the extracted core ran.
     - medium
     - The sweep reads the detector's own decision; pnoise finds the search's code itself; every looped value cleared before its meas and each trial read where the search reads it; labels name the extracted core; the whole-circuit decks share one board include (benches/chip.inc).
     - pnoise (typical): code 14 found by its five trials (the search bench finds 13 there); make sweep: the codes that the detector picks in every band and vtune (results/sweep_*.csv).
   * - R4-6
     - make sweep covered 8 bands and the found codes only, printed nothing for 18 minutes and overwrote a committed result; make startup had no power-down phase; no make help.
     - medium
     - make sweep: every band, every code, three tuning voltages at one corner, with progress and JOBS, into build/; record-sweep for the three corners into results/; make startup plots en, the tank, ready and amp_ok with SLEEP a setting; make help.
     - make sweep at typical: 1,536 runs in 79 minutes on a shared machine (348 CPU minutes, about 44 on 8 free cores), the detector's picks in the design notes; make record-sweep not run (listed in the pending list).
   * - R4-7
     - After a long sleep ready rose at the restore's first reading with the tank far below the threshold.
     - high
     - The detector defined in sleep (R4-9); a new bench starts the whole circuit from its operating point with en low and a kept code, the state any long sleep leaves.
     - wake_long (extracted core): ready 2.76, 3.01 and 2.51 us after en at typical, slow and fast with the tank at 0.61, 0.58 and 0.65 Vpp, amp_ok high to the run's end (row wake_long_ready; five mismatch samples at fast), settling 2.10, 1.99 and 2.03 us (row startup_long_sleep). Before the fix: ready at 1.01 us with the tank at 7 to 9 mV (typical, slow).
   * - R4-8
     - vdd up with vddc absent fed about 0.2 mA into vddc through the bias's off pull-up and Sa's source junction.
     - high
     - The tail reference leg (its diode, off pull-up and capacitor) on vddc with the switch drivers.
     - DC operating point (typical, vdd alone, en low): 224 uA into vddc before, 1.7 nA after; current_scaling 26.75% (typical) with the leg in i(vddc).
   * - R4-9
     - Nothing defined the detector in sleep.
     - high
     - hold, the replica, the comparator's tail, s2 and MP1's gate held at vdd and the followers' drains opened while en is low, so that the comparator wakes reading zero; the restore's first reading follows a reset with the bias up.
     - As R4-7; the design notes give the three layers found on the way (the tail coupled to −1.4 V; MP1 on in sleep through an nMOS tap, 1.16 uA at fast).
   * - R4-10
     - The kit's clock-gating cell still toggles its clock inverters: 0.25 to 0.41 uA at 8 MHz.
     - medium
     - An AND of clk and en, checked in synthesis; a third release flop against a runt first edge.
     - Logic test: a runt wake releases on the second full edge, kept bits unchanged; a two-flop version fails it. Flow: 0 violations, setup 73.27 ns, hold 0.109 ns.
