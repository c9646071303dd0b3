parallel loop gain of the amplifier in phase 2 with the main loop opened

* tian's method: differential probe between the bf node and the parallel array's bf pins.
*
* the main loop is opened by holding vy through 1 f. vy is the node to hold because in phase 2 the output pmos
* gates float on cls, and mop's cgd with the wiring from each gate to its output feeds vout back into them,
* which lowers a3. held gates would hide that. vx floats as in phase 2, since with vy held it acts on vout only
* as a load (holding it too moved delta by under 2e-4 at typical). the phase margin is the worse of this
* opening and the older one with vx and the gates held, because the held vy turns cc into a load on vout.
*
* the probe breaks c2' alone. the rest of the vx2-to-vout coupling (cd: wiring, and mon through its cascode)
* stays closed inside the core, so at 1 khz the return ratio is t = a3*c2'/(ctot + a3*cd), while the parallel
* error needs the whole loop gain a3*beta' = a3*(c2' + cd)/ctot = t*(c2' + cd)/(c2' - t*cd). c2', cd and the
* sampled plates are read from the core copy of par_fixture at each level.
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice
.include ../spice/par_fixture.spice

* holds, switched by alter between 1 f and 1e-18 f
copenp vxp vcmi 1e-18
copenn vxn vcmi 1e-18
cgatep xamp.gpp vbp_out 1e-18
cgaten xamp.gpn vbp_out 1e-18
cvyp xamp.vyp vyhp 1
cvyn xamp.vyn vyhn 1
vvyp vyhp 0 dc 0 ac 0
vvyn vyhn 0 dc 0 ac 0
cx2p xamp.vx2p 0 1e-18
cx2n xamp.vx2n 0 1e-18

.control
let omega = 2*pi*1e6
set opening_names = ( "gates held" "vy held" )
set pm_worst = 1000
set fc_worst = 0
set pm_case = none
set t_least = 1e30
set delta_worst = 0
set delta_abs_worst = -1
set a3_beta_worst = 0
set a3_beta_min = 1e30
set a3_beta_max = 0
set gp_worst = 0
set a2_min = 1e30
foreach level 0 0.4 0.8
  alterparam vres = $level
  reset

  foreach opening 1 2
    if $opening = 1
      alter copenp = 1
      alter copenn = 1
      alter cgatep = 1
      alter cgaten = 1
      alter cvyp = 1e-18
      alter cvyn = 1e-18
    else
      alter copenp = 1e-18
      alter copenn = 1e-18
      alter cgatep = 1e-18
      alter cgaten = 1e-18
      alter cvyp = 1
      alter cvyn = 1
    end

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
    alter iparp ac = 0
    alter iparn ac = 0

    * crossover by interpolation, return ratio at 1 khz and 1 mhz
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
    echo "level $level V, $opening_names[$opening]: pm $&pm deg, crossover $&fc_mhz mhz, return ratio $&a0 db at 1 khz and $&g1m db at 1 mhz"
    if pm < $pm_worst
      set pm_worst = "$&pm"
      set fc_worst = "$&fc_mhz"
      set pm_case = "$opening_names[$opening] at $level V"
    end
    let t1k = 10^(a0/20)
    set t1k_{$opening} = "$&t1k"
    if $opening = 2 and a0 < $t_least
      set t_least = "$&a0"
    end
    destroy all
  end

  * a2: vy driven through its holding capacitors, vx2 held, the gates floating
  * vout = -a2*vy, so vy moves by -delta*vres/a2, the sign of the stage's fitted vy slope
  alter cx2p = 1
  alter cx2n = 1
  alter vvyp ac = 0.5
  alter vvyn ac = -0.5
  ac lin 1 1e3 1e3
  let a2 = -real((v(voutp) - v(voutn))/(v(xamp.vyp) - v(xamp.vyn)))
  set a2 = "$&a2"
  alter vvyp ac = 0
  alter vvyn ac = 0
  alter cx2p = 1e-18
  alter cx2n = 1e-18
  destroy all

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
  let a3_beta = $t1k_2*(c2 + cd)/(c2 - $t1k_2*cd)
  let delta = 1 - a3_beta*(gp/4 - 1)
  let delta_abs = abs(delta)
  let a2 = $a2
  let slope = -1000*delta/a2
  let a3_beta_held = $t1k_1*(c2 + cd)/(c2 - $t1k_1*cd)
  let delta_held = 1 - a3_beta_held*(gp/4 - 1)
  let c2_ff = c2*1e15
  let cd_ff = cd*1e15
  echo "level $level V: return ratio at 1 khz $t1k_2, c2' $&c2_ff ff, cd $&cd_ff ff, a3*beta' $&a3_beta, gp $&gp, delta $&delta"
  echo "level $level V: a2 $&a2, predicted vy slope $&slope mv per v of residue"
  echo "level $level V: with the gates held instead, a3*beta' $&a3_beta_held and delta $&delta_held"
  if delta_abs > $delta_abs_worst
    set delta_abs_worst = "$&delta_abs"
    set delta_worst = "$&delta"
    set a3_beta_worst = "$&a3_beta"
    set gp_worst = "$&gp"
  end
  if a3_beta < $a3_beta_min
    set a3_beta_min = "$&a3_beta"
  end
  if a3_beta > $a3_beta_max
    set a3_beta_max = "$&a3_beta"
  end
  if a2 < $a2_min
    set a2_min = "$&a2"
  end
  destroy all
end
let a3_beta_ratio = $a3_beta_max/$a3_beta_min
echo "phase margin set by $pm_case"
echo "pm_deg = $pm_worst"
echo "crossover_mhz = $fc_worst"
echo "loop_gain_1khz_db = $t_least"
echo "a3_beta = $a3_beta_worst"
echo "a3_beta_ratio = $&a3_beta_ratio"
echo "gp = $gp_worst"
echo "a2_min = $a2_min"
echo "delta = $delta_worst"
echo "delta_abs_max = $delta_abs_worst"
.endc
.end
