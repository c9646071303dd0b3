import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import spread_table  # noqa: E402

LOG = """model trim code 18: gain 4.000187 at test conditions, 4.000173 at the corner
model_trim_code = {code}
sndr_db = {sndr}
error_quantization_uv = 121.03
error_total_uv = 204.31
"""


def write_runs(folder, values, samples):
    for corner in spread_table.CORNERS:
        for sample in range(1, samples + 1):
            run = folder / "spec" / "model_sndr" / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            sndr = values.get((corner, sample), 68.5)
            if sndr is not None:
                (run / "command.log").write_text(LOG.format(code=16, sndr=sndr))


def test_figures_are_read():
    figures = spread_table.read_sample(LOG.format(code=17, sndr=68.343), "fast_hot", 1)
    assert figures == {"sndr_db": 68.343, "error_quantization_uv": 121.03, "error_total_uv": 204.31,
                       "model_trim_code": 17}


def test_worst_sample_and_misses_in_either_order(tmp_path):
    for first, second in [(67.2, 68.9), (68.9, 67.2)]:
        folder = tmp_path / f"{first}"
        write_runs(folder, {("fast_hot", 1): first, ("fast_hot", 2): second, ("fast_hot", 3): 68.1}, 3)
        runs = spread_table.read_runs(str(folder), 3)
        least, sample, median, below, count = spread_table.summary(runs, "fast_hot", 3)
        assert least == 67.2
        assert sample == (1 if first == 67.2 else 2)
        assert median == 68.1
        assert below == [sample]
        assert count == 3


def test_limit_itself_is_not_a_miss(tmp_path):
    write_runs(tmp_path, {("typical", 1): 68.0, ("typical", 2): 67.999}, 2)
    runs = spread_table.read_runs(str(tmp_path), 2)
    assert spread_table.summary(runs, "typical", 2)[3] == [2]


def test_missing_log_is_listed_and_fails(tmp_path, capsys):
    write_runs(tmp_path, {("slow_cold", 2): None}, 2)
    output = tmp_path / "spread.md"
    assert spread_table.main(["spread_table.py", str(tmp_path), "2", str(output)]) == 1
    assert "slow_cold sample 2: no log" in output.read_text()
    assert "no figures: slow_cold sample 2" in capsys.readouterr().out


def test_log_without_sndr_fails():
    with pytest.raises(spread_table.SpreadError, match="no sndr_db"):
        spread_table.read_sample("model_trim_code = 16\nerror_total_uv = 200\nerror_quantization_uv = 120\n",
                                 "typical", 4)


def test_failed_run_names_its_cause():
    text = "model at test conditions, code 0: gain 4.03\nmodel_bench: ngspice failed on chords; see chords.log\n"
    with pytest.raises(spread_table.SpreadError, match=r"\(model_bench: ngspice failed on chords; see chords.log\)"):
        spread_table.read_sample(text, "slow_cold", 27)


def test_garbled_figure_fails():
    with pytest.raises(spread_table.SpreadError, match="not a number"):
        spread_table.read_sample(LOG.format(code=16, sndr="68.3.1"), "typical", 1)


def test_no_samples_fails(tmp_path):
    with pytest.raises(spread_table.SpreadError):
        spread_table.read_runs(str(tmp_path), 0)


def test_table_lists_every_sample(tmp_path):
    write_runs(tmp_path, {("typical", 2): 67.5}, 2)
    runs = spread_table.read_runs(str(tmp_path), 2)
    text = spread_table.render(runs, 2, "abc1234")
    assert "| typical | 2 of 2 | 67.500 | 2 | 68.000 | 2 |" in text
    assert "| fast_hot | 2 of 2 | 68.500 | 1 | 68.500 | none |" in text
    assert text.count("\n| 1 | 68.500 | 121.0 | 204.3 | 16 |\n") == 3
    assert "\n| 2 | 67.500 | 121.0 | 204.3 | 16 |\n" in text
