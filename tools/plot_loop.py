#!/usr/bin/env python3
"""Bode plot of the main loop gain from loop_main bench runs.

Each folder is one run of benches/loop_main.sp and holds loop_gain_LEVEL.txt for every output
level. The folder's name (signoff names it after the corner) labels its curves.
"""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["frequency", "tdb", "tph"]
COLORS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]
STYLES = ["-", "--", ":", "-."]


class LoopError(Exception):
    pass


def read_loop(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}")
    if not lines or [name.lower() for name in lines[0]] != COLUMNS:
        raise LoopError(f"{path}: header is not {' '.join(COLUMNS)}")
    if len(lines) < 3:
        raise LoopError(f"{path} holds fewer than two points")

    frequency, gain, phase = [], [], []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: not three finite numbers")
        if values[0] <= 0 or (frequency and values[0] <= frequency[-1]):
            raise LoopError(f"{path}:{number}: frequency {values[0]:g} Hz does not rise")
        frequency.append(values[0])
        gain.append(values[1])
        phase.append(values[2])
    return frequency, gain, phase


def crossover(frequency, gain, phase):
    """First fall through 0 dB, interpolated on a log frequency axis like the bench does."""
    for index in range(len(gain) - 1):
        if gain[index] >= 0 > gain[index + 1]:
            share = gain[index] / (gain[index] - gain[index + 1])
            at = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
            phase_at = phase[index] + share * (phase[index + 1] - phase[index])
            return at, 180 + phase_at
    raise LoopError("the loop gain never falls through 0 dB")


def plot(runs, levels, label, path):
    corners = [os.path.basename(os.path.normpath(folder)) for folder in runs]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for run_index, (folder, corner) in enumerate(zip(runs, corners)):
        for level_index, level in enumerate(levels):
            name = os.path.join(folder, f"loop_gain_{level}.txt")
            frequency, gain, phase = read_loop(name)
            try:
                unity, margin = crossover(frequency, gain, phase)
            except LoopError as error:
                raise LoopError(f"{name}: {error}")
            color = COLORS[run_index % len(COLORS)]
            style = STYLES[level_index % len(STYLES)]
            legend = f"{corner}, residue {level} V: {unity / 1e6:.1f} MHz, pm {margin:.1f} deg"
            top.semilogx(frequency, gain, style, color=color, linewidth=0.9, label=legend)
            bottom.semilogx(frequency, phase, style, color=color, linewidth=0.9)
            top.plot([unity], [0], "o", color=color, markersize=4)
            bottom.plot([unity, unity], [-180, margin - 180], color=color, linewidth=2, alpha=0.6)
            bottom.plot([unity], [margin - 180], "o", color=color, markersize=4)

    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7, loc="lower left")
    top.grid(True, which="major", linewidth=0.3)
    top.set_title(f"main loop gain (Tian), loop_main bench, {' and '.join(corners)}\n{label}", fontsize=9)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    bottom.set_ylim(-360, 0)
    bottom.set_yticks(range(-360, 1, 90))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="major", linewidth=0.3)
    bottom.text(0.02, 0.06, "bars: phase margin at crossover", transform=bottom.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="run folders of the loop_main bench, one per corner")
    parser.add_argument("--levels", default="0,0.4", help="output levels of the bench, as in the file names")
    parser.add_argument("--label", required=True, help="the runs: netlist and commit")
    parser.add_argument("--out", default="doc/loop_main.png")
    args = parser.parse_args(argv)
    if not os.path.isdir(os.path.dirname(args.out) or "."):
        print(f"plot_loop: no folder for {args.out}", file=sys.stderr)
        return 1
    try:
        plot(args.runs, args.levels.split(","), args.label, args.out)
    except LoopError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
