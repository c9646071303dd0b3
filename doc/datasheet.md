# pelmdac datasheet

pelmdac is the first stage of a 12-bit, 10 MS/s pipeline ADC for an image-sensor readout chip on
SKY130 (sky130A, 1.8 V devices). It samples a 1.6 Vppd differential input, resolves 2.5 bits with
six comparators, and amplifies the residue by 4 in a flip-around MDAC. The amplifier uses
replicated parallel gain enhancement (RPGE): a small switched-capacitor loop of gain 5 runs beside
the main gain-4 loop and drives the output NMOS, so the first stage's output barely moves and the
first stage can be double-cascoded within the 1.8 V supply ("Parallel Gain Enhancement Technique
for Switched-Capacitor Circuits", section II).

The residue is Vres = 4 Vin - D VR, with D = (comparators high) - 3 and VR = refp - refn.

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

## Timing at 10 MS/s

| time (ns) | event |
|---|---|
| 0 | p1 and p1e rise: bottom plates on vin, top plates on vcmi, every amplifier node on its reset level; the logic registers the previous conversion's t as d |
| 47.5 | p1e falls: sampling instant, comparators decide |
| 48 | p1 falls |
| 49 | p2 rises: DAC plates to refp or refn, Cf and C2' to the outputs |
| 97 | p2 falls: end of the amplify phase |

## Performance

Every figure below is the worst over the corners and mismatch samples that its row names, from the
`signoff run` that `.ci/run` made on a clean clone of commit 3c64d57 (2026-12-21, 2027 s). "Extracted
core" means rpge_amp from its layout's extraction (capacitance only) with every other cell from its
schematic.

| row | limit | figure | worst at | source |
|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0033 % FS | fast_hot (0.0016 at slow_cold) | extracted core |
| gain_error_trimmed | at most 0.1 % | 0.029 % | typical and slow_cold, 5 samples a corner | extracted core |
| gain_error_untrimmed (printed) | none | 0.103 % | fast_hot | extracted core |
| dc_gain | at least 90 dB | 91.8 dB | fast_hot (105.7 at typical; 110.8 at slow_cold, the ramp deck's lower bound) | extracted core |
| main_loop_pm | at least 55 deg | 70.2 deg | fast_hot | extracted core |
| parallel_loop_pm | at least 45 deg | 113.8 deg | slow_cold | extracted core |
| cmfb_loop_pm | at least 45 deg | 66.4 deg | fast_hot | extracted core |
| bias_startup | at most 10 us | 2.14 us | slow_cold | extracted core |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | schematic |
| power | at most 2.5 mW | 1.94 mW | typical | extracted core |
| function_typical | at most 1 LSB | 0.22 LSB | typical | extracted core |
| function_corners | at most 2 LSB | 0.48 LSB | fast_hot | extracted core |
| vy_swing (stretch) | at most 5 mV | 142.4 mV | fast_hot | extracted core |
| sndr | at least 68 dB | 68.28 dB | typical sample 5 (68.34 at fast_hot, 68.95 at slow_cold) | model |
| model_agreement | at most 0.03 % | 0.0040 % | typical (model 4.000652, transistors 4.000490) | model and extracted core |
| logic_failures | 0 | 0 | | logic in Icarus |
| logic_unknowns | 0 | 0 | | logic in Icarus |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 4.83, 4.90 ns | | routed logic |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.86, 0.22 ns | | routed logic |
| flow_violations | 0 | 0 | | routed logic |
| dc_gain_fast_hot_1v71 (own row) | at least 90 dB | 81.5 dB | fast_hot at 1.71 V | extracted core, not met |
| sndr_typical (own row) | at least 68 dB | 68.28 dB | typical sample 5, on the sndr row's runs | model |

The main loop crosses over at 25.1 MHz at slow_cold, below the 40 MHz that "pelmdac architecture"
(section Budgets) planned for settling, because the Miller capacitors were raised to 1.05 pF to
lower the amplifier's noise. The settling error still stays 30 times under its limit. The stage
draws 1.94 mW at typical and 2.84 mW at fast_hot.

![residue against input for the stage bench's conversions](stage_transfer.png)

![residue, first-stage output and the settling of the full-scale step at slow_cold](stage_transient.png)

![main loop gain and phase at slow_cold and fast_hot](loop_main.png)

![spectrum of the model's sine at fast_hot, sample 5](model_spectrum.png)

The plots are made by `make plots` (tools/plot_datasheet.py, tools/plot_loop.py,
tools/plot_spectrum.py); the ones above were drawn from the stage, loop_main and model_sndr run
folders of the CI run of commit 38d29ee. The first-stage output vy moves by 57 to 142 mV over the
output range, against the 5 mV of the stretch row. The parallel loop's A3 beta' was 2.2 to 3.1 over
the corners at commit e6f0fc5, short of the 4 that would cancel that movement.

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
| residue | charge moved in phase 2 onto the summing node x and the trim bridge node of each side, by every plate's coupling to both, with the trim bits at the pin code | benches/model_caps.sp (ac couplings of mdac_array with sw_trim and sw_top) |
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

The model's figures in the CI run of commit 3c64d57:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR, worst of 5 samples (dB) | 68.28 | 68.95 | 68.34 |
| SNDR with noise only (dB) | 69.11 to 69.47 | 69.82 to 70.28 | 68.42 to 68.75 |
| SNDR with distortion only (dB) | 71.00 to 71.41 | 71.32 to 71.97 | 72.18 to 72.98 |
| amplifier output noise, differential (uV) | 386 to 388 | 348 to 352 | 425 to 431 |
| trim code chosen on the model | 15 to 16 | 13 to 14 | 17 to 18 |

The distortion-only figure includes the 12-bit quantisation of the ideal back end (73.5 dB alone).
At typical it is set by the input switches' tracking (third harmonic -74.7 dBc), at fast_hot by the
noise. The amplifier's noise is about twice the 50 uV at the input that the plan's budget allowed
("pelmdac architecture", section Budgets): the input pair gives 62% of it, the output NMOS 15% and
the stage-1 loads 10%. The margin of the sndr row is therefore 0.3 dB.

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
4.90 and 0.22 ns at the fast corner (CI run of commit 3c64d57). Setup is set by the 5 ns bound on the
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
| sw_dac, sw_fb, sw_top, sw_trim | lvt transmission gates at L 0.35 um, local DAC gating |

## Trim

`make trim` at commit 6fbc4fc (benches/ramp_codes.sp) measured a residue gain of 4.03262 at code 0,
4.00046 at code 16 and 3.97078 at code 31 at typical, so one LSB is about 0.050% of gain and code 16
is written to trim/typical.spice. The trim bench of sign-off finds each sample's own code at 1.8 V and 27 C and
chose codes 15 to 18 over the 15 samples of the CI run of commit 3c64d57. On the model the same
search chose codes 13 to 18 (section Model).

## Switches

Worst on-resistance over 0.5 to 1.3 V (references at their own level), in ohms, from `make reports`
(benches/ron.sp) at commit e6f0fc5, typical / slow_cold / fast_hot:

| path | on-resistance (ohm) |
|---|---|
| sw_dac and sw_fb, b to vin | 54 / 95 / 43 |
| sw_dac, b to refp | 138 / 146 / 135 |
| sw_dac, b to refn | 139 / 139 / 146 |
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
95.25 by 93.86 um (8940 um2, `signoff run signoff/rpge_amp.toml`). The input pair is a
common-centroid row with dummies, and the cascodes and loads are interdigitated or common-centroid.
Each side's parallel array has two columns of three DAC units (4.85 by 4.85 um) either side of a
centre column that holds C2' (2.72 by 14.50 um), the input-only unit above it (2.57 by 2.57 um) and
a dummy of the same size below it. C2' is centred on the centroid of the six DAC units, and a ring of
dummies on vss surrounds the array. The top plates face the summing node and are joined on metal4
above the columns, and vx2 leaves through a gap in the ring, so the extracted wiring
capacitance from vx2 to vout is 0.16 fF a side.

The output NMOS mon and its cascode moc (W 44 um, L 0.35 um, 8 fingers) share one substrate tap
row, with the cascode on the side away from the vx2 line. The cascode gates run on a metal4 line
across the core to the vbn_casc pin. Cls, Cc, Rz, the output devices and the resets are mirrored
about the pair's axis. Cc is 18.52 by 27.78 um (1.05 pF), drawn taller than Cls in the same
footprint. No metal runs under a MIM capacitor. Every other cell is simulated from its schematic.

C2' was shortened from 14.69 to 14.50 um because the wiring of the drawn array lowered G_p at
typical from 4.686 to 4.692 on the schematic to 4.643 to 4.649 on the extracted core
(par_caps). With 14.50 um the extracted core reads 4.690 to 4.696. The extracted array then
reads 52.7 fF a DAC unit, 89.4 fF for C2' and 16.0 fF for the input-only unit. C2' and the input-only unit
together are 2.1% smaller in area than two DAC units and have 15% more perimeter.

![layout of the drawn core](rpge_amp_layout.png)

The picture is written by tools/plot_layout.py from build/layout/rpge_amp.gds.
