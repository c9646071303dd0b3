import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import stage_figures  # noqa: E402

PERIOD = 100e-9
INPUTS = [-0.8, 0.55, -0.55, 0.45, -0.45, 0.8]
PAIRS = "1:3,4:2"
THRESHOLDS = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]


def phase1_default(node, previous, instant):
    gain = {"vy": 0.3, "gp": -0.2, "vx2": 0.1}[node]
    return gain * previous * math.exp(-instant / 3e-9)


def write_table(path, residue_error=lambda index, ideal: 0.0, final_shift=0.0, columns=None,
                thresholds=THRESHOLDS, reference=0.8, late_reference=None, swap_references=False,
                first_stage=None, phase1=phase1_default, inputs=INPUTS):
    """Piecewise-constant stage: input held per cycle, residue valid from 60 ns.

    The references hold `reference` up to the sampling instant at 47.5 ns and
    `late_reference` after it, when given. Up to 47.5 ns the differential vy, gp and vx2
    follow phase1(node, previous residue, time in the cycle) on a 0.5 ns grid.
    """
    names = ["time", "vinp", "vinn", "voutp", "voutn", "refp", "refn"] + [f"t{i}" for i in range(6)] + [
        "v(xdut.xmdac.xamp.vyp)", "v(xdut.xmdac.xamp.vyn)", "v(xdut.xmdac.xamp.gpp)",
        "v(xdut.xmdac.xamp.gpn)", "v(xdut.xmdac.xamp.vx2p)", "v(xdut.xmdac.xamp.vx2n)"]
    offsets = sorted(set([0.0, 47.5e-9, 50e-9, 60e-9, 97e-9, 99e-9] + [step * 0.5e-9 for step in range(1, 95)]))
    rows = []
    last = len(inputs) - 1
    previous = 0.0
    for index, vin in enumerate(inputs):
        bits = [vin > threshold for threshold in thresholds]
        code = sum(bits) - 3
        ideal = 4 * vin - code * reference
        residue = ideal + residue_error(index, ideal)
        settled_vy = 1e-3 * residue if first_stage is None else first_stage(residue, code, previous)
        for offset in offsets:
            out = residue if offset >= 60e-9 else 0.0
            if index == last and offset == 99e-9:
                out = residue + final_shift
            vy = settled_vy if offset >= 60e-9 else 0.0
            gp = vx2 = 0.0
            if offset <= 47.5e-9:
                vy, gp, vx2 = (phase1(node, previous, offset) for node in ("vy", "gp", "vx2"))
            span = reference if late_reference is None or offset <= 47.5e-9 else late_reference
            refp, refn = 0.9 + span / 2, 0.9 - span / 2
            if swap_references:
                refp, refn = refn, refp
            rows.append([index * PERIOD + offset, 0.9 + vin / 2, 0.9 - vin / 2, 0.9 + out / 2,
                         0.9 - out / 2, refp, refn] + [1.8 if bit else 0.0 for bit in bits] +
                        [0.9 + vy / 2, 0.9 - vy / 2, 1.0 + gp / 2, 1.0 - gp / 2, 0.8 + vx2 / 2, 0.8 - vx2 / 2])
        previous = residue
    if columns is not None:
        keep = [names.index(name) for name in columns]
        names = columns
        rows = [[row[i] for i in keep] for row in rows]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, capsys, pairs=PAIRS, inputs=INPUTS):
    args = [str(path), "--first", "1", "--last", str(len(inputs) - 1), "--settle-conversion",
            str(len(inputs) - 1), "--settle-final", str((len(inputs) - 1) * PERIOD + 99e-9),
            "--end", "96.8e-9", "--supply", "1.8", "--pairs", pairs]
    code = stage_figures.main(args)
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, captured.err


