#!/usr/bin/env python3
"""Spectrum of a coherent sine record from the model bench, in dB against full scale."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402


def plot(samples, cycles, full_scale, sample_rate, label, path):
    figures = sndr.measure(samples, cycles, full_scale)
    spectrum = sndr.spectrum_dbfs(samples, full_scale)
    frequency = [index * sample_rate / len(samples) / 1e6 for index in range(len(spectrum))]

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(frequency, spectrum, linewidth=0.6)
    axis.plot([frequency[cycles]], [spectrum[cycles]], "o", markersize=4, color="tab:red")
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(max(-160, min(spectrum) - 5), 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"model_sndr bench, {label}\n"
                   f"{len(samples)} samples, {cycles} cycles, no window: "
                   f"sndr {figures['sndr_db']:.2f} dB, sfdr {figures['sfdr_dbc']:.2f} dBc, "
                   f"signal {figures['signal_dbfs']:.2f} dBFS", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="one sample a line, in volts")
    parser.add_argument("--label", required=True, help="the run that wrote the record: corner, netlist and commit")
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=409)
    parser.add_argument("--full-scale", type=float, default=0.8, help="peak of a full-scale sine, in volts")
    parser.add_argument("--sample-rate", type=float, default=10e6, help="in hertz")
    parser.add_argument("--out", default="doc/model_spectrum.png")
    args = parser.parse_args(argv)
    if not os.path.isdir(os.path.dirname(args.out) or "."):
        print(f"plot_spectrum: no folder for {args.out}", file=sys.stderr)
        return 1

    try:
        samples = sndr.read_record(args.record)
        if len(samples) != args.samples:
            raise sndr.RecordError(f"{args.record} holds {len(samples)} samples, not {args.samples}")
        figures = plot(samples, args.cycles, args.full_scale, args.sample_rate, args.label, args.out)
    except sndr.RecordError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
