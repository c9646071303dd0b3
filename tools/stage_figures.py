#!/usr/bin/env python3
"""Figures of the stage bench from its wrdata table.

Prints recon_error_lsb, settle_error_pct, vy_swing_mv and step_error_mv as "name = value" lines, and the
parts of vy's movement: a least-squares fit of the settled vy to the residue, the code and the previous
conversion's residue (vy_residue_mv_per_v, vy_code_mv, vy_memory_mv_per_v, vy_fit_rms_mv), and a
second fit with one offset per code and the residue's cube (vy_memory_coded_mv_per_v,
vy_residue_coded_mv_per_v, vy_cubic_mv_per_v3, vy_code_step_max_mv, vy_fit_coded_rms_mv).
The phase-1 resets: what vy, the output PMOS gates and vx2 keep of the previous residue at the end of
phase 1 (vy_reset_mv_per_v, gp_reset_mv_per_v, vx2_reset_mv_per_v) and vy's settling time constant in
phase 1 (vy_reset_tau_ns).
Fails unless the two conversions of every threshold pair are exactly one code apart.
"""
import argparse
import math
import os
import sys

FULL_SCALE = 1.6
LSB = FULL_SCALE / 4096

RESET_NODES = (("vy", "v(xdut.xmdac.xamp.vyp)", "v(xdut.xmdac.xamp.vyn)"),
               ("gp", "v(xdut.xmdac.xamp.gpp)", "v(xdut.xmdac.xamp.gpn)"),
               ("vx2", "v(xdut.xmdac.xamp.vx2p)", "v(xdut.xmdac.xamp.vx2n)"))
PHASE1_STEP = 0.5e-9
RESOLVED_SLOPE = 1e-3


class DataError(Exception):
    pass


