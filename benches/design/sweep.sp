* cumlo sweep: one band, every segment code at five tuning voltages
.include spice/cumlo_vco.spice
.include benches/board.inc
.param band=0 nom_code=9 vt=0.3
.param cside={6.5p + band * 2.35p}

* supplies and reference through their source impedance
vdd vdd_s 0 {vdd}
rdd vdd_s vdd 0.2
vddl vddl_s 0 {vddl}
rddl vddl_s vddl 0.2
iref iref 0 10u
riref iref 0 10meg
vtune vtune_s 0 {vt}
rtune vtune_s vtune 1k

* 1.2 V controls through 1 kohm; band and code from the control section
vband0 nb0 0 {vddl*(floor(band/1)%2)}
vband1 nb1 0 {vddl*(floor(band/2)%2)}
vband2 nb2 0 {vddl*(floor(band/4)%2)}
vband3 nb3 0 {vddl*(floor(band/8)%2)}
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

* the band number, for the record
bband nband 0 {band}

* 1 mV differential imbalance at 20 ns (the high-tuning capacitance)
ikick vb va pulse(0 {0.5m*cside/1n} 20n 0.1n 0.1n 1n 1)

xvco va vb vtune iref outp outn en band0 band1 band2 band3 seg0 seg1 seg2 seg3 seg4 det_rst cmp
+ vdd vddl 0 cumlo_vco
cloadp outp 0 1p
cloadn outn 0 1p


.save v(va) v(vb) i(vdd) v(nband)

.control
echo "band,code,vtune,f_mhz,vpp,i_vdd_ua" > sweep.csv
let b = 0
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach v 0.3 0.9 1.2 1.5 3.0
    alterparam nom_code = $c
    alterparam vt = $v
    reset
    tran 0.25n 2u 0 0.25n
    let vd = v(va) - v(vb)
    meas tran vmx max vd from=1.6u to=2u
    meas tran vmn min vd from=1.6u to=2u
    meas tran idd avg i(vdd) from=1.6u to=2u
    let vpp = vmx - vmn
    let iu = -idd * 1e6
    let f = 0
    if vpp gt 0.02
      let t1 = -1
      let t2 = -1
      meas tran t1 when vd=0 rise=1 from=1.6u
      meas tran t2 when vd=0 rise=11 from=1.6u
      if t1 gt 0 and t2 gt 0
        let f = 10 / (t2 - t1) / 1e6
      end
    end
    meas tran bn find v(nband) at=1u
    echo "$&bn,$c,$v,$&f,$&vpp,$&iu" >> sweep.csv
  end
end
shell cat sweep.csv
.endc
.end
