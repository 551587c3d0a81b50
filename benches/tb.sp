* cumlo tb: the whole circuit wakes in one band at one tuning voltage and searches its code
.include spice/cumlo.spice
.include spice/cumlo_vco.spice
.include spice/cumlo_logic_cosim.spice
.include benches/board.inc
.include benches/chip.inc
.param band=0 vtune=1.2

* the reference and the tuning voltage (their source impedances and the supplies: chip.inc)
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

* the specification's 1 mV differential imbalance at the enable edge: 10.9 uA over the pulse's 1.1 ns
* is 12 fC, 0.5 mV on the lowest band's 24 pF a side (1 mV differential) and 3 mV on the highest band's 8 pF
ikick vb va pulse(0 10.9u 0.5u 0.1n 0.1n 1n 1)

.save v(vddl_s) v(va) v(vb) v(ready) v(amp_ok) v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) i(vdd) i(vddc) i(vddl)

.control
set num_threads=1
tran 0.4n 13.5u 0 0.4n
let vd = v(va) - v(vb)
let half = mean(v(vddl_s)) / 2
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half) + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half)
let tr = -1
meas tran tr when v(ready)=half rise=1 from=0.5u
if tr > 0
  let trus = 1e6 * (tr - 0.5u)
  echo "t_ready_us = $&trus"
  meas tran code_found find code at=13.4u
  meas tran amp_ok find v(amp_ok) at=13.4u
  meas tran vmax max vd from=12.5u to=13.4u
  meas tran vmin min vd from=12.5u to=13.4u
  meas tran t1 when vd=0 rise=1 from=12.5u
  meas tran t2 when vd=0 rise=21 from=12.5u
  meas tran idd avg i(vdd) from=12.5u to=13.4u
  meas tran iddc avg i(vddc) from=12.5u to=13.4u
  meas tran iddl avg i(vddl) from=12.5u to=13.4u
  let f = 20 / (t2 - t1) / 1e6
  let vpp = vmax - vmin
  let iu = -idd * 1e6
  let ilu = -iddl * 1e6
  let icu = -iddc * 1e6
  echo "code = $&code_found"
  echo "f_mhz = $&f"
  echo "vpp = $&vpp"
  echo "i_vdd_ua = $&iu"
  echo "i_vddc_ua = $&icu"
  echo "i_vddl_ua = $&ilu"
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
