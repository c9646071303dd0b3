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
                                                 NMOS pull (vx2) ┴──► voutp/voutn ──► next stage
     cmfb (senses vout, drives a quarter of the stage-1 loads)   amp_bias   bias_gen   clkbuf
```

## Results

The figures below come from the `signoff run` that `.ci/run` made of commit cc5c179 on a clean
clone with an empty HOME, on 2026-12-21. Rows on benches that hold rpge_amp (stage, ramp, trim, the
loop benches and startup) simulate the drawn core from its extraction (capacitance only), with every
other cell from its schematic. The worst corner or sample is given. signoff's own table marks these rows
"on the schematic" because the other cells have no layout. That CI run took 2408 s of wall time on 8
cores, while crossing and bench runs outside it shared the machine for its first 15 minutes, and one
ramp run took about 11 minutes of CPU on one thread.

| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0033 % FS | slow_cold | extracted core | met |
| gain_error_trimmed | at most 0.1 % | 0.032 % | slow_cold, 5 samples a corner | extracted core | met |
| gain_error_untrimmed (printed) | none | 0.100 % | fast_hot, 5 samples a corner | extracted core | printed |
| dc_gain | at least 90 dB | 91.8 dB | fast_hot (105.7 at typical, 112.3 at slow_cold) | extracted core | met |
| dc_gain_fast_hot_1v71 (own row) | at least 90 dB | 81.5 dB | fast_hot at 1.71 V | extracted core | missed, in signoff/pending |
| vy_swing (stretch) | at most 5 mV | 142.5 mV | fast_hot (50.8 at slow_cold) | extracted core | missed, stretch |
| main_loop_pm | at least 55 deg | 63.7 deg | fast_hot | extracted core | met |
| parallel_loop_pm | at least 45 deg | 113.7 deg | slow_cold | extracted core | met |
| cmfb_loop_pm | at least 45 deg | 53.5 deg | fast_hot | extracted core | met |
| bias_startup | at most 10 us | 2.12 us | slow_cold | extracted core | met |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | schematic | met |
| power | at most 2.5 mW | 1.94 mW | typical | extracted core | met |
| function_typical | at most 1 LSB | 0.17 LSB | typical | extracted core | met |
| function_corners | at most 2 LSB | 0.48 LSB | fast_hot | extracted core | met |
| sndr | at least 68 dB | none | | model | not built yet |
| model_agreement | at most 0.03 % | none | | model | not built yet |
| logic_failures, logic_unknowns | 0 | none | | logic | not built yet |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | slack at least 0 ns, no violation | none | | flow | not built yet |

The main loop crosses over at 35.8 MHz at slow_cold on the extracted core (loop_main), under the
40 MHz of the settling budget in "pelmdac architecture" (section Budgets). The settling row still
holds with a margin of 15 times.

The drawn core rpge_amp measures 95.25 by 93.86 um (8940 um2). signoff/rpge_amp.toml, of kind
analog, signs it off alone in the same CI run: zero DRC errors in the kit's KLayout deck and in
Magic's rules, an LVS match, and the planted layout fault input_pair_crossed_drain caught by LVS.
Its one row, the main-loop phase margin core_loop_pm (63.7 deg at fast_hot, at least 55 deg), closes
the loop through cells that have no layout yet, so signoff holds it open and it stands in
signoff/pending. The planted fault bias_startup_dead was caught by the bias_startup row.

The crossings of the specification's ranges are in doc/crossings.md. At ss, 1.71 V, 85 C with res
and cap low the stage-1 PMOS stack leaves saturation and the stage misses its settling and gain
rows. That case and the gain at fast_hot with a 1.71 V supply stand in signoff/pending, which lists
everything that is not met or not built.

## Commands

| command | what it does |
|---|---|
| `make` | netlists every xschem leaf into build/xschem and runs the stage bench at typical |
| `make layout` | draws the core rpge_amp from layout/rpge_amp.tcl in Magic and writes build/layout/rpge_amp.gds |
| `make test` | the test command: netlists, the layout, the tools' unit tests, then `signoff run` on each configuration in signoff/ |
| `make trim` | reads the residue gain at codes 0, 16 and 31 from the ramp bench at typical and writes trim/typical.spice |
| `make char` | the device characterisation bench at the three corners |
| `make reports` | the headroom, switch on-resistance and track-mode distortion benches at the three corners |
| `make model` | the model's parameter files at the three corners without mismatch, from the block decks of model_sndr, in build/model |
| `make logic` | the stage logic's testbenches in Icarus (tb/run_logic.sh) |
| `make flow` | the stage logic through the stock OpenROAD flow on sky130hd (flow/run.sh), routed block in build/flow |
| `make plots` | the datasheet's plots from fresh runs (needs matplotlib) |
| `make crossings` | each block's shortest bench on the schematic at seven crossings of the specification's ranges (crossings/pelmdac.toml, outside CI), tabled in doc/crossings.md |

`.ci/run` installs pytest and numpy, checks that the tools are present, prints signoff/pending and
calls `make test`.

## Required tools

ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenSTA and the
OpenROAD flow scripts under FLOW_HOME, Python 3 with pytest and numpy, GNU make, the sky130A PDK
under PDK_ROOT, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed
off. `SIGNOFF OPEN` means every failing item is on signoff/pending, which lists every row not met
and every part not built yet.
