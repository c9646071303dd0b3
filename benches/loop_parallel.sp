parallel loop gain of the amplifier in phase 2 with the main loop opened

* tian's method: differential probe between the bf node and the parallel array's bf pins.
* the main loop is opened by large capacitors from each amplifier input to vcmi and from each output pmos
* gate to its reset level, so the push device is a plain current source and vy cannot act on vout
* through cls. with vx free instead, cc and cls form a local loop that hides a3 above about 10 khz.
*
* the probe breaks c2' alone. the rest of the vx2-to-vout coupling (cd: wiring, and mon through its cascode)
* stays closed inside the core, so at 1 khz the return ratio is t = a3*c2'/(ctot + a3*cd), while the parallel
* error needs the whole loop gain a3*beta' = a3*(c2' + cd)/ctot = t*(c2' + cd)/(c2' - t*cd). c2', cd and the
* sampled plates are read from the core copy of par_fixture at each level.
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice
.include ../spice/par_fixture.spice
copenp vxp vcmi 1
copenn vxn vcmi 1
cgatep xamp.gpp vbp_out 1
cgaten xamp.gpn vbp_out 1

.control
let omega = 2*pi*1e6
let pm_worst = 1000
let fc_worst = 1e12
set delta_worst = 0
set delta_abs_worst = -1
set a3_beta_worst = 0
set gp_worst = 0
foreach level 0 0.4
  alterparam vres = $level
  reset
  alter vparp ac = 0.5
  alter vparn ac = -0.5
  alter iparp ac = 0
  alter iparn ac = 0
  ac dec 40 100 10g
  let tv = -(v(bfp) - v(bfn))/(v(bfpa) - v(bfna))
  set run1 = $curplot

  alter vparp ac = 0
  alter vparn ac = 0
  alter iparp ac = 0.5
  alter iparn ac = -0.5
  ac dec 40 100 10g
  let idrv = i(vparp) - i(vparn)
  let ti = idrv/(1 - idrv)
  let tv = {$run1}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi

  * crossover by interpolation, low-frequency gain at 1 khz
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
  let g1m = tdb[160]
  echo "level $level: pm $&pm deg, crossover $&fc_mhz mhz, gain at 1 khz $&a0 db, gain at 1 mhz $&g1m db"
  if pm < pm_worst
    let pm_worst = pm
  end
  if fc_mhz < fc_worst
    let fc_worst = fc_mhz
  end
  let t1k = 10^(a0/20)
  set t1k = "$&t1k"
  set a0 = "$&a0"
  set pm_worst = "$&pm_worst"
  set fc_worst = "$&fc_worst"

  * capacitances of the core copy at this level, each side alone
  op
  let k = 1
  foreach source $fixture_sources
    set node = $fixture_nodes[$&k]
    alter $source dc = v($node)
    let k = k + 1
  end
  destroy all
  foreach side p n
    foreach plate 1 2 3 4 5 6 f x o
      alter vf{$side}{$plate} ac = 1
      ac lin 1 1e6 1e6
      let c = imag(i(vfx2{$side}))/omega
      set c{$side}{$plate} = "$&c"
      alter vf{$side}{$plate} ac = 0
      destroy all
    end
  end
  let sampled = ($cp1 + $cp2 + $cp3 + $cp4 + $cp5 + $cp6 + $cpf + $cpx + $cn1 + $cn2 + $cn3 + $cn4 + $cn5 + $cn6 + $cnf + $cnx)/2
  let c2 = ($cpf + $cnf)/2
  let cd = ($cpo + $cno)/2
  let gp = sampled/(c2 + cd)
  let a3_beta = $t1k*(c2 + cd)/(c2 - $t1k*cd)
  let delta = 1 - a3_beta*(gp/4 - 1)
  let delta_abs = abs(delta)
  echo "level $level: return ratio at 1 khz $t1k, c2' and cd $&c2 $&cd, a3*beta' $&a3_beta, gp $&gp, delta $&delta"
  if delta_abs > $delta_abs_worst
    set delta_abs_worst = "$&delta_abs"
    set delta_worst = "$&delta"
    set a3_beta_worst = "$&a3_beta"
    set gp_worst = "$&gp"
  end
  destroy all
  let pm_worst = $pm_worst
  let fc_worst = $fc_worst
end
echo "pm_deg = $&pm_worst"
echo "crossover_mhz = $&fc_worst"
echo "loop_gain_1khz_db = $a0"
echo "a3_beta = $a3_beta_worst"
echo "gp = $gp_worst"
echo "delta = $delta_worst"
echo "delta_abs_max = $delta_abs_worst"
.endc
.end
