# Design failures

Each entry gives what failed, its cause and the fix. Entries are grouped by block.

## Amplifier core (rpge_amp, cmfb)

**Common-mode loop read as positive feedback.** The loop gain at the vcmc break was about -32. The input common mode moves the tail current through the tail device's output conductance (0.15 mS with 34 mV of saturation margin), and that path is positive and much stronger than vy's own conductance. A break at vcmc leaves it closed inside. The loop is now broken at the outputs, where every common-mode path closes, and cmfb carries an inverting stage (row 10 of the design review).

**Common-mode phase margin of 24 degrees.** vcmc carried the gates of half of every stage-1 load (about 0.8 pF) on a 10 uA diode. A quarter of the load is now on vcmc and cmfb runs at 30 uA.

**Loop figures read at 1 Hz.** DC-only inductors of 1e12 H on the floating nodes were only about 40 times the impedance of a 1 pF node there. They are now 1e15 H and the loop gain is read at 1 kHz.

**Parallel loop read as -11 dB at 1 MHz.** With only vx held, Cc and Cls closed a local loop. The bench now also holds the push-PMOS gates at their reset level.

**Second NMOS cascode out of saturation at fast_hot (-95 mV).** Its gate bias came from a triode device tuned at typical. The cascode gates now come from diode-connected devices that track vy_ref and the tail node.

**Stage 1 starved by its second NMOS cascode.** Its gate bias was too low, which limited the stack to about 69 uA a side and pushed the tail into triode. The triode device in the bias replica was lengthened.

**Tail and bias mirrors gated by a dead node.** A stray bias device left them with no gate drive. They are gated from the iamp diode directly.

**Load current short by channel-length modulation.** The lvt load halves at L 0.5 gave 92 uA against a 105 uA tail half, because their diode ran at a different Vsd. The loads are now L 1 and sized against the replica.

**No model for nfet_01v8 at L 22.** The kit has no bin there. The triode device is W 0.68, L 15.

**Inductor tied to a port name.** A test-network inductor on xcmfb.icm made a new floating node, because icm is a port. It now connects to the top-level net.

**Floating trim bridge node in the loop benches.** vtb had no DC path in phase 2, so the operating point was singular. A DC-only inductor to vcmi holds it in the loop benches.

**cmfb sense node with no DC path.** vcs was set only by charge and started near 0 V, so vcmc sat at vdd and stage 1 pulled vy down to 0.14 V in the whole stage (residue gain 3.61). vcs is now reset to the icm diode level in phase 1, while the outputs are held at vcm, and the refresh capacitors are gone.

**Stage-1 loads short of the tail by about 13 uA.** The diode references ran at Vsd = Vsg while the loads ran at 0.25 V, and the model gives single-finger devices about 5% less current per finger than six-finger ones. Tail, load reference and CMFB sink now use the same 2.5 um finger with at least three fingers, and the references take their gate from a cascoded drain at the loads' Vsd.

**vy_ref from a 5 uA diode.** It could not absorb the stage-1 imbalance through the phase-1 reset and fell to 0.15 V. It is now a 60 uA PMOS follower with 2 pF of MIM decoupling, its gate on the tail-replica node so that it tracks process and temperature.

**vcmi kicked by 130 mV at the sampling edge.** Charge pumping shifted it by 30 to 60 mV and vy_ref followed. vcmi now has 2 pF of decoupling and a 15 uA replica.

**Input pair at the triode edge at fast_hot.** The margin was -23 mV in phase 1. The replica tail was lowered.

**Model bins that stop ngspice.** nfet_01v8 with 2 um fingers at nf 2 or 3, and nfet_01v8_lvt at W 5.14, nf 2, L 0.5, end the run with "Vsat / Dsub / Pclm not positive". Those sizes are avoided.

**Loop benches with an ideal 10 uA bias.** bias_gen gives 7.7 to 13.9 uA over the corners, so the block benches did not match the stage. They now use bias_gen itself.

**Effective DC gain of 89.4 dB at fast_hot.** The push PMOS at L 0.35 um had 157 uS of output conductance against 35 uS for the pull NMOS, so A2 was about 9 and the parallel loop's A3 beta' only 1.46 (delta about 0.63). The push PMOS and its 1/40 bias copy were lengthened to L 0.5 um at the same W/L, which halved that conductance, raised A3 beta' to 2.24 and the gain to 98.4 dB at fast_hot (112.3 dB at typical). This was the first attempt on the row.

**Effective DC gain of 89.3 dB at fast_hot with a 1.71 V supply.** This crossing of the corners was run once outside CI (`signoff sim signoff/pelmdac.toml ramp --corner fast_hot --at vdd=1.71`). It is still open and listed in signoff/pending.

**PMOS cascode bias tied to the supply.** vbpc2 came from a triode-plus-diode replica hung from vdd, while vy_ref is set from ground, so mpc2 sat 58 mV in triode at fast_hot with a 1.71 V supply. vbpc2 now comes from a weak-inversion diode in its own well below vy_ref, and vbpc1 from a second one on a replica of n3. The stack is saturated there, but the effective gain at full residue is still below 90 dB (row 13 of the design review).

**Second operating state in the cascode repair.** With the vy_ref and n3-replica sources gated by vbpl, the operating point settled with vbpl at 30 mV and vy_ref at 1.53 V, and vbpc1 cut off the load reference's cascode. These sources now take their current from an iamp copy.

**No start-up in the vbpl and vcmi loop.** msci took its gate from vbpl, and vbpl was pulled down only through mblc on vcmi. On the whole-stage start-up bench that design settled in 26.9 us at slow_cold. msci now takes its current from an iamp copy, so no bias node in amp_bias feeds its own source.

