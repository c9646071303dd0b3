common-mode loop gain of the amplifier and cmfb in phase 2

* tian's method with equal injections at both outputs, between the amplifier and everything it drives.
* every common-mode path (cmfb, the feedback caps into vx, c2' into vx2) closes through this break.
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice

.control
alter vobrkp ac = 0.5
alter vobrkn ac = 0.5
ac dec 40 100 10g
let tv = -(v(voutpa) + v(voutna))/(v(voutp) + v(voutn))
set run1 = $curplot

alter vobrkp ac = 0
alter vobrkn ac = 0
alter iobrkp ac = 0.5
alter iobrkn ac = 0.5
ac dec 40 100 10g
let idrv = i(vobrkp) + i(vobrkn)
let ti = idrv/(1 - idrv)
let tv = {$run1}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi

* crossover by interpolation; the low-frequency gain is read at 1 khz, well above the dc-only inductors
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
let gain_lf = tdb[40]
let sgn = real(t[40])/abs(real(t[40]))
echo "pm_deg = $&pm"
echo "crossover_mhz = $&fc_mhz"
echo "loop_gain_1khz_db = $&gain_lf"
echo "loop_sign_1khz = $&sgn"
.endc
.end
