cumlo_det transfer: reading and comparator state for tank sines at 40 and 105 MHz

.param fr=40e6 vpp=0.54
.options method=gear reltol=1e-4

* supplies and bias stand-in
vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vgnd vss 0 0
iref vbp 0 1u
xmr1 vx vbp vddb vddb sg13_hv_pmos w=2u l=2u ng=1
xmr2 vbp vbc vx vddb sg13_hv_pmos w=2u l=1u ng=1
xmr3 vbc vbc vddb vddb sg13_hv_pmos w=0.5u l=4u ng=1
ic vbc 0 1u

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

xdut va vb det_rst det_rst_b en en_b vbp vbc cmp vdd vss cumlo_det
ccmp cmp 0 5f

.control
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
    meas tran rd avg reading from=1.4u to=1.5u
    meas tran vc find v(cmp) at=1.5u
    meas tran ic avg i(vsup) from=1.4u to=1.5u
    meas tran vd find v(vdd) at=1.5u
    let state = 0
    if vc gt vd / 2
      let state = 1
    end
    echo "read_{$fm}m_{$ac} = $&rd"
    let cin = v(xdut.rep) - v(xdut.th)
    meas tran dif find cin at=1.5u
    echo "cmp_{$fm}m_{$ac} = $&state"
    let iua = -ic * 1e6
    echo "idet_{$fm}m_{$ac}_ua = $&iua"
  end

  * bisection of the comparator's crossing, 0.35 to 0.75 Vpp
  set lo = 0.35
  set hi = 0.75
  repeat 6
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
