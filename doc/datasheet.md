# pelmdac datasheet

pelmdac is the first stage of a 12-bit, 10 MS/s pipeline ADC for an image-sensor readout chip on
SKY130 (sky130A, 1.8 V devices). It samples a 1.6 Vppd differential input, resolves 2.5 bits with
six comparators, and amplifies the residue by 4 in a flip-around MDAC. The amplifier uses
replicated parallel gain enhancement (RPGE): a small switched-capacitor loop of gain 5 runs beside
the main gain-4 loop and drives the output NMOS, so the first stage's output barely moves and the
first stage can be double-cascoded within the 1.8 V supply ("Parallel Gain Enhancement Technique
for Switched-Capacitor Circuits", section II).

The residue is Vres = 4 Vin - D VR, with D = (comparators high) - 3 and VR = refp - refn.

Each side has six DAC plates in three pairs. In phase 2 plates k and 7 - k follow comparators k - 1
and 6 - k together: both high put the pair on refp, both low on refn, and one of each on vcm (the n
side is mirrored). A code D moves |D| pairs off vcm, and every pattern of t, bubbles included, adds
exactly (comparators high) - 3. A pair left on vcm adds none of its capacitor mismatch to the
residue, and each code step carries the mismatch of one pair.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) and ground |
| vinp, vinn | analog in | differential input, 0.9 V common mode, 1.6 Vppd full scale |
| voutp, voutn | analog out | residue, valid at the end of p2 |
| refp, refn | analog in | references, 1.3 V and 0.5 V |
| vcm | analog in | output common mode, 0.9 V |
| p1, p1e, p2 | digital in | non-overlapping clocks; p1e falls 0.5 ns before p1 and is the sampling instant |
| trim0 to trim4 | digital in | static gain trim code, 16 is untrimmed, each LSB lowers the gain by about 0.05% |
| t0 to t5 | digital out | latched comparator decisions, thresholds -5, -3, -1, +1, +3, +5 VR/8 |

The stage logic (rtl/pelmdac_logic.sv) is a separate synthesised block beside the macro.

| pin | direction | function |
|---|---|---|
| p1 | in | clock, the macro's p1 |
| rst_n | in | asynchronous reset, active low |
| t[5:0] | in | the macro's t0 to t5 |
| d[2:0] | out | stage code D + 3 (0 to 6), registered on the rising edge of p1 |
| valid | out | high from the second p1 edge after reset is released |

Each level of the thermometer is corrected to the majority of itself and its two neighbours (a one
below t0, a zero above t5), so a single bubble moves the code by at most one, and d is the number of
corrected levels set. d and valid clear at once when rst_n falls. d keeps its reset value until
valid rises, because the first p1 edge after reset can come before any comparator has decided.
The first conversion after the clocks start begins with the summing nodes, top plates and outputs at
unknown levels, and its residue is not valid. rst_n must therefore be released only after the clocks
have run for at least one period, so that valid never marks the code of that conversion.

## Timing at 10 MS/s

| time (ns) | event |
|---|---|
| 0 | p1 and p1e rise: bottom plates on vin, top plates on vcmi, every amplifier node on its reset level; the logic registers the previous conversion's t as d |
| 47.5 | p1e falls: sampling instant, comparators decide; the top plates and the resets of vx2, vy and the output PMOS gates open |
| 48 | p1 falls |
| 49 | p2 rises: DAC plate pairs to refp, refn or vcm, Cf and C2' to the outputs |
| 97 | p2 falls: end of the amplify phase |

## Performance

Every figure below is the worst over the corners and mismatch samples that its row names, from the
`signoff run` that `.ci/run` made on a clean clone of commit a86ceda (started 2026-12-22, 2480 s). "Extracted
core" means rpge_amp from its layout's extraction (capacitance only) with every other cell from its
schematic.

