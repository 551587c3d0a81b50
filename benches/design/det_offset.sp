cumlo_det offset: comparator state at 0.54 Vpp and trip point at 40 MHz, one mismatch sample a run

* Run with mismatch samples; each run is one draw, kept across alterparam and reset.
* The reading does not depend on frequency (det_transfer: 40 and 105 MHz agree within 1 uV), so
* 40 MHz alone is run, each step to 1.5 us as in det_transfer, with six bisection steps (3 mV).
* A first version ran each step to 1.0 us, where the comparator is still slewing near its trip: it found
* 0.562 Vpp without mismatch against 0.545 in det_transfer (typical, schematic), and 0.566, 0.577,
* 0.552, 0.573, 0.563 Vpp in five samples (--samples 5 -j 1), a sigma of about 10 mVpp.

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
save v(xdut.rep) v(xdut.hold) v(xdut.th) v(cmp) v(vdd)

* at the nominal trip
tran 0.1n 1.5u
let reading = v(xdut.rep) - v(xdut.hold)
let i0r = v(xdut.th) - v(xdut.hold)
meas tran rd avg reading from=1.4u to=1.5u
meas tran vir avg i0r from=1.4u to=1.5u
meas tran vc find v(cmp) at=1.5u
meas tran vd find v(vdd) at=1.5u
let state = 0
if vc gt vd / 2
  let state = 1
end
let mv = rd * 1e3
echo "read_054_mv = $&mv"
let mv = vir * 1e3
echo "i0r_mv = $&mv"
echo "cmp_054 = $&state"

* bisection of the comparator's crossing, 0.45 to 0.65 Vpp, to 3 mV
set lo = 0.45
set hi = 0.65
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
echo "vth_vpp = $&vth"
.endc
.end
