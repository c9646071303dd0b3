Design review
=============

The architecture ("pelmdac architecture") was reviewed before design work by readers who had no
part in it and saw only the specification, the architecture and the locked limits. A second reading
of the architecture added two more cases (rows 10 and 11). Every finding below changed the
architecture or the circuit, and none eased a limit.
The last column names the bench or run that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vy's common mode set by vdd minus the output PMOS Vsg, vy sits at 0.50 to 0.61 V at
       slow_cold, below the stage-1 floor of about 0.69 V. The top NMOS cascode drops into triode
       and the effective DC gain falls to about 85 dB.
     - blocks dc_gain
     - Level-shift capacitors Cls between vy and the output PMOS gates, refreshed in phase 1
       (vy to vy_ref at mid-window, gates to vbp_out). vy_ref comes from a replica of the
       stage-1 stack.
     - headroom bench (Vds minus Vdsat of every stage-1 and stage-2 device at every corner),
       then the ramp bench at slow_cold
   * - 2
     - Standard-Vt transmission gates have a dead band from about 0.85 to 1.1 V at slow_cold.
       sw_fb then puts kilohms in series with Cf and C2', and sw_top cannot reset vx.
     - blocks settling_error, function_corners, main_loop_pm
     - lvt devices with L of 0.35 um or more in every transmission gate and on every switch near
       0.8 to 1.1 V, each switch with its own on-resistance budget.
     - ron bench (every switch over 0.5 to 1.3 V at slow_cold), the stage bench and loop_main
   * - 3
     - A fixed input-side trim capacitor sampled vin without carrying a reference, so the input
       gain rose 0.8% while the DAC weight did not. The residue is 25 mV off at D = 3 and no trim
       code removes it.
     - blocks function_typical, function_corners, sndr
     - Every capacitor that samples vin is a DAC unit or part of Cf, 8 Cu in total. The +0.8%
       offset is a slice of Cf that goes to vcm in phase 2. Trim capacitors are pure feedback
       capacitors with no charge at the start of phase 2.
     - stage bench, which converts 50 mV either side of each threshold (row 16) and prints the
       largest residue step error (step_error_mv) at the trimmed code
   * - 4
     - One trim LSB of 0.17 fF on Cf is 0.068%, not 0.05%, so the range is lopsided and code 16
       is not the untrimmed setting.
     - degrades margin
     - About 0.124 fF of effective feedback a LSB through a bridge, with the bridge-node
       parasitic counted. The code is always found by measurement.
     - ramp staircase (benches/ramp_codes.sp, for make trim) and trim bench, which print the
       gain at codes 0, 16 and 31
   * - 5
     - The SNDR budget was added up wrong. At fast_hot, kT/C with 80 uV of amplifier noise gives
       about 68.0 dB and no margin.
     - blocks sndr at fast_hot
     - The budget is stated at fast_hot: amplifier noise of 50 uV or less, and distortion with
       switch tracking and trim residue at -78 dBc or better.
     - the model's: model_sndr (not built yet)
   * - 6
     - A trim sample of seven whole-stage ramps took about 35 minutes, and fifteen samples did
       not fit the CI time.
     - blocks CI time
     - Gains at codes 16, 0 and 31 in one ngspice session with alterparam, the code from the
       slope, one confirming run, and a short deck of DC levels in two code regions.
     - trim bench; the CPU time of one sample and of the whole CI run are in the README
   * - 7
     - At slow_cold the planned biasing gives about 163 MHz of GBW and the input pair's Cgs
       pulls beta to about 0.21, so the crossover falls to about 34 MHz and settling to about
       0.07% FS. The phase-margin rule ignored the Miller zero and 0.2 pF of load.
     - blocks settling_error and main_loop_pm at slow_cold
     - Size for a crossover of 40 MHz or more at slow_cold with beta counted, a nulling resistor
       near 1/gm of the output stage, and the second pole at four times the crossover or more
       with about 1.2 pF of load.
     - loop_main prints crossover_mhz and beta at every corner; the stage bench at slow_cold
   * - 8
     - comp_offset at zero threshold is the easiest case. At +5VR/8 one input pair runs near
       0.65 V, so sigma is 1.3 to 1.4 times the zero-threshold figure.
     - hides a miss of comparator_offset
     - comp_offset measures the comparator at +5VR/8 (taps 13 and 3), sized for 8 mV there.
     - comp_offset, 30 samples at every corner
   * - 9
     - The model took no switch data, so the bootstrap-free input switches' signal-dependent
       delay would never reach the sndr row.
     - sndr would pass falsely
     - The model takes the input switches' tracking error from a block simulation at the same
       corner.
     - track bench (1 MHz full-scale sine into the sampling network); the model's use of it is
       not built yet
   * - 10
     - A passive switched-capacitor CMFB that drives the stage-1 PMOS loads gives positive
       common-mode feedback, because the path through vy, Cls and the output PMOS inverts twice.
     - blocks every row
     - One inverting stage in cmfb: the sensed common mode drives an NMOS whose diode-connected
       PMOS load sets the gate of the controlled stage-1 load halves.
     - loop_cm prints the sign of the loop gain at DC and its phase margin
   * - 11
     - If the bias generator stays in its zero-current state on a slow supply ramp, its final
       current is leakage, the current is within 2% of that almost at once, and bias_startup
       passes.
     - hides a dead start-up
     - The startup bench takes the final value from the running operating point at the same
       corner, starts every node at zero, and prints a failing time when the current does not
       end within 2% of that value.
     - startup, fast and slow ramps at every corner; the planted fault bias_startup_dead

