parallel loop gain of the amplifier in phase 2 with the main loop opened

* tian's method: differential probe between the bf node and the parallel array's bf pins.
* the main loop is opened by large capacitors from each amplifier input to vcmi and from each output pmos
* gate to its reset level, so the push device is a plain current source and vy cannot act on vout
* through cls. with vx free instead, cc and cls form a local loop that hides a3 above about 10 khz.
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice
copenp vxp vcmi 1
copenn vxn vcmi 1
cgatep xamp.gpp vbp_out 1
cgaten xamp.gpn vbp_out 1

.control
let pm_worst = 1000
let fc_worst = 1e12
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
end
echo "pm_deg = $&pm_worst"
echo "crossover_mhz = $&fc_worst"
echo "loop_gain_1khz_db = $&a0"
.endc
.end
