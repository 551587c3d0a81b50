* cumlo active: the whole circuit searches from enable in one band at one tuning voltage (the lowest band at vtune 3.0 V and the highest at 0.3 V: --at band=15 --at vtune=3.0, --at band=0 --at vtune=0.3); once locked, each supply's current, the tank's amplitude and each buffer output's swing and common mode
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc
.param band=15 vtune=3.0

* the reference and the tuning voltage (their source impedances, the supplies and the 1 pF output
* loads: chip.inc)
iref iref 0 pwl(0 0 0.5u 0 0.51u 10u)
vtune vtune_s 0 {vtune}

* 1.2 V controls with 2 ns edges through 1 kohm
vrst nrst 0 pwl(0 0 0.3u 0 0.302u {vddl})
ven nen 0 pwl(0 0 0.5u 0 0.502u {vddl})
vband0 nb0 0 {vddl*(floor(band/1)%2)}
vband1 nb1 0 {vddl*(floor(band/2)%2)}
vband2 nb2 0 {vddl*(floor(band/4)%2)}
vband3 nb3 0 {vddl*(floor(band/8)%2)}
vreq nreq 0 0

* 1 mV differential imbalance at the enable edge, as in the search bench
ikick vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)

.save v(vdd_s) v(vddc_s) v(vddl_s) v(va) v(vb) v(outp) v(outn) v(ready) v(amp_ok)
.save v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) i(vdd) i(vddc) i(vddl)

.control
set num_threads=1
* one band a run: the logic's co-simulation can't be reset
let fail = 0
tran 0.4n 14u 0 0.4n
let vd = v(va) - v(vb)
let vo = v(outp) - v(outn)
let half = mean(v(vddl_s)) / 2
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let ptot = -(v(vdd_s) * i(vdd) + v(vddc_s) * i(vddc) + v(vddl_s) * i(vddl))

* locked by 12.5 us (the search's 12 us from enable), measured over 13.0 to 13.9 us; every value
* cleared before its meas and checked after
let tr = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
if tr < 0 or tr > 12.5u
  echo "no lock by 12.5 us"
  let fail = fail + 1
else
  let tu = 1e6 * (tr - 0.5u)
  echo "t_ready_us = $&tu"
  let cf = -1
  let ao = -1
  let vmax = -10
  let vmin = 10
  let t1 = -1
  let t2 = -1
  let idd = 1
  let iddc = 1
  let iddl = 1
  let pw = -1
  let pmax = -10
  let pmin = 10
  let pavg = -10
  let nmax = -10
  let nmin = 10
  let navg = -10
  let omax = -10
  let omin = 10
  meas tran cf find code at=13.9u
  meas tran ao find v(amp_ok) at=13.9u
  meas tran vmax max vd from=13.0u to=13.9u
  meas tran vmin min vd from=13.0u to=13.9u
  meas tran t1 when vd=0 rise=1 from=13.0u
  meas tran t2 when vd=0 rise=21 from=13.0u
  meas tran idd avg i(vdd) from=13.0u to=13.9u
  meas tran iddc avg i(vddc) from=13.0u to=13.9u
  meas tran iddl avg i(vddl) from=13.0u to=13.9u
  meas tran pw avg ptot from=13.0u to=13.9u
  meas tran pmax max v(outp) from=13.0u to=13.9u
  meas tran pmin min v(outp) from=13.0u to=13.9u
  meas tran pavg avg v(outp) from=13.0u to=13.9u
  meas tran nmax max v(outn) from=13.0u to=13.9u
  meas tran nmin min v(outn) from=13.0u to=13.9u
  meas tran navg avg v(outn) from=13.0u to=13.9u
  meas tran omax max vo from=13.0u to=13.9u
  meas tran omin min vo from=13.0u to=13.9u
  if cf < 0 or ao < 0 or vmax < -9 or vmin > 9 or t1 < 0 or t2 < 0 or idd > 0 or iddc > 0 or iddl > 0 or pw < 0 or pmax < -9 or pmin > 9 or pavg < -9 or nmax < -9 or nmin > 9 or navg < -9 or omax < -9 or omin > 9
    echo "a measure failed"
    let fail = fail + 1
  else
    let aok = ao gt half
    let f = 20 / (t2 - t1) / 1e6
    let vpp = vmax - vmin
    let iu = -idd * 1e6
    let icu = -iddc * 1e6
    let ilu = -iddl * 1e6
    let pmw = pw * 1e3
    let ppp = pmax - pmin
    let npp = nmax - nmin
    let opp = omax - omin
    echo "code = $&cf"
    echo "amp_ok = $&aok"
    echo "f_mhz = $&f"
    echo "vpp = $&vpp"
    echo "i_vdd_ua = $&iu"
    echo "i_vddc_ua = $&icu"
    echo "i_vddl_ua = $&ilu"
    echo "p_mw = $&pmw"
    echo "outp_vpp = $&ppp"
    echo "outn_vpp = $&npp"
    echo "outp_cm_v = $&pavg"
    echo "outn_cm_v = $&navg"
    echo "out_vpp_diff = $&opp"
    echo "outp_max_v = $&pmax"
    echo "outp_min_v = $&pmin"
  end
end
echo "failures = $&fail"
* ngspice's own counts: the deck's total time, timepoints and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
