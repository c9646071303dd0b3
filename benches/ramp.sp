pelmdac effective amplifier gain from settled chords in every code region, residue gain at trim code 16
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

.control
save vdd vinp vinn voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn vx_read t0 t1 t2 t3 t4 t5
let period = 300e-9

* chords at code 16
alterparam code = 16
alterparam cycles = 27
reset
.include ramp_chords.spice
echo "gain_code16 = $&residue_gain"
echo "dc_gain_db = $&amp_gain_db"
destroy all
.endc
.end
