#!/usr/bin/env python3
"""Datasheet plots from a stage bench table (wrdata of benches/stage.sp).

Writes doc/stage_transient.png and doc/stage_transfer.png.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="the run that made the table")
    args = parser.parse_args(argv)
    bench = stage_figures.build_parser().parse_args([args.table])
    try:
        columns = stage_figures.read_table(args.table)
        rows, results = stage_figures.figures_for(columns, bench)
    except stage_figures.DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    time = [value * 1e9 for value in stage_figures.column(columns, "time")]
    residue = [p - n for p, n in zip(stage_figures.column(columns, "voutp"),
                                     stage_figures.column(columns, "voutn"))]
    first = [p - n for p, n in zip(stage_figures.column(columns, "v(xdut.xamp.vyp)"),
                                   stage_figures.column(columns, "v(xdut.xamp.vyn)"))]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time, residue, linewidth=0.8)
    top.set_ylabel("residue (V)")
    bottom.plot(time, [value * 1000 for value in first], linewidth=0.8, color="tab:red")
    bottom.set_ylabel("vy (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"stage bench, {args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "stage_transient.png"), dpi=90)

    figure, axis = plt.subplots(figsize=(5, 4))
    ideal = [-0.8 + step * 0.001 for step in range(1601)]
    for code in range(-3, 4):
        span = [vin for vin in ideal if abs(4 * vin - code * 0.8) <= 0.8 and
                (code == -3 or vin >= (2 * code - 1) * 0.1) and (code == 3 or vin <= (2 * code + 1) * 0.1)]
        axis.plot(span, [4 * vin - code * 0.8 for vin in span], color="0.7", linewidth=0.8)
    axis.plot([row[1] for row in rows], [row[3] for row in rows], "o", markersize=4)
    axis.set_xlabel("input (V, differential)")
    axis.set_ylabel("residue (V, differential)")
    axis.set_title(f"residue against input, {args.label}\n"
                   f"reconstruction error {results['recon_error_lsb']:.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "stage_transfer.png"), dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
