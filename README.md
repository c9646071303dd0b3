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

RESULTS_TABLE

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
