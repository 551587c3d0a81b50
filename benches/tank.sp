* cumlo tank: the bench coil with kit MIM capacitors, free decay under each bench's method and step
* ceiling against a fine-step reference, at the highest and lowest band's capacitance
.include benches/board.inc
.param cw=59.6u cm=1

* 5.33 pF a side with the board's 1 pF gives 105 MHz; nine 5.26 pF units give 38 MHz
xca va 0 cap_cmim w={cw} l={cw} m={cm}
xcb vb 0 cap_cmim w={cw} l={cw} m={cm}
.ic v(va)=0.15 v(vb)=-0.15
.options klu

.control
save v(va) v(vb)
let qref = 0
let fref = 0
foreach band 105 38
  if $band = 105
    alterparam cw = 59.6u
    alterparam cm = 1
  else
    alterparam cw = 59.2u
    alterparam cm = 9
  end

  * reference first, then tune (0.25 ns), the whole-circuit benches (0.4 ns) and pnoise (0.25 ns)
  let k = 0
  foreach ceiling 0.01n 0.25n 0.4n 0.25n
    if k = 0
      set tol = 1e-4
    else
      set tol = 1e-3
    end
    reset
    option method=trap
    option reltol=$tol
    tran $ceiling 1.2u 0 $ceiling uic
    let vd = v(va) - v(vb)
    let a1 = -1
    let a2 = -1
    let t1 = -1
    let t2 = -1
    meas tran a1 max vd from=0.2u to=0.3u
    meas tran a2 max vd from=0.9u to=1.0u
    meas tran t1 when vd=0 rise=2
    meas tran t2 when vd=0 rise=22
    if a1 <= 0 or a2 <= 0 or t1 <= 0 or t2 <= 0
      echo "tank: no decay measured at $ceiling, $band MHz"
      quit 1
    end
    let f = 20 / (t2 - t1)
    let q = pi * f * 0.7u / ln(a1 / a2)
    if k = 0
      let qref = q
      let fref = f
      let fm = f / 1e6
      echo "q_ref_$band = $&q"
      echo "f_ref_mhz_$band = $&fm"
    end
    let qe = 100 * (q / qref - 1)
    let fe = 100 * (f / fref - 1)
    if k = 1
      echo "q_err_tune_{$band}_pct = $&qe"
      echo "f_err_tune_{$band}_pct = $&fe"
    end
    if k = 2
      echo "q_err_whole_{$band}_pct = $&qe"
      echo "f_err_whole_{$band}_pct = $&fe"
    end
    if k = 3
      echo "q_err_pnoise_{$band}_pct = $&qe"
      echo "f_err_pnoise_{$band}_pct = $&fe"
    end
    let k = k + 1
  end
end
* ngspice's own counts, for the bench table in the design notes: the deck's total time, timepoints
* and iterations of its last transient
rusage totalcputime tranpoints traniter
.endc
.end