def test_ideal_stage_has_no_error(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0
    assert values["recon_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["settle_error_pct"] == pytest.approx(0, abs=1e-9)


def test_one_bad_conversion_in_either_place(tmp_path, capsys):
    lsb = 1.6 / 4096
    count = len(INPUTS) - 1
    for bad in (1, count):
        write_table(tmp_path / "s.txt", lambda index, ideal: 8 * lsb if index == bad else 0.0)
        code, values, message = run(tmp_path / "s.txt", capsys)
        assert code == 0
        # a residue error of 8 LSB is 2 LSB at the input, less its share of the removed offset
        assert values["recon_error_lsb"] == pytest.approx(2 - 2 / count, rel=1e-4)


def test_gain_error_is_seen_through_the_residue(tmp_path, capsys):
    write_table(tmp_path / "s.txt", lambda index, ideal: 0.01 * ideal)
    code, values, message = run(tmp_path / "s.txt", capsys)
    residues = []
    for vin in INPUTS[1:]:
        code_value = sum(vin > threshold for threshold in THRESHOLDS) - 3
        residues.append(0.01 * (4 * vin - code_value * 0.8) / 4)
    mean = sum(residues) / len(residues)
    expected = max(abs(value - mean) for value in residues) / (1.6 / 4096)
    assert values["recon_error_lsb"] == pytest.approx(expected, rel=1e-4)


def test_swapped_residue_sign_is_large(tmp_path, capsys):
    write_table(tmp_path / "s.txt", lambda index, ideal: -2 * ideal)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["recon_error_lsb"] > 100


def test_settling_error_against_final_value(tmp_path, capsys):
    write_table(tmp_path / "s.txt", final_shift=0.8e-3)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["settle_error_pct"] == pytest.approx(0.05, rel=1e-4)


def test_vy_swing_in_millivolts(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys)
    residues = []
    for vin in INPUTS[1:]:
        code_value = sum(vin > threshold for threshold in THRESHOLDS) - 3
        residues.append(4 * vin - code_value * 0.8)
    assert values["vy_swing_mv"] == pytest.approx(max(residues) - min(residues), rel=1e-4)


def test_missing_column_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt", columns=["time", "vinp", "vinn", "voutp", "voutn"])
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_garbled_table_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    with open(tmp_path / "s.txt", "a") as handle:
        handle.write("1e-6 0.9 oops\n")
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_missing_file_fails(tmp_path, capsys):
    code, values, message = run(tmp_path / "absent.txt", capsys)
    assert code == 1 and not values


def test_step_error_at_a_threshold(tmp_path, capsys):
    lsb = 1.6 / 4096
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["step_error_mv"] == pytest.approx(0, abs=1e-9)
    # a short DAC weight at code +3 only shifts that residue by 25 mV
    write_table(tmp_path / "s.txt", lambda index, ideal: 0.025 if index == 1 else 0.0)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["step_error_mv"] == pytest.approx(25, rel=1e-4)
    assert values["recon_error_lsb"] > 10


def test_pair_outside_the_run_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code = stage_figures.main([str(tmp_path / "s.txt"), "--last", "5", "--settle-conversion", "5",
                               "--settle-final", "599e-9", "--end", "96.8e-9", "--pairs", "1:9"])
    assert code == 1
    assert "outside" in capsys.readouterr().err


def test_pair_in_one_code_fails(tmp_path, capsys):
    # outer comparators tripping 60 mV early put both conversions of each outer pair in one code
    early = [-0.44, -0.3, -0.1, 0.1, 0.3, 0.44]
    write_table(tmp_path / "s.txt", thresholds=early)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values
    assert "not one apart" in message


def test_pair_two_codes_apart_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys, pairs="1:4")
    assert code == 1 and not values


def test_pair_with_the_lower_input_first_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys, pairs="3:1")
    assert code == 1 and not values


