#!/usr/bin/env python3
"""Datasheet plots from a stage bench table (wrdata of benches/stage.sp).

Writes doc/stage_transient.png and doc/stage_transfer.png, or one of them with --plot.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_figures  # noqa: E402

SETTLING_LIMIT_PCT = 0.05
ZOOM_SPAN = 15e-9


def difference(columns, plus, minus):
    return [p - n for p, n in zip(stage_figures.column(columns, plus), stage_figures.column(columns, minus))]


def plot_transient(columns, bench, label, path):
    time = stage_figures.column(columns, "time")
    residue = difference(columns, "voutp", "voutn")
    first = difference(columns, "v(xdut.xmdac.xamp.vyp)", "v(xdut.xmdac.xamp.vyn)")

    # settling of the full-scale step against the residue at the end of the long hold
    end = bench.settle_conversion * bench.period + bench.end
    final = stage_figures.at(time, residue, bench.settle_final)
    window = [(instant, (value - final) / stage_figures.FULL_SCALE * 100)
              for instant, value in zip(time, residue) if end - ZOOM_SPAN <= instant <= end]
    if len(window) < 2:
        raise stage_figures.DataError(f"fewer than two samples in the last {ZOOM_SPAN * 1e9:g} ns "
                                      "of the full-scale step's amplify phase")
    error_at_end = (stage_figures.at(time, residue, end) - final) / stage_figures.FULL_SCALE * 100

    figure = plt.figure(figsize=(7, 6.5))
    outer = figure.add_gridspec(2, 1, height_ratios=[2, 1.1], hspace=0.3)
    upper = outer[0].subgridspec(2, 1, hspace=0.08)
    top = figure.add_subplot(upper[0])
    middle = figure.add_subplot(upper[1], sharex=top)
    bottom = figure.add_subplot(outer[1])

    nanoseconds = [instant * 1e9 for instant in time]
    top.plot(nanoseconds, residue, linewidth=0.8)
    top.axvspan((end - ZOOM_SPAN) * 1e9, end * 1e9, color="tab:orange", alpha=0.3)
    top.set_ylabel("residue (V)")
    top.tick_params(labelbottom=False)
    top.set_title(f"stage bench, {label}", fontsize=9)
    middle.plot(nanoseconds, [value * 1000 for value in first], linewidth=0.8, color="tab:red")
    middle.set_ylabel("vy (mV)")
    middle.set_xlabel("time (ns)")

    bottom.plot([instant * 1e9 for instant, _ in window], [error for _, error in window],
                linewidth=0.9, color="tab:orange")
    bottom.plot([end * 1e9], [error_at_end], "o", markersize=4, color="tab:orange")
    for limit in (SETTLING_LIMIT_PCT, -SETTLING_LIMIT_PCT):
        bottom.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    bottom.axhline(0, color="0.8", linewidth=0.6)
    largest = max(abs(error) for _, error in window)
    span = max(2 * SETTLING_LIMIT_PCT, 1.1 * largest)
    bottom.set_ylim(-span, span)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("error (% FS)")
    bottom.set_title(f"full-scale step, last {ZOOM_SPAN * 1e9:g} ns of amplify, against the final value: "
                     f"{error_at_end:+.4f} % at {end * 1e9:g} ns, limit {SETTLING_LIMIT_PCT} %", fontsize=8)

    figure.savefig(path, dpi=90, bbox_inches="tight")
    plt.close(figure)


def plot_transfer(rows, results, label, path):
    figure, axis = plt.subplots(figsize=(5.5, 4.4))

    # ideal residue of each code over its input span
    ideal = [-0.8 + step * 0.001 for step in range(1601)]
    for code in range(-3, 4):
        span = [vin for vin in ideal if abs(4 * vin - code * 0.8) <= 0.8 and
                (code == -3 or vin >= (2 * code - 1) * 0.1) and (code == 3 or vin <= (2 * code + 1) * 0.1)]
        axis.plot(span, [4 * vin - code * 0.8 for vin in span], color="0.7", linewidth=0.8)

    axis.plot([row[1] for row in rows], [row[3] for row in rows], "o", markersize=4)
    axis.set_xlabel("input (V, differential)")
    axis.set_ylabel("residue (V, differential)")
    axis.set_title(f"residue against input, stage bench\n{label}\n"
                   f"reconstruction error {results['recon_error_lsb']:.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True,
                        help="the run that made the table: corner, netlist and commit")
    parser.add_argument("--plot", choices=("transient", "transfer"), help="write this plot only")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.out):
        print(f"plot_datasheet: no folder {args.out}", file=sys.stderr)
        return 1

    bench = stage_figures.build_parser().parse_args([args.table])
    try:
        columns = stage_figures.read_table(args.table)
        rows, results = stage_figures.figures_for(columns, bench)
        if args.plot in (None, "transient"):
            plot_transient(columns, bench, args.label, os.path.join(args.out, "stage_transient.png"))
        if args.plot in (None, "transfer"):
            plot_transfer(rows, results, args.label, os.path.join(args.out, "stage_transfer.png"))
    except stage_figures.DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