Changes after the review
------------------------

The first cut departs from the architecture in three places.

* bias_gen delivers two 10 uA currents only. vy_ref, vcmi, vbn_out, vbp_out and the cascode gates
  are generated next to the amplifier, in the cell amp_bias, and vy_ref is a 60 uA follower with
  2 pF of decoupling.
* cmfb is a reset-type switched-capacitor sense without refresh capacitors, because the outputs
  are held at vcm in phase 1. Its state is then defined every cycle, which the refresh type did not
  achieve within the stage bench.
* The output push PMOS is L 0.5 um instead of about 0.35 um, to keep the effective DC gain above
  90 dB at fast_hot.

These changes and the repairs below had one independent reading (rows 17 to 19), by a reader who
saw only the specification, the architecture, this review and the netlists of amp_bias, rpge_amp,
cmfb and sw_top, and who ran no simulation.

Review of the first cut
-----------------------

A reading of the first cut with its operating points found five faults. Rows 17 to 19 come from
the independent reading of the changed cells. Figures are from the schematic unless marked
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The ramp bench read residues of +-0.2 V only (codes 0 and +1), and divided by 0.8 to 5 uV
       of summing-node change, below the simulator's tolerance on a 0.9 V node.
     - flatters dc_gain at every corner
     - The ramp bench reads one chord in every code region, code +-3 included with residues from
       0.4 to 0.8 V, at trim code 16, and dc_gain_db is the worst chord. vx is read through a probe
       that scales it by 1000 onto a node of its own, so the convergence test holds it to 1e-4 of
       its own size. The deck bounds the read error by converting the same two levels after
       different histories, and voids the figure when that error moves the worst chord by more
       than 0.5 dB.
     - ramp at every corner: 105.7, 112.3 and 91.8 dB at typical, slow_cold and fast_hot, with a
       read error of 0.001 to 0.03 uV against chords of 0.7 uV or more
   * - 13
     - At fast_hot with a 1.71 V supply the upper PMOS cascode mpc2 sat 58 mV in triode and the
       effective gain read 89.3 dB, because vbpc2 followed vdd while vy_ref is set from ground.
     - blocks dc_gain at that crossing
     - vbpc2 comes from a weak-inversion PMOS diode in its own well hung from vy_ref, and vbpc1
       from a second one on a replica of n3, so n3 and n4 sit a fixed Vdsat plus margin above vy.
       Every stack device is now saturated there at +-0.8 V of residue (28.7 mV least margin, on
       mnc2), but the effective gain at full residue is still below 90 dB, because the three
       PMOS devices share about 110 mV of margin at 1.71 V.
     - headroom and ramp at fast_hot with vdd 1.71 V; the row dc_gain_fast_hot_1v71 of
       signoff/pelmdac.toml, which stands in signoff/pending with its figure
   * - 14
     - The loop through vbpl and vcmi had no start-up. After a 100 us supply ramp with the clocks
       in phase 1, vcmi sat at 0.40 V at slow_cold. The startup bench ramped bias_gen alone.
     - blocks every row after a slow power-up
     - The loop is broken: a PMOS copy of iamp feeds the vcmi, vy_ref and n3 replica sources, so
       no bias node in amp_bias feeds its own source. The startup bench powers up the whole stage
       from zero on 1 us and 100 us ramps with the clocks held in phase 1, and times 12 bias nodes
       and three bias currents against a running copy. The old amp_bias reads 26.9 us there at
       slow_cold.
     - startup at every corner (1.39 to 2.12 us); bias_startup_dead still fails the row at all
       three corners
   * - 15
     - The headroom bench read the phase-1 reset state. The 1/40 output bias copies made the vcm
       source supply up to 146 uA in phase 1, and sw_top's charge moved the input common mode by
       25 to 50 mV.
     - flatters the headroom table
     - mdop and mdon are one finger of mop and of mon, and mdon is fed by a one-finger copy of
       mop, so mon copies mop's current at the reset level. sw_top is 20/30 um for charge balance
       at vcmi. The headroom bench is a transient of the whole stage, read 0.4 ns before p2 falls
       at +0.8 and -0.8 V of residue.
     - headroom at every corner: least margin 61.4, 57.3 and 45.4 mV at typical, slow_cold and
       fast_hot, phase-1 reset current 19 to 23 uA, input common-mode shift -6.6 to +4.1 mV
   * - 16
     - The +-1 mV threshold pairs did not straddle the outer comparators' trip points, which sit
       about 12 mV early, so step_error_mv compared 4 delta vin only. VR was taken as 0.8 V.
     - flatters step_error_mv
     - The pairs sit 50 mV either side of each threshold, so they straddle any trip point within
       50 mV of its threshold and stay 150 mV clear of the next. stage_figures fails unless the
       two codes of every pair are exactly one apart, and takes VR from v(refp) - v(refn) at the
       fall of p1e (799.84 mV at typical).
     - stage at every corner and at the crossings of make crossings; tools/tests covers a pair in
       one code and a swapped reference
   * - 17
     - vy_ref is the Vsg of an lvt PMOS above the replica tail, and the PMOS stack above vy cancels
       every PMOS threshold, so the 0.19 V spread of the lvt PMOS threshold between ss and ff
       moves straight into the PMOS margins. At ss, 85 C, 1.71 V with res and cap low the reading
       predicted -83 mV in total; the headroom bench reads -231 mV there, and the CMFB loop's
       phase margin 43.6 degrees.
     - blocks dc_gain, cmfb_loop_pm and the headroom requirement at that crossing
     - vy_ref is the midpoint of two replicas, buffered by a 40 uA unity-gain amplifier. The ceiling
       runs down from vbpl through a sparse copy of mpl and copies of the cascode diodes and
       replicas, so it is the highest vy that leaves mpl saturated. The floor is a sparse NMOS
       follower on vbnc2, n2 plus about the Vdsat of mnc2. With these alone the floor and the
       ceiling sat within 2 mV of each other at ss, 85 C, 1.71 V with res and cap low, because the
       tail held 128 mV of spare margin there. The triode replica under vcmi rises with I/mu, about
       twice as fast as the tail's Vdsat. The tail replica, n1 and n2 now come from res_high_po
       resistors fed by iamp copies, the same resistor as the constant-gm core, so each node tracks
       the NMOS Vdsat instead of a threshold. The vbpc2 diode is 1.25 times wider. Least stack
       margin 41.3 to 55.8 mV at the three corners and 30.1 to 69.5 mV at the seven crossings
       (schematic), with every device positive. The effective gain at fast_hot with a 1.71 V supply
       rose from 85.6 to 88.3 dB on the schematic.
     - headroom at every corner and crossing, loop_cm (64.6 to 74.8 degrees at the three corners,
       66.2 at that crossing) and startup (1.46 to 2.21 us)
   * - 18
     - mpci is 6.3 um against the 5.71 um unit, so every copy of it runs 9.4% low while its
       comments claimed 15 and 66 uA and a trim over the corners.
     - erodes margin
     - Kept, because with the unit width the loads lose about 30 mV at fast_hot and 1.71 V
       (-1.5 mV least margin against 28.7 mV). The comments now state 13.6 and 60 uA and the
       reason.
     - headroom at fast_hot with vdd 1.71 V, both widths
   * - 19
     - sw_top's comment bounded the common-mode shift at 11 mV, but it moves about -37 mV per
       volt of supply, so slow_cold at 1.89 V gives about -13 mV.
     - cosmetic
     - The comment states the range over the corners and the supply slope.
     - headroom at ss_cold_1v89 in make crossings (-10.7 mV)

