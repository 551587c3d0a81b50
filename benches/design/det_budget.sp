cumlo_det budget: the monitor's and the search's trips at the search's reading time, iref ideal or V/R

* The window budget's runs (R4-2). Each trip is bisected as the model bench does it (det_trip): a 40 MHz
* tank sine through 100 ohm a side after a 125 ns reset, the comparator read 0.875 us after the reset
* ends, where a trial of the search reads it. The reference is either ideal, 10 uA (ivr = 0), or a
* current V/R made on the same rppd (ivr = 1): 1.2 V from the chip's reference across a 0.5/236 um rppd,
* 10.0 uA at typical, so that I0 R follows no resistor corner. Run at the corners and crossings,
* and with mismatch samples (one draw a run) for the detector's offset.
.param vpp=0.54 fr=40e6 thr=0 ivr=0
.csparam ivrc={ivr}

* supplies; iref drawn out of the pin through a 10 Mohm source
vsup vdd 0 {vdd}
iref0 iref 0 {10u * (1 - ivr)}
vref nref 0 1.2
xrref nref nrr 0 rppd w=0.5u l=236u m=1 b=0
vsense nrr 0 0
firef iref 0 vsense {ivr}
riref iref 0 10meg

* tank sides about 0 V
vsa sa 0 dc 0 sin(0 {vpp/4} {fr})
vsb sb 0 dc 0 sin(0 {-vpp/4} {fr})
rsa sa va 100
rsb sb vb 100

* controls as the level shifters drive them; reset high for the first 125 ns
vrst rst0 0 pwl(0 0 5n 0 6n {vdd} 130n {vdd} 131n 0)
vrstb rstb0 0 pwl(0 {vdd} 5n {vdd} 6n 0 130n 0 131n {vdd})
ven en 0 {vdd}
venb en_b 0 0
rrst rst0 det_rst 1k
rrstb rstb0 det_rst_b 1k
vthr thr0 0 {thr * vdd}
vthrb thrb0 0 {(1 - thr) * vdd}
rthr thr0 thr 1k
rthrb thrb0 thr_b 1k

* the bias as for band 0, on its supplies
xbias iref en en_b 0 0 0 vbp vbc vbt vdd vdd 0 cumlo_bias
xdet va vb det_rst det_rst_b en en_b vbp vbc thr thr_b cmp vdd 0 cumlo_det
ccmp cmp 0 5f
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(cmp) v(vdd) i(vsense)
* the reference current at the operating point
op
let iu = 10
if ivrc > 0.5
  let iu = i(vsense) * 1e6
end
echo "iref_ua = $&iu"
foreach sel 0 1
  alterparam thr = $sel
  set lo = 0.35
  set hi = 0.80
  repeat 9
    let a = ($lo + $hi) / 2
    set mid = $&a
    alterparam vpp = $mid
    reset
    tran 1n 1.01u
    let vc = -1
    let vd = -1
    meas tran vc find v(cmp) at=1.006u
    meas tran vd find v(vdd) at=1.006u
    if vc gt vd / 2
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let vth = ($lo + $hi) / 2
  if $sel eq 0
    echo "trip_monitor_vpp = $&vth"
    set vmon = $&vth
  else
    echo "trip_search_vpp = $&vth"
    let margin = 100 * (vth / $vmon - 1)
    echo "search_margin_pct = $&margin"
  end
end
.endc
.end
