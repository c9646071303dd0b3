import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import stage_figures  # noqa: E402

PERIOD = 100e-9
INPUTS = [-0.8, 0.501, -0.501, 0.299, -0.101, 0.099, 0.8]
THRESHOLDS = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]


def write_table(path, residue_error=lambda index, ideal: 0.0, final_shift=0.0, columns=None):
    """Piecewise-constant stage: input held per cycle, residue valid from 60 ns."""
    names = ["time", "vinp", "vinn", "voutp", "voutn"] + [f"t{i}" for i in range(6)] + [
        "v(xdut.xamp.vyp)", "v(xdut.xamp.vyn)"]
    rows = []
    last = len(INPUTS) - 1
    for index, vin in enumerate(INPUTS):
        bits = [vin > threshold for threshold in THRESHOLDS]
        code = sum(bits) - 3
        ideal = 4 * vin - code * 0.8
        residue = ideal + residue_error(index, ideal)
        for offset in (0.0, 50e-9, 60e-9, 97e-9, 99e-9):
            out = residue if offset >= 60e-9 else 0.0
            if index == last and offset == 99e-9:
                out = residue + final_shift
            vy = 1e-3 * out
            rows.append([index * PERIOD + offset, 0.9 + vin / 2, 0.9 - vin / 2, 0.9 + out / 2,
                         0.9 - out / 2] + [1.8 if bit else 0.0 for bit in bits] + [0.9 + vy / 2, 0.9 - vy / 2])
    if columns is not None:
        keep = [names.index(name) for name in columns]
        names = columns
        rows = [[row[i] for i in keep] for row in rows]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path, capsys):
    args = [str(path), "--first", "1", "--last", str(len(INPUTS) - 1), "--settle-conversion",
            str(len(INPUTS) - 1), "--settle-final", str((len(INPUTS) - 1) * PERIOD + 99e-9),
            "--end", "96.8e-9", "--supply", "1.8", "--pairs", "1:4,5:3"]
    code = stage_figures.main(args)
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values


def test_ideal_stage_has_no_error(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values = run(tmp_path / "s.txt", capsys)
    assert code == 0
    assert values["recon_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["settle_error_pct"] == pytest.approx(0, abs=1e-9)


def test_one_bad_conversion_in_either_place(tmp_path, capsys):
    lsb = 1.6 / 4096
    count = len(INPUTS) - 1
    for bad in (1, count):
        write_table(tmp_path / "s.txt", lambda index, ideal: 8 * lsb if index == bad else 0.0)
        code, values = run(tmp_path / "s.txt", capsys)
        assert code == 0
        # a residue error of 8 LSB is 2 LSB at the input, less its share of the removed offset
        assert values["recon_error_lsb"] == pytest.approx(2 - 2 / count, rel=1e-4)


def test_gain_error_is_seen_through_the_residue(tmp_path, capsys):
    write_table(tmp_path / "s.txt", lambda index, ideal: 0.01 * ideal)
    code, values = run(tmp_path / "s.txt", capsys)
    residues = []
    for vin in INPUTS[1:]:
        code_value = sum(vin > threshold for threshold in THRESHOLDS) - 3
        residues.append(0.01 * (4 * vin - code_value * 0.8) / 4)
    mean = sum(residues) / len(residues)
    expected = max(abs(value - mean) for value in residues) / (1.6 / 4096)
    assert values["recon_error_lsb"] == pytest.approx(expected, rel=1e-4)


def test_swapped_residue_sign_is_large(tmp_path, capsys):
    write_table(tmp_path / "s.txt", lambda index, ideal: -2 * ideal)
    code, values = run(tmp_path / "s.txt", capsys)
    assert values["recon_error_lsb"] > 100


def test_settling_error_against_final_value(tmp_path, capsys):
    write_table(tmp_path / "s.txt", final_shift=0.8e-3)
    code, values = run(tmp_path / "s.txt", capsys)
    assert values["settle_error_pct"] == pytest.approx(0.05, rel=1e-4)


def test_vy_swing_in_millivolts(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code, values = run(tmp_path / "s.txt", capsys)
    residues = []
    for vin in INPUTS[1:]:
        code_value = sum(vin > threshold for threshold in THRESHOLDS) - 3
        residues.append(4 * vin - code_value * 0.8)
    assert values["vy_swing_mv"] == pytest.approx(max(residues) - min(residues), rel=1e-4)


def test_missing_column_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt", columns=["time", "vinp", "vinn", "voutp", "voutn"])
    code, values = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_garbled_table_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    with open(tmp_path / "s.txt", "a") as handle:
        handle.write("1e-6 0.9 oops\n")
    code, values = run(tmp_path / "s.txt", capsys)
    assert code == 1 and not values


def test_missing_file_fails(tmp_path, capsys):
    code, values = run(tmp_path / "absent.txt", capsys)
    assert code == 1 and not values


def test_step_error_at_a_threshold(tmp_path, capsys):
    lsb = 1.6 / 4096
    write_table(tmp_path / "s.txt")
    code, values = run(tmp_path / "s.txt", capsys)
    assert values["step_error_mv"] == pytest.approx(0, abs=1e-9)
    # a short DAC weight at code +3 only shifts that residue by 25 mV
    write_table(tmp_path / "s.txt", lambda index, ideal: 0.025 if index == 1 else 0.0)
    code, values = run(tmp_path / "s.txt", capsys)
    assert values["step_error_mv"] == pytest.approx(25, rel=1e-4)
    assert values["recon_error_lsb"] > 10


def test_pair_outside_the_run_fails(tmp_path, capsys):
    write_table(tmp_path / "s.txt")
    code = stage_figures.main([str(tmp_path / "s.txt"), "--last", "6", "--settle-conversion", "6",
                               "--settle-final", "699e-9", "--pairs", "1:9"])
    assert code == 1