**Output bias copies not the output devices' finger.** The 1/40 copies made the vcm source supply 45 to 146 uA in phase 1. One-finger diodes alone still left 36 to 63 uA, from channel-length modulation of mop at 0.55 V in the diode against 0.99 V at the output. mdon is now fed by a one-finger copy of mop, and 19 to 24 uA remain.

**Top-plate switch charge.** The 16/48 um sw_top left the input common mode 25.6 mV high in phase 2 at fast_hot, which cut the input pair's margin to 34 mV. At 20/30 um the shift is -6.6 to +10.7 mV.

**Start-up judged on the total supply current.** The comparator latches sit metastable in the operating point and after a symmetric ramp, drawing 0.39 mA of shoot-through, so the total current never matched the running copy. A latch state is not a bias, and the bench watches bias nodes and currents only.

**PMOS stack in triode at ss, 85 C, 1.71 V with res and cap low.** vy_ref was the Vsg of an lvt PMOS, and the PMOS stack above it cancels every PMOS threshold, so the lvt threshold spread of about 0.19 V between ss and ff moved into the PMOS margins. The headroom bench read -189 mV there (mpm) and the CMFB loop 43.6 degrees. vy_ref is now the buffered midpoint of an NMOS-floor and a PMOS-ceiling replica (row 17 of the design review). The least margin there is now -23.8 mV on mnc2, because the floor and the ceiling of vy sit within 2 mV of each other at that crossing.

**Floor replica short of the cascode's Vdsat when hot.** The first floor follower ran at a tenth of the mnc2 density, so vfloor sat about n2 + 105 mV at every corner, while the vdsat of mnc2 read 65 mV at slow_cold and 196 mV at ss, 85 C with res and cap low. vy_ref was centred at typical but mnc2 had 17 mV at fast_hot with a 1.71 V supply. At a thirtieth of the density the follower's weak-inversion offset rises with temperature, and mnc2 has 34.5 mV there.

**SNDR of 69.5 dB out of reach by the amplifier alone.** The model bench's budget (schematic, model_sndr samples 1 and 2 at each corner, commit d42b46d) gives at the stage input, worst sample: quantisation and static errors 120 to 122 uV, kT/C 115 uV at fast_hot and 96 to 102 uV at typical, the amplifier 109, 98 and 91 uV at fast_hot, typical and slow_cold, and the tracking error 38, 87 and 74 uV. 69.5 dB allows 179 uV in all. With those other terms the amplifier may give 53 uV at fast_hot and 69 uV at slow_cold, but only 8 uV at typical, where a noiseless amplifier would still read 69.5 to 69.6 dB. The typical corner therefore needs less tracking error from the input switches as well. In .noise screens at typical (uncommitted copies of the model_noise deck), Ccp and Ccn at 1.40 pF gave 367 uV of output noise against 393 uV, the input pair at twice its width 372 uV, both 344 uV, and 1.75 pF with the wider pair 327 uV. The output NMOS alone gives 158 uV, so stage-1 changes cannot bring the amplifier near the 213 uV that fast_hot needs at the output.
Attempt 1 (schematic only, not kept): minp and minn W 36 nf 4 to W 72 nf 8 at L 0.5, Ccp and Ccn 1.05 pF (W 18.52, L 27.78) to 1.40 pF (L 37.04). The output noise fell to 344, 389 and 309 uV at typical, fast_hot and slow_cold, and the amplifier's term at fast_hot from 105 to 109 uV to 93 uV, but the pair's extra gate capacitance raised the kT/C term from 115 to 121 to 124 uV, so the SNDR at fast_hot stayed at 68.41 to 68.44 dB against 68.36 to 68.45 dB. Settling read 0.0065 % FS at fast_hot and 0.0055 % FS at typical, the main loop's margin 71.9 deg at fast_hot, the headroom bench 35.2 mV at least at fast_hot, and power 1.93 mW at typical. The wider pair is not worth its gate capacitance.
Attempt 2 (schematic, before the output cascode): Ccp and Ccn at 1.40 pF alone. model_sndr samples 1 and 2 read 68.57 to 68.64 dB at typical and 68.53 to 68.58 dB at fast_hot (amplifier term 88 and 97 to 101 uV), about 0.2 dB over the 1.05 pF design, and the stage bench 0.0053 % FS of settling error at fast_hot.
Attempt 3 (schematic, with the output cascode and the re-centred parallel array): the same 1.40 pF. model_sndr samples 1 and 2 read 68.58 to 68.61 dB at typical and 68.52 to 68.57 dB at fast_hot, with 365 and 402 to 405 uV of amplifier output noise, and the stage bench 0.0078 % FS at fast_hot against the 0.0062 % FS of the 1.05 pF design. The 1.40 pF capacitors were not kept: with the stack's new replicas the stage bench read 0.027 % FS of settling error at slow_cold (crossover 19.5 MHz on loop_main), against 0.0047 % FS with 1.05 pF on the same circuit. The target of 69.5 dB stays out of reach at typical and fast_hot, because quantisation, kT/C and tracking already leave the amplifier less than its present share, and it stands in signoff/pending as the own row sndr_margin with its best figure.

**Parallel loop gain read at the C2' break only.** loop_parallel's gain at 1 kHz (2.6 at typical) was taken for A3 beta', which put delta at 0.5 to 0.6. The probe breaks C2' alone, while the Cgd of mon stays closed inside the core, so the whole loop gain is t (C2' + Cd)/(C2' - t Cd) with Cd the capacitance from vx2 to vout. That is 4.2 at typical, and delta was 0.10 to 0.12 there. The deck now converts the reading with C2' and Cd read from a copy of the core in the same run.

