* cumlo tune: every band at both tuning ends, at its nominal code; the tank with its loads
.include benches/board.inc
.param bsel=0 nom_code=9 cside=6.5p vt=0.3

* supplies and reference; the core on its own pin
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddc vddc_s 0 {vdd}
rddc vddc_s vddc 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 {vt}
rtune vtune_s vtune 1k

* 3.3 V controls, as the level shifters drive them, through 200 ohm
vband0 nb0 0 {vdd*(floor(bsel/1)%2)}
vband1 nb1 0 {vdd*(floor(bsel/2)%2)}
vband2 nb2 0 {vdd*(floor(bsel/4)%2)}
vband3 nb3 0 {vdd*(floor(bsel/8)%2)}
vbandb0 nbb0 0 {vdd*(1-floor(bsel/1)%2)}
vbandb1 nbb1 0 {vdd*(1-floor(bsel/2)%2)}
vbandb2 nbb2 0 {vdd*(1-floor(bsel/4)%2)}
vbandb3 nbb3 0 {vdd*(1-floor(bsel/8)%2)}
vseg0 ns0 0 {vdd*(floor(nom_code/1)%2)}
vseg1 ns1 0 {vdd*(floor(nom_code/2)%2)}
vseg2 ns2 0 {vdd*(floor(nom_code/4)%2)}
vseg3 ns3 0 {vdd*(floor(nom_code/8)%2)}
vseg4 ns4 0 {vdd*(floor(nom_code/16)%2)}
vsegb0 nsb0 0 {vdd*(1-floor(nom_code/1)%2)}
vsegb1 nsb1 0 {vdd*(1-floor(nom_code/2)%2)}
vsegb2 nsb2 0 {vdd*(1-floor(nom_code/4)%2)}
vsegb3 nsb3 0 {vdd*(1-floor(nom_code/8)%2)}
vsegb4 nsb4 0 {vdd*(1-floor(nom_code/16)%2)}
ven en 0 {vdd}
ven_b en_b 0 0
vrst rst 0 0
vrst_b rst_b 0 {vdd}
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

* started near the final amplitude: 0.3 V differential at 20 ns (a charge of 0.15 V x cside a side),
* so the frequency is read over ten periods from 0.25 us on instead of after a start from 1 mV
ikick vb va pulse(0 {0.15*cside/1n} 20n 0.1n 0.1n 1n 1)

xcore va vb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core
xbank va vb b0 b1 b2 b3 b0_b b1_b b2_b b3_b rst_b vdd 0 cumlo_bank
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xdet va vb rst rst_b en en_b vbp vbc 0 vdd cmp vdd 0 cumlo_det
xbuf va vb outp outn vbp vbc vdd 0 cumlo_buf
* the top level's wire estimates on the tank
cw_va va 0 250f
cw_vb vb 0 250f
cloadp outp 0 1p
cloadn outn 0 1p

* trap at 0.25 ns: the tank bench's rows tank_q_tune and tank_f_tune hold Q within 3% and the
* frequency within 0.3% under these settings
* rshunt: 10 Gohm from every node to ground; without it KLU found no operating point (gmin and source
* stepping failed) in the sweep at band 0, code 16, vtune 0.3 V, typical, and with 1 Tohm not in the
* midtune bench at slow. 0.33 nA a node at most
.options klu rshunt=1e10 method=trap reltol=1e-3
.save v(va) v(vb)

.control
set num_threads=1
* each band at the code the sweep found at vtune 3.0 V (make sweep, typical, schematic: bands 0 to 4, 7,
* 8 and 15; the others from their neighbours), the larger of its two ends, so both ends oscillate
let codes = vector(16)
compose codes values 17 20 18 20 19 19 20 20 19 19 19 19 19 19 19 19
let flo = vector(16)
let fhi = vector(16)
let fail = 0
let b = 0
while b < 16
  let code = codes[b]
  alterparam bsel = $&b
  alterparam nom_code = $&code
  foreach v 0.3 3.0
    let cs = 6.5e-12 + b * 2.35e-12
    if $v > 1
      let cs = cs + 6.7e-12
    end
    alterparam cside = $&cs
    alterparam vt = $v
    reset
    option method=trap
    option reltol=1e-3
    tran 0.25n 0.55u 0 0.25n
    let vd = v(va) - v(vb)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 from=0.25u
    meas tran t2 when vd=0 rise=11 from=0.25u
    if t1 < 0 or t2 < 0
      let fail = fail + 1
      echo "no oscillation: band $&b vtune $v"
    else
      let f = 10 / (t2 - t1) / 1e6
      if $v < 1
        let fhi[b] = f
      else
        let flo[b] = f
      end
      echo "band $&b vtune $v code $&code f $&f MHz"
    end

  end
  let b = b + 1
end
if fail = 0
  let fmin = flo[15]
  let fmax = fhi[0]
  let ov = 100
  let b = 0
  while b < 15
    let o = 100 * (fhi[b+1] - flo[b]) / flo[b]
    echo "overlap_pct_$&b = $&o"
    if o < ov
      let ov = o
    end
    let b = b + 1
  end
  echo "f_min_mhz = $&fmin"
  echo "f_max_mhz = $&fmax"
  echo "overlap_min_pct = $&ov"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
