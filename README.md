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
     cmfb (senses vout, drives a quarter of the stage-1 loads)   bias_gen   clkbuf
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) in the `signoff run`
that `.ci/run` made of commit 8340863 on a clean clone, on 2026-12-20. The worst corner or sample
is given. That CI run took 995 s of wall time on 8 cores, and one trim sample at slow_cold took 290
to 297 s on one thread while every core was busy.

| row | limit | figure | where | status |
|---|---|---|---|---|
| settling_error | at most 0.05 % FS | 0.0027 % FS | slow_cold | met on the schematic; the core is not drawn or extracted yet |
| gain_error_trimmed | at most 0.1 % | 0.028 % | slow_cold, 5 samples a corner | met on the schematic |
| gain_error_untrimmed (printed) | none | 0.109 % | 5 samples a corner | printed |
| dc_gain | at least 90 dB | 98.4 dB | fast_hot (113.9 dB at slow_cold) | met on the schematic |
| vy_swing (stretch) | at most 5 mV | 97.6 mV | fast_hot (44 mV at slow_cold) | missed, stretch |
| main_loop_pm | at least 55 deg | 60.5 deg | fast_hot | met on the schematic, with the schematic's load |
| parallel_loop_pm | at least 45 deg | 108.6 deg | slow_cold | met on the schematic |
| cmfb_loop_pm | at least 45 deg | 49.6 deg | fast_hot | met on the schematic |
| bias_startup | at most 10 us | 1.71 us | slow_cold | met on the schematic |
| comparator_offset | sigma at most 12 mV | 6.24 mV | slow_cold, 30 samples | met on the schematic |
| power | at most 2.5 mW | 1.68 mW | typical | met on the schematic |
| function_typical | at most 1 LSB | 0.20 LSB | typical | met on the schematic |
| function_corners | at most 2 LSB | 0.73 LSB | slow_cold | met on the schematic |
| sndr | at least 68 dB | none | | not built yet (model) |
| model_agreement | at most 0.03 % | none | | not built yet (model) |
| logic_failures, logic_unknowns | 0 | none | | not built yet (logic) |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | slack at least 0 ns, no violation | none | | not built yet (flow) |

The planted fault bias_startup_dead (tests/faults/bias_startup_dead.patch) was caught by the
bias_startup row in the same run. signoff/pending lists everything that is not met or not built.

## Commands

| command | what it does |
|---|---|
| `make` | netlists every xschem leaf into build/xschem and runs the stage bench at typical |
| `make test` | the test command: netlists, the tools' unit tests, then `signoff run` on each configuration in signoff/ |
| `make trim` | reads the residue gain at codes 0, 16 and 31 from the ramp bench at typical and writes trim/typical.spice |
| `make char` | the device characterisation bench at the three corners |
| `make reports` | the headroom, switch on-resistance and track-mode distortion benches at the three corners |

`.ci/run` installs pytest, checks that the tools are present, prints signoff/pending and calls
`make test`.

## Required tools

ngspice 45, xschem, Python 3 with pytest, GNU make, the sky130A PDK under PDK_ROOT, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed
off. `SIGNOFF OPEN` means every failing item is on signoff/pending, which lists every row not met
and every part not built yet.
