main loop gain of the amplifier in phase 2 with the parallel loop closed

* tian's method: differential probe at vx between the array top plate and the amplifier input,
* one run with voltage injection and one with current injection, combined exactly
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice

.control
let pm_worst = 1000
let fc_worst = 1e12
foreach level 0 0.4
  alterparam vres = $level
  reset
  alter vbrkp ac = 0.5
  alter vbrkn ac = -0.5
  alter ibrkp ac = 0
  alter ibrkn ac = 0
  ac dec 40 100 10g
  let tv = -(v(vap) - v(van))/(v(vxp) - v(vxn))
  let beta_f = abs((v(vap) - v(van))/(v(voutp) - v(voutn)))
  set run1 = $curplot

  alter vbrkp ac = 0
  alter vbrkn ac = 0
  alter ibrkp ac = 0.5
  alter ibrkn ac = -0.5
  ac dec 40 100 10g
  let idrv = i(vbrkp) - i(vbrkn)
  let ti = idrv/(1 - idrv)
  let tv = {$run1}.tv
  let beta_f = {$run1}.beta_f
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain_{$level}.txt tdb tph

  * crossover by interpolation, low-frequency gain at 1 khz and beta at 1 mhz
  let f = frequency
  let npts = length(tdb)
  let fc = 0
  let phc = -180
  let k = 0
  while k < npts - 1
    if tdb[k] >= 0 and tdb[k+1] < 0
      let a = tdb[k]/(tdb[k] - tdb[k+1])
      let fc = real(f[k])*(real(f[k+1])/real(f[k]))^a
      let phc = tph[k] + a*(tph[k+1] - tph[k])
      break
    end
    let k = k + 1
  end
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  let a0 = tdb[40]
  let beta_1m = real(beta_f[160])
  echo "level $level: pm $&pm deg, crossover $&fc_mhz mhz, gain at 1 khz $&a0 db, beta $&beta_1m"
  if pm < pm_worst
    let pm_worst = pm
  end
  if fc_mhz < fc_worst
    let fc_worst = fc_mhz
  end
end
echo "pm_deg = $&pm_worst"
echo "crossover_mhz = $&fc_worst"
echo "loop_gain_1khz_db = $&a0"
echo "beta = $&beta_1m"
.endc
.end