| row | limit | figure | worst at | source |
|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0022 % FS | typical (0.0003 at slow_cold, 0.0021 at fast_hot) | extracted core |
| gain_error_trimmed | at most 0.1 % | 0.032 % | typical sample 1, 5 samples a corner | extracted core |
| gain_error_untrimmed (printed) | none | 0.111 % | fast_hot sample 4 | extracted core |
| dc_gain | at least 90 dB | 111.7 dB | fast_hot (131.4 at typical, 132.6 at slow_cold) | extracted core |
| main_loop_pm | at least 55 deg | 68.6 deg | fast_hot (71.4 at typical, 73.7 at slow_cold) | extracted core |
| parallel_loop_pm | at least 45 deg | 102.9 deg | slow_cold, gates held | extracted core |
| cmfb_loop_pm | at least 45 deg | 61.8 deg | fast_hot | extracted core |
| bias_startup | at most 10 us | 2.17 us | slow_cold | extracted core |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | schematic |
| power | at most 2.5 mW | 2.04 mW | typical | extracted core |
| function_typical | at most 1 LSB | 0.13 LSB | typical | extracted core |
| function_corners | at most 2 LSB | 0.48 LSB | fast_hot | extracted core |
| vy_swing (stretch) | at most 5 mV | 12.99 mV, missed | fast_hot (3.24 at typical, 2.15 at slow_cold) | extracted core |
| sndr | at least 68 dB | 68.27 dB | fast_hot sample 5 (68.46 at typical, up to 69.29 at slow_cold) | model |
| model_agreement | at most 0.03 % | 0.0067 % | typical (model 4.0007, transistors 4.0005) | model and extracted core |
| logic_failures | 0 | 0 | | logic in Icarus |
| logic_unknowns | 0 | 0 | | logic in Icarus |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 4.83, 4.90 ns | | routed logic |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.86, 0.22 ns | | routed logic |
| flow_violations | 0 | 0 | | routed logic |
| dc_gain_fast_hot_1v71 (own row) | at least 90 dB | 99.9 dB | fast_hot at 1.71 V | extracted core |
| parallel_delta (own row) | magnitude at most 0.1 | 0.083 | slow_cold (0.043 at typical, 0.068 at fast_hot) | extracted core |
| rpge_enhancement (own row) | at least 20 dB | 21.5 dB | fast_hot (31.1 at typical, 27.4 at slow_cold) | extracted core |
| sndr_typical (own row) | at least 68 dB | 68.46 dB | typical sample 3, on the sndr row's runs | model |
| sndr_margin (own row) | at least 69.5 dB | 68.27 dB, not met | fast_hot sample 5, on the sndr row's runs | model |
| sndr_spread (own row) | at least 68 dB | 68.19 dB | fast_hot sample 9 of 16 (68.33 at typical sample 11) | model |

Every stage-1 and output device stays saturated at +0.8 and -0.8 V of residue at the end of phase
2. The headroom bench (benches/headroom.sp, schematic) reads a least Vds - Vdsat of 30.2 to 53.5 mV
at the seven crossings (make crossings at commit 20a95c2, doc/crossings.md) and 50.3 mV at
fast_hot (commit db4f164, the wider output stage before the resets and the array were changed).
vy_ref is the buffered midpoint of an NMOS-floor and a PMOS-ceiling replica of the stack, so it
carries no PMOS threshold, and the NMOS cascode gates and the tail replica come from res_high_po
drops that follow the NMOS Vdsat.

The main loop crosses over at 24.3 MHz at slow_cold, below the 40 MHz that "pelmdac architecture"
(section Budgets) planned for settling, because the Miller capacitors were raised to 1.05 pF to
lower the amplifier's noise. The settling error still stays 23 times under its limit at typical
and fast_hot. The stage draws 2.04 mW at typical and 3.03 mW at fast_hot.

