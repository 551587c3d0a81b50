* cumlo tune: every band at both tuning ends, at its nominal code
.include spice/cumlo_vco.spice
.include benches/board.inc
.param bsel=0 nom_code=9 cside=6.5p vt=0.3

* supplies and reference
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 {vt}
rtune vtune_s vtune 1k

* 1.2 V controls through 1 kohm; band and code from the control section
vband0 nb0 0 {vddl*(floor(bsel/1)%2)}
vband1 nb1 0 {vddl*(floor(bsel/2)%2)}
vband2 nb2 0 {vddl*(floor(bsel/4)%2)}
vband3 nb3 0 {vddl*(floor(bsel/8)%2)}
vseg0 ns0 0 {vddl*(floor(nom_code/1)%2)}
vseg1 ns1 0 {vddl*(floor(nom_code/2)%2)}
vseg2 ns2 0 {vddl*(floor(nom_code/4)%2)}
vseg3 ns3 0 {vddl*(floor(nom_code/8)%2)}
vseg4 ns4 0 {vddl*(floor(nom_code/16)%2)}
ven nen 0 {vddl}
vrst nrst 0 0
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

* 1 mV differential imbalance at 20 ns
ikick vb va pulse(0 {0.5m*cside/1n} 20n 0.1n 0.1n 1n 1)

xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4 det_rst cmp
+ vdd vddl 0 cumlo_vco
cloadp outp 0 1p
cloadn outn 0 1p

.options method=gear reltol=1e-4
.save v(va) v(vb)

.control
let codes = vector(16)
compose codes values 10 11 12 12 13 14 14 15 11 11 12 12 13 13 13 14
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
    tran 0.25n 1.5u 0 0.25n
    let vd = v(va) - v(vb)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 from=1.1u
    meas tran t2 when vd=0 rise=11 from=1.1u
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
.endc
.end