Review of the model
-------------------

The real-number model, its block decks and tools/model_bench.py had one independent reading by a
reader with no part in them, who ran the model in Icarus on parameter files of a fast_hot run and
ran no ngspice bench. Eight faults were reported. The fixes were then run through model_sndr at
one corner each and in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - kT/C was taken over the sampling plates only (867 fF a side at fast_hot), but the charge
       frozen on x when p1e opens sees the whole node, the array's parasitics and the amplifier's
       input pair included. With about 120 fF of input the worst fast_hot sample moves from
       68.22 to about 67.98 dB.
     - sndr could pass falsely
     - The model draws the charges frozen on x and on the trim bridge node from kT times their
       capacitance matrix, with the amplifier's input capacitance from a new deck
       (benches/model_input.sp, 133 fF a side at fast_hot) added to x. The worst fast_hot
       sample then read 67.97 dB, and the core's Miller capacitors went from 0.70 to 1.05 pF
       to lower the amplifier's noise (68.32 dB, doc/failures.md).
     - model_sndr at every corner
   * - 21
     - beta came from loop_main, read on the array side of the probe, so it left out the input
       capacitance and the finite-gain error was about 13% too small.
     - degrades fidelity
     - The model computes beta from the feedback coupling over the whole x capacitance, the
       input capacitance included, per side.
     - model_agree
   * - 22
     - The track deck read one DAC unit's plate, while the feedback plate carries a quarter of
       the sampled charge on a larger load.
     - sndr could pass falsely
     - benches/track.sp reads the plates' mean weighted by their charge on x (six units, Cf and
       the slice). HD3 at typical moved from -74.75 to -74.73 dBc.
     - track, model_sndr
   * - 23
     - track.sp carried stale copies of the parallel array (3.795, 4.845 and 2.345 um against
       3.77, 4.56 and 2.32 um in rpge_amp).
     - degrades fidelity
     - The copies now have rpge_amp's sizes.
     - track
   * - 24
     - The trim code was searched with the corner's amplifier gain and only the capacitors at
       test conditions; at fast_hot the code moves by up to 0.17 LSB.
     - sndr could pass falsely near a half step
     - The chords and the input capacitance are simulated again at test conditions.
     - model_sndr
   * - 25
     - model_agree took the amplifier's gain from the same ramp run that it compares with.
     - the row could not catch an amplifier fault
     - Both model benches take the gain from benches/model_chords.sp. At typical 1/(A beta) is
       about 0.002%, so the row checks mainly the capacitor ratios and the bridge.
     - model_agree
   * - 26
     - gain_tb held the input for a whole conversion but the model kept the slope of the last
       step, a 0.0002% error on a 0.1 V step.
     - cosmetic
     - An input held longer than 1 ns has no slope at the sampling edge.
     - model_agree
   * - 27
     - The comparator bisection window of +-64 mV was narrower than the redundancy of +-100 mV,
       so a 5 sigma sample would void the run.
     - rare false fail
     - +-128 mV in twelve halvings (eight, with 1 mV bins, since the run-time fix of
       doc/failures.md, section Sign-off run time).
     - model_sndr

