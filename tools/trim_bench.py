#!/usr/bin/env python3
"""Trim of one mismatch sample, as production test would trim it.

The code is searched at 1.8 V and 27 C on the sample's own process and
mismatch, confirmed, then held while the gain is measured at the corner's
supply and temperature. Runs under signoff as a command bench.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_TEMPERATURE = 27
TEST_SUPPLY = 1.8
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class BenchError(Exception):
    pass


def test_header(text):
    """The corner's header with the production test supply and temperature."""
    text, temperatures = re.subn(r"(?m)^\.temp\s+\S+", f".temp {TEST_TEMPERATURE}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={TEST_SUPPLY}", text)
    if temperatures != 1 or supplies != 1:
        raise BenchError("the header does not set exactly one .temp and one vdd")
    return text


def deck(header, netlist, codes, title, period=100e-9):
    """The ramp's staircase at each code, conversions of period seconds (the stage's 100 ns by default)."""
    with open(os.path.join(ROOT, "benches", "ramp_measure.spice")) as handle:
        measure = handle.read()
    lines = [title, f".include {header}", f".include {netlist}", f".param period={period:g}",
             f".include {os.path.join(ROOT, 'spice', 'pelmdac.spice')}",
             f".include {os.path.join(ROOT, 'benches', 'ramp_stimulus.spice')}",
             ".control",
             "save vinp vinn voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn t0 t1 t2 t3 t4 t5",
             f"let period = {period:g}",
             f"foreach trim_code {' '.join(str(code) for code in codes)}",
             "alterparam code = $trim_code", "reset", measure,
             'echo "gain_code{$trim_code} = $&residue_gain"', "destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Writes NAME.sp, runs ngspice on it in folder, and keeps NAME.log; any error fails."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", result.stdout + result.stderr):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    return result


def simulate(folder, name, text, codes):
    figures = trim_search.read_figures(run_deck(folder, name, text).stdout)
    gains = {}
    for code in codes:
        gain = figures.get(f"gain_code{code}")
        if gain is None or not 3.0 < gain < 5.0:
            raise BenchError(f"{name}: no residue gain at code {code} ({gain})")
        gains[code] = gain
    return gains


def error_pct(gain):
    return abs(gain / trim_search.TARGET_GAIN - 1) * 100


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trim_bench: {missing} is not set; run it under signoff", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(header_path) as handle:
            header = handle.read()
        test_text = test_header(header)
        test_path = os.path.join(folder, "header_test.spice")
        with open(test_path, "w") as handle:
            handle.write(test_text)

        search = simulate(folder, "search", deck(test_path, netlist, (16, 0, 31), "trim search at test conditions"),
                          (16, 0, 31))
        code = trim_search.choose_code(search)
        confirm = simulate(folder, "confirm", deck(test_path, netlist, (code,), "trim confirmation"), (code,))
        if test_text == header:
            # a corner at the test supply and temperature runs the same decks as the search and confirmation
            print("the corner is at the test conditions: its gains are those of the search and confirmation")
            corner = {code: confirm[code], 16: search[16]}
        else:
            corner = simulate(folder, "corner", deck(header_path, netlist, (code, 16), "trimmed gain at the corner"),
                              (code, 16))
    except (OSError, BenchError, trim_search.TrimError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    for measured in (0, 16, 31):
        print(f"test conditions, code {measured}: gain {search[measured]:.6f}")
    print(f"trim code {code}: gain {confirm[code]:.6f} at test conditions, {corner[code]:.6f} at the corner")
    print(f"trim_code = {code}")
    print(f"confirm_error_pct = {error_pct(confirm[code]):.5f}")
    print(f"trimmed_error_pct = {error_pct(corner[code]):.5f}")
    print(f"untrimmed_error_pct = {error_pct(corner[16]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