**Parallel DAC units heavier than G_p/4.** The units were 1.238 times the main DAC weight against G_p/4 = 1.213, so vy stepped about 6.5 mV a code and vy_swing read 63 mV at typical. Each unit is now G_p/8 of the whole feedback capacitance of vx2, with C2' and the input-only unit together exactly two units, and vy_swing reads 7.1 mV at typical.

**G_p moving with the MIM corner.** The Cgd of mon (5.3 to 5.5 fF) does not follow the MIM, and the squares of three sizes shrank by 13.5 to 16 % at cap low, so G_p ran from 4.70 to 4.98. The units are now 4.85 um squares, and C2' and the input-only unit are rectangles of the same width whose lengths add up to two units, so they keep the sampled total at eight units in area and in edge. The array is 1.6 times larger, and G_p runs from 4.83 to 5.01.

**A3 beta' spread over the corners.** A3 beta' runs from 3.81 (ss, 85 C, passives low) to 4.67 (ss, -20 C, 1.89 V), a ratio of 1.22 where delta within 0.1 needs about 1.1 together with the G_p spread above. A push PMOS at L 1 um raised A3 beta' to 7.1 to 8.6 but left the ratio at 1.21, so mop's length is not the cause. It is not fixed. delta runs from -0.18 to +0.18 and stands in signoff/pending.

**Output cascode bias from a triode device.** vbn_casc first came from a replica of moc stacked on an NMOS in triode with its gate on vbn_casc. At L 2 that device held the drain of mon at 0.14 V, below its Vdsat of 0.15 V. At L 3 it gave 0.26 V at typical but 0.35 V at fast_hot, because its Vds grows with the bias current and with the loss of mobility while the Vdsat of mon rises by only 45 mV, and moc read -23 mV on the headroom bench there. vbn_casc now comes from a single narrow diode (W 0.42 um, L 0.5 um), whose Vgs follows the threshold and overdrive of moc, and mon keeps 81 to 149 mV over the corners and crossings.

**G_p following the MIM edge once Cd was gone.** With C2' a rectangle of the unit's width, G_p = 8 (W + dw)/(L + dw) rose with the MIM edge bias and ran from 5.23 at fast_hot to 5.30 at slow_cold, worth about 0.05 of delta at A3 beta' near 6. C2' is now a rectangle whose area and perimeter are both about 1.71 units (2.72 by 14.69 um), made slightly longer so that it also cancels the edge of the square input-only plate, and G_p runs from 4.671 to 4.694.

**Output NMOS cascoded (third attempt on parallel_delta).** A cascode (moc, W 44 um, L 0.35 um, eight fingers) now sits between mon and vout, so the Cgd of mon goes to the cascode's source and Cd falls from 7.8 fF to about 0.1 fF. G_p no longer depends on the MIM corner, and A3 rises to about gm(mon)/gds(mop), which put A3 beta' at 5.3 to 6.3 and G_p at 4.69. delta is -0.038 at typical, -0.051 at slow_cold and +0.016 at fast_hot, and at the crossings -0.053 (ss_hot), -0.006 (ff_cold), +0.090 (ff_hot_1v71), -0.096 (ss_cold_1v89), +0.039 (ss_passives_low), +0.091 (ss_hot_passives_low) and -0.080 (ff_passives_high), all on the schematic. The change is kept. The remaining spread is A3 beta' itself, lowest at 1.71 V and 85 C where the output conductance of mop is highest, so the margin to 0.1 is under 0.01 at ss_cold_1v89. The drawn core does not carry the cascode yet.

**Output cascode in triode at ss, 85 C, 1.71 V with res and cap low.** With the stack's new replicas in place the headroom bench read -16.5 mV on moc at -0.8 V of residue there, while mon kept 153 mV, because the narrow vbn_casc diode (W 0.42, L 0.5) runs about 30 times moc's current density and its overdrive grows faster than moc's when the mobility falls. A sweep of its width (0.42 to 1.4 um, headroom bench at seven corners and crossings on the schematic) showed 80 to 120 mV of shift per 0.3 um. At W 0.52 um mon and moc keep at least 45 and 42 mV at every corner and crossing run, and the stack's own least margin (30.5 mV on mpm at that crossing) is again the lowest.

**delta just over 0.1 at two crossings on the extracted core.** With C2' at 14.50 um the extracted G_p (4.687 at cap low, 4.701 at cap high) left delta at 0.137 at ff, 1.71 V, 85 C and 0.126 at ss, 1.71 V, 85 C with res and cap low (loop_parallel, extracted core), where A3 beta' falls to 5.02 at the 0.4 V output level because mop runs at a small Vsd. Over the three corners, seven crossings and both levels A3 beta' spans 5.02 to 6.06, a ratio of 1.21, and G_p is 0.3% higher at cap high, where A3 beta' is highest too. The best centring of G_p then leaves 0.103 at both ends. C2' is 14.39 um, which reads 0.107 at the first crossing and -0.098 at ss, 1.89 V, -20 C. A narrower C2' of the same area (2.60 by 15.07 um), meant to cancel the MIM corner through its perimeter, moved G_p's corner spread by about 0.002 only and was not kept. The crossing stands in signoff/pending; a flatter A3 needs a longer mop.

