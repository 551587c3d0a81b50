* cumlo model: the detector's trips and reading time, with its bias from cumlo_bias. A 40 MHz tank
* sine through 100 ohm a side after a reset; each trip by bisection of the comparator's state 7 clocks
* (0.875 us) after the reset ends, where a trial of the search reads it: the search's threshold (thr
* high) and the monitor's (thr low); then a sine 10% above the search's trip gives the reading's time
.param vpp=0.54 fr=40e6 thr=1

* supplies; iref drawn out of the pin through a 10 Mohm source
vsup vdd 0 {vdd}
iref iref 0 10u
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

* the bias as for band 0
xbias iref en en_b 0 0 0 vbp vbc vbt vdd vdd 0 cumlo_bias
xdet va vb det_rst det_rst_b en en_b vbp vbc thr thr_b cmp vdd 0 cumlo_det
ccmp cmp 0 5f
.options method=trap reltol=1e-3

.control
set num_threads=1
save v(cmp) v(vdd)
* the monitor's trip first, then the search's, whose reading time follows
foreach sel 0 1
  alterparam thr = $sel
  set lo = 0.40
  set hi = 0.75
  repeat 8
    let a = ($lo + $hi) / 2
    set mid = $&a
    alterparam vpp = $mid
    reset
    tran 1n 1.01u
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
    echo "tab det 0 vthm $&vth"
  end
end
echo "tab det 0 vth $&vth"
let tchar = 1.006u - 131n
echo "tab det 0 tchar $&tchar"
let a = 1.1 * vth
alterparam vpp = $&a
reset
tran 1n 1.01u
let half = v(vdd)[0] / 2
let tc = -1
meas tran tc when v(cmp)=$&half rise=1 from=0.14u
let tread = tc - 131n
echo "tab det 0 tread $&tread"
.endc
