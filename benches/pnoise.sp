* cumlo pnoise: Leeson estimate with an FM term, highest band (band 0) at vtune 0.3 V and at mid-tuning
* The tank with its loads, leaf cells as cumlo_vco joins them. For each tuning point:
*   tran   at the code: the oscillation's frequency f0 and differential amplitude vpp
*   .noise a fresh operating point (reset, then op; never the state after the transient), at the code:
*          at f0 the noise current of every device into a noiseless differential short across va, vb;
*          at 100 kHz the noise voltage on the vtune and vddc nodes
*   .ac    code 0 (no negative resistance, the oscillation off): the tank's Rp and Q at resonance, and
*          the small-signal resonance at vtune +-50 mV and vddc +-50 mV for the two Kvco
* scripts/leeson.py (the bench's post script) turns pnoise.txt into F, the contributors and L(100 kHz).
* An estimate from .noise, not a periodic noise analysis: no noise folding, no tail noise at 2 f0.
.include benches/board.inc

* code: the code that the search finds in band 0 at vtune 0.3 V at this corner (R4-5). The deck finds
* it first as the search does: five trials MSB first against the detector's search threshold (thr = 1),
* each from an amplitude near its own (the kick below), trap at the whole-circuit benches' 0.4 ns (row
* tank_q_whole), the detector reset for 0.625 us (sar = 1) and read
* 0.875 us later, the smallest code read high kept. pnoise prints the amplitude at this code, which must
* lie in the 0.45 to 0.75 Vpp window. osc = 1 applies the code, osc = 0 turns every segment off (code 0)
* for the small-signal runs. vt: the tuning voltage of the present point; dvt, dvc: the steps for Kvco
.param code=16 osc=1 vt=0.3 dvt=0 dvc=0 sar=0 thr=0

* supplies, reference and tuning voltage through their source impedance; the core on its own pin
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd+dvc}
rddc vddc_s vddc 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 {vt+dvt}
* 1 kohm: the receiver's loop filter as a source; its 4.07 nV/sqrt(Hz) is nearly all of the vtune
* node's noise, so the FM term from vtune stands for a filter of that impedance (typical run)
rtune vtune_s vtune 1k

* band 0: every bank bit off, bias band2 and band3 low; detector reset off, enable high, no precharge.
* 3.3 V controls, as the level shifters drive them, through 200 ohm
vband0 nb0 0 0
vband1 nb1 0 0
vband2 nb2 0 0
vband3 nb3 0 0
vbandb0 nbb0 0 {vdd}
vbandb1 nbb1 0 {vdd}
vbandb2 nbb2 0 {vdd}
vbandb3 nbb3 0 {vdd}
vseg0 ns0 0 {vdd*(floor(code*osc/1)%2)}
vseg1 ns1 0 {vdd*(floor(code*osc/2)%2)}
vseg2 ns2 0 {vdd*(floor(code*osc/4)%2)}
vseg3 ns3 0 {vdd*(floor(code*osc/8)%2)}
vseg4 ns4 0 {vdd*(floor(code*osc/16)%2)}
vsegb0 nsb0 0 {vdd*(1-floor(code*osc/1)%2)}
vsegb1 nsb1 0 {vdd*(1-floor(code*osc/2)%2)}
vsegb2 nsb2 0 {vdd*(1-floor(code*osc/4)%2)}
vsegb3 nsb3 0 {vdd*(1-floor(code*osc/8)%2)}
vsegb4 nsb4 0 {vdd*(1-floor(code*osc/16)%2)}
ven nen 0 {vdd}
ven_b nenb 0 0
vrst nrst 0 pwl(0 {vdd*sar} 625n {vdd*sar} 627n 0)
vrst_b nrstb 0 pwl(0 {vdd*(1-sar)} 625n {vdd*(1-sar)} 627n {vdd})
vthr nthr 0 {vdd*thr}
vthr_b nthrb 0 {vdd*(1-thr)}
vpre_b npreb 0 {vdd}
r1 nb0 b0 200
r2 nb1 b1 200
r3 nb2 b2 200
r4 nb3 b3 200
r5 nbb0 b0_b 200
r6 nbb1 b1_b 200
r7 nbb2 b2_b 200
r8 nbb3 b3_b 200
r9 ns0 s0 200
r10 ns1 s1 200
r11 ns2 s2 200
r12 ns3 s3 200
r13 ns4 s4 200
r14 nsb0 s0_b 200
r15 nsb1 s1_b 200
r16 nsb2 s2_b 200
r17 nsb3 s3_b 200
r18 nsb4 s4_b 200
r19 nen en 200
r20 nenb en_b 200
r21 nrst rst 200
r22 nrstb rst_b 200
r23 npreb prech_b 200
r24 nthr thr 200
r25 nthrb thr_b 200

* the simulation's temperature, for kT
btemp ntemp 0 v=temper

* the .noise and .ac input: 1 A differential into va (no signal in the transient); its input-referred
* noise is onoise / |v(va,vb) / i|, the Norton current of every device into a short across va, vb
inoise vb va dc 0 ac 1
* start: 0.5 mA for 2 ns, 1 pC a side, 0.2 to 0.3 V differential, near the final amplitude
ikick vb va pulse(0 0.5m 20n 0.1n 0.1n 2n 1)

xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core
xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b prech_b vdd 0 cumlo_bank
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xdet va vb rst rst_b en en_b vbp vbc thr thr_b cmp vdd 0 cumlo_det
xbuf va vb outp outn vbp vbc vdd 0 cumlo_buf
* the top level's wire estimates (spice/cumlo_vco.spice) and the buffer's loads
cw_va va 0 250f
cw_vb vb 0 250f
cw_vtune vtune 0 100f
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.25 ns in the transient: the tank bench's row tank_q_pnoise holds Q within 3% there.
* No KLU: it breaks .noise. rshunt, 1 Tohm from every node to ground: with code 0 the pair sources
* rest on leakage alone, and with the extracted core ngspice's gmin and source stepping failed there
* at fast, leaving two .ac operating points to its transient fallback; a shunt's noise current,
* 4kT/1 Tohm, is 1e-8 of the tank's 4kT/Rp.
.options rshunt=1e12

.control
set num_threads=1
save v(va) v(vb) v(vtune) v(ntemp) v(cmp) v(en)
* figures carried from one analysis to the next live in the constants plot, made here before any run;
* each meas writes its own name in the analysis' plot, set to -1 first (a failed meas keeps its old value)
let fend1 = -1
let fend2 = -1
let fmid = 0
let vlo = 0.3
let vhi = 3.0
let vm = 0
let vmid = 0
let n = 0
let k = 0
let j = 0
let vpoint = 0
let f0 = 0
let vpp = 0
let drift = 0
let tcv = 0
let fa = 0
let fb = 0
let rp = 0
let q = 0
let fr = 0
let in2 = 0
let vn = 0
let kf = vector(4)
let kt = 0
let kc = 0

* the search's code at vtune 0.3 V: five trials, MSB first
alterparam vt = 0.3
alterparam sar = 1
alterparam thr = 1
let code = 0
let bit = 16
let found = 31
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  tran 0.4n 1.51u 0 0.4n
  let m_c = -100
  let m_d = -100
  meas tran m_c find v(cmp) at=1.5u
  meas tran m_d find v(en) at=1.5u
  if m_c < -50 or m_d < -50
    echo "pnoise: no detector reading at code $&trial"
    quit 1
  end
  if m_c gt m_d / 2
    let found = trial
  else
    let code = trial
  end
  echo "search_trial code $&trial comparator $&m_c"
  destroy all
  let bit = floor(bit / 2)
end
let code = found
echo "code_searched = $&code"
alterparam code = $&code
alterparam sar = 0
alterparam thr = 0
echo "pnoise.txt: benches/pnoise.sp, band 0, code $&code (the search's, found by the deck); read by scripts/leeson.py" > pnoise.txt

* the ends of band 0's tuning range, small-signal resonance with code 0 (osc = 0), for the mid-tuning point
alterparam osc = 0
alterparam vt = 0.3
reset
ac lin 1201 60e6 130e6
let zph = ph(v(va) - v(vb))
let m_f = -1
meas ac m_f when zph=0 cross=1
let fend1 = m_f
destroy all
alterparam vt = 3.0
reset
ac lin 1201 60e6 130e6
let zph = ph(v(va) - v(vb))
let m_f = -1
meas ac m_f when zph=0 cross=1
let fend2 = m_f
destroy all
if fend1 < 0 or fend2 < 0
  echo "pnoise: no resonance at a tuning end"
  quit 1
end
* mid-tuning: the vtune whose resonance is halfway between the ends, where Kvco peaks; by bisection
let fmid = (fend1 + fend2) / 2
while n < 9
  let vm = (vlo + vhi) / 2
  alterparam vt = $&vm
  reset
  ac lin 1201 60e6 130e6
  let zph = ph(v(va) - v(vb))
  let m_f = -1
  meas ac m_f when zph=0 cross=1
  if m_f < 0
    echo "pnoise: no resonance at vtune $&vm"
    quit 1
  end
  if m_f > fmid
    let vlo = vm
  else
    let vhi = vm
  end
  destroy all
  let n = n + 1
end
let vmid = floor((vlo + vhi) / 2 * 1000 + 0.5) / 1000
let fe1 = fend1 / 1e6
let fe2 = fend2 / 1e6
echo "band 0 small-signal resonance, code 0: $&fe1 MHz at 0.3 V, $&fe2 MHz at 3.0 V, mid-tuning $&vmid V"

