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

Every row of the specification is built. The figures, with the corner and source of each, are
tabled in doc/datasheet.md (section Performance). They come from the `signoff run` that `.ci/run`
made on a clean clone of commit 38d29ee with an empty HOME, on 2026-12-21, where rows on benches
that hold rpge_amp simulate the drawn core from its extraction (capacitance only) and every other
cell from its schematic. signoff's own table marks these rows "on the schematic" because the other
cells have no layout. That run met every row of the specification except dc_gain at slow_cold,
whose ramp deck voided its own figure (printed 0) because its read error grew with the larger Miller
capacitors. The deck now prints its lower bound of the gain in that case (commit 532f6e7). A clean-clone
`.ci/run` of commit 532f6e7 was started at 07:22. By 08:20 its benches had printed the same figures
as the run of 38d29ee, with dc_gain at slow_cold read as its lower bound, 110.8 dB. Its faults check,
the rpge_amp configuration and its verdict had not finished when this was written, so no run of
that commit has yet been seen to end SIGNOFF OPEN.

The rows closest to their limits are sndr (68.29 dB from the model at typical, at least 68) and
dc_gain at fast_hot (91.8 dB, at least 90). The project's own row dc_gain_fast_hot_1v71 (81.5 dB at
fast_hot with a 1.71 V supply) and the slow, hot, low-passives crossing stand in signoff/pending.
The stretch row vy_swing is missed (57 to 142 mV against 5 mV).

The drawn core rpge_amp measures 95.25 by 93.86 um (8940 um2). signoff/rpge_amp.toml, of kind
analog, signs it off alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS
match, and the planted layout fault input_pair_crossed_drain caught by LVS. Its one row, the
main-loop phase margin core_loop_pm, closes the loop through cells that have no layout, so signoff
holds it open and it stands in signoff/pending. The planted faults bias_startup_dead (start-up),
trim_plate_on_dac (a trim capacitor on a DAC plate, caught by the model's sndr row, which falls to
62.1 to 63.3 dB at typical on a run outside CI) and logic_bubble_term_dropped (caught by the logic
bench) are [[fault]] entries of signoff/pelmdac.toml.

The crossings of the specification's ranges are in doc/crossings.md. The design review of the plan,
of the first cut and of the model is in doc/design_review.rst, and every design failure met, with
its cause and fix, in doc/failures.md.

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
