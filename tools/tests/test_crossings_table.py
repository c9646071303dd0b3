import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import crossings_table  # noqa: E402

STAGE_LOG = """netlist: extracted core
stage ss_hot: power_mw=1.6841, recon_error_lsb=0.73, settle_error_pct=0.0015
row settling_error, met on the schematic: 0.0015 % FS (at most 0.05) at ss_hot
row function_corners, missed on the schematic: 2.4 LSB (at most 2) at ss_hot
Not a sign-off.
"""

MISMATCH_LOG = """netlist: schematic
comp_offset ff_cold mismatch: offset_mv=-23.719..-0.59375(sigma 6.02)
row comparator_offset, met on the schematic: 6.01863 mV (at most 12) at ff_cold, sigma of 30 samples
"""


def test_figures_and_verdicts_are_read():
    netlist, figures, rows = crossings_table.parse_log(STAGE_LOG, "stage", "ss_hot")
    assert netlist == "extracted core"
    assert figures == [("power_mw", "1.6841"), ("recon_error_lsb", "0.73"), ("settle_error_pct", "0.0015")]
    assert rows == [("settling_error", "met", "0.0015"), ("function_corners", "missed", "2.4")]


def test_mismatch_line_is_read():
    netlist, figures, rows = crossings_table.parse_log(MISMATCH_LOG, "comp_offset", "ff_cold")
    assert netlist == "schematic"
    assert figures == [("offset_mv", "-23.719..-0.59375(sigma 6.02)")]
    assert rows == [("comparator_offset", "met", "6.01863")]


def test_figures_of_another_corner_are_not_taken():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse_log(STAGE_LOG, "stage", "ff_cold")


def test_log_without_figures_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse_log("netlist: schematic\nngspice error: singular matrix\nexit 1\n", "stage", "ss_hot")


def test_log_without_netlist_line_fails():
    with pytest.raises(crossings_table.LogError, match="no netlist line"):
        crossings_table.parse_log(STAGE_LOG.replace("netlist: extracted core\n", ""), "stage", "ss_hot")


def test_unknown_netlist_is_not_taken():
    with pytest.raises(crossings_table.LogError, match="no netlist line"):
        crossings_table.parse_log(STAGE_LOG.replace("extracted core", "layout"), "stage", "ss_hot")


def test_garbled_figure_fails():
    with pytest.raises(crossings_table.LogError):
        crossings_table.parse_log("netlist: schematic\nstage ss_hot: power_mw 1.68, recon=\n", "stage", "ss_hot")


def test_failed_run_is_written_as_failed_and_ends_non_zero(tmp_path, monkeypatch):
    (tmp_path / "stage.ss_hot.log").write_text(STAGE_LOG)
    (tmp_path / "stage.ff_cold.log").write_text("netlist: extracted core\nexit 1\n")
    output = tmp_path / "crossings.md"
    monkeypatch.setattr(crossings_table, "commit", lambda: "abc1234")
    assert crossings_table.main(["crossings_table.py", str(tmp_path), str(output)]) == 1
    text = output.read_text()
    assert "| ff_cold | | failed: no figures from stage at ff_cold | |" in text
    assert "| ss_hot | extracted core | settling_error met" in text
    assert "function_corners missed (2.4)" in text
    assert "commit abc1234" in text


def test_empty_folder_fails(tmp_path):
    assert crossings_table.main(["crossings_table.py", str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_per_conversion_reads_are_left_out_of_the_table(tmp_path, monkeypatch):
    (tmp_path / "ramp.ss_hot.log").write_text(
        "netlist: schematic\n"
        "ramp ss_hot: read_res=-0.8..0.8, res_c1=0.2, dc_gain_db=104.86, x_c4=1e-06\n"
        "row dc_gain, met on the schematic: 104.862 dB (at least 90) at ss_hot\n")
    output = tmp_path / "crossings.md"
    monkeypatch.setattr(crossings_table, "commit", lambda: "abc1234")
    assert crossings_table.main(["crossings_table.py", str(tmp_path), str(output)]) == 0
    text = output.read_text()
    assert "| ss_hot | schematic | dc_gain met (104.862) | dc_gain_db = 104.86 |" in text
    assert "read_res" not in text and "x_c4" not in text
