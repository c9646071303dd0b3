import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import trim_search  # noqa: E402


def nominal(code, error=0.0):
    return 4 * (1 + error) * (1 + (16 - code) * 0.0005)


def test_untrimmed_gain_needs_the_middle_code():
    gains = {code: nominal(code) for code in (0, 16, 31)}
    assert trim_search.choose_code(gains) == 16


def test_high_gain_moves_the_code_up_and_low_gain_down():
    high = {code: nominal(code, 0.004) for code in (0, 16, 31)}
    low = {code: nominal(code, -0.004) for code in (0, 16, 31)}
    assert trim_search.choose_code(high) == 24
    assert trim_search.choose_code(low) == 8


def test_gain_outside_the_range_is_refused():
    gains = {code: nominal(code, 0.02) for code in (0, 16, 31)}
    with pytest.raises(trim_search.TrimError):
        trim_search.choose_code(gains)


def test_inverted_trim_bank_is_refused():
    gains = {code: nominal(31 - code) for code in (0, 16, 31)}
    with pytest.raises(trim_search.TrimError):
        trim_search.choose_code(gains)


def test_pins_follow_the_bits():
    text = trim_search.pin_settings(21, "a test")
    assert "vtrim0 trim0 0 {vdd}" in text
    assert "vtrim1 trim1 0 0" in text
    assert "vtrim2 trim2 0 {vdd}" in text
    assert "vtrim3 trim3 0 0" in text
    assert "vtrim4 trim4 0 {vdd}" in text


def test_log_round_trip(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("note: x\ngain_code16 = 4.0160\ngain_code0 = 4.0480\ngain_code31 = 3.9860\n")
    pins = tmp_path / "pins.spice"
    assert trim_search.main([str(log), str(pins)]) == 0
    assert "code 24" in pins.read_text()


def test_missing_or_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_code16 = 4.0160\ngain_code0 = 4.0480\n")
    assert trim_search.main([str(log), str(tmp_path / "p.spice")]) == 1
    log.write_text("gain_code16 = 4.0160\ngain_code0 = nan-ish\ngain_code31 = 3.9\n")
    assert trim_search.main([str(log), str(tmp_path / "p.spice")]) == 1
    assert trim_search.main([str(tmp_path / "absent.log"), str(tmp_path / "p.spice")]) == 1
    assert not (tmp_path / "p.spice").exists()


def test_test_header_sets_supply_and_temperature():
    import trim_bench
    header = "* c\n.option seed=3\n.temp -20\n.param vdd=1.71\n"
    text = trim_bench.test_header(header)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".option seed=3" in text
    with pytest.raises(trim_bench.BenchError):
        trim_bench.test_header("* no temperature\n.param vdd=1.71\n")