def test_reference_comes_from_the_table(tmp_path, capsys):
    # a stage built on 0.78 V is exact against its own reference and 15 mV off at code 3 against 0.8 V
    write_table(tmp_path / "s.txt", reference=0.78)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0
    assert values["recon_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["step_error_mv"] == pytest.approx(0, abs=1e-6)


def test_reference_is_read_at_the_sampling_instant(tmp_path, capsys):
    write_table(tmp_path / "s.txt", late_reference=0.7)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0
    assert values["recon_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["step_error_mv"] == pytest.approx(0, abs=1e-6)


def test_swapped_references_fail(tmp_path, capsys):
    write_table(tmp_path / "s.txt", swap_references=True)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values
    assert "not positive" in message


def test_missing_reference_column_fails(tmp_path, capsys):
    names = ["time", "vinp", "vinn", "voutp", "voutn", "refp"] + [f"t{i}" for i in range(6)] + [
        "v(xdut.xmdac.xamp.vyp)", "v(xdut.xmdac.xamp.vyn)", "v(xdut.xmdac.xamp.gpp)",
        "v(xdut.xmdac.xamp.gpn)", "v(xdut.xmdac.xamp.vx2p)", "v(xdut.xmdac.xamp.vx2n)"]
    write_table(tmp_path / "s.txt", columns=names)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_parts_of_vy_are_recovered(tmp_path, capsys):
    write_table(tmp_path / "s.txt",
                first_stage=lambda residue, code, previous: 2e-3 - 5e-3 * residue + 1.5e-3 * code + 10e-3 * previous)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0, message
    assert values["vy_residue_mv_per_v"] == pytest.approx(-5.0, abs=1e-3)
    assert values["vy_code_mv"] == pytest.approx(1.5, abs=1e-3)
    assert values["vy_memory_mv_per_v"] == pytest.approx(10.0, abs=1e-3)
    assert values["vy_fit_rms_mv"] == pytest.approx(0.0, abs=1e-3)


def test_memory_is_not_taken_for_the_residue(tmp_path, capsys):
    write_table(tmp_path / "s.txt", first_stage=lambda residue, code, previous: -17e-3 * previous)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["vy_memory_mv_per_v"] == pytest.approx(-17.0, abs=1e-3)
    assert values["vy_residue_mv_per_v"] == pytest.approx(0.0, abs=1e-3)


def test_misfit_is_printed(tmp_path, capsys):
    write_table(tmp_path / "s.txt", first_stage=lambda residue, code, previous: 4e-3 * residue * residue)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["vy_fit_rms_mv"] > 0.1


def test_too_few_conversions_for_the_parts_of_vy_fail(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    args = [str(tmp_path / "s.txt"), "--first", "1", "--last", "4", "--settle-conversion", "4",
            "--settle-final", str(5 * PERIOD + 99e-9), "--end", "96.8e-9", "--supply", "1.8", "--pairs", PAIRS]
    assert stage_figures.main(args) == 1
    assert "too few" in capsys.readouterr().err



# the stage bench's inputs, conversion 0 and 15 at -0.8 V
BENCH_INPUTS = [-0.8, 0.55, -0.55, 0.45, -0.45, 0.35, -0.35, 0.25, -0.25, 0.15, -0.15, 0.05, -0.05,
                0.7, -0.7, -0.8, 0.8]
BOWED = {-3: 0.7e-3, -2: 0.5e-3, -1: 0.6e-3, 0: 1.2e-3, 1: 1.5e-3, 2: 0.5e-3, 3: -0.7e-3}
RISING = {-3: -0.3e-3, -2: -0.2e-3, -1: -0.1e-3, 0: 0.0, 1: 0.9e-3, 2: 1.0e-3, 3: 1.1e-3}


def coded_stage(offsets, per_residue, per_cube, per_previous):
    return lambda residue, code, previous: (offsets[code] + per_residue * residue + per_cube * residue ** 3
                                            + per_previous * previous)


@pytest.mark.parametrize("offsets, step", [(BOWED, 1.2), (RISING, 0.9)])
@pytest.mark.parametrize("memory", [4e-3, -4e-3])
def test_coded_parts_of_vy_are_recovered(tmp_path, capsys, offsets, step, memory):
    write_table(tmp_path / "s.txt", inputs=BENCH_INPUTS, first_stage=coded_stage(offsets, -3e-3, -2e-3, memory))
    code, values, message = run(tmp_path / "s.txt", capsys, inputs=BENCH_INPUTS)
    assert code == 0, message
    assert values["vy_memory_coded_mv_per_v"] == pytest.approx(memory * 1000, abs=1e-3)
    assert values["vy_residue_coded_mv_per_v"] == pytest.approx(-3.0, abs=1e-3)
    assert values["vy_cubic_mv_per_v3"] == pytest.approx(-2.0, abs=2e-3)
    assert values["vy_code_step_max_mv"] == pytest.approx(step, abs=1e-3)
    assert values["vy_fit_coded_rms_mv"] == pytest.approx(0.0, abs=1e-3)


def test_unequal_code_steps_pass_for_memory_in_the_linear_fit(tmp_path, capsys):
    # both full-scale previous residues are -0.8 V, so the bow of the offsets reads as memory
    write_table(tmp_path / "s.txt", inputs=BENCH_INPUTS, first_stage=coded_stage(BOWED, 0.3e-3, -2e-3, 0.0))
    code, values, message = run(tmp_path / "s.txt", capsys, inputs=BENCH_INPUTS)
    assert code == 0, message
    assert abs(values["vy_memory_mv_per_v"]) > 0.5
    assert values["vy_memory_coded_mv_per_v"] == pytest.approx(0.0, abs=1e-3)
    assert values["vy_fit_coded_rms_mv"] < values["vy_fit_rms_mv"] / 100


def test_cube_that_follows_the_residue_fails(tmp_path, capsys):
    # every residue is +-0.2 V, where the cube is 0.04 times the residue
    inputs = BENCH_INPUTS[:13]
    write_table(tmp_path / "s.txt", inputs=inputs, first_stage=coded_stage(BOWED, -3e-3, -2e-3, 0.0))
    code, values, message = run(tmp_path / "s.txt", capsys, inputs=inputs)
    assert code == 1 and not values
    assert "do not separate the offsets" in message


def test_equal_previous_residues_fail():
    samples = [(residue, code, 0.2, 1e-3 * residue) for code in (-1, 0, 1) for residue in (-0.3, 0.1, 0.5)]
    with pytest.raises(stage_figures.DataError, match="do not separate"):
        stage_figures.vy_coded_parts(samples)


def test_codes_with_no_neighbour_fail():
    samples = [(residue, code, -residue, 0.0) for code in (-3, -1, 1) for residue in (-0.6, 0.1, 0.4)]
    with pytest.raises(stage_figures.DataError, match="adjacent"):
        stage_figures.vy_coded_parts(samples)


def test_short_run_leaves_out_the_coded_figures(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0
    assert "vy_memory_mv_per_v" in values
    assert not any("coded" in name or name in ("vy_cubic_mv_per_v3", "vy_code_step_max_mv") for name in values)
    assert "too few" in message
    with pytest.raises(stage_figures.TooFewConversions):
        stage_figures.vy_coded_parts([(0.1 * index, index % 3, 0.0, 0.0) for index in range(6)])

def reset_stage(vy_gain=0.4, vy_tau=10e-9, gp_gain=-0.5, gp_tau=8e-9, vx2_slope=2.5e-3):
    def phase1(node, previous, instant):
        if node == "vy":
            return 2e-3 + vy_gain * previous * math.exp(-instant / vy_tau)
        if node == "gp":
            return -1e-3 + gp_gain * previous * math.exp(-instant / gp_tau)
        return 0.5e-3 + vx2_slope * previous
    return phase1


def test_reset_errors_follow_the_previous_residue(tmp_path, capsys):
    write_table(tmp_path / "s.txt", phase1=reset_stage())
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0, message
    assert values["vy_reset_mv_per_v"] == pytest.approx(400 * math.exp(-4.7), rel=1e-3)
    assert values["gp_reset_mv_per_v"] == pytest.approx(-500 * math.exp(-47 / 8), rel=1e-3)
    assert values["vx2_reset_mv_per_v"] == pytest.approx(2.5, rel=1e-3)


def test_reset_errors_keep_their_sign(tmp_path, capsys):
    write_table(tmp_path / "s.txt", phase1=reset_stage(vy_gain=-0.4, gp_gain=0.5, vx2_slope=-2.5e-3))
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert values["vy_reset_mv_per_v"] == pytest.approx(-400 * math.exp(-4.7), rel=1e-3)
    assert values["gp_reset_mv_per_v"] == pytest.approx(500 * math.exp(-47 / 8), rel=1e-3)
    assert values["vx2_reset_mv_per_v"] == pytest.approx(-2.5, rel=1e-3)


def test_vy_time_constant(tmp_path, capsys):
    for tau in (2e-9, 10e-9, 25e-9):
        for gain in (0.4, -0.4):
            write_table(tmp_path / "s.txt", phase1=reset_stage(vy_gain=gain, vy_tau=tau))
            code, values, message = run(tmp_path / "s.txt", capsys)
            assert code == 0, message
            assert values["vy_reset_tau_ns"] == pytest.approx(tau * 1e9, rel=2e-3)


def test_vy_time_constant_skips_the_first_jump(tmp_path, capsys):
    # a fast mode of opposite sign and a slow one of 6 ns
    def phase1(node, previous, instant):
        return previous * (0.3 * math.exp(-instant / 6e-9) - 0.3 * math.exp(-instant / 0.7e-9))
    write_table(tmp_path / "s.txt", phase1=phase1)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 0, message
    assert values["vy_reset_tau_ns"] == pytest.approx(6.0, rel=0.03)


def test_vy_that_never_settles_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt", phase1=lambda node, previous, instant: 0.05 * previous)
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values
    assert "1/e" in message


def test_vy_blind_to_the_previous_residue_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt", phase1=lambda node, previous, instant: 1e-3 * math.exp(-instant / 3e-9))
    code, values, message = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_missing_reset_column_fails(tmp_path, capsys):
    names = ["time", "vinp", "vinn", "voutp", "voutn", "refp", "refn"] + [f"t{i}" for i in range(6)] + [
        "v(xdut.xmdac.xamp.vyp)", "v(xdut.xmdac.xamp.vyn)", "v(xdut.xmdac.xamp.gpp)",
        "v(xdut.xmdac.xamp.gpn)", "v(xdut.xmdac.xamp.vx2p)", "v(xdut.xmdac.xamp.vx2n)"]
    for missing in ("v(xdut.xmdac.xamp.gpn)", "v(xdut.xmdac.xamp.vx2p)"):
        write_table(tmp_path / "s.txt", columns=[name for name in names if name != missing])
        code, values, message = run(tmp_path / "s.txt", capsys)
        assert code == 1 and not values
        assert "no column" in message
