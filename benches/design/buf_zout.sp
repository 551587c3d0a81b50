* cumlo_buf output impedance: looking into outp, the buffer biased from cumlo_bias with 10 uA on iref, the tank sides held at 0 V, without the 1 pF load

* supplies; the tail gate's leg on vddc as in the chip
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
iref iref 0 10u
xbias iref en en_b 0 0 0 vbp vbc vbt vdd vddc 0 cumlo_bias

* the tank sides at their DC level, 0 V through the coil; a small-signal ground at the gates, which the
* follower's reverse path barely reaches
vva va 0 0
vvb vb 0 0
xdut va vb outp outn vbp vbc vdd 0 cumlo_buf

* a 1 A test current into outp: v(outp) reads the impedance in ohms
itest 0 outp dc 0 ac 1

.control
set num_threads=1
op
let ocm = v(outp)
echo "outp_dc_v = $&ocm"
ac dec 50 1meg 1g
let z = v(outp)
let zr = real(z)
let zi = imag(z)
let zm = mag(z)
let fail = 0
foreach fm 1 40 100
  let f = $fm * 1e6
  let r = -1
  let x = 1e9
  let m = -1
  meas ac r find zr at=$&f
  meas ac x find zi at=$&f
  meas ac m find zm at=$&f
  if r < 0 or x > 1e8 or m < 0
    echo "a measure failed at $fm MHz"
    let fail = fail + 1
  else
* magnitude and the series form R + jX
    echo "zout_{$fm}m_ohm = $&m"
    echo "rout_{$fm}m_ohm = $&r"
    echo "xout_{$fm}m_ohm = $&x"
  end
end
echo "failures = $&fail"
.endc
.end
