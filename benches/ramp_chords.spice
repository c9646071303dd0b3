* chords of settled conversions in every code region, at the trim code the including deck sets
* the including deck sets the vector period and the variable pass_name, raises {cycles} to 27 and saves vdd
* and the probe vx_read. it prints the chords and leaves the figures to the including deck
* a 0.5 ns step limit reads every chord within 0.005 dB of a 0.25 ns limit
let count = 28
let tstop = count * period
let tstep = 0.5e-9
let tmax = 0.5e-9
tran $&tstep $&tstop 0 $&tmax
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vx = v(vx_read) / 1000
let high = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5)) / v(vdd)

* conversions: residue and vx 3.5 ns before p2 falls, vx again 50 ns earlier, input at the sampling edge
let residue = vector(count)
let input = vector(count)
let vx_end = vector(count)
let vx_early = vector(count)
let decided = vector(count)
let missing = 0
let k = 1
while k < count
  let t_res = (k + 1) * period - 3.5e-9
  let t_early = t_res - 50e-9
  let t_in = k * period + 47e-9
  let read_res = 1e9
  let read_in = 1e9
  let read_x = 1e9
  let read_early = 1e9
  let read_high = 1e9
  meas tran read_res find vres at=$&t_res
  meas tran read_in find vin at=$&t_in
  meas tran read_x find vx at=$&t_res
  meas tran read_early find vx at=$&t_early
  meas tran read_high find high at=$&t_res
  if read_res > 1e8 | read_in > 1e8 | read_x > 1e8 | read_early > 1e8 | read_high > 1e8
    let missing = 1
  end
  let residue[k] = read_res
  let input[k] = read_in
  let vx_end[k] = read_x
  let vx_early[k] = read_early
  let decided[k] = floor(read_high + 0.5) - 3
  let k = k + 1
end

* chord table: first and second conversion, code region plus 3
compose chord_first values 6 9 12 15 18 21 24
compose chord_second values 7 10 13 16 19 22 25
compose chord_region values 0 1 2 3 4 5 6

* read error: how far a chord's vx step still moved over the last 50 ns, and conversion 27 against
* conversion 15, the same two levels in a row after +0.8 V instead of -0.15 V, which bounds what the
* conversion before the held level leaves in a chord
let read_error = abs(vx_end[27] - vx_end[15])
let chord = 0
while chord < length(chord_first)
  let first = chord_first[chord]
  let second = chord_second[chord]
  let drift = abs(vx_end[second] - vx_end[first] - vx_early[second] + vx_early[first])
  if drift > read_error
    let read_error = drift
  end
  let chord = chord + 1
end

* chords: gain as read, and with the read error set against it both ways
let chord_gain = vector(length(chord_first))
let chord_low = vector(length(chord_first))
let chord_high = vector(length(chord_first))
let worst = 1e30
let bound = 1e30
let step_min = 1e30
let wrong_code = 0
let chord = 0
while chord < length(chord_first)
  let first = chord_first[chord]
  let second = chord_second[chord]
  let region = chord_region[chord] - 3
  let code_first = decided[first]
  let code_second = decided[second]
  if code_first <> region | code_second <> region
    let wrong_code = 1
  end
  let in_first = input[first]
  let in_second = input[second]
  let res_first = residue[first]
  let res_second = residue[second]
  let step = vx_end[second] - vx_end[first]
  let step_uv = step * 1e6
  let gain = abs((res_second - res_first) / step)
  let gain_db = 20 * log10(gain)
  let slope = (res_second - res_first) / (in_second - in_first)
  echo "$pass_name, chord in code $&region: input $&in_first to $&in_second V, codes $&code_first and $&code_second, residue $&res_first to $&res_second V, vx step $&step_uv uV, residue gain $&slope, amplifier gain $&gain_db dB"
  if gain < worst
    let worst = gain
  end
  let low = abs(res_second - res_first) / (abs(step) + read_error)
  if low < bound
    let bound = low
  end
  let high = -1
  if abs(step) > read_error
    let high = abs(res_second - res_first) / (abs(step) - read_error)
  end
  let chord_gain[chord] = gain
  let chord_low[chord] = low
  let chord_high[chord] = high
  if abs(step) < step_min
    let step_min = abs(step)
  end
  let chord = chord + 1
end
let vx_step_min_uv = step_min * 1e6
let vx_error_uv = read_error * 1e6
let dc_gain_bound_db = 20 * log10(bound)

* staircase chords in codes 0 and +1 give the residue gain, as in the trim search
let gain_low = (residue[2] - residue[1]) / (input[2] - input[1])
let gain_high = (residue[4] - residue[3]) / (input[4] - input[3])
let residue_gain = (gain_low + gain_high) / 2
let amp_gain_db = 20 * log10(worst)
let failed = 0
if missing > 0
  echo "ramp, $pass_name: a conversion was not measured"
  let failed = 1
  let residue_gain = 0
  let amp_gain_db = 0
end
if wrong_code > 0
  echo "ramp, $pass_name: a chord does not lie inside its code region"
  let failed = 1
  let residue_gain = 0
  let amp_gain_db = 0
end
* where the read error moves the worst chord by more than 0.5 dB, the lower bound is the figure
if amp_gain_db - dc_gain_bound_db > 0.5
  echo "ramp, $pass_name: the vx read error moves the worst chord by more than 0.5 dB, so the figure is the lower bound"
  let amp_gain_db = dc_gain_bound_db
end
