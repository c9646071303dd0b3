amplifier input capacitance at the summing nodes in phase 2, for the model
* the loop probe's source carries a differential ac step, and the current it passes into the amplifier
* side against the voltage there gives the capacitance that the array's caps table leaves out
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice

.control
alter vbrkp ac = 0.5
alter vbrkn ac = -0.5
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let cap_p = imag(-i(vbrkp) / v(vxp)) / omega
let cap_n = imag(-i(vbrkn) / v(vxn)) / omega
echo "amp_input_cap_p = $&cap_p"
echo "amp_input_cap_n = $&cap_n"
.endc
.end