class TooFewConversions(DataError):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise DataError(f"{path} holds no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    for key in columns:
        if key.lower() == name.lower():
            return columns[key]
    raise DataError(f"no column {name}")


def at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise DataError(f"time {instant:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system is a DataError."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda r: abs(rows[r][pivot]))
        if abs(rows[best][pivot]) < 1e-12 * scale:
            raise DataError("the conversions do not separate the residue, the code and the previous residue")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for r in range(pivot + 1, size):
            factor = rows[r][pivot] / rows[pivot][pivot]
            for k in range(pivot, size + 1):
                rows[r][k] -= factor * rows[pivot][k]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (rows[r][size] - sum(rows[r][k] * solution[k] for k in range(r + 1, size))) / rows[r][r]
    return solution


def vy_parts(samples):
    """Least-squares fit vy = a + b residue + c code + d previous residue over (residue, code,
    previous residue, vy) samples; returns b and d in mV/V, c in mV and the rms misfit in mV."""
    if len(samples) < 5:
        raise DataError(f"{len(samples)} conversions are too few to fit the parts of vy")
    terms = [(1.0, residue, code, previous) for residue, code, previous, _ in samples]
    normal = [[sum(t[i] * t[j] for t in terms) for j in range(4)] for i in range(4)]
    right = [sum(t[i] * sample[3] for t, sample in zip(terms, samples)) for i in range(4)]
    offset, per_residue, per_code, per_previous = solve(normal, right)
    misfit = [sample[3] - (offset + per_residue * t[1] + per_code * t[2] + per_previous * t[3])
              for t, sample in zip(terms, samples)]
    rms = (sum(value * value for value in misfit) / len(misfit)) ** 0.5
    return per_residue * 1000, per_code * 1000, per_previous * 1000, rms * 1000


def vy_coded_parts(samples):
    """Least-squares fit vy = offset[code] + b residue + c residue^3 + d previous residue, one offset for
    each code that occurs; returns d and b in mV/V, c in mV/V^3, the largest step between the offsets
    of two adjacent codes in mV and the rms misfit in mV.

    Unequal code steps and a cubic residue term land in the memory of the linear fit whenever the
    full-scale previous residues share one sign, as they do on the stage bench.
    """
    codes = sorted({code for _, code, _, _ in samples})
    unknowns = len(codes) + 3
    if len(samples) <= unknowns:
        raise TooFewConversions(f"{len(samples)} conversions are too few to fit an offset to each of "
                                f"{len(codes)} codes with the residue, its cube and the previous residue")
    adjacent = [(low, high) for low, high in zip(codes, codes[1:]) if high - low == 1]
    if not adjacent:
        raise DataError(f"no two adjacent codes occur among {codes}, so no code step of vy can be read")

    terms = [[1.0 if code == each else 0.0 for each in codes] + [residue, residue ** 3, previous]
             for residue, code, previous, _ in samples]
    normal = [[sum(t[i] * t[j] for t in terms) for j in range(unknowns)] for i in range(unknowns)]
    right = [sum(t[i] * sample[3] for t, sample in zip(terms, samples)) for i in range(unknowns)]
    try:
        solution = solve(normal, right)
    except DataError:
        raise DataError("the conversions do not separate the offsets of codes "
                        f"{', '.join(f'{code:+d}' for code in codes)}, the residue, its cube and the previous residue")

    offsets = dict(zip(codes, solution))
    per_residue, per_cube, per_previous = solution[len(codes):]
    step = max(abs(offsets[high] - offsets[low]) for low, high in adjacent)
    misfit = [sample[3] - sum(weight * value for weight, value in zip(solution, t))
              for t, sample in zip(terms, samples)]
    rms = (sum(value * value for value in misfit) / len(misfit)) ** 0.5
    return per_previous * 1000, per_residue * 1000, per_cube * 1000, step * 1000, rms * 1000


def slope(inputs, outputs):
    count = len(inputs)
    mean_input = sum(inputs) / count
    mean_output = sum(outputs) / count
    spread = sum((value - mean_input) ** 2 for value in inputs)
    if spread <= 0:
        raise DataError("the previous residues are all equal, so no reset error can be fitted to them")
    return sum((x - mean_input) * (y - mean_output) for x, y in zip(inputs, outputs)) / spread


def crossing(instants, magnitudes, start, level):
    """First instant after index start where the magnitude falls to level, interpolated in log."""
    for index in range(start + 1, len(instants)):
        if magnitudes[index] <= level:
            before, after = magnitudes[index - 1], magnitudes[index]
            if after <= 0:
                return instants[index]
            share = math.log(before / level) / math.log(before / after)
            return instants[index - 1] + share * (instants[index] - instants[index - 1])
    return None


def decay_time(instants, slopes):
    """Time constant of a phase-1 slope from its fall between 1/e and 1/e^3 of its peak.

    The window skips the first nanoseconds, where the reset's own mode mixes with the jumps of vout
    and the bottom plates. A slope still above 1/e^3 at the end of phase 1 is timed from its last sample.
    """
    magnitudes = [abs(value) for value in slopes]
    peak = max(range(len(magnitudes)), key=lambda index: magnitudes[index])
    if magnitudes[peak] < RESOLVED_SLOPE:
        raise DataError(f"the phase-1 error of vy moves by at most {magnitudes[peak] * 1000:.3g} mV per volt "
                        "of the previous residue, too little to time its decay")
    level = magnitudes[peak] / math.e
    first = crossing(instants, magnitudes, peak, level)
    if first is None:
        raise DataError("the phase-1 error of vy does not fall to 1/e of its peak before the end of phase 1")
    last = crossing(instants, magnitudes, peak, magnitudes[peak] / math.e ** 3)
    if last is not None:
        return (last - first) / 2
    final = magnitudes[-1]
    if not 0 < final < level:
        raise DataError("the phase-1 error of vy does not decay after falling to 1/e of its peak")
    return (instants[-1] - first) / math.log(level / final)


def reset_figures(columns, time, previous, period, conversions, reset_end):
    """Differential error of each reset node in phase 1 of conversion k, fitted to the residue of k - 1
    (previous, one a conversion).

    Both halves of a node reset to one shared level, so the node's own difference is its error. Fitting
    a slope at each instant leaves out every error that does not follow the previous residue, such as
    clock feedthrough, so vy's time constant comes from the slope on the wrdata grid.
    """
    starts = [index * period for index in conversions]
    steps = int(round(reset_end / PHASE1_STEP))
    instants = [PHASE1_STEP * step for step in range(1, steps)] + [reset_end]
    results = {}
    for name, plus, minus in RESET_NODES:
        difference = [p - n for p, n in zip(column(columns, plus), column(columns, minus))]
        if name == "vy":
            vy_slopes = [slope(previous, [at(time, difference, start + instant) for start in starts])
                         for instant in instants]
            held = vy_slopes[-1]
        else:
            held = slope(previous, [at(time, difference, start + reset_end) for start in starts])
        results[f"{name}_reset_mv_per_v"] = held * 1000
    results["vy_reset_tau_ns"] = decay_time(instants, vy_slopes) * 1e9
    return results


def figures(columns, period, sample, reference_time, end, conversions, settle_conversion, settle_final,
            supply, pairs=(), reset_end=47e-9):
    time = column(columns, "time")
    vinp, vinn = column(columns, "vinp"), column(columns, "vinn")
    voutp, voutn = column(columns, "voutp"), column(columns, "voutn")
    refp, refn = column(columns, "refp"), column(columns, "refn")
    thermometer = [column(columns, f"t{index}") for index in range(6)]
    vyp = column(columns, "v(xdut.xmdac.xamp.vyp)")
    vyn = column(columns, "v(xdut.xmdac.xamp.vyn)")

    errors, first_stage = [], []
    rows = []
    found = {}
    parts = []
    for index in conversions:
        sampled = index * period + sample
        settled = index * period + end
        referenced = index * period + reference_time
        vin = at(time, vinp, sampled) - at(time, vinn, sampled)
        reference = at(time, refp, referenced) - at(time, refn, referenced)
        if reference <= 0:
            raise DataError(f"conversion {index}: reference v(refp) - v(refn) is {reference:.4g} V, not positive")
        residue = at(time, voutp, settled) - at(time, voutn, settled)
        code = sum(at(time, bit, settled) > supply / 2 for bit in thermometer) - 3
        errors.append((residue + code * reference) / 4 - vin)
        first_stage.append(at(time, vyp, settled) - at(time, vyn, settled))
        before = settled - period
        previous = at(time, voutp, before) - at(time, voutn, before)
        parts.append((residue, code, previous, first_stage[-1]))
        rows.append((index, vin, code, residue, reference))
        found[index] = (vin, code, residue, reference)

    # residue step across a threshold against 4 times the input step less the code step
    steps = []
    for above, below in pairs:
        if above not in found or below not in found:
            raise DataError(f"threshold pair {above}:{below} lies outside the conversions")
        vin_above, code_above, residue_above, reference_above = found[above]
        vin_below, code_below, residue_below, reference_below = found[below]
        if vin_above <= vin_below:
            raise DataError(f"threshold pair {above}:{below}: input {vin_above * 1000:.2f} mV "
                            f"is not above {vin_below * 1000:.2f} mV")
        if code_above - code_below != 1:
            raise DataError(f"threshold pair {above}:{below}: codes {code_above:+d} and {code_below:+d} "
                            "are not one apart, so the pair does not straddle one threshold")
        expected = 4 * (vin_above - vin_below) - (code_above * reference_above - code_below * reference_below)
        steps.append(abs(residue_above - residue_below - expected))

    offset = sum(errors) / len(errors)
    recon = max(abs(error - offset) for error in errors) / LSB
    start = settle_conversion * period + end
    settle = abs(at(time, voutp, settle_final) - at(time, voutn, settle_final)
                 - at(time, voutp, start) + at(time, voutn, start)) / FULL_SCALE * 100
    swing = (max(first_stage) - min(first_stage)) * 1000
    results = {"recon_error_lsb": recon, "settle_error_pct": settle, "vy_swing_mv": swing}
    names = ("vy_residue_mv_per_v", "vy_code_mv", "vy_memory_mv_per_v", "vy_fit_rms_mv")
    results.update(zip(names, vy_parts(parts)))

    # a run with too few conversions for the coded fit keeps the other figures and says so on stderr
    coded = ("vy_memory_coded_mv_per_v", "vy_residue_coded_mv_per_v", "vy_cubic_mv_per_v3",
             "vy_code_step_max_mv", "vy_fit_coded_rms_mv")
    try:
        results.update(zip(coded, vy_coded_parts(parts)))
    except TooFewConversions as error:
        print(f"stage_figures: {error}; the coded figures of vy are not printed", file=sys.stderr)
    if steps:
        results["step_error_mv"] = max(steps) * 1000
    previous = [part[2] for part in parts]
    results.update(reset_figures(columns, time, previous, period, conversions, reset_end))
    return rows, results


def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        above, _, below = item.partition(":")
        try:
            pairs.append((int(above), int(below)))
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad conversion pair {item!r}")
    return pairs


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--sample", type=float, default=47e-9, help="input sample time in a cycle")
    parser.add_argument("--reference-time", type=float, default=47.5e-9,
                        help="reference sample time in a cycle, the falling edge of p1e")
    parser.add_argument("--end", type=float, default=96.5e-9, help="residue sample time in a cycle, on the 0.5 ns grid before p2 falls")
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--last", type=int, default=16)
    parser.add_argument("--settle-conversion", type=int, default=16)
    parser.add_argument("--settle-final", type=float, default=1.89e-6)
    parser.add_argument("--pairs", type=parse_pairs, default=parse_pairs("1:3,4:2,5:7,8:6,9:11,12:10"),
                        help="conversions either side of each threshold, the higher input first")
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--reset-end", type=float, default=47e-9,
                        help="end of phase 1 in a cycle, just before p1e falls")
    return parser


def figures_for(columns, args):
    return figures(columns, args.period, args.sample, args.reference_time, args.end,
                   range(args.first, args.last + 1), args.settle_conversion, args.settle_final,
                   args.supply, args.pairs, args.reset_end)


def main(argv=None):
    args = build_parser().parse_args(argv)
    table = args.table
    if not os.path.isabs(table) and "SIGNOFF_DIR" in os.environ:
        table = os.path.join(os.environ["SIGNOFF_DIR"], table)
    try:
        rows, results = figures_for(read_table(table), args)
    except DataError as error:
        print(f"stage_figures: {error}", file=sys.stderr)
        return 1
    for index, vin, code, residue, reference in rows:
        print(f"conversion {index}: input {vin * 1000:.2f} mV, code {code:+d}, residue {residue * 1000:.2f} mV, "
              f"reference {reference * 1000:.2f} mV")
    codes = {row[0]: row[2] for row in rows}
    for above, below in args.pairs:
        print(f"threshold pair {above}:{below}: codes {codes[above]:+d} and {codes[below]:+d}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