Review of the built stage
-------------------------

The stage with its drawn core (commit cc3be8b) had one reading with the netlists, the extracted
core and the CI run's operating points. It found two faults in the parallel loop. A reading of the
sub-ADC, the clocks and the logic in the same round found rows 30 to 33, which are not repaired yet.
Figures are from the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The Cgd of mon (about 5.6 fF) and the vx2-to-vout routing (2.4 fF extracted) sat beside
       C2' as feedback capacitance that samples nothing, so G_p was 4.84 on the schematic and
       4.66 extracted, and the parallel DAC weight 1.19 times the main one. delta cancelled only
       at A3 beta' near 6 and vy stepped at every code change.
     - blocks the stretch row, caps the gain enhancement
     - The output NMOS is cascoded (moc), so its Cgd no longer couples vx2 to vout (0.07 to 0.1 fF
       left on the schematic). Each DAC unit is G_p/8 of the whole feedback capacitance of vx2, and
       C2' with the input-only unit equals two units in area and in perimeter, so G_p holds over
       the MIM corner (4.686 to 4.693 on par_caps). The weight ratio is within 0.05% of G_p/4.
       C2' is set on the extraction of the drawn core, so that the routing is counted.
     - par_caps (G_p and the weight ratio from the core's pins, schematic or extracted) and
       loop_parallel at every corner
   * - 29
     - A3 beta' read 2.2 to 2.9 at the C2' break, delta 0.5 to 0.6, vy moved up to 142 mV and
       the effective gain at fast_hot with 1.71 V read 81.5 dB.
     - blocks dc_gain at that crossing and the stretch row
     - The reading at the C2' break left the Cgd of mon closed inside the core; loop_parallel now
       converts it with C2' and Cd read in the same deck and prints A3 beta', G_p and delta. With
       the cascode, A3 is about gm of mon over the output conductance of mop and A3 beta' runs
       from 4.99 to 6.02 over the corners, crossings and both output levels (extracted), and G_p
       is centred on that span: delta reads 0.031 to 0.055 at the three corners (CI of commit
       811b4d5) and at most 0.098 at six of the seven crossings, but 0.107 at ff, 1.71 V, 85 C,
       which stands in signoff/pending. The effective gain at fast_hot with 1.71 V reads 92.7 dB
       (extracted, CI of commit 811b4d5).
     - loop_parallel (own row parallel_delta) at every corner and crossing; ramp at fast_hot with
       1.71 V (own row dc_gain_fast_hot_1v71); vy_swing on the stage bench

Review of the changed cells
---------------------------

The cascoded output, the new parallel array and the new amp_bias had one independent reading by a
reader who saw only the specification, the architecture, the plan's review and the two changed
schematics, and ran no simulation. Four faults were reported. Each was run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - G_p of 4.69 counts C2' alone. The routing from vx2 to vout (2.4 fF in the last extraction)
       would lower the extracted G_p to about 4.57 and move delta by about +0.18.
     - blocks the stretch row, erodes dc_gain
     - Fixed. C2' is set so that par_caps on the extracted core reads the G_p that centres delta
       over the corners and crossings, and the drawn array keeps vx2 away from vout.
     - par_caps and loop_parallel on the extracted core
   * - 35
     - By a hand calculation (EKV) the vbn_casc diode leaves mon at the edge of saturation (-14 to
       +30 mV), and the diode's comment claimed that mon and moc share the room.
     - erodes margin
     - Answered by simulation. The diode's width was set by a sweep of the headroom bench at
       seven corners and crossings. At -0.8 and +0.8 V of residue in phase 2 mon keeps 22.7 mV or
       more (ff, 1.89 V, 85 C with res and cap high) and moc 42.2 mV or more (ss, 1.71 V, 85 C with
       res and cap low) at every crossing of make crossings. The comment now says how the width
       was set.
     - headroom at every corner and crossing (mon and moc are in its table)
   * - 36
     - Miller capacitors of 1.40 pF with stage 1 unchanged cut the crossover at slow_cold by a
       quarter, and the settling budget no longer closes.
     - erodes settling_error at slow_cold
     - Confirmed and reverted. The stage bench read 0.027 % FS at slow_cold with 1.40 pF against
       0.0047 % FS with 1.05 pF on the same circuit. The capacitors are 1.05 pF again.
     - stage at every corner
   * - 37
     - By a hand calculation the tail node sits at the tail's Vdsat (+7 mV square law, -55 mV
       EKV) at every corner, because the tail replica's resistor tracks Vdsat at zero margin.
     - erodes margin
     - Answered by simulation. The headroom bench, which reads Vds - Vdsat of BSIM4, gives the
       tail 36.9 mV or more at every crossing of make crossings (ss, 1.71 V, -20 C with res and cap
       low), so the resistor keeps its length.
     - headroom at every corner and crossing

