#!/usr/bin/env python3
"""Real-number model of the stage, fed by block simulations of one corner and mismatch sample.

model_sndr: the block decks give the model's parameters, the trim code is searched on the model
at test conditions, and a coherent sine runs through the model and an ideal back end.
model_agree: the model's residue gain against the transistors' on the ramp's staircase, same code.
Runs under signoff as a command bench; every figure it prints is the model's, except
transistor_gain in model_agree.
"""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402
import trim_bench  # noqa: E402
import trim_search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = [os.path.join(ROOT, "model", "pelmdac_model.sv")]
PLATES = [f"b{k}" for k in range(1, 7)] + ["bf", "bx"] + [f"tb{k}" for k in range(5)]
SINE_SAMPLES = 4096
SINE_CYCLES = 409
FULL_SCALE = 0.8
UNTRIMMED_CODE = 16

# the track deck's sine: 0.4 V a side, 1 MHz
TRACK_AMPLITUDE = 0.8
TRACK_FREQUENCY = 1e6

# sine records with some of the model's effects switched off; the back end's quantisation and the
# static errors (capacitor mismatch, trimmed gain, comparator offsets) are in every one
BUDGET_RECORDS = [
    ("noise", ("+pelmdac_linear",)),
    ("distortion", ("+pelmdac_noiseless",)),
    ("quantization", ("+pelmdac_noiseless", "+pelmdac_linear")),
    ("ktc", ("+pelmdac_linear", "+pelmdac_no_amp_noise")),
    ("amp_noise", ("+pelmdac_linear", "+pelmdac_no_ktc")),
    ("tracking", ("+pelmdac_noiseless", "+pelmdac_no_droop")),
    ("droop", ("+pelmdac_noiseless", "+pelmdac_no_tracking")),
]
BUDGET_EFFECTS = ["ktc", "amp_noise", "tracking", "droop"]

# conversions of the stage and of the ramp deck
STAGE_PERIOD_NS = 100
RAMP_PERIOD_NS = 300


class BenchError(Exception):
    pass


def compose(deck, header, netlist):
    """A bench deck with the corner's header and netlist, its includes made absolute."""
    path = os.path.join(ROOT, "benches", deck)
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.normpath(os.path.join(ROOT, 'benches', match.group(1)))}"
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(folder, name, text):
    result = trim_bench.run_deck(folder, name, text)
    return result.stdout + result.stderr


def figure(figures, name, deck):
    value = figures.get(name)
    if value is None or value != value or abs(value) > 1e20:
        raise BenchError(f"{deck}: no figure {name}")
    return value


def capacitances(output, deck):
    """Couplings of every plate to x and the bridge node b of each side, from the ac currents."""
    rows = {}
    for match in re.finditer(r"(?m)^coupling (\S+) px (\S+) pb (\S+) nx (\S+) nb (\S+)\s*$", output):
        try:
            rows[match.group(1)] = [float(value) for value in match.group(2, 3, 4, 5)]
        except ValueError:
            raise BenchError(f"{deck}: unreadable coupling line for {match.group(1)}")
    params = {}
    for index, side in enumerate("pn"):
        other = 2 - 2 * index
        for node in ["x", "b"] + PLATES:
            row = rows.get(f"v{side}{node}")
            if row is None:
                raise BenchError(f"{deck}: no coupling line for plate {node} of side {side}")
            if max(abs(row[other]), abs(row[other + 1])) > 1e-18:
                raise BenchError(f"{deck}: plate {node} of side {side} couples to the other side")
            coupling_x, coupling_b = row[2 * index], row[2 * index + 1]
            if node == "x":
                params[f"cap_{side}_x_total"] = -coupling_x
                params[f"cap_{side}_xb"] = coupling_b
            elif node == "b":
                params[f"cap_{side}_b_total"] = -coupling_b
            else:
                params[f"cap_{side}_x_{node}"] = coupling_x
                params[f"cap_{side}_b_{node}"] = coupling_b
        if params[f"cap_{side}_x_total"] <= 0 or params[f"cap_{side}_b_total"] <= 0:
            raise BenchError(f"{deck}: no total capacitance on side {side}")
    return params


def amplifier_parameters(folder, header, netlist, suffix=""):
    """Gain at three output levels, slew rate and input capacitance of the amplifier."""
    params = {}
    chords = trim_search.read_figures(simulate(folder, "chords" + suffix,
                                               compose("model_chords.sp", header, netlist)))
    params["amp_points"] = 3
    for k in range(3):
        params[f"amp_level_{k}"] = figure(chords, f"chord_level_{k}", "model_chords")
        params[f"amp_gain_db_{k}"] = figure(chords, f"chord_gain_db_{k}", "model_chords")
    params["slew_v_per_s"] = figure(chords, "slew_v_per_s", "model_chords")

    amplifier_input = trim_search.read_figures(simulate(folder, "input" + suffix,
                                                        compose("model_input.sp", header, netlist)))
    for side in "pn":
        params[f"amp_input_cap_{side}"] = figure(amplifier_input, f"amp_input_cap_{side}", "model_input")
    return params


