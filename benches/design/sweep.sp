* cumlo sweep: one band; the code found at both tuning ends, Kvco over vtune, amplitude at iref +-10%
.include spice/cumlo_vco.spice
.include benches/board.inc
.param band=0 code=16 vt=0.3 iu=10u trip=0.54
.param cside={6.5p + band * 2.35p + 6.7p * (vt > 1.5)}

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

* 1.2 V controls through 1 kohm; the detector reset for the first 125 ns, as in a trial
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
vrst nrst 0 pwl(0 {vddl} 125n {vddl} 127n 0)
vpre npre 0 0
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

* started at the detector's trip amplitude, so the envelope moves straight to its own level
* the band number, for the record
vbn nband 0 {band}

ikick vb va pulse(0 {0.5*trip*cside/2n} 20n 0.1n 0.1n 2n 1)

xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4 det_rst prech cmp
+ vdd vddc vddl vddl_sw 0 cumlo_vco
cloadp outp 0 1p
cloadn outn 0 1p

* rshunt: 10 Gohm from every node to ground; without it KLU found no operating point (gmin and source
* stepping failed) in the sweep at band 0, code 16, vtune 0.3 V, typical, and with 1 Tohm not in the
* midtune bench at slow. 0.33 nA a node at most
.options klu rshunt=1e10
.save v(va) v(vb) i(vdd) i(vddc) v(cmp) v(nband)

.control
let trip = 0.54
let half = 0.5
echo "band,vtune,code,iref_ua,f_mhz,vpp,cmp,i_vddc_ua,i_vdd_ua" > sweep.csv

* the smallest code whose amplitude reaches the trip at each tuning end, as the search finds it
let found = vector(2)
let e = 0
foreach v 0.3 3.0
  alterparam vt = $v
  let lo = 0
  let hi = 32
  while hi - lo > 1
    let mid = floor((lo + hi) / 2)
    alterparam code = $&mid
    reset
    tran 0.4n 1.2u 0 0.4n
    let vd = v(va) - v(vb)
    let vmx = -1
    let vmn = 1
    meas tran vmx max vd from=1.0u to=1.2u
    meas tran vmn min vd from=1.0u to=1.2u
    if vmx - vmn ge trip
      let hi = mid
    else
      let lo = mid
    end
  end
  let found[e] = hi
  if e = 0
    echo "code_found_low = $&hi"
  else
    echo "code_found_high = $&hi"
  end
  let e = e + 1
end

* frequency, amplitude, comparator and currents at the found code, iref nominal and +-10%
let e = 0
foreach v 0.3 3.0
  alterparam vt = $v
  let c = found[e]
  alterparam code = $&c
  foreach i 10 9 11
    alterparam iu = {$i}u
    reset
    tran 0.4n 1.2u 0 0.4n
    let vd = v(va) - v(vb)
    let vmx = -1
    let vmn = 1
    let t1 = -1
    let t2 = -1
    let ic = 1
    let id = 1
    let vc = -1
    meas tran vmx max vd from=1.0u to=1.2u
    meas tran vmn min vd from=1.0u to=1.2u
    meas tran t1 when vd=0 rise=1 from=0.9u
    meas tran t2 when vd=0 rise=6 from=0.9u
    meas tran ic avg i(vddc) from=1.0u to=1.2u
    meas tran id avg i(vdd) from=1.0u to=1.2u
    meas tran vc find v(cmp) at=1.2u
    let vpp = vmx - vmn
    let f = 0
    if t1 > 0 and t2 > t1
      let f = 5 / (t2 - t1) / 1e6
    end
    let state = vc gt half
    let icu = -ic * 1e6
    let idu = -id * 1e6
    meas tran bn find v(nband) at=1u
    echo "$&bn,$v,$&c,$i,$&f,$&vpp,$&state,$&icu,$&idu" >> sweep.csv
    if e = 0
      echo "vpp_low_iref{$i} = $&vpp"
      echo "cmp_low_iref{$i} = $&state"
    else
      echo "vpp_high_iref{$i} = $&vpp"
      echo "cmp_high_iref{$i} = $&state"
    end
  end
  let e = e + 1
end

* tuning curve at the code found at 3.0 V: frequency and Kvco between neighbouring points
let c = found[1]
alterparam code = $&c
alterparam iu = 10u
* the previous point lives in shell variables: a vector made here would belong to the last tran's
* plot and be gone after the next tran
set fprev = 0
set vprev = 0
set kmax = 0
foreach v 0.3 0.6 0.9 1.2 1.5 1.8 2.4 3.0
  alterparam vt = $v
  reset
  tran 0.4n 1.0u 0 0.4n
  let vd = v(va) - v(vb)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 from=0.8u
  meas tran t2 when vd=0 rise=6 from=0.8u
  let f = 0
  if t1 > 0 and t2 > t1
    let f = 5 / (t2 - t1) / 1e6
  end
  meas tran bn find v(nband) at=0.5u
  echo "$&bn,$v,$&c,10,$&f,0,0,0,0" >> sweep.csv
  if $vprev > 0
    let k = ($fprev - f) / ($v - $vprev)
    if k > $kmax
      set kmax = "$&k"
    end
  end
  set fprev = "$&f"
  set vprev = $v
end
echo "kvco_max_mhz_per_v = $kmax"
.endc
.end
