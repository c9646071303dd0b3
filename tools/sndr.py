#!/usr/bin/env python3
"""Dynamic figures of a coherent sine record, unwindowed."""
import argparse
import math
import os
import sys

import numpy as np

MINIMUM_LENGTH = 64
HARMONICS = range(2, 10)


class RecordError(Exception):
    pass


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if not lines:
        raise RecordError(f"{path} is empty")
    samples = []
    for number, line in enumerate(lines, start=1):
        try:
            value = float(line)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        samples.append(value)
    return np.array(samples)


def bin_power(samples):
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < MINIMUM_LENGTH:
        raise RecordError(f"{length} samples, at least {MINIMUM_LENGTH} needed")
    if length % 2:
        raise RecordError(f"{length} samples, an even count is needed")

    # mean-square power per bin, the one-sided bins doubled and Nyquist not
    power = np.abs(np.fft.rfft(samples)) ** 2 / length ** 2
    power[1:-1] *= 2
    return power


def folded_bin(frequency_bin, length):
    frequency_bin %= length
    return length - frequency_bin if frequency_bin > length // 2 else frequency_bin


def measure(samples, cycles, full_scale=None):
    power = bin_power(samples)
    length = 2 * (len(power) - 1)
    if not 0 < cycles < length // 2 or math.gcd(cycles, length) != 1:
        raise RecordError(f"{cycles} cycles in {length} samples is not coherent "
                          f"(need 0 < cycles < {length // 2}, with no common factor)")

    # zero signal
    ac = np.asarray(samples, dtype=float) - np.mean(samples)
    if not np.any(ac) or np.sqrt(np.mean(ac ** 2)) <= 1e-9 * np.max(np.abs(samples)):
        raise RecordError("the record holds no signal")

    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    largest = int(np.argmax(others))
    if others[largest] >= power[cycles]:
        raise RecordError(f"the largest bin is {largest}, not the signal at bin {cycles}")

    # harmonic bins cannot meet DC, the signal or each other when cycles and length are coprime
    harmonic_bins = [folded_bin(order * cycles, length) for order in HARMONICS]
    signal = power[cycles]
    distortion = power[harmonic_bins].sum()
    noise_and_distortion = others.sum()
    noise_only = others.copy()
    noise_only[harmonic_bins] = 0.0
    noise = noise_only.sum()
    if noise == 0:
        raise RecordError("no noise outside the harmonic bins")

    sndr = 10 * math.log10(signal / noise_and_distortion)
    figures = {
        "sndr_db": sndr,
        "snr_db": 10 * math.log10(signal / noise),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "sfdr_dbc": 10 * math.log10(signal / others[largest]),
    }
    if full_scale is not None:
        if not full_scale > 0:
            raise RecordError("full scale must be positive")
        figures["signal_dbfs"] = 10 * math.log10(signal / (full_scale ** 2 / 2))
    figures["enob_bits"] = (sndr - 1.76) / 6.02
    return figures


def spectrum_dbfs(samples, full_scale, floor_db=-300.0):
    """Power of every bin from DC to Nyquist in dB against a full-scale sine."""
    if not full_scale > 0:
        raise RecordError("full scale must be positive")
    relative = bin_power(samples) / (full_scale ** 2 / 2)
    return np.maximum(10 * np.log10(np.maximum(relative, 1e-300)), floor_db)


def build_parser():
    parser = argparse.ArgumentParser(description="SNDR, SNR, THD and SFDR of a coherent sine record")
    parser.add_argument("record", help="one sample a line, in volts")
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    parser.add_argument("--full-scale", type=float, help="peak of a full-scale sine, in volts")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    record = args.record
    if not os.path.isabs(record) and "SIGNOFF_DIR" in os.environ:
        record = os.path.join(os.environ["SIGNOFF_DIR"], record)
    try:
        figures = measure(read_record(record), args.cycles, args.full_scale)
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
