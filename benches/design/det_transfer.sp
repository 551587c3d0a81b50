cumlo_det transfer: reading and comparator state for tank sines at 40 and 105 MHz, bias from cumlo_bias

* R3-2: the threshold current I0 comes from cumlo_bias (vbp, vbc) fed with 10 uA, band pins as for
* band 0, as in the whole circuit. Trip at the threshold resistor of 4 x 6.8u/0.5u rppd, schematic,
* printed by `signoff sim benches/design.toml det_transfer --corner C --samples 0`:
*   typical  vth 0.545 / 0.545 Vpp at 40 / 105 MHz, I0*R 95.8 mV
*   slow     vth 0.579 / 0.579 Vpp, I0*R 102.1 mV
*   fast     vth 0.496 / 0.496 Vpp, I0*R 89.2 mV
* Slow (+7.2%) and fast (-8.2%) miss the +-3% of the trip. I0 comes from iref and R from the rppd
* sheet, so I0*R follows the resistor corner (+-10%) while the reading stays within 1.5 mV.

.param fr=40e6 vpp=0.54
.options method=gear reltol=1e-4

* supplies; iref drawn out of the pin through a 10 Mohm source
vsup vdd 0 {vdd}
vgnd vss 0 0
iref iref 0 10u
riref iref 0 10meg

* tank sides through 100 ohm each, about 0 V
vsa sa 0 dc 0 sin(0 {vpp/4} {fr})
vsb sb 0 dc 0 sin(0 {-vpp/4} {fr})
rsa sa va 100
rsb sb vb 100

* controls from level shifters, real edges; reset high for the first 125 ns
vrst rst0 0 pwl(0 0 5n 0 6n {vdd} 130n {vdd} 131n 0)
vrstb rstb0 0 pwl(0 {vdd} 5n {vdd} 6n 0 130n 0 131n {vdd})
ven en0 0 {vdd}
venb enb0 0 0
rrst rst0 det_rst 1k
rrstb rstb0 det_rst_b 1k
ren en0 en 1k
renb enb0 en_b 1k

* band 0: band2 and band3 low
xbias iref en en_b vss vss vss vbp vbc vbt vdd vdd vss cumlo_bias
* the monitor threshold (thr low), which amp_ok and the restore read
vthr thr0 0 0
vthrb thrb0 0 {vdd}
rthr thr0 thr 1k
rthrb thrb0 thr_b 1k
xdut va vb det_rst det_rst_b en en_b vbp vbc thr thr_b cmp vdd vss cumlo_det
ccmp cmp 0 5f

.control
set num_threads=1
save v(xdut.rep) v(xdut.hold) v(xdut.th) v(cmp) v(vdd) i(vsup)
foreach fm 40 105
  let fr = $fm * 1e6
  alterparam fr = $&fr
  foreach ac 045 054 075
    let vpp = $ac / 100
    alterparam vpp = $&vpp
    reset
    tran 0.1n 1.5u
    let reading = v(xdut.rep) - v(xdut.hold)
    let i0r = v(xdut.th) - v(xdut.hold)
    meas tran rd avg reading from=1.4u to=1.5u
    meas tran vir avg i0r from=1.4u to=1.5u
    meas tran vc find v(cmp) at=1.5u
    meas tran ic avg i(vsup) from=1.4u to=1.5u
    meas tran vd find v(vdd) at=1.5u
    let state = 0
    if vc gt vd / 2
      let state = 1
    end
    echo "read_{$fm}m_{$ac} = $&rd"
    echo "cmp_{$fm}m_{$ac} = $&state"
    let iua = -ic * 1e6
    echo "idet_{$fm}m_{$ac}_ua = $&iua"
    if $ac = 054
      let mv = vir * 1e3
      echo "i0r_{$fm}m_mv = $&mv"
    end
  end

  * bisection of the comparator's crossing, 0.40 to 0.70 Vpp, to 1.2 mV
  set lo = 0.40
  set hi = 0.70
  repeat 8
    let vpp = ($lo + $hi) / 2
    set mid = $&vpp
    alterparam vpp = $mid
    reset
    tran 0.1n 1.5u
    meas tran vc find v(cmp) at=1.5u
    meas tran vd find v(vdd) at=1.5u
    if vc gt vd / 2
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let vth = ($lo + $hi) / 2
  echo "vth_vpp_{$fm}m = $&vth"
end
.endc
.end
