# pelmdac

pelmdac is a hard macro on SKY130 (sky130A): the 2.5-bit first stage of a 12-bit, 10 MS/s pipeline
ADC for an image-sensor readout chip. It samples a 1.6 Vppd differential input, resolves it with six
strong-arm comparators, and amplifies the residue by 4 in a flip-around MDAC with 1 pF a side. Its
amplifier uses replicated parallel gain enhancement (RPGE): a switched-capacitor loop of gain 5
beside the main gain-4 loop drives the output NMOS, so the first stage's output barely moves and the
first stage can be double-cascoded within a 1.8 V supply. doc/datasheet.md describes the design.

```
 vinp/vinn ──┬─────────────► ladder + 6 comparators + SR latches ──► t[5:0]
             │                                       │
             ▼                                       ▼
   sw_dac, sw_fb (p1: vin; p2: refp/refn by t, vout) ──► bottom plates b1..b6, bf, bx
             │                                │
   mdac_array 1 pF/side               parallel array 0.25 pF/side (in rpge_amp)
   6 Cu + Cf + slice + trim bank      C2' + 6 units + 1 input unit
             │ vx (p1e: vcmi)                 │ vx2 (p1e: vbn_out)
             ▼                                ▼
     stage 1 (telescopic, 2 cascodes) ─ vy ─► Cls ─► PMOS push ┐
                                  cascoded NMOS pull (vx2) ┴──► voutp/voutn ──► next stage
     cmfb (senses vout, drives a quarter of the stage-1 loads)   amp_bias   bias_gen   clkbuf
```

## Results

Every row of the specification is built. The table holds every row of the lock
(signoff/pelmdac.limits.toml) and the project's own rows, each with the figure where it is worst,
its source and its run. The run is the `signoff run` that `.ci/run` made on a clean clone of commit
811b4d5 with an empty HOME on 2026-12-21: SIGNOFF OPEN on both configurations, every failing item on
signoff/pending, in a wall time of 1787 s (30 minutes) on this machine's 8 cores (spec check 1397 s,
faults check 369 s). "Extracted core" means rpge_amp from its layout's extraction (capacitance only)
with every other cell from its schematic; signoff's own table marks those rows "on the schematic",
because the other cells have no layout.

| row | limit | figure | worst at | source | run |
|---|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0074 % FS | fast_hot | extracted core | CI of 811b4d5 |
| gain_error_trimmed | at most 0.1 % | 0.029 % | fast_hot sample 3 of 15 corner-samples | extracted core | CI of 811b4d5 |
| gain_error_untrimmed (stretch) | none | 0.115 % | fast_hot sample 1 of 15 corner-samples | extracted core | CI of 811b4d5 |
| dc_gain | at least 90 dB | 102.5 dB | fast_hot | extracted core | CI of 811b4d5 |
| vy_swing (stretch) | at most 5 mV | 33.4 mV, missed | fast_hot (20.9 at typical) | extracted core | CI of 811b4d5 |
| main_loop_pm | at least 55 deg | 67.5 deg | fast_hot | extracted core | CI of 811b4d5 |
| parallel_loop_pm | at least 45 deg | 100.0 deg | slow_cold | extracted core | CI of 811b4d5 |
| cmfb_loop_pm | at least 45 deg | 62.3 deg | fast_hot | extracted core | CI of 811b4d5 |
| bias_startup | at most 10 us | 2.16 us | slow_cold | extracted core | CI of 811b4d5 |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | schematic | CI of 811b4d5 |
| power | at most 2.5 mW | 1.94 mW | typical | extracted core | CI of 811b4d5 |
| function_typical | at most 1 LSB | 0.15 LSB | typical | extracted core | CI of 811b4d5 |
| function_corners | at most 2 LSB | 0.47 LSB | fast_hot | extracted core | CI of 811b4d5 |
| sndr | at least 68 dB | 68.23 dB | fast_hot sample 5 of 15 corner-samples | model | CI of 811b4d5 |
| model_agreement | at most 0.03 % | 0.0043 % | typical | model and extracted core | CI of 811b4d5 |
| logic_failures | 0 | 0 | 1423 checks | logic in Icarus | CI of 811b4d5 |
| logic_unknowns | 0 | 0 | reset test | logic in Icarus | CI of 811b4d5 |
| flow_setup_slow | at least 0 ns | 4.83 ns | slow | routed logic | CI of 811b4d5 |
| flow_hold_slow | at least 0 ns | 0.86 ns | slow | routed logic | CI of 811b4d5 |
| flow_setup_fast | at least 0 ns | 4.90 ns | fast | routed logic | CI of 811b4d5 |
| flow_hold_fast | at least 0 ns | 0.22 ns | fast | routed logic | CI of 811b4d5 |
| flow_violations | 0 | 0 |  | routed logic | CI of 811b4d5 |
| dc_gain_fast_hot_1v71 (own) | at least 90 dB | 92.7 dB | fast_hot at 1.71 V | extracted core | CI of 811b4d5 |
| parallel_delta (own) | magnitude at most 0.1 | 0.055 | slow_cold | extracted core | CI of 811b4d5 |
| sndr_typical (own) | at least 68 dB | 68.36 dB | typical sample 1, the sndr row's runs | model | CI of 811b4d5 |
| sndr_margin (own) | at least 69.5 dB | 68.23 dB, not met (signoff/pending) | fast_hot sample 5, the sndr row's runs | model | CI of 811b4d5 |
| core_loop_pm (signoff/rpge_amp.toml) | at least 55 deg | 67.5 deg; held open (signoff/pending), as the loop's other cells have no layout | fast_hot | extracted core | CI of 811b4d5 |