def block_parameters(folder, header, netlist, temperature):
    """Every parameter of the model from the block decks at this corner and sample."""
    params = capacitances(simulate(folder, "caps", compose("model_caps.sp", header, netlist)), "model_caps")
    params.update(amplifier_parameters(folder, header, netlist))

    loop = trim_search.read_figures(simulate(folder, "loop", compose("loop_main.sp", header, netlist)))
    params["crossover_hz"] = figure(loop, "crossover_mhz", "loop_main") * 1e6

    noise = trim_search.read_figures(simulate(folder, "noise", compose("model_noise.sp", header, netlist)))
    params["amp_output_noise_v"] = figure(noise, "amp_output_noise_v", "model_noise")

    comparators = trim_search.read_figures(
        simulate(folder, "comparators", compose("model_comparators.sp", header, netlist)))
    for k in range(6):
        params[f"comp_offset_{k}"] = figure(comparators, f"comp_offset_{k}", "model_comparators")

    track = trim_search.read_figures(simulate(folder, "track", compose("track.sp", header, netlist)))
    params["track_hd2_dbc"] = figure(track, "track_hd2_dbc", "track")
    params["track_hd3_dbc"] = figure(track, "track_hd3_dbc", "track")
    params["track_amplitude"] = TRACK_AMPLITUDE
    params["track_frequency_hz"] = TRACK_FREQUENCY

    params["temperature_c"] = temperature
    return params


def write_parameters(path, params, note):
    with open(path, "w") as handle:
        handle.write(f"# written by tools/model_bench.py: {note}\n")
        for name, value in params.items():
            handle.write(f"{name} = {value:.12g}\n")


def compile_model(folder, bench):
    binary = os.path.join(folder, bench + ".vvp")
    sources = MODEL_SOURCES + [os.path.join(ROOT, "model", bench + ".sv")]
    result = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}: {result.stderr.strip()}")
    return binary


def run_model(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|Error)", output):
        raise BenchError(f"model run failed: {output.strip()}")
    return output


def model_gain(binary, params_path, code, period):
    output = run_model(binary, f"+pelmdac_params={params_path}", f"+code={code}", f"+period={period}",
                       "+pelmdac_noiseless")
    gain = trim_search.read_figures(output).get("residue_gain")
    if gain is None or not 3.0 < gain < 5.0:
        raise BenchError(f"model gave no residue gain at code {code}")
    return gain


def search_code(binary, params_path):
    """Code from the model's gain at codes 16, 0 and 31, confirmed, as the trim bench does."""
    gains = {code: model_gain(binary, params_path, code, STAGE_PERIOD_NS) for code in (16, 0, 31)}
    code = trim_search.choose_code(gains)
    return code, gains, model_gain(binary, params_path, code, STAGE_PERIOD_NS)


def sndr_record(folder, binary, params_path, code, seed, name, *switches):
    record = os.path.join(folder, name + ".txt")
    run_model(binary, f"+pelmdac_params={params_path}", f"+code={code}", f"+record={record}",
              f"+pelmdac_seed={seed}", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}", *switches)
    return sndr.measure(sndr.read_record(record), SINE_CYCLES, FULL_SCALE)


def error_power(figures, full_scale=FULL_SCALE):
    """Mean-square error of a record (noise and distortion), in V^2 at the stage input."""
    values = [figures.get(name) for name in ("sndr_db", "signal_dbfs")]
    if any(value is None or not math.isfinite(value) for value in values):
        raise BenchError("a budget record has no sndr_db or signal_dbfs")
    sndr_db, signal_dbfs = values
    return full_scale ** 2 / 2 * 10 ** (signal_dbfs / 10) / 10 ** (sndr_db / 10)


def effect_error_uv(alone, quantization):
    """rms error of one effect at the stage input, from its record less the quantisation-only record.
    An effect below the record's own scatter reads zero."""
    return math.sqrt(max(error_power(alone) - error_power(quantization), 0.0)) * 1e6


