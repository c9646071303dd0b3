amplifier output noise in phase 2, for the model
* an estimate: ngspice has no periodic noise analysis, so the phase-2 network is held at its settled
* state and the output noise is integrated from 2.4 khz, the lowest bin of the model's 4096-sample
* record at 10 MS/s, to 10 ghz
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice

.control
alter vinp_src ac = 1
noise v(voutp, voutn) vinp_src dec 20 2.4e3 1e10
setplot noise2
let total = onoise_total
echo "amp_output_noise_v = $&total"
.endc
.end