The rows closest to their limits are sndr (0.23 dB of margin at fast_hot; quantisation, kT/C and the
input switches' tracking leave the amplifier's noise little room, doc/datasheet.md section Model)
and the own row parallel_delta at slow_cold (0.055 against 0.1). The own row sndr_margin (the sndr
limit plus 1.5 dB) stands in signoff/pending with its best figure after three recorded attempts,
with rpge_amp:spec:core_loop_pm and the parallel loop's delta at the crossing ff, 1.71 V, 85 C
(0.107 against 0.1, doc/datasheet.md section Parallel loop).

The drawn core rpge_amp measures 95.25 by 93.86 um (8940 um2). signoff/rpge_amp.toml, of kind
analog, signs it off alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS
match (55 devices, 37 ports), and the planted layout fault input_pair_crossed_drain caught by LVS.
Its one row, the main-loop phase margin core_loop_pm, closes the loop through cells that have no
layout, so signoff holds it open. The faults check of signoff/pelmdac.toml in the same run caught
all three of its planted faults: bias_startup_dead (start-up injector tied off; bias_startup reads
130 us, the whole transient, at every corner), trim_plate_on_dac (a trim capacitor on a DAC plate;
the model's SNDR falls to 62.2 to 63.4 dB at typical, caught by sndr_typical) and
logic_bubble_term_dropped (133 failures on the logic bench). sndr_typical holds the sndr limit at
typical on the sndr row's own runs; the trim fault is aimed at it because signoff gives each of the
three faults a third of the cores, and the fifteen model samples of the sndr row, two at a time,
made the faults check of the run of commit ddef434 take 1559 s (doc/failures.md, section Sign-off
run time).

The crossings of the specification's ranges are in doc/crossings.md, from `make crossings` on the
extracted core at commit 9f05a51, whose circuit is the one of the CI run above. Every binding row that the
crossing benches measure is met at every crossing (the trim and model benches do not run there).
The stage bench's power row, which the specification sets at typical, reads
2.51 mW at ss, 1.71 V, 85 C with res and cap low. The design review of the plan, of the first cut,
of the model, of the built stage and of the changed cells is in doc/design_review.rst, and every
design failure met, with its cause and fix, in doc/failures.md.

## Commands

| command | what it does |
|---|---|
| `make` | netlists every xschem leaf into build/xschem and runs the stage bench at typical |
| `make layout` | draws the core rpge_amp from layout/rpge_amp.tcl in Magic and writes build/layout/rpge_amp.gds |
| `make test` | the test command: netlists, the layout, the tools' unit tests, then `signoff run` on each configuration in signoff/ |
| `make trim` | reads the residue gain at codes 0, 16 and 31 from the ramp staircase (benches/ramp_codes.sp) at typical and writes trim/typical.spice |
| `make char` | the device characterisation bench at the three corners |
| `make reports` | the headroom, switch on-resistance and track-mode distortion benches at the three corners |
| `make model` | the model's parameter files at the three corners without mismatch, from the block decks of model_sndr, in build/model |
| `make logic` | the stage logic's testbenches in Icarus (tb/run_logic.sh) |
| `make flow` | the stage logic through the stock OpenROAD flow on sky130hd (flow/run.sh), routed block in build/flow |
| `make plots` | the datasheet's plots from fresh runs (needs matplotlib) |
| `make crossings` | each block's shortest bench at seven crossings of the specification's ranges (crossings/pelmdac.toml, outside CI), with the drawn core extracted (headroom on the schematic), tabled in doc/crossings.md |

`.ci/run` installs pytest and numpy, checks that the tools are present, prints signoff/pending and
calls `make test`.

## Required tools

ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA and the
OpenROAD flow scripts under FLOW_HOME, Python 3 with pytest and numpy, GNU make, the sky130A PDK
under PDK_ROOT, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed
off. `SIGNOFF OPEN` means every failing item is on signoff/pending, which lists every row not met
and every part not built yet.
