pelmdac effective amplifier gain from settled chords in every code region, residue gain at trim code 16, rpge enhancement
* the staircases at trim codes 0 and 31 that make trim reads are in ramp_codes.sp
* 300 ns conversions leave a 248 ns amplify phase, so residues and vx are read settled and the gain is static
.option reltol=1e-4 vntol=1e-9 abstol=1e-14
.param period=300n
.include ../spice/pelmdac.spice
.include ramp_stimulus.spice

* differential read of the summing nodes
* a chord moves vx by about a microvolt, below the convergence tolerance of a 0.9 V node, so the probe
* scales vx by 1000 onto its own node and the convergence test then holds vx to 1e-4 of its own size
evx vx_read 0 xdut.xmdac.vxp xdut.xmdac.vxn 1000

* vx2 hold for the second pass. the operating point at t = 0 is phase 1, so 1 f keeps vx2 on its reset level.
* the first pass runs them at exactly 0 f, since even 1e-18 f moved a chord by 0.02 dB through the solver tolerances
.param vx2_hold=0
cx2holdp xdut.xmdac.xamp.vx2p 0 {vx2_hold}
cx2holdn xdut.xmdac.xamp.vx2n 0 {vx2_hold}

.control
let period = 300e-9

* chords at code 16. reset drops the save list, so each pass saves after its reset
alterparam code = 16
alterparam cycles = 27
reset
save vdd vinp vinn voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn vx_read t0 t1 t2 t3 t4 t5
set pass_name = "parallel loop on"
.include ramp_chords.spice
echo "gain_code16 = $&residue_gain"
echo "dc_gain_db = $&amp_gain_db"
echo "vx_step_min_uv = $&vx_step_min_uv"
echo "vx_error_uv = $&vx_error_uv"
echo "dc_gain_bound_db = $&dc_gain_bound_db"
set enhanced = $curplot

* the same chords with vx2 held
alterparam vx2_hold = 1
reset
save vdd vinp vinn voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn vx_read t0 t1 t2 t3 t4 t5
set pass_name = "vx2 held"
.include ramp_chords.spice
echo "dc_gain_held_db = $&amp_gain_db"
echo "vx_error_held_uv = $&vx_error_uv"
echo "dc_gain_bound_held_db = $&dc_gain_bound_db"

* enhancement chord by chord. where the read error moves either gain by more than 0.5 dB, the difference
* is taken between the lower bound with the loop on and the upper bound with vx2 held
let voided = 0
let failed_on = {$enhanced}.failed
if failed_on > 0 | failed > 0
  echo "ramp: a chord failed in one of the passes, so enhancement_db is void"
  let voided = 1
end
let enhancement = 1e30
let chord = 0
while voided = 0 & chord < length(chord_gain)
  let region = chord_region[chord] - 3
  if chord_high[chord] <= 0
    echo "ramp: the vx read error exceeds the vx step of the chord in code $&region with vx2 held, so enhancement_db is void"
    let voided = 1
    break
  end
  let on_db = 20 * log10({$enhanced}.chord_gain[chord])
  let on_low_db = 20 * log10({$enhanced}.chord_low[chord])
  let held_db = 20 * log10(chord_gain[chord])
  let held_high_db = 20 * log10(chord_high[chord])
  let difference = on_db - held_db
  if on_db - on_low_db > 0.5 | held_high_db - held_db > 0.5
    let difference = on_low_db - held_high_db
    echo "chord in code $&region: the vx read error moves a gain by more than 0.5 dB, so the difference is bounded"
  end
  echo "chord in code $&region: amplifier gain $&on_db dB with the parallel loop, $&held_db dB with vx2 held, difference $&difference dB"
  if difference < enhancement
    let enhancement = difference
  end
  let chord = chord + 1
end
if voided > 0
  let enhancement = 0
end
echo "enhancement_db = $&enhancement"
destroy all
.endc
.end