Review of the parallel loop as drawn
------------------------------------

The stage after the parallel loop's repair (commit b829233) was run with the core extracted: the
loop bench with vy held instead of the output PMOS gates, the stage bench, and the ramp with vx2
held. Rows 38 to 40 came from those runs. A reading of the repair plan against the specification,
the netlists and the benches, with no simulation, added rows 41 to 45. Figures of the fixes are from
the extracted core at commit 20a95c2 (loop_parallel, stage and par_caps, one run a corner) unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - loop_parallel held the output PMOS gates through 1 F, but in phase 2 they float on Cls, and
       the Cgd of mop with 4.2 fF of drawn wiring from gpp to voutp feeds vout back into them.
       With vy held the drawn core read delta +0.13 to +0.19 over the corners while the bench
       printed -0.031, so parallel_delta passed falsely and C2' was centred on the wrong figure.
     - blocks the stretch row, erodes dc_gain; parallel_delta passed falsely
     - loop_parallel holds vy and lets the gates float, and prints A2 and the predicted vy slope
       delta/A2 at each level. The gate wiring was redrawn clear of vout (a vdd column between
       mop and the vout column, a vss column between vout and Cls, gp under vout in metal1
       beneath a vdd plate): 0.30 fF outside mop's transistor cell. Inside the kit's own cell the
       gate poly couples 4.37 fF to the drain contacts, which no routing reaches, so par_caps
       prints 4.67 fF from gpp to voutp in all. C2' was set again on the extracted core.
     - loop_parallel (own row parallel_delta), par_caps (gate_wiring_ff)
   * - 39
     - At slow_cold vy returned to vy_ref in phase 1 with a time constant of about 12.7 ns, and
       Cls stored the error: -21 mV of vy per volt of the previous residue.
     - blocks the stretch row at slow_cold, adds memory to the residue
     - The vy and gp resets are 5 and 4 times wider and open on p1e with vx2, at the sampling
       instant, because on p1 they took a signal-dependent charge from the bottom plates' edge.
       The vx2 reset is twice as wide. vy settles with 3.35 ns at slow_cold, and vy, gp and vx2
       keep at most 0.013 mV per volt of the previous residue at the end of phase 1.
     - stage at every corner (vy_reset_tau_ns, vy_reset_mv_per_v, gp_reset_mv_per_v,
       vx2_reset_mv_per_v)
   * - 40
     - loop_parallel read 0 and 0.4 V of differential output, half of the stage's 0.8 V, where
       mop has its least Vsd and A3 is lowest.
     - flatters delta at the crossings
     - Levels 0, 0.4 and 0.8 V, each printed, the worst taken.
     - loop_parallel at every corner and crossing
   * - 41
     - No C2' holds delta near the stretch row's 0.026 while A3 beta' spans a ratio of 1.21 over
       the corners, the crossings and the output levels.
     - blocks the stretch row and parallel_delta at the crossings
     - mop twice as wide (W 120 um) for Vsd room at 1.3 V and moc twice as wide (W 88 um) so the
       cascode keeps its gain at 0.5 V. Within a corner A3 beta' now moves by 3.5 to 5.5% over the
       levels, and over the three corners it spans 3.22 to 3.66 (ratio 1.14). The aim of 1.06
       was not reached. The attempts are in doc/failures.md.
     - loop_parallel (a3_beta_ratio) at every corner and crossing
   * - 42
     - The stretch budget did not close: each part could pass while vy_swing failed.
     - every part can pass while the row fails
     - stage_figures prints the four parts beside vy_swing (slope, code step, memory, misfit),
       and doc/datasheet.md holds them against the budget of 1.5 mV/V, 0.15 mV, 0.3 mV/V and
       1 mV, from a fit with one offset per code so that uneven code steps do not read as
       memory. vy_swing reads 3.20 mV at typical and 2.96 mV at slow_cold, and 12.98 mV at
       fast_hot, where the slope is -4.5 mV/V. The memory is met (at most 0.012 mV/V); the
       largest code step (0.81 to 1.62 mV) and the slope at slow_cold and fast_hot are not.
     - stage at every corner
   * - 43
     - delta/A2 at the worst level is not what the stage's fitted slope measures.
     - C2' centred on the bench could leave the stage off by the whole budget
     - C2' was set on the stage's measured slope (-0.87, +1.82 and -6.05 mV/V at typical,
       slow_cold and fast_hot), with loop_parallel's delta, A2 and delta/A2 at each level beside
       it in doc/datasheet.md.
     - stage and loop_parallel at every corner
   * - 44
     - An enhancement read as the difference of two worst chords at typical alone could pass
       falsely.
     - passes falsely, misleads the datasheet
     - The ramp runs its chords again with vx2 held on its operating point by a large capacitor,
       and prints the difference chord by chord. Own row rpge_enhancement holds the least
       difference at 20 dB or more at every corner.
     - ramp at every corner (own row rpge_enhancement)
   * - 45
     - Holding vy turns Cc into a load from vout to ground, so the phase margin of that opening
       alone describes neither the stage nor the parallel loop.
     - could flatter parallel_loop_pm
     - A3 beta', delta and A2 come from the vy-held opening at 1 kHz; parallel_loop_pm and the
       crossover are the worse of the two openings, and the deck names which.
     - loop_parallel at every corner
   * - 46
     - Five mismatch samples missed the capacitor-mismatch tail: thirty read 67.71 dB at fast_hot.
     - blocks sndr
     - Tri-level DAC: plate pairs sit on vcm between refp and refn.
     - sndr_spread, make sndr-spread