while k < 2
  if k = 0
    let vpoint = 0.3
    set tag = low
  else
    let vpoint = vmid
    set tag = mid
  end
  alterparam osc = 1
  alterparam vt = $&vpoint
  alterparam dvt = 0
  alterparam dvc = 0

  * the oscillation: frequency over 10 periods and amplitude in the last 0.2 us, drift against 0.2 us before
  reset
  tran 0.25n 1.2u 0 0.25n
  let vd = v(va) - v(vb)
  let m_vmax = -1
  let m_vmin = 1
  let m_pmax = -1
  let m_pmin = 1
  let m_t1 = -1
  let m_t2 = -1
  let m_tc = -300
  meas tran m_vmax max vd from=1.0u to=1.2u
  meas tran m_vmin min vd from=1.0u to=1.2u
  meas tran m_pmax max vd from=0.8u to=1.0u
  meas tran m_pmin min vd from=0.8u to=1.0u
  meas tran m_t1 when vd=0 rise=1 from=1.0u
  meas tran m_t2 when vd=0 rise=11 from=1.0u
  meas tran m_tc find v(ntemp) at=1u
  if m_vmax <= 0 or m_vmin >= 0 or m_pmax <= 0 or m_pmin >= 0 or m_t1 <= 0 or m_t2 <= m_t1
    echo "pnoise: no oscillation at vtune $&vpoint"
    quit 1
  end
  let vpp = m_vmax - m_vmin
  let drift = 100 * (vpp / (m_pmax - m_pmin) - 1)
  let f0 = 10 / (m_t2 - m_t1)
  let tcv = m_tc
  destroy all

  * a fresh operating point: the tank at 0 V, checked; then the noise at f0, and on vtune and vddc
  reset
  op
  if abs(v(va)) > 0.01 or abs(v(vb)) > 0.01
    echo "pnoise: false operating point at vtune $&vpoint"
    print v(va) v(vb)
    quit 1
  end
  destroy all
  echo "point $tag" >> pnoise.txt
  echo "vtune_v = $&vpoint" >> pnoise.txt
  echo "f0_hz = $&f0" >> pnoise.txt
  echo "vpp = $&vpp" >> pnoise.txt
  echo "vpp_drift_pct = $&drift" >> pnoise.txt
  echo "temp_c = $&tcv" >> pnoise.txt
  * one frequency a run: each spectrum is a scalar; 1 point a summary lists every device's part
  noise v(va,vb) inoise lin 1 $&f0 $&f0 1
  let in2 = inoise_spectrum ^ 2
  echo "in2_a2_hz = $&in2" >> pnoise.txt
  print all >> pnoise.txt
  destroy all
  noise v(vtune) inoise lin 1 100k 100k 1
  let vn = onoise_spectrum
  echo "offset_hz = 100000" >> pnoise.txt
  echo "vn_vtune_v_rthz = $&vn" >> pnoise.txt
  destroy all
  noise v(vddc) inoise lin 1 100k 100k 1
  let vn = onoise_spectrum
  echo "vn_vddc_v_rthz = $&vn" >> pnoise.txt
  destroy all

  * the oscillation off (code 0): Rp, Q and resonance of the loaded tank. PSP's .ac is quasi-static:
  * the induced gate noise (igig) of the varactors and pair devices is in in2, its loss in neither Rp
  * nor Q (typical, mid-tuning: the varactors make 29% of in2, yet Q reads 31.4, the coil alone 31.2)
  alterparam osc = 0
  let fa = 0.85 * f0
  let fb = 1.15 * f0
  reset
  ac lin 1201 $&fa $&fb
  let z = mag(v(va) - v(vb))
  let zph = ph(v(va) - v(vb))
  let m_rp = -1
  let m_fl = -1
  let m_fh = -1
  let m_fr = -1
  meas ac m_rp max z
  let z3 = m_rp / sqrt(2)
  meas ac m_fl when z=z3 rise=1
  meas ac m_fh when z=z3 fall=1
  meas ac m_fr when zph=0 cross=1
  if m_rp <= 0 or m_fl <= 0 or m_fh <= m_fl or m_fr <= 0
    echo "pnoise: no resonance with the oscillation off at vtune $&vpoint"
    quit 1
  end
  let rp = m_rp
  let fr = m_fr
  let q = m_fr / (m_fh - m_fl)
  destroy all
  echo "rp_ohm = $&rp" >> pnoise.txt
  echo "q = $&q" >> pnoise.txt
  echo "f_res_hz = $&fr" >> pnoise.txt

  * Kvco of vtune and of vddc: small-signal resonance 50 mV either side, code 0
  let j = 0
  while j < 4
    if j = 0
      alterparam dvt = -0.05
    end
    if j = 1
      alterparam dvt = 0.05
    end
    if j = 2
      alterparam dvt = 0
      alterparam dvc = -0.05
    end
    if j = 3
      alterparam dvc = 0.05
    end
    reset
    ac lin 1201 $&fa $&fb
    let zph = ph(v(va) - v(vb))
    let m_f = -1
    meas ac m_f when zph=0 cross=1
    if m_f <= 0
      echo "pnoise: no resonance in Kvco step $&j at vtune $&vpoint"
      quit 1
    end
    let kf[j] = m_f
    destroy all
    let j = j + 1
  end
  alterparam dvc = 0
  let kt = (kf[1] - kf[0]) / 0.1
  let kc = (kf[3] - kf[2]) / 0.1
  echo "kvco_vtune_hz_v = $&kt" >> pnoise.txt
  echo "kvco_vddc_hz_v = $&kc" >> pnoise.txt
  let k = k + 1
end
* ngspice's own count of the deck's total time, for the bench table in the design notes
rusage totalcputime
.endc
.end
