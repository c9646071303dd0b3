# pelmdac

pelmdac is a hard macro on SKY130 (sky130A): the 2.5-bit first stage of a 12-bit, 10 MS/s pipeline
ADC for an image-sensor readout chip. It samples a 1.6 Vppd differential input, resolves it with six
strong-arm comparators, and amplifies the residue by 4 in a flip-around MDAC with 1 pF a side. Its
amplifier uses replicated parallel gain enhancement (RPGE): a switched-capacitor loop of gain about 5
beside the main gain-4 loop drives the output NMOS, so the first stage's output barely moves and the
first stage can be double-cascoded within a 1.8 V supply. doc/datasheet.md describes the design.

```
 vinp/vinn ──┬─────────────► ladder + 6 comparators + SR latches ──► t[5:0]
             │                                       │
             ▼                                       ▼
   sw_dac, sw_fb (p1: vin; p2: refp/vcm/refn by t, vout) ──► bottom plates b1..b6, bf, bx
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
a86ceda with an empty HOME, started on 2026-12-22: SIGNOFF OPEN on both configurations, every
failing item on signoff/pending, in a wall time of 2480 s (41 minutes) on this machine's 8 cores
(spec check 1953 s, faults check 507 s), with no other run beside it. That is under the 45 minutes
aimed at and over the 30 minutes that the specification aims at (signoff/pending, item ci-time).
"Extracted core" means rpge_amp from its layout's extraction (capacitance only) with every other
cell from its schematic; signoff's own table marks those rows "on the schematic", because the other
cells have no layout.

| row | limit | figure | worst at | source | run |
|---|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0022 % FS | typical | extracted core | CI of a86ceda |
| gain_error_trimmed | at most 0.1 % | 0.032 % | typical sample 1 of 15 corner-samples | extracted core | CI of a86ceda |
| gain_error_untrimmed (stretch) | none | 0.111 % | fast_hot sample 4 of 15 corner-samples | extracted core | CI of a86ceda |
| dc_gain | at least 90 dB | 111.7 dB | fast_hot | extracted core | CI of a86ceda |
| vy_swing (stretch) | at most 5 mV | 12.99 mV, missed | fast_hot (3.24 at typical, 2.15 at slow_cold) | extracted core | CI of a86ceda |
| main_loop_pm | at least 55 deg | 68.6 deg | fast_hot | extracted core | CI of a86ceda |
| parallel_loop_pm | at least 45 deg | 102.9 deg | slow_cold, the worse of two openings (gates held) | extracted core | CI of a86ceda |
| cmfb_loop_pm | at least 45 deg | 61.8 deg | fast_hot | extracted core | CI of a86ceda |
| bias_startup | at most 10 us | 2.17 us | slow_cold | extracted core | CI of a86ceda |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | schematic | CI of a86ceda |
| power | at most 2.5 mW | 2.04 mW | typical | extracted core | CI of a86ceda |
| function_typical | at most 1 LSB | 0.13 LSB | typical | extracted core | CI of a86ceda |
| function_corners | at most 2 LSB | 0.48 LSB | fast_hot | extracted core | CI of a86ceda |
| sndr | at least 68 dB | 68.27 dB | fast_hot sample 5 of 15 corner-samples | model | CI of a86ceda |
| model_agreement | at most 0.03 % | 0.0067 % | typical | model and extracted core | CI of a86ceda |
| logic_failures | 0 | 0 | | logic in Icarus | CI of a86ceda |
| logic_unknowns | 0 | 0 | reset test | logic in Icarus | CI of a86ceda |
| flow_setup_slow | at least 0 ns | 4.83 ns | slow | routed logic | CI of a86ceda |
| flow_hold_slow | at least 0 ns | 0.86 ns | slow | routed logic | CI of a86ceda |
| flow_setup_fast | at least 0 ns | 4.90 ns | fast | routed logic | CI of a86ceda |
| flow_hold_fast | at least 0 ns | 0.22 ns | fast | routed logic | CI of a86ceda |
| flow_violations | 0 | 0 |  | routed logic | CI of a86ceda |
| dc_gain_fast_hot_1v71 (own) | at least 90 dB | 99.9 dB | fast_hot at 1.71 V | extracted core | CI of a86ceda |
| parallel_delta (own) | magnitude at most 0.1 | 0.083 | slow_cold, vy held, worst of 0, 0.4 and 0.8 V | extracted core | CI of a86ceda |
| rpge_enhancement (own) | at least 20 dB | 21.5 dB | fast_hot, chord at -0.4 to -0.8 V of residue | extracted core | CI of a86ceda |
| sndr_typical (own) | at least 68 dB | 68.46 dB | typical sample 3, the sndr row's runs | model | CI of a86ceda |
| sndr_margin (own) | at least 69.5 dB | 68.27 dB, not met (signoff/pending) | fast_hot sample 5, the sndr row's runs | model | CI of a86ceda |
| sndr_spread (own) | at least 68 dB | 68.19 dB | fast_hot sample 9 of samples 1 to 16 (68.33 at typical sample 11) | model | CI of a86ceda |
| core_loop_pm (signoff/rpge_amp.toml) | at least 55 deg | 68.6 deg; held open (signoff/pending), as the loop's other cells have no layout | fast_hot | extracted core | CI of a86ceda |

The rows closest to their limits are sndr (0.27 dB of margin at fast_hot; quantisation, kT/C and the
input switches' tracking leave the amplifier's noise little room, doc/datasheet.md section Model),
sndr_spread (0.19 dB at fast_hot sample 9), rpge_enhancement at fast_hot (1.5 dB) and parallel_delta
at slow_cold (0.083 against 0.1). The DAC plates work in pairs with vcm as the middle level, so a
code moves only its own pairs and the capacitor mismatch of the others stays out of the residue.
`make sndr-spread` at commit 93d4a04 ran the model's SNDR at 30 mismatch samples of every corner
and read at least 68.328, 68.673 and 68.136 dB at typical, slow_cold and fast_hot (doc/sndr_spread.md).
The parallel loop is read as the stage runs it, with vy held and the output PMOS gates floating, at
0, 0.4 and 0.8 V of output; the enhancement is the ramp's gain less that of the same chords with vx2
held, chord by chord. vy_swing meets its stretch limit at typical and slow_cold and misses it at
fast_hot, where the corner spread of A3 leaves a slope of -4.5 mV/V (doc/datasheet.md, section
Parallel loop). The own row sndr_margin stands in signoff/pending with its best figure after three
recorded attempts, with rpge_amp:spec:core_loop_pm, the items of the crossings and the gate coupling
inside the push PMOS's transistor cell.

The drawn core rpge_amp measures 97.64 by 93.86 um (9164 um2). signoff/rpge_amp.toml, of kind
analog, signs it off alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS
match (37 ports), and the planted layout fault input_pair_crossed_drain caught by LVS. Its one row,
the main-loop phase margin core_loop_pm, closes the loop through cells that have no layout, so
signoff holds it open. The faults check of signoff/pelmdac.toml in the same run caught all three of
its planted faults: bias_startup_dead (start-up injector tied off; bias_startup reads 130 us, the
whole transient, at every corner), trim_plate_on_dac (a trim capacitor on a DAC plate; the model's
SNDR falls to 64.0 to 65.2 dB at typical, caught by sndr_typical) and logic_bubble_term_dropped (133
failures on the logic bench).

The crossings of the specification's ranges are in doc/crossings.md, from `make crossings` on the
extracted core at commit 20a95c2, whose circuit differs from the CI run's only in sw_dac, before the DAC
became tri-level. Settling, the loop margins, start-up, comparator offset, the function rows and the
headroom bench are met at every crossing. With the tri-level DAC (commit 93d4a04), the stage bench and
the on-resistance bench were run again at the seven crossings and not tabled: settling reads at most
0.0036 % FS, the rebuilt input at most 0.62 LSB, and sw_dac's vcm path at most 145 ohm; the other
benches of make crossings were not rerun. The parallel loop's delta misses 0.1 at four crossings (0.116 to 0.207), and the ramp runs
there were voided by a fault of the deck's failure guard, mended afterwards and not rerun; their logs
show at least 99.9 dB of effective gain at every crossing and an enhancement under 20 dB at three
(signoff/pending). The stage bench's power row, which the specification sets at typical, reads
2.56 and 2.60 mW at ff and ss with 1.71 V and 85 C in that rerun. The design review of the plan, of the first cut,
of the model, of the built stage, of the changed cells and of the parallel loop as drawn is in
doc/design_review.rst, and every design failure met, with its cause and fix, in doc/failures.md.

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
| `make sndr-spread` | the model's SNDR (model_sndr) at mismatch samples 1 to 30 of each corner, outside CI, tabled in doc/sndr_spread.md |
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