**A3 falling at the 0.8 V output level.** With vy held and the gates floating, A3 beta' on the schematic read 5.41 / 5.35 / 4.98 at 0, 0.4 and 0.8 V of differential output at typical, 5.17 / 5.08 / 4.58 at fast_hot and 5.54 / 5.48 / 5.11 at slow_cold, a spread of 1.21, and 4.95 / 4.71 / 3.41 at fast_hot with a 1.71 V supply. An operating point at fast_hot showed both ends of the swing. At voutp = 1.3 V the push PMOS (W 60, L 0.5) had 0.59 V of Vsd against a Vdsat of 0.31 V and its output conductance rose 21%, and at voutn = 0.5 V the cascode moc kept 0.25 V of Vds against 0.15 V of Vdsat, so the cascoded pull lost most of its gain. Four changes were run with the vy-held opening on the schematic (A3 beta' at fast_hot, then slow_cold):
- mop L 0.75 um, W 90 um (copies alike): 8.65 / 8.45 / 7.33 and 9.05 / 8.91 / 7.99, spread 1.24. A3 rose, and the pull's loss at 0.5 V became the larger part.
- mop L 1 um, W 120 um: 13.73 / 13.25 / 10.85 and 14.15 / 13.80 / 11.74, spread 1.30.
- moc W 88 um in sixteen fingers: 5.57 / 5.48 / 4.98 and 5.82 / 5.76 / 5.38 (5.76 / 5.69 / 5.31 at typical), spread 1.17.
- moc W 88 um with mop W 120 um at L 0.5: 4.23 / 4.20 / 3.99 and 4.58 / 4.55 / 4.39 (4.44 / 4.41 / 4.25 at typical), spread 1.15, and 4.11 / 4.02 / 3.43 at fast_hot with 1.71 V. With mop W 90 um instead the spread was also 1.15, and 3.60 at fast_hot with 1.71 V.

The last is kept, with mop as eight 15 um fingers and the output bias copies as two of them. Within one corner A3 beta' now moves by 4 to 6% over the output range, and the rest of the spread is the corner itself (gm of mon over the output conductance of mop is 8% lower at fast_hot than at slow_cold). At 1.71 V and 85 C the 1.3 V output leaves mop only 0.41 V and A3 beta' still drops 17% at the 0.8 V level. With mop in four 30 um fingers the main loop's phase margin at fast_hot rose from 67.3 to 69.5 deg (loop_main, schematic). With the kept sizes the headroom bench's least margin at fast_hot is 50.3 mV and the stage draws 2.00 mW at typical (schematic runs of commit db4f164).

**Memory of vy held on Cls.** The vy and gp resets (W 1 and W 2 um at L 0.35) left vy relaxing with a time constant of 12.1 ns at slow_cold on the schematic, so at the end of phase 1 vy kept -12.3 mV and gp +8.3 mV per volt of the previous residue, and Cls carried about -20 mV/V into the next conversion (fitted memory -17.2 mV/V). Widening both resets on p1 removed it, but raised the code step of vy at typical from -1.40 to -1.55 mV and vy_swing at fast_hot from 18.6 to 23.4 mV, because those resets opened on the same edge as the bottom plates and the output reset, when vx2 had already moved 16 mV and vout 4 mV between the two full-scale conversions, and the wider devices let that signal-dependent charge onto Cls. The vy and gp resets now open on p1e with vx2 (vy n W 5 nf 5 and p W 10 nf 5, gp n W 4 nf 4 and p W 8 nf 4, vx2 n W 2 nf 2 and p W 4 nf 2). With vx2 at W 1 and 2 um, vy settled with 2.48 instead of 1.89 ns at typical, since vy's decay follows vx2's. On the schematic the time constant at slow_cold is 3.25 ns and the memory under 0.02 mV/V at the three corners (stage, schematic, commit 28bc5d4). The settling error at typical rose from 0.00105 to 0.0066 % FS on the schematic with a tail of about 100 uV and a time constant near 60 ns at the end of the long hold, whose cause was not found. It stays at least seven times under the limit at every corner.

**Memory term left by unequal code steps.** On the extracted core the stage's fit gives a memory of +0.87 to +1.34 mV/V (commit 20a95c2), while vy, gp and vx2 hold at most 0.013 mV per volt of the previous residue at the end of phase 1. On the drawn core of commit b829233 the per-code offsets of vy at fast_hot were 2.81, 1.99, 1.57, 1.77, 1.29, -0.73 and -2.84 mV, not equal steps, and both full-scale previous residues of the bench are -0.8 V, so the linear fit moves the uneven steps and a cubic term of the residue into its memory coefficient. A refit with one offset per code, the residue, its cube and the previous residue gave -0.006 mV/V with 0.018 mV of misfit. tools/stage_figures.py now prints that fit too: on the extracted core of commit 20a95c2 its memory is +0.006, +0.012 and -0.005 mV/V at typical, slow_cold and fast_hot, and its largest code step 1.15, 0.81 and 1.62 mV, so the uneven steps, not memory, are what the stretch budget still misses.

**Gate coupling inside the push PMOS cell.** The first redraw of the gate wiring brought the coupling from gpp to voutp from 4.21 to 2.39 fF. Of the 4.21 fF, 1.60 fF came from Cls's bottom plate 0.8 um from the vout column and 0.48 fF from the gp line and the drain strap across the fingers. The 2.18 fF left lies inside the kit's transistor cell of mop, between the gate poly and the cell's own drain contacts (extracted from the cell alone with its gate pads joined), and it grows with the device: 4.37 fF for the W 120 um mop. Drawing the drain contacts sparser or without metal1 raised it. The wiring outside the cell is 0.30 fF.

