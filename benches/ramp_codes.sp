pelmdac residue gain at trim codes 16, 0 and 31 from the ramp's staircase, for make trim
* 300 ns conversions, as in ramp.sp, so the gains are read settled
.option reltol=1e-4 vntol=1e-9 abstol=1e-14
.param period=300n
.include ../spice/pelmdac.spice
.include ramp_stimulus.spice

.control
save vinp vinn voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn t0 t1 t2 t3 t4 t5
let period = 300e-9

* staircase at each code
alterparam cycles = 4
foreach trim_code 16 0 31
  alterparam code = $trim_code
  reset
  .include ramp_measure.spice
  echo "gain_code{$trim_code} = $&residue_gain"
  destroy all
end
.endc
.end
