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
     - stage bench, which converts 1 mV either side of each threshold and prints the largest
       residue step error (step_error_mv) at the trimmed code
   * - 4
     - One trim LSB of 0.17 fF on Cf is 0.068%, not 0.05%, so the range is lopsided and code 16
       is not the untrimmed setting.
     - degrades margin
     - About 0.124 fF of effective feedback a LSB through a bridge, with the bridge-node
       parasitic counted. The code is always found by measurement.
     - ramp bench and trim bench, which print the gain at codes 0, 16 and 31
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

The first cut departs from the architecture in three places. These changes have not had an
independent review yet.

* bias_gen delivers two 10 uA currents only. vy_ref, vcmi, vbn_out, vbp_out and the cascode gates
  are generated inside rpge_amp, next to the devices they replicate, and vy_ref is a 60 uA follower
  with 2 pF of decoupling.
* cmfb is a reset-type switched-capacitor sense without refresh capacitors, because the outputs
  are held at vcm in phase 1. Its state is then defined every cycle, which the refresh type did not
  achieve within the stage bench.
* The output push PMOS is L 0.5 um instead of about 0.35 um, to keep the effective DC gain above
  90 dB at fast_hot.