**Parallel DAC units heavy after C2' was shortened.** To raise G_p from 4.73 to about 5.1 for the new output stage, C2' was first shortened to 13.08 um with the input-only plate grown only to 2.72 by 3.00 um, since a larger plate broke the MIM spacing rules of the array (capm.11 to the dummy ring's bottom plates, capm.2b to C2', capm.8 to the dummy's via). The DAC units were then 1.3% heavier than G_p/8 of the feedback capacitance (par_caps), and the stage's code term of vy read -2.8 to -3.8 mV a code (extracted). The DAC units are now 4.60 um squares, C2' 2.72 by 11.85 um and the input-only plate 2.72 by 3.35 um, so the weight ratio is within 0.3% of G_p/4 and the code term is -0.27 to +0.06 mV (extracted, commit 20a95c2).

**C2' centred on the loop bench against the stage.** With C2' at 12.12 um, loop_parallel read delta at most 0.126 (fast_hot) and the stage's vy slope -2.4, -5.5 and -11.1 mV/V at slow_cold, typical and fast_hot. C2' at 11.85 um centres the stage's slope at typical (-0.87 mV/V, +1.82 at slow_cold, -6.05 at fast_hot) and leaves loop_parallel's delta at 0.043, 0.083 and 0.068 (extracted, commit 20a95c2). The slope at fast_hot is what remains of the corner spread of A3.

**vy_swing at fast_hot (stretch row, three attempts).** On the extracted core vy_swing read 20.9, 30.9 and 33.4 mV at typical, slow_cold and fast_hot (CI of commit 811b4d5). Attempt 1 widened mop and moc for a flatter A3 (the note above). Attempt 2 sized the resets and opened them on p1e, which removed the memory (the note on Cls). Attempt 3 set the parallel array on the stage's measured slope: with both changes and C2' at 13.08 um vy_swing read 23.3, 17.9 and 34.7 mV, at 12.12 um 7.3, 6.5 and 13.4 mV, and at 11.85 um 3.20, 2.96 and 12.98 mV (stage, extracted core, commit 20a95c2 for the last). The row is met at typical and slow_cold and missed at fast_hot by 8 mV. What remains there is the slope of -4.5 mV/V, which is the corner spread of A3 (A3 beta' 3.22 to 3.40 at fast_hot against 3.54 to 3.66 at slow_cold), and the uneven code steps of the drawn DAC units (up to 1.62 mV). A slope centred between slow_cold and fast_hot would leave about 4 mV/V at both and miss at both.

**delta over 0.1 at four crossings.** With C2' set on the stage's slope at the three corners, loop_parallel (vy held, extracted core, make crossings of commit 20a95c2) reads |delta| of 0.177 at ff, 1.71 V, 85 C, 0.207 at ss, 1.71 V, 85 C with res and cap low, 0.122 at ff, 1.89 V, 85 C with res and cap high and 0.116 at ss, 1.89 V, -20 C with res and cap high, against 0.078 at ss, 1.71 V, 85 C and 0.025 at ff, 1.89 V, -20 C. A3 beta' runs from 2.77 to 3.80 over the crossings, a ratio of 1.37 against 1.14 over the three corners. The low end is the 0.8 V level at 1.71 V and 85 C, where mop's Vsd at the 1.3 V output is smallest, and the two ends follow the resistor corner, which sets the bias current of the output stage through the constant-gm reference. The attempts on A3's flatness are the four output stage sizes of the note above, and C2' was tried at 13.08, 12.12 and 11.85 um; no C2' brings both ends under 0.1 while the spread is 1.37.

## Sub-ADC, clocks and bias

**Comparator offset depended on the timestep.** A 2/0.15 tail drove the input pairs into triode within 0.3 ns, before the latch engaged. The tail is 3/0.5, so the pairs integrate first.

**Ladder tap kickback of 40 mV.** 200 fF a tap was too little against 100 ohm on the inputs. Each tap has 1 pF, which leaves about 10 mV and a -12 mV mean offset at +5VR/8 that the redundancy absorbs.

**Offset sigma of 13.4 mV with lvt input pairs.** Ten-sample runs matched worse with lvt than with standard Vt at the same size. The input pairs are nfet_01v8 at 6/1.

**Comparator kept its last decision.** The NAND latch loaded the two latch outputs unequally, depending on the held state. Equal inverters now buffer the latch outputs.

**bias_gen stuck at 0.8 uA at slow_cold.** The start-up sense device could not pull its node low at vbn of 0.6 V. It is now a copy of the core's unit device.

**Clock rise of 218 ps at slow_cold.** The PMOS to NMOS width ratio was raised from 3 to 3.5.

## Benches

**Residue read as the output moved.** The stage bench first read the residue at 96.8 ns on a 0.5 ns grid, so the reading was interpolated against the 97.0 ns point after p2 had begun to fall. It read 27 LSB of reconstruction error where the circuit had 0.2 LSB. The residue is now read at 96.5 ns.

**Effective gain hidden by settling.** Read at the end of a 48 ns amplify phase, the summing-node difference held the settling tail and simulator tolerance, and gave 79 to 89 dB. The ramp bench now runs 300 ns conversions with tightened node tolerances.

**Loop margins overstated by bench stand-ins.** The loop benches first held the phase-2 network with fixed resistors for the closed switches and loose MIM caps for the array. With the real sw_dac, sw_fb, sw_top, sw_trim and mdac_array cells, the main-loop margin fell by 5 to 8 degrees and the common-mode margin at fast_hot to 49.6 degrees. The cause is the junction capacitance of sw_fb's large phase-1 devices on its b node, which sits in the feedback path and on the next-stage load. The benches now use the real cells, and the common-mode margin at fast_hot is the one to watch.

**Threshold pairs that did not straddle the trip points.** The outer comparators trip about 12 mV early inside the stage, although the same ladder, comparators and clock buffer simulated alone trip within 2 mV of every threshold. The cause inside the stage is not traced yet. Both inputs of a pair then decided one code, and step_error_mv could not fail. The pairs now sit 50 mV either side, stage_figures fails unless each pair is one code apart, and VR is read from the references.

**vx read below the simulator's tolerance.** With tightened options alone, a repeated conversion read 40 nV off the same input against chord steps of 1 uV. vx is now read through a probe that scales it by 1000 onto its own node.

**vx read wrong in a conversion with no input change.** The last conversion of a run read vx up to 0.5 uV off and still drifting by 60 to 200 nV in its last 50 ns. The cause is not traced. Every conversion that a chord reads now has an input breakpoint 50 ns in, and a repeat then matches the original to 0.03 nV.

**vx memory at slow_cold.** The settled vx moves by about 2.2 uV per volt of the previous conversion's residue at slow_cold (about 20 nV/V at typical). Chords between plain consecutive conversions read 107.6 to 140.7 dB, and one chord's vx step changed sign. The chords are now read after a held level, and a repeated conversion bounds what remains (32.6 nV). The effect on the residue is a few microvolts, about 0.005 LSB at the input. Its source in the amplifier is not traced yet.

**Effective gain of 81.5 dB at fast_hot with a 1.71 V supply on the chord bench.** The worst chords are at +-0.8 V of residue and the inner ones read 85 dB. The cascode repair took the old bench from 89.3 to 89.95 dB, the second attempt on this crossing after the L 0.5 um push PMOS. The row dc_gain_fast_hot_1v71 stands in signoff/pending.

**Ramp figure voided where the gain is highest.** At ss, -20 C and 1.71 V on the schematic the smallest chord moves vx by 0.08 uV and the read error is 0.02 uV, so the deck voids dc_gain_db (prints 0) although its own bound reads 127 dB. The extracted core at slow_cold reads 0.7 uV chords and passes. Reporting the bound, a lower limit of the gain, in place of a void would remove this. It is recorded in doc/crossings.md.

**Ramp figure voided at slow_cold after the Miller capacitors grew.** With Cc at 1.05 pF the read error at slow_cold rose to 0.144 uV against chords of 0.52 to 1.01 uV, the worst chord (111.96 dB) lay 1.16 dB above the bound (110.80 dB), and the deck printed 0 (clean-clone CI run of commit 38d29ee). The deck now prints the bound, a lower limit of the gain, whenever the read error moves the worst chord by more than 0.5 dB.

**make plots stopped by a missed own row.** The model run in make plots exits non-zero once a row misses, and the own row sndr_margin misses at every corner, so make stopped before the plots were drawn. That run now carries make's ignore prefix, as the run in make trim does; a run that leaves no record still stops the spectrum plot.

**Ramp's second pass moved the first.** The vx2 holding capacitors of the enhancement pass first sat at 1e-18 F in the normal pass, which moved dc_gain_db at typical from 115.474 to 115.494 dB through the solver's tolerances. They are exactly 0 F in the first pass, and the chord lines are again identical to the deck before the change.

**Ramp saving every node.** A `save` issued before `reset` is dropped by the reset, so the deck saved every node. Each pass now saves after its reset.

**Ramp runs voided by their own failure guard.** The first version of the enhancement read the first pass's failure flag as `if {$enhanced}.failed`, which ngspice cannot evaluate across plots. It printed a warning, signoff voided the run, and dc_gain, dc_gain_fast_hot_1v71 and rpge_enhancement read "not measured"; the guard would also never have fired. The flag is now copied into a vector with `let` first (commit c882cd1). The ramp runs of make crossings at commit 20a95c2 carry the old guard, so doc/crossings.md lists them as failed; their logs show both passes complete, and the printed figures are quoted in doc/datasheet.md (section Parallel loop) as read from those logs. They were not rerun.

**loop_parallel timed out at one crossing.** Run at ss, 1.71 V, -20 C with res and cap low while the clean-clone CI run held every core, loop_parallel had not finished after signoff's 30 minutes. It was rerun alone afterwards.

## Switches and capacitor arrays

**Wire loads on a floating net.** The array's wire loads were tied to a local vss label, but mdac_array has no ground pin. Each load now sits in the switch cell that drives its net.

**Wrong gate levels in the Ron bench.** The first run gave 34 ohm on refp and 72 kohm on refn, because p1_n was tied low and the input PMOS conducted in parallel. The static gate levels in the deck were corrected.

**Slice below the smallest MIM.** The 2 fF slice is smaller than a 1 x 1 um cap_mim_m3_1 (2.64 fF). It is built behind the trim bridge as 16 unit caps, so it equals exactly 16 trim LSBs at every corner.

**Cu off from the hand calculation.** The kit's area and perimeter constants gave Cu 0.3% high. W was set from simulation (7.755 um).

**SNDR missed for ordinary capacitor mismatch.** `make sndr-spread` at commit e96e42f (its table is in commit 72b582f; doc/sndr_spread.md now holds the run of commit 93d4a04) read 67.894 and 67.931 dB at typical samples 16 and 28 and 67.820, 67.710 and 67.892 dB at fast_hot samples 16, 28 and 30, against at least 68 dB. The sign-off rows ran samples 1 to 5, whose static errors stayed small. Each of the six DAC units went to refp or refn in every code, so the mismatch of all six (sigma about 0.06% for a 125 fF unit in the kit's model) set every code level, and the failing samples carried 80 to 90 uV rms of static error at the input, which the gain trim cannot remove. The fix is a tri-level DAC: plates k and 7 - k follow comparators k - 1 and 6 - k together and sit on vcm between refp and refn, so a code moves only its own pairs. The same run at commit 93d4a04 read at least 68.328, 68.673 and 68.136 dB at typical, slow_cold and fast_hot over 30 samples each, and the median static error fell from 47 to 29 uV at typical. The own row sndr_spread holds 68 dB over samples 1 to 16 at typical and fast_hot.

**A chord beyond the transient's resolution stopped a model sample.** In the run of commit e96e42f, slow_cold sample 27 stopped in benches/model_chords.sp, which divided by a zero step of vx at a chord of about 129 dB, so that sample has no SNDR. The same sample ran at commit 93d4a04. The deck still has no guard for a step below the transient's resolution; it stands in signoff/pending.

## Drawn core (rpge_amp layout)

**Latch-up tap distance.** The supply tap columns at 15.3 um either side of the axis left the middle of the cascode rows just over 15 um from a tap (LU.2, LU.3). The columns above the tail rows moved in to 14.0 um beside the narrower rows.

**vyp open at the first LVS.** The right side's vy line met its trunk below the start of the vyp segment. The segment now reaches down to the line.

**vyp coupled to vyn.** With vy on the outer strips, the interdigitated A and B units put vyp beside vyn (8.3 fF). vy now takes the inner strips of mnc2 and mpc2, which also lowers its drain capacitance.

**MIM spacing in the new parallel array.** The first cut of the array with the 4.85 um DAC units broke capm.11 (1.34 um from a MIM cap to unrelated metal3) at 14 places. The via2 on the input-only unit's bottom-plate line sat 0.1 um from the edge of that unit's plate, and its metal3 pad stuck out to 1.335 um from the next DAC unit's plate. The lines of the centre column moved 0.1 um towards the plates. Every gap between cells in the array is 1.155 um, which leaves 1.355 um from each plate to the next cell's metal3, and vx2 changes to metal3 only 1.34 um above the ring's top plates.

**vx2 coupled to vout.** The earlier layout ran the vx2 and vout metal3 lines 0.8 um apart from the pull NMOS up to the resets, which gave feedback capacitance that samples nothing. The vx2 reset is now the innermost switch, vx2 rises from the array beside mon, and the vout line leaves from the far side of the cascode, so the extracted wiring capacitance between them is 0.16 fF a side.

**Extracted G_p under the schematic's.** With C2' at 14.69 um, par_caps at typical read G_p from 4.643 to 4.649 on the extracted core against 4.686 to 4.692 on the schematic. The array's wiring adds 2.7 fF to each DAC unit, 5.4 fF to C2' and 1.2 fF to the input-only unit, and the cascode leaves 0.46 fF from vout to vx2. C2' is now 14.50 um long, and the extracted core reads 4.690 to 4.696.

**Layout of the new output stage and resets.** Redrawing the gate wiring and then the wider output devices and resets met these DRC and LVS faults, each mended in layout/rpge_amp.tcl: a vss shield between Cls and Cc broke the MIM rule capm.11 (Cc moved up 0.6 um); the shield's via sat too close to a dummy of the array's ring (it lands 1 um higher); the wider reset row left the p resets beyond the latch-up distance of a tap (LU.3, an n tap now runs along them); the grown row ran the vdd column into Cc's plate, which is vout (Cc and the z column now follow the vout column); sixteen fingers of moc ran its gate line into Rz (Rz lifted 1.25 um); the reset columns at 0.6 um broke the metal3 spacing at their via2 pads (0.7 um now); and a via2 on moc's drain strap landed 0.08 um from a via1 pad (the strap is 0.4 um wide). A plain resize made the core 105.14 um wide; with the columns along the device edges and vout stepping in beside mop it is 97.64 um.

## Model and its block decks

**Chords one conversion late.** The first cut of benches/model_chords.sp changed each input level after the sampling edge of its own conversion, so every chord paired a level with the one before and two of them crossed a code boundary (95.5 to 102 dB at typical). Each level now arrives 51 ns into the conversion before, and the chords read 105.7, 107.0 and 107.0 dB at typical, as the ramp bench does.

**Slew rate taken for a failed measure.** tools/model_bench.py treated any figure above 1e8 as the failure value of a measure, so the slew rate (1.5e8 V/s) voided every sample. Failed measures now print nan or 1e30 and the guard is at 1e20.

**Noise analysis without an input.** The first .noise run stopped with "ac input not found", because the source it names had no ac value. The deck now gives vinp_src an ac magnitude before the analysis.

**Comparator read in the reset edge.** A bisection transient shortened from 130 to 60 ns read each comparator as p1e began to rise, and moved the outer trip points by 15 mV. The deck keeps 130 ns, as comp_offset does.

**Short conversions read a wrong chord.** With 200 ns conversions the chord at +0.6 V read 112.3 dB against 107.0 dB at 300 ns, from the same vx memory as on the ramp bench. The deck keeps 300 ns.

**Amplifier noise twice the plan's budget.** benches/model_noise.sp integrates 422 uV of differential output noise at typical and 475 uV at fast_hot, 105 and 118 uV at the input, against the 50 uV of "pelmdac architecture" (section Budgets). The eight fingers of the input pair give 132 uV each at the output, 72 uV of it flicker noise. The sndr row still holds at 68.22 dB in the worst sample, a margin of 0.2 dB. Halving the noise power needs about twice the compensation capacitance and twice the input pair's current in the drawn core, which this revision does not change.

## Logic

**Unknown code after reset.** The register loaded d on the first p1 edge after reset was released. At power-up that edge comes before any comparator has decided, so d was unknown for one period (802 unknown samples on the reset test). d now keeps its reset value until the edge that raises valid.

**Unknown check that always fires.** Icarus 13 returns 1 from $isunknown on a concatenation of known values, so the first reset-test run counted every sample. The test reduces the outputs with an exclusive or and compares the result with 1'bx.

**SNDR short at fast_hot after the model review.** Once the charge frozen on x counted the amplifier's 133 fF of input and the array's parasitics (design review row 20) and the amplifier's noise was integrated from 2.4 kHz, the worst fast_hot sample read 67.97 dB against at least 68. The eight input-pair fingers give 62% of the amplifier's output noise, the output NMOS 15% and the stage-1 loads 10%, all inside the drawn core. A main array 1.3 times larger gained 0.4 dB at fast_hot on the model, but was not built, because the specification sets the arrays at 1 pF a side. The Miller capacitors of the core went from 0.70 to 0.84 pF (attempt 1: 68.13 dB, the amplifier's output noise 452 to 459 uV) and then to 1.05 pF (attempt 2: 68.32 dB, 425 to 431 uV), each drawn taller in the same footprint with DRC and LVS clean. At slow_cold the settling error fell from 0.0031 to 0.0016 % FS and the main loop's phase margin rose to 72.4 deg, with the crossover at 25.1 MHz. The runs were model_sndr and stage at one corner each, outside CI.

## Sign-off run time

**CI over its hour.** The clean-clone `.ci/run` of commit 38d29ee spent 3914 s in the spec check alone, and its faults check reran model_sndr at 15 corner-samples; the whole run took about 95 minutes against at most 60 on 8 cores. One model_sndr sample took about 13 minutes on one thread: its chords deck ran twice (at the corner and at test conditions) at about 4.5 minutes each, the comparator bisection 2 minutes, the track deck 1.3 minutes. The fixes, each run at one corner against the previous commit:
- benches/model_chords.sp runs pelmdac_mdac, the residue path of spice/pelmdac.spice, with the code set by the bench instead of the sub-ADC: 88 s against 133 s at typical, chords within 0.7 dB (the chord at +0.6 V, 105.9 against 105.2 dB; the others within 0.03 dB) and slew within 0.3%.
- At typical, which is at the test supply and temperature, the trim bench and model_sndr no longer run the test-condition decks a second time; the trim bench's corner gains at typical had equalled the search and confirmation to every printed digit on all five samples.
- The comparator bisection takes eight halvings (1 mV bins) instead of twelve, and the track deck a 1 ns step limit on its 0.25 ns output grid (HD2 and HD3 within 0.01 dB at fast_hot sample 1).
- The SNDR bench moves the model's input only over the last nanosecond before each sampling edge; the records came out bit-identical at fast_hot sample 1, in 3.7 s instead of 12.4 s.
- The ramp bench's staircases at trim codes 0 and 31 moved to benches/ramp_codes.sp, which only `make trim` runs.
A model_sndr sample at fast_hot now takes about 205 s with two samples running (68.371 and 68.447 dB against 68.370 and 68.431 dB before, same trim codes).

**CI still at the hour's edge.** The clean-clone `.ci/run` of commit ddef434, with those fixes, passed in 3513 s: spec 1921 s, faults 1559 s. signoff gives each of a configuration's three faults a third of the cores, so the trim fault reran model_sndr's fifteen samples two at a time, and the spec check ended on model_agree alone, whose transistor side ran the whole 27-conversion ramp deck. The fixes: the own row sndr_typical holds the sndr limit at typical on the same five runs as the sndr row, and the trim fault is aimed at it (its samples fall to 62.2 to 63.4 dB in that run's faults check); model_agree reads the transistors' residue gain on the ramp's staircase at code 16 (five conversions of 300 ns, 190 s against 527 s, gain_diff_pct 0.00404 against 0.00529 at typical with the staircase's 0.25 ns step limit). The clean-clone run of commit 3c64d57 then passed in 2027 s: spec 1578 s, faults 427 s.

Tried and not kept: 200 ns conversions in the chords deck read the chord at +0.6 V 5.6 to 11 dB high at typical (the vx memory of the ramp bench, as in the first cut); a 0.5 ns step limit in the trim bench moved the residue gain by 0.025%; a 0.1 ns step limit in comp_offset moved the trip points of six samples at typical by 0.75 to 2.9 mV; KLU was 15% slower than the default solver on the whole stage.

**Tail replica rising twice as fast as the tail's Vdsat.** The triode device under the vcmi replica drops a voltage that goes with I/mu, while the tail's Vdsat goes with the square root of I/mu. The tail node sat 156 mV up at slow_cold and 301 mV up at ss, 85 C, 1.71 V with res and cap low, so the tail held 128 mV of margin there while the floor and the ceiling of vy met. n1 and n2 came from diodes near threshold, so n1 fell when hot and the input pair had 49 mV at fast_hot. The replica tail, n1 and n2 now come from res_high_po resistors fed by iamp copies. With the constant-gm core on the same resistor, I times R follows the NMOS Vdsat over process, temperature and the resistor corner. The tail margin is now 37 to 78 mV over the corners and crossings, and the least stack margin at that crossing went from -23.8 to 30.1 mV.

**CI over its 45 minutes again.** The clean-clone `.ci/run` of commit 1ecf2c6 passed in 3134 s: spec 2516 s, faults 586 s. The ramp now runs its chords twice (about 30 minutes a corner), and signoff hands out the runs of the locked rows first, so the run of the own row dc_gain_fast_hot_1v71 (the ramp at fast_hot with 1.71 V) started about 29 minutes in and ended the spec check alone. A deck that runs the first pass only for that row, or a coarser step for the held pass, would shorten it; neither was made or run.