def run_sndr(folder, header_path, netlist, header, temperature, seed):
    test_text = trim_bench.test_header(header)
    test_path = os.path.join(folder, "header_test.spice")
    with open(test_path, "w") as handle:
        handle.write(test_text)

    params = block_parameters(folder, header_path, netlist, temperature)
    corner_path = os.path.join(folder, "model_corner.params")
    write_parameters(corner_path, params, "block decks at the corner")

    # the residue gain at test conditions rests on the capacitors and the amplifier's gain and input;
    # bandwidth, noise, comparators and tracking stay at the corner, since the gain is read settled
    test_params = dict(params)
    if test_text == header:
        # a corner at the test supply and temperature would run the same decks again
        print("the corner is at the test conditions: the capacitors and amplifier there are the corner's")
    else:
        test_params.update(capacitances(simulate(folder, "caps_test", compose("model_caps.sp", test_path, netlist)),
                                        "model_caps"))
        test_params.update(amplifier_parameters(folder, test_path, netlist, "_test"))
    test_params["temperature_c"] = trim_bench.TEST_TEMPERATURE
    test_path_params = os.path.join(folder, "model_test.params")
    write_parameters(test_path_params, test_params,
                     "capacitors and amplifier at test conditions, the rest at the corner")

    gain_binary = compile_model(folder, "gain_tb")
    code, gains, confirmed = search_code(gain_binary, test_path_params)
    corner_gain = model_gain(gain_binary, corner_path, code, STAGE_PERIOD_NS)
    untrimmed_gain = model_gain(gain_binary, corner_path, UNTRIMMED_CODE, STAGE_PERIOD_NS)

    sine_binary = compile_model(folder, "sndr_tb")
    full = sndr_record(folder, sine_binary, corner_path, code, seed, "record")
    budget = {name: sndr_record(folder, sine_binary, corner_path, code, seed, "record_" + name, *switches)
              for name, switches in BUDGET_RECORDS}

    for measured in (0, 16, 31):
        print(f"model at test conditions, code {measured}: gain {gains[measured]:.6f}")
    print(f"model trim code {code}: gain {confirmed:.6f} at test conditions, {corner_gain:.6f} at the corner")
    print(f"model_trim_code = {code}")
    print(f"model_trimmed_error_pct = {abs(corner_gain / trim_search.TARGET_GAIN - 1) * 100:.5f}")
    print(f"model_untrimmed_error_pct = {abs(untrimmed_gain / trim_search.TARGET_GAIN - 1) * 100:.5f}")
    print(f"amp_output_noise_uv = {params['amp_output_noise_v'] * 1e6:.2f}")
    print(f"sndr_db = {full['sndr_db']:.3f}")
    print(f"sfdr_dbc = {full['sfdr_dbc']:.3f}")
    print(f"signal_dbfs = {full['signal_dbfs']:.3f}")
    for name, _ in BUDGET_RECORDS:
        print(f"sndr_{name}_only_db = {budget[name]['sndr_db']:.3f}")
    print(f"error_quantization_uv = {math.sqrt(error_power(budget['quantization'])) * 1e6:.2f}")
    for name in BUDGET_EFFECTS:
        print(f"error_{name}_uv = {effect_error_uv(budget[name], budget['quantization']):.2f}")
    print(f"error_total_uv = {math.sqrt(error_power(full)) * 1e6:.2f}")


def run_agree(folder, header_path, netlist, temperature):
    params = block_parameters(folder, header_path, netlist, temperature)
    params_path = os.path.join(folder, "model_typical.params")
    write_parameters(params_path, params, "block decks at the corner")

    # the ramp's staircase at code 16 in 300 ns conversions, as ramp.sp and ramp_codes.sp read it
    staircase = trim_bench.deck(header_path, netlist, (UNTRIMMED_CODE,), "residue gain of the transistors at code 16",
                                RAMP_PERIOD_NS * 1e-9)
    transistor_gain = trim_bench.simulate(folder, "ramp", staircase, (UNTRIMMED_CODE,))[UNTRIMMED_CODE]

    gain_binary = compile_model(folder, "gain_tb")
    gain = model_gain(gain_binary, params_path, UNTRIMMED_CODE, RAMP_PERIOD_NS)
    print(f"transistor_gain = {transistor_gain:.6f}")
    print(f"model_gain = {gain:.6f}")
    print(f"gain_diff_pct = {abs(gain / transistor_gain - 1) * 100:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["sndr", "agree"])
    arguments = parser.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as missing:
        print(f"model_bench: {missing} is not set; run it under signoff", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(trim_bench.SPICEINIT)
        with open(header_path) as handle:
            header = handle.read()
        if arguments.mode == "sndr":
            run_sndr(folder, header_path, netlist, header, temperature, seed)
        else:
            run_agree(folder, header_path, netlist, temperature)
    except (OSError, ValueError, BenchError, sndr.RecordError, trim_bench.BenchError,
            trim_search.TrimError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
