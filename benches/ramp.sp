pelmdac effective amplifier gain from settled chords in every code region, residue gain at trim codes 16, 0 and 31
* 300 ns conversions leave a 248 ns amplify phase, so residues and vx are read settled and the gain is static
.option reltol=1e-4 vntol=1e-9 abstol=1e-14
.param period=300n
.include ../spice/pelmdac.spice
.include ramp_stimulus.spice

* differential read of the summing nodes
* a chord moves vx by about a microvolt, below the convergence tolerance of a 0.9 V node, so the probe
* scales vx by 1000 onto its own node and the convergence test then holds vx to 1e-4 of its own size
evx vx_read 0 xdut.vxp xdut.vxn 1000

.control
save vdd vinp vinn voutp voutn xdut.vxp xdut.vxn vx_read t0 t1 t2 t3 t4 t5
let period = 300e-9

* chords at code 16
alterparam code = 16
alterparam cycles = 27
reset
.include ramp_chords.spice
echo "gain_code16 = $&residue_gain"
echo "dc_gain_db = $&amp_gain_db"
destroy all

* staircase at codes 0 and 31
alterparam cycles = 4
foreach trim_code 0 31
  alterparam code = $trim_code
  reset
  .include ramp_measure.spice
  echo "gain_code{$trim_code} = $&residue_gain"
  destroy all
end
.endc
.end
