* residue gain and effective amplifier gain over the two code regions of the ramp
* the including control block sets the vector period; residues are read 3.5 ns before p2 falls
* a measure that fails keeps its old value, so each is cleared first and checked
let tstop = 5 * period
let tstep = 0.5e-9
let tmax = 0.25e-9
tran $&tstep $&tstop 0 $&tmax
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vx = v(xdut.xmdac.vxp) - v(xdut.xmdac.vxn)
let missing = 0
let res_c1 = 1e9
let in_c1 = 1e9
let x_c1 = 1e9
let t_res = 2 * period - 3.5e-9
let t_in = 1 * period + 47e-9
meas tran res_c1 find vres at=$&t_res
meas tran in_c1 find vin at=$&t_in
meas tran x_c1 find vx at=$&t_res
if res_c1 > 1e8 | in_c1 > 1e8 | x_c1 > 1e8
  let missing = 1
end
let res_c2 = 1e9
let in_c2 = 1e9
let x_c2 = 1e9
let t_res = 3 * period - 3.5e-9
let t_in = 2 * period + 47e-9
meas tran res_c2 find vres at=$&t_res
meas tran in_c2 find vin at=$&t_in
meas tran x_c2 find vx at=$&t_res
if res_c2 > 1e8 | in_c2 > 1e8 | x_c2 > 1e8
  let missing = 1
end
let res_c3 = 1e9
let in_c3 = 1e9
let x_c3 = 1e9
let t_res = 4 * period - 3.5e-9
let t_in = 3 * period + 47e-9
meas tran res_c3 find vres at=$&t_res
meas tran in_c3 find vin at=$&t_in
meas tran x_c3 find vx at=$&t_res
if res_c3 > 1e8 | in_c3 > 1e8 | x_c3 > 1e8
  let missing = 1
end
let res_c4 = 1e9
let in_c4 = 1e9
let x_c4 = 1e9
let t_res = 5 * period - 3.5e-9
let t_in = 4 * period + 47e-9
meas tran res_c4 find vres at=$&t_res
meas tran in_c4 find vin at=$&t_in
meas tran x_c4 find vx at=$&t_res
if res_c4 > 1e8 | in_c4 > 1e8 | x_c4 > 1e8
  let missing = 1
end
let gain_low = (res_c2 - res_c1) / (in_c2 - in_c1)
let gain_high = (res_c4 - res_c3) / (in_c4 - in_c3)
let residue_gain = (gain_low + gain_high) / 2
let amp_low = abs((res_c2 - res_c1) / (x_c2 - x_c1))
let amp_high = abs((res_c4 - res_c3) / (x_c4 - x_c3))
let amp_worst = amp_high
if amp_low < amp_high
  let amp_worst = amp_low
end
let amp_gain_db = 20 * log10(amp_worst)
if missing > 0
  let residue_gain = 0
  let amp_gain_db = 0
end
