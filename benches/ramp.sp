pelmdac residue gain and effective amplifier gain from a slow staircase ramp, trim codes 16, 0 and 31
* 300 ns conversions leave a 248 ns amplify phase, so the residue is read settled and the gain is static
* the summing node moves by microvolts, so node tolerances are tightened to keep simulator noise below it
.option reltol=1e-4 vntol=1e-9 abstol=1e-14
.param period=300n
.include ../spice/pelmdac.spice
.include ramp_stimulus.spice

.control
save vinp vinn voutp voutn xdut.vxp xdut.vxn t0 t1 t2 t3 t4 t5
let period = 300e-9
foreach trim_code 16 0 31
  alterparam code = $trim_code
  reset
  .include ramp_measure.spice
  echo "gain_code{$trim_code} = $&residue_gain"
  if $trim_code = 16
    echo "dc_gain_db = $&amp_gain_db"
  end
  destroy all
end
.endc
.end
