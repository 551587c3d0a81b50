* cumlo model: the core's large-signal describing function at each step of the tail unit, segment 4
* alone, at both ends of the band pair's frequency range (fdrive, from the .ac tables). The tank nodes
* are driven in antiphase with a differential amplitude that steps every four periods through the
* grid below (peak to peak), and the fundamental of the current that the core delivers, in phase with
* va - vb, is read over the last two periods of each step.
.param band=0 code=16 vt=0.3 fd=70e6
.include benches/model/controls.inc

bca ca 0 v = (time < 4 / fd ? 0.2 : time < 8 / fd ? 0.4 : time < 12 / fd ? 0.55 : time < 16 / fd ? 0.7 : 0.9)
+ / 4 * sin(2 * pi * fd * time)
bcb cb 0 v = -v(ca)
xbias iref en en_b b1 b2 b3 vbp vbc vbt vdd vddc 0 cumlo_bias
xcore ca cb vtune s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b vbt vbc vddc 0 cumlo_core
.options rshunt=1e10 method=trap reltol=1e-3

.control
set num_threads=1
foreach b 0 2 4 6 8 10 12 14
  alterparam band = $b
  foreach e 0 1
    let f = fdrive[$b + $e]
    alterparam fd = $&f
    reset
    let tp = 1 / f
    let tstop = 20 * tp
    let tstep = tp / 50
    tran $&tstep $&tstop 0 $&tstep
    let idel = (i(bca) - i(bcb)) / 2
    let pin = idel * sin(2 * pi * f * time)
    let k = 0
    foreach a 0.2 0.4 0.55 0.7 0.9
      let t1 = (4 * k + 2) * tp
      let t2 = (4 * k + 4) * tp
      meas tran s integ pin from=$&t1 to=$&t2
      let i1 = s / tp
      echo "tab df $b,$e,$a i1 $&i1"
      let k = k + 1
    end
  end
end
.endc
