* cumlo iref pin: its voltage at 10 uA drawn out of it, over the reference's tolerance, and the bias's legs against a sweep of the generator's own terminal voltage; cumlo_bias alone, enabled, band bits low
.param iset=10u

* supplies; the tail reference leg on vddc, so i(vsupc) is the current that vbt copies
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0

* the generator: an ideal sink of iset from its terminal gen, in series with vser from the pin
vser iref gen 0
igen gen 0 {iset}
xbias iref en en_b 0 0 0 vbp vbc vbt vdd vddc 0 cumlo_bias

.control
set num_threads=1
let fail = 0
let vpin = 0
let vs = 0
let leg_dd = 0
let leg_ddc = 0

* the reference point: the legs besides iref's own, from vdd (vn, vbc, vbp) and from vddc (vbt's)
op
let vpin = v(iref)
let vs = v(vdd)
let leg_dd = -i(vsup) - 10u
let leg_ddc = -i(vsupc)
let lu = leg_dd * 1e6
let lcu = leg_ddc * 1e6
echo "vpin_v = $&vpin"
echo "i_legs_vdd_ua = $&lu"
echo "i_leg_vddc_ua = $&lcu"
echo "vbp_v = $&v(vbp)"
echo "vbc_v = $&v(vbc)"
echo "vbt_v = $&v(vbt)"

* the reference's tolerance, ±5%: the pin's voltage from 9 to 11 uA, and its incremental resistance
dc igen 9u 11u 0.1u
let v95 = -1
let v105 = -1
let v99 = -1
let v101 = -1
meas dc v95 find v(iref) at=9.5u
meas dc v105 find v(iref) at=10.5u
meas dc v99 find v(iref) at=9.9u
meas dc v101 find v(iref) at=10.1u
if v95 < 0 or v105 < 0 or v99 < 0 or v101 < 0
  echo "a measure failed in the current sweep"
  let fail = fail + 1
else
  let rpin = (v99 - v101) / 0.2u / 1e3
  echo "vpin_9u5_v = $&v95"
  echo "vpin_10u5_v = $&v105"
  echo "rpin_kohm = $&rpin"
end

* the generator's terminal from vdd down to 0 V (vser from vpin - vdd to vpin): the legs' largest
* departure from the reference point; an ideal sink keeps 10 uA at any terminal voltage, so the pin
* stays at vpin and only a real generator's own headroom limits the range
let lo = vpin - vs
dc vser $&lo $&vpin 0.05
let dd = (-i(vsup) - 10u) / leg_dd - 1
let ddc = -i(vsupc) / leg_ddc - 1
let dpin = v(iref) - vpin
let e1 = 100 * vecmax(abs(dd))
let e2 = 100 * vecmax(abs(ddc))
let e3 = 1e3 * vecmax(abs(dpin))
echo "legs_vdd_dev_max_pct = $&e1"
echo "leg_vddc_dev_max_pct = $&e2"
echo "vpin_dev_max_mv = $&e3"
echo "failures = $&fail"
.endc
.end