![residue against input for the stage bench's conversions](stage_transfer.png)

![residue, first-stage output and the settling of the full-scale step at slow_cold](stage_transient.png)

![main loop gain and phase at slow_cold and fast_hot](loop_main.png)

![spectrum of the model's sine at fast_hot, sample 5](model_spectrum.png)

The plots are made by `make plots` (tools/plot_datasheet.py, tools/plot_loop.py,
tools/plot_spectrum.py). The ones above were drawn from the stage, loop_main and model_sndr runs
that `make plots` made at commit a86ceda.

## Parallel loop

Each side's parallel array samples the input on six DAC units, C2' and an input-only unit, and feeds
back to the output through C2' alone. The pull NMOS mon is cascoded (moc), so its Cgd no longer
couples the parallel summing node vx2 to the output, and the whole feedback capacitance of vx2 is C2'
plus about 0.4 fF of wiring and cascode. Each DAC unit is G_p/8 of that capacitance, so the parallel
loop's target is G_p/4 times the main loop's at every code. The main loop's static error is then
the plain two-stage error times

    delta = 1 - A3 beta' (G_p/4 - 1)

where A3 is the gain from vx2 to the output and beta' the parallel feedback factor ("pelmdac
architecture", section RPGE loop), and the first-stage output vy moves by about delta/A2 per volt
of residue, A2 being the gain from vy to the output with vx2 held.

In phase 2 the output PMOS gates float on Cls. A3 is therefore read with vy held and the gates
floating, as the stage runs them: any capacitance from a gate to its output feeds the output back
into the gate and adds gm of mop times the capacitive division to the output conductance. The wiring
from gpp to voutp is 0.30 fF, and the kit's transistor cell of mop adds 4.37 fF between its gate
poly and its drain contacts (par_caps prints 4.67 fF in all). That coupling lowers A3 by a fixed
ratio of gm of mop to gm of mon, which helps to hold A3 over the corners.

benches/loop_parallel.sp converts its loop gain, read at the C2' break, into A3 beta' with C2' and
the remaining vx2-to-output capacitance read in the same deck, at 0, 0.4 and 0.8 V of differential
output. mop is 120 um wide for Vsd room at the 1.3 V end of the swing, and moc 88 um wide so the
cascode keeps its gain at the 0.5 V end. Within a corner A3 beta' then moves by 3.5 to 5.5% over the
three levels. Over the three corners it spans 3.22 to 3.66, a ratio of 1.14, so delta still moves by
about 0.13 from slow_cold to fast_hot. G_p is 5.16 to 5.18. C2' (2.72 by 11.85 um) was set on the
stage's measured vy slope, as the next table shows, and the DAC units (4.60 um squares) with the
input-only plate (2.72 by 3.35 um) keep each unit at G_p/8 of the feedback capacitance, within 0.3%.

| corner | level (V) | A3 beta' | delta | A2 | predicted vy slope, -delta/A2 (mV/V) |
|---|---|---|---|---|---|
| typical | 0 / 0.4 / 0.8 | 3.556 / 3.537 / 3.429 | -0.043 / -0.037 / -0.004 | 13.1 / 13.0 / 12.6 | +3.3 / +2.9 / +0.3 |
| slow_cold | 0 / 0.4 / 0.8 | 3.665 / 3.647 / 3.539 | -0.083 / -0.077 / -0.044 | 14.6 / 14.5 / 14.1 | +5.7 / +5.3 / +3.2 |
| fast_hot | 0 / 0.4 / 0.8 | 3.396 / 3.371 / 3.220 | +0.011 / +0.019 / +0.068 | 11.4 / 11.3 / 10.8 | -1.0 / -1.7 / -6.3 |

The figures are from loop_parallel on the extracted core at commit 20a95c2, one run a corner. Own
row parallel_delta holds |delta| at or under 0.1 over the three levels at every corner. The phase
margin of the parallel loop is the worse of two openings, the gates held and vy held, and the gates
held set it at 0 V at every corner (102.9 to 104.2 deg).

### Enhancement

The ramp bench (benches/ramp.sp) runs its chords twice, the second time with vx2 held on its
operating point by a large capacitor, and the own row rpge_enhancement takes the least difference
of the amplifier gain chord by chord. The chords in codes -2 to +2 span -0.2 to +0.2 V of residue,
those in codes -3 and +3 span 0.4 to 0.8 V in magnitude, so the table sets each against
-20 log|delta| of loop_parallel at the matching levels.

| corner | codes -2 to +2: least difference (dB) | -20 log\|delta\| at 0 V (dB) | codes -3 and +3: least difference (dB) | -20 log\|delta\| at 0.4 / 0.8 V (dB) |
|---|---|---|---|---|
| typical | 52.7 (bound) | 27.3 | 31.1 | 28.6 / 48.2 |
| slow_cold | 27.4 | 21.7 | 39.8 (bound) | 22.2 / 27.0 |
| fast_hot | 25.5 | 38.9 | 21.5 | 34.3 / 23.3 |

The figures are from the CI run of commit a86ceda (ramp and loop_parallel, extracted core).
"bound" marks a chord whose vx step is so small with the parallel loop working that the deck's read
error moves its gain by more than 0.5 dB, so the lower bound of the gain is taken. With vx2 held the
ramp reads 100.3, 105.0 and 90.1 dB at typical, slow_cold and fast_hot, the plain two-stage gain.
The least enhancement is close to the loop bench's where |delta| is largest (fast_hot at 0.8 V, 21.5
against 23.3 dB). Elsewhere the two differ by up to 27 dB in either direction (codes -2 to +2 read
52.7 dB at typical against 27.3 dB, and 25.5 dB at fast_hot against 38.9 dB). The small-signal
delta at three output levels is not the static error over a chord's span, and this difference was
not traced.

### First-stage output

vy_swing, the stretch row of 5 mV, is the peak-to-peak of the settled differential vy over the stage
bench's 16 conversions. tools/stage_figures.py fits vy with one offset per code, the residue, the
residue's cube and the previous conversion's residue, and prints the parts of the budget of the
design review (row 42) beside it: the slope, the largest step between the offsets of two adjacent
codes, the memory and the misfit. It also prints the phase-1 time constant of vy and the error that
vy, gp and vx2 keep at the end of phase 1 per volt of the previous residue.

| corner | vy_swing (mV) | slope (mV/V) | largest code step (mV) | memory (mV/V) | cubic (mV/V3) | misfit rms (mV) | vy's phase-1 time constant (ns) | largest phase-1 error (mV/V) |
|---|---|---|---|---|---|---|---|---|
| budget | 5 | 1.5 | 0.15 | 0.3 | | 1 | 4.7 | |
| typical | 3.20 | +0.26 | 1.15 | +0.006 | -2.2 | 0.005 | 1.89 | 0.005 (vx2) |
| slow_cold | 2.96 | +2.92 | 0.81 | +0.012 | -2.2 | 0.008 | 3.35 | 0.013 (vx2) |
| fast_hot | 12.98 | -4.55 | 1.62 | -0.005 | -2.9 | 0.009 | 1.35 | 0.005 (vx2) |

The figures are from the stage bench on the extracted core at commit 20a95c2, one run a corner.
The slope's part of the budget, 1.5 mV/V, asks |delta| of at most 1.5 mV/V times each corner's
least A2: 0.019 at typical (A2 12.6), 0.021 at slow_cold (14.1) and 0.016 at fast_hot (10.8),
against the 0.043, 0.083 and 0.068 that loop_parallel reads. vy_swing meets the stretch row at typical and slow_cold and misses it at fast_hot, where A3 is
lowest and the slope dominates. The memory is met at every corner. The code steps miss their part
of the budget at every corner: the offsets of codes -3 to +3 at typical are +0.70, +0.49, +0.61,
+1.19, +1.54, +0.48 and -0.67 mV, bowed rather than even, which follows the unequal wiring of the
drawn DAC units to vx2. The offsets of codes -3 and +3 rest on three conversions each, so the outer
steps depend on the fitted cube. The simpler fit with one term a code, which the script also prints
(vy_code_mv, vy_memory_mv_per_v), takes the bowed steps up as a memory of +0.87 to +1.34 mV/V.

## Model

model/pelmdac_model.sv is a real-number SystemVerilog model of the stage with the macro's pins
(trim and t as vectors), which can replace the transistors in a system simulation. It reads one
parameter file, named by `+pelmdac_params=FILE`, and stops with an error if the file or any
parameter is missing. Its noise uses `+pelmdac_seed=N`. Every noise value is drawn in each
conversion whether its effect is on or not, so records of one seed carry the same noise. The
following switches turn effects off:

| plusarg | turns off |
|---|---|
| `+pelmdac_noiseless` | kT/C and the amplifier's noise |
| `+pelmdac_linear` | the tracking error and the gain's droop over the output range |
| `+pelmdac_no_ktc` | kT/C |
| `+pelmdac_no_amp_noise` | the amplifier's noise |
| `+pelmdac_no_tracking` | the tracking error |
| `+pelmdac_no_droop` | the gain's droop over the output range |

| effect | model | parameters from |
|---|---|---|
| sampling | input at the fall of p1e, less the input switches' tracking error | benches/track.sp |
| tracking error | a delay that moves with the signal, (a1 v + a2 v^2) dv/dt, fitted to the second and third harmonics of a 1 MHz, 1.6 Vppd sine | benches/track.sp |
| kT/C | Gaussian, kT over the capacitance that samples the input, each side | the capacitance table, the corner's temperature |
| comparators | thresholds (2k - 5) VR/8 plus each comparator's trip-point offset | benches/model_comparators.sp (bisection of all six with the ladder) |
| residue | charge moved in phase 2 onto the summing node x and the trim bridge node of each side, by every plate's coupling to both, with each DAC pair on refp, refn or vcm by its two comparators and the trim bits at the pin code | benches/model_caps.sp (ac couplings of mdac_array with sw_trim and sw_top) |
| finite gain | residue divided by 1 + 1/(A beta), A interpolated at the output level | A from benches/model_chords.sp (three chords), beta from benches/loop_main.sp |
| settling | slewing at the measured rate, then the closed-loop time constant 1/(2 pi fc), from zero at the rise of p2 | slew from benches/model_chords.sp, fc from benches/loop_main.sp |
| amplifier noise | Gaussian, the integrated differential output noise of the phase-2 network | benches/model_noise.sp |

The amplifier's noise is an estimate. ngspice has no periodic noise analysis, so the phase-2
network is held at its settled state and its output noise is integrated from 2.4 kHz (the lowest bin
of the 4096-sample record) to 10 GHz.
The model has no comparator noise, no charge injection and no reference settling.

tools/model_bench.py runs every block deck at the corner and mismatch sample that signoff gives it,
writes the parameter file, and runs the model in Icarus. For model_sndr it searches the trim code on
the model at 1.8 V and 27 C as the trim bench does, from the model's gain at codes 16, 0 and 31 and a
confirming run. The capacitance table, the chords and the amplifier's input capacitance are simulated
again at those conditions (at typical, which is at those conditions, the corner's runs serve); the
bandwidth, noise, comparators and tracking stay at the corner. A coherent sine of 409 cycles in 4096 samples (998.5 kHz,
-0.5 dBFS) then runs through the model and an ideal back end, which quantises the residue to 12 bits
overall and rebuilds the input with the stage code. tools/sndr.py measures the record. The bench then
runs the same sine again with some effects off and prints the budget below. For model_agree the model takes
every parameter from the same block decks at typical, the amplifier's gain from
benches/model_chords.sp, and its residue gain on the ramp's staircase at code 16 in 300 ns
conversions is compared with the transistors' on the same staircase (benches/ramp_stimulus.spice and
benches/ramp_measure.spice, as ramp.sp reads it).

| figure | record |
|---|---|
| `sndr_noise_only_db` | kT/C and amplifier noise (`+pelmdac_linear`) |
| `sndr_distortion_only_db` | tracking error and gain droop (`+pelmdac_noiseless`) |
| `sndr_quantization_only_db` | neither (both switches) |
| `sndr_ktc_only_db` | kT/C alone |
| `sndr_amp_noise_only_db` | the amplifier's noise alone |
| `sndr_tracking_only_db` | the tracking error alone |
| `sndr_droop_only_db` | the gain droop alone |
| `error_quantization_uv` | rms error of the quantisation-only record at the stage input |
| `error_ktc_uv`, `error_amp_noise_uv`, `error_tracking_uv`, `error_droop_uv` | rms error that each effect adds at the stage input, from the mean-square error of its record less that of the quantisation-only record |
| `error_total_uv` | rms error of the full record |

Every record contains the back end's 12-bit quantisation and the static errors of the sample
(capacitor mismatch, the trimmed gain, comparator offsets). The error powers add within the scatter of
one record, so the effects can be compared in uV and their sum checked against `error_total_uv`. At
-0.5 dBFS, 69.5 dB of SNDR allows 179 uV at the input in all and 68 dB allows 213 uV. The extra
records cost only the model's run (a few seconds each).

benches/model_chords.sp runs the multiplying DAC (pelmdac_mdac in spice/pelmdac.spice) without the
sub-ADC: the bench sets each conversion's thermometer code through 100 ohm with 200 ps edges, in
phase 1, where the DAC switches ignore it. The comparators' clock load on p1e is then absent.

The model's figures in the CI run of commit a86ceda, over the five samples of each corner:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR (dB) | 68.46 to 68.60 | 69.11 to 69.29 | 68.27 to 68.44 |
| SNDR with noise only (dB) | 69.26 to 69.52 | 69.91 to 70.36 | 68.41 to 68.72 |
| SNDR with distortion only (dB) | 71.08 to 71.45 | 71.28 to 71.86 | 72.32 to 72.90 |
| amplifier output noise, differential (uV) | 379 to 382 | 338 to 342 | 436 to 438 |
| trim code chosen on the model | 15 to 16 | 13 to 15 | 17 to 18 |

The noise budget as run, in uV rms at the stage input (the records of the same samples):

| error | typical | slow_cold | fast_hot |
|---|---|---|---|
| quantisation and static errors | 115 to 121 | 113 to 124 | 114 to 123 |
| kT/C | 97 to 103 | 79 to 86 | 114 to 118 |
| amplifier noise | 90 to 96 | 83 to 87 | 107 to 112 |
| tracking of the input switches | 85 to 87 | 72 to 78 | 37 to 41 |
| gain droop over the output range | 0 to 0.2 | 0 to 8 | 0 to 3 |
| total | 198 to 202 | 183 to 187 | 202 to 206 |

At -0.5 dBFS the sndr limit of 68 dB allows 213 uV in all, and 69.5 dB (own row sndr_margin)
179 uV. Quantisation with the static errors and kT/C alone take about 155 uV at typical and 167 uV
at fast_hot, and the tracking error of the bootstrap-free input switches another 85 uV at typical,
so even a noiseless amplifier would read about 69.5 dB at typical. The amplifier's noise is about
twice the 50 uV that the plan's budget allowed ("pelmdac architecture", section Budgets). In the
.noise breakdown of the circuit before the output cascode (doc/failures.md) the input pair gave 62%
of it, the output NMOS 15% and the stage-1 loads 10%; it was not broken down again. Wider input pairs and Miller
capacitors of 1.40 pF, tried on the schematic, gained at most 0.2 dB and cost the settling at
slow_cold (doc/failures.md, section Amplifier core), so the sndr row keeps 0.27 dB of margin and
sndr_margin stands in signoff/pending.

### SNDR over mismatch

`make sndr-spread` runs model_sndr at mismatch samples 1 to 30 of every corner and tables them in
doc/sndr_spread.md. The run of commit 93d4a04, in SNDR from the model:

| corner | least (dB) | at sample | median (dB) | median static error (uV) | largest static error (uV) |
|---|---|---|---|---|---|
| typical | 68.328 | 11 | 68.582 | 29 | 56 |
| slow_cold | 68.673 | 9 | 69.279 | 31 | 73 |
| fast_hot | 68.136 | 25 | 68.434 | 33 | 53 |

The static error is the quantisation-only record's rms error less 112.8 uV of 12-bit quantisation,
in power. It comes from the DAC's capacitor mismatch and the gain left after trim. The own
row sndr_spread holds 68 dB over samples 1 to 16 at typical and fast_hot in sign-off.

## Logic and its routed block

rtl/pelmdac_logic.sv is tested in Icarus by tb/run_logic.sh. tb/pelmdac_logic_tb.sv checks every
one of the 64 thermometer patterns against the table in tests/cases, single bubbles, reset in
mid-stream, and 90 conversions of the model over the full range and around each trip point.
tb/pelmdac_reset_tb.sv counts every unknown output after reset, with the clock, reset and t
unknown or changing. flow/run.sh takes the logic through the stock OpenROAD flow on sky130hd with
a 100 ns clock on p1, CORNERS = slow fast (ss 100 C 1.60 V and ff -40 C 1.95 V Liberty of the
kit) and a 5% derate, then times the routed block at each corner alone in OpenSTA.

The logic bench reported no failure over 1,423 checks and no unknown output after reset. The routed
block has 0 routing violations, and setup and hold slack of 4.83 and 0.86 ns at the slow corner and
4.90 and 0.22 ns at the fast corner (CI run of commit a86ceda, the same as in the runs of commits 811b4d5 and 3c64d57). Setup is set by the 5 ns bound on the
release of rst_n; the paths from t have about 46 ns of slack.

## Views

| view | source | built by | built file |
|---|---|---|---|
| leaf schematics | xschem/*.sch | `make netlists` | build/xschem/*.spice |
| stage netlist | spice/pelmdac.spice (hand-written: pelmdac_mdac, the residue path, and pelmdac, which adds the clock buffer and the sub-ADC) | | |
| core layout | layout/rpge_amp.tcl (Magic) | `make layout` | build/layout/rpge_amp.gds |
| core extraction | the core layout | `signoff run signoff/rpge_amp.toml` | the extracted netlist in signoff's run folder, capacitance only |
| real-number model | model/pelmdac_model.sv | `make model` | build/model/CORNER.params, one parameter file a corner |
| stage logic | rtl/pelmdac_logic.sv | `make logic` runs its testbenches | build/logic |
| routed logic | flow/ (stock OpenROAD flow, sky130hd) | `make flow` | build/flow/results/sky130hd/pelmdac_logic/base (6_final.gds, 6_final.v, 6_final.spef) |

No GDS, waveform or extraction is kept in the repository. The plots in this datasheet are made by
`make plots`, which reruns the benches they show.

## Blocks

| cell | content |
|---|---|
| rpge_amp | drawn core: double-cascoded telescopic first stage, push-pull second stage through level-shift capacitors Cls with a cascoded pull NMOS, Miller capacitors with nulling resistors, the resets of vy, the output PMOS gates and vx2, and the parallel capacitor array |
| amp_bias | the amplifier's bias branches beside the core, all fed forward from iamp: vcmi, vbn_out, vbp_out, vbn_casc, the cascode gates (the PMOS ones referenced to vy_ref, the NMOS ones and the tail replica from res_high_po drops that follow the NMOS Vdsat), the CMFB's PMOS diode, and vy_ref, the buffered midpoint of an NMOS-floor and a PMOS-ceiling replica of the stage-1 stack |
| cmfb | reset-type switched-capacitor common-mode sense (reset to the bias level in p1 while the outputs sit at vcm) and a cascoded NMOS transconductor whose current sets, through a PMOS diode in amp_bias, the gates of a quarter of the stage-1 loads |
| bias_gen | constant-gm reference with res_high_po and start-up, two 10 uA outputs |
| comparator | strong-arm latch with two input pairs and a NAND SR latch |
| ladder | 16 res_high_po segments from refp to refn |
| clkbuf | true and complement drivers for p1, p1e and p2 |
| mdac_array | 6 Cu of 125 fF, Cf of 2 Cu with its 2 fF slice, bridged 5-bit trim bank, one instance per unit |
| sw_dac, sw_fb, sw_top, sw_trim | lvt transmission gates at L 0.35 um; sw_dac decodes its pair's two comparators into refp, refn or vcm, gated by p2 |

## Trim

`make trim` at commit 811b4d5 (benches/ramp_codes.sp, extracted core) measured a residue gain of
4.03268 at code 0, 4.00052 at code 16 and 3.97083 at code 31 at typical, so one LSB is about 0.050% of gain and code 16
is written to trim/typical.spice. The trim bench of sign-off finds each sample's own code at 1.8 V and 27 C and
chose codes 14 to 19 over the 15 samples of the CI run of commit a86ceda. On the model the same
search chose codes 13 to 18 (section Model).

## Switches

Worst on-resistance over 0.5 to 1.3 V (references at their own level), in ohms, from `make reports`
(benches/ron.sp) at commit e6f0fc5, typical / slow_cold / fast_hot:

| path | on-resistance (ohm) |
|---|---|
| sw_dac and sw_fb, b to vin | 54 / 95 / 43 |
| sw_dac, b to refp | 138 / 146 / 135 |
| sw_dac, b to refn | 139 / 139 / 146 |
| sw_dac, b to vcm (ron bench at commit 93d4a04) | 80 / 145 / 63 |
| sw_fb, b to vout | 175 / 303 / 140 |
| sw_top, after its resize to 20/30 um (ron bench at commit 7a77307) | 261 / 424 / 211 |
| sw_trim, bit to vout or vcm | 1456 / 2618 / 1136 |
| sw_trim, bridge reset | 3126 / 5558 / 2409 |

The input switches track a 1 MHz, 1.6 Vppd sine from 50 ohm with a third harmonic of -74.7, -76.7
and -82.2 dBc and a delay of about 340 to 380 ps (benches/track.sp, same run). Most of the harmonic
comes from the nonlinear channel capacitance of the switches against the source resistance, and it
exceeds the -78 dBc of the SNDR budget ("pelmdac architecture", section Budgets) at typical and slow_cold. Smaller switches lower it at typical
but not at slow_cold, where the 100 ohm on-resistance rule already binds.

## Devices

Device figures at gm/Id of 15 and |Vds| of 0.9 V, W 4 um, from `make char` (benches/devices.sp),
given as typical / slow_cold / fast_hot, run at commit 41c4680. They replace the planning values of "pelmdac architecture" (section Budgets).

| device | L (um) | Vt (mV) | Vgs (mV) | Vdsat (mV) | gm/gds |
|---|---|---|---|---|---|
| nfet_01v8 | 0.35 | 641 / 701 / 572 | 727 / 787 / 656 | 103 / 98 / 105 | 89 / 92 / 86 |
| nfet_01v8 | 0.5 | 629 / 689 / 559 | 713 / 775 / 639 | 104 / 100 / 106 | 136 / 146 / 124 |
| nfet_01v8 | 1.0 | 594 / 652 / 528 | 682 / 741 / 612 | 108 / 105 / 108 | 171 / 170 / 169 |
| nfet_01v8_lvt | 0.35 | 537 / 603 / 461 | 624 / 689 / 547 | 105 / 100 / 108 | 74 / 74 / 72 |
| nfet_01v8_lvt | 0.5 | 518 / 583 / 444 | 608 / 672 / 533 | 108 / 103 / 111 | 92 / 90 / 92 |
| nfet_01v8_lvt | 1.0 | 485 / 547 / 412 | 569 / 634 / 494 | 104 / 100 / 106 | 92 / 91 / 92 |
| pfet_01v8 | 0.35 | 952 / 1052 / 832 | 978 / 1123 / 687 | 96 / 109 / 62 | 71 / 76 / 60 |
| pfet_01v8 | 0.5 | 976 / 1071 / 863 | 1015 / 1147 / 797 | 100 / 111 / 74 | 134 / 141 / 125 |
| pfet_01v8 | 1.0 | 1014 / 1098 / 913 | 1053 / 1175 / 861 | 100 / 111 / 77 | 481 / 491 / 453 |
| pfet_01v8_lvt | 0.35 | 320 / 530 / 87 | 273 / 509 / 11 | 62 / 61 / 65 | 18 / 18 / 18 |
| pfet_01v8_lvt | 0.5 | 400 / 602 / 175 | 377 / 610 / 121 | 68 / 71 / 69 | 26 / 26 / 25 |
| pfet_01v8_lvt | 1.0 | 442 / 631 / 231 | 462 / 680 / 221 | 80 / 85 / 76 | 62 / 67 / 59 |

Note that the planning values were close for nfet_01v8 (0.5 V at typical, 0.65 V at
slow_cold against 0.63 and 0.69 V here at L 0.5) and for pfet_01v8 (1.0 and 1.1 V). pfet_01v8_lvt
at fast_hot has a threshold under 0.2 V and is in moderate inversion at zero Vgs, so an lvt PMOS
switch that is off at fast_hot leaks, and lvt PMOS mirrors lose headroom margin there.

## Layout

The core rpge_amp is drawn by layout/rpge_amp.tcl with the kit's device generators and measures
97.64 by 93.86 um (9164 um2, `signoff run signoff/rpge_amp.toml` at commit 20a95c2). The input pair
is a common-centroid row with dummies, and the cascodes and loads are interdigitated or
common-centroid. Each side's parallel array has two columns of three DAC units (4.60 by 4.60 um)
either side of a centre column that holds C2' (2.72 by 11.85 um), the input-only unit above it
(2.72 by 3.35 um) and a dummy below it (2.72 by 3.00 um). C2' is centred on the centroid of the six
DAC units, and a ring of dummies on vss surrounds the array. The top plates face the summing node
and are joined on metal4 above the columns, and vx2 leaves through a gap in the ring, so the
extracted wiring capacitance from vx2 to vout is 0.08 fF a side. The input-only unit is as tall as
the MIM spacing rules allow between C2' and the ring (capm.2b and capm.11).

The push PMOS mop (W 120 um, L 0.5 um, eight fingers) sits beside the reset row, its gate bar at
the bottom and its drains strapped above the fingers, clear of the poly. The vout column rises
between a vdd column on mop's side and a vss column on Cls's side, and gp passes under it in metal1
beneath a vdd plate, so the wiring from gp to vout is 0.30 fF a side. The output NMOS mon and its
cascode moc (W 88 um, L 0.35 um, sixteen fingers) share one substrate tap row, with the cascode on
the side away from the vx2 line. The cascode gates run on a metal4 line across the core to the
vbn_casc pin. The resets of vy (n W 5, p W 10 um), gp (n W 4, p W 8 um) and vx2 (n W 2, p W 4 um)
sit in one row across the clock and bias bus, each placed from its own unit size, with an n tap
along the PMOS devices for the latch-up rule. Cls, Cc, Rz, the output devices and the resets are
mirrored about the pair's axis. Cc is 18.52 by 27.78 um (1.05 pF). No metal runs under a MIM
capacitor. Every other cell is simulated from its schematic. The couplings above are from the
extraction of commit 20a95c2 (par_caps at typical), where each DAC unit is about 1.0015 times G_p/8
of the feedback capacitance.

![layout of the drawn core](rpge_amp_layout.png)

The picture is written by tools/plot_layout.py from build/layout/rpge_amp.gds.
