import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model_bench  # noqa: E402
import sndr  # noqa: E402

PLATES = ["b1", "b2", "b3", "b4", "b5", "b6", "bf", "bx", "tb0", "tb1", "tb2", "tb3", "tb4"]


def coupling_lines(unit=125e-15, bridge=6.7e-15, skip=None, cross=0.0):
    """ac currents of an array with unit plates on x and the slice and trim plates on the bridge node"""
    lines = []
    for side in "pn":
        own = {"x": [-1.05e-12, bridge], "b": [bridge, -1.43e-13]}
        for plate in PLATES:
            on_x = unit if plate.startswith("b") and plate[1:].isdigit() else (2 * unit if plate == "bf" else 0.0)
            on_b = 0.0 if on_x else 2.6e-15 * (2 ** int(plate[2:]) if plate.startswith("tb") else 16)
            own[plate] = [on_x, on_b]
        for node, (on_x, on_b) in own.items():
            if f"{side}{node}" == skip:
                continue
            row = [on_x, on_b, cross, cross] if side == "p" else [cross, cross, on_x, on_b]
            lines.append(f"coupling v{side}{node} px {row[0]:.6e} pb {row[1]:.6e} nx {row[2]:.6e} nb {row[3]:.6e}")
    return "\n".join(lines)


def test_couplings_land_on_their_own_side_and_node():
    params = model_bench.capacitances(coupling_lines(unit=120e-15), "caps")
    assert params["cap_p_x_b1"] == pytest.approx(120e-15)
    assert params["cap_n_x_bf"] == pytest.approx(240e-15)
    assert params["cap_p_b_tb3"] == pytest.approx(2.6e-15 * 8)
    assert params["cap_n_b_bx"] == pytest.approx(2.6e-15 * 16)
    assert params["cap_p_x_tb4"] == 0.0
    assert params["cap_p_xb"] == pytest.approx(6.7e-15)
    assert params["cap_n_x_total"] == pytest.approx(1.05e-12)
    assert params["cap_p_b_total"] == pytest.approx(1.43e-13)


def test_a_missing_plate_fails():
    with pytest.raises(model_bench.BenchError, match="plate tb2 of side n"):
        model_bench.capacitances(coupling_lines(skip="ntb2"), "caps")


def test_coupling_across_sides_fails():
    with pytest.raises(model_bench.BenchError, match="other side"):
        model_bench.capacitances(coupling_lines(cross=1e-15), "caps")


def test_garbled_table_fails():
    garbled = coupling_lines().replace("px 1.25", "px one")
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitances(garbled, "caps")


def test_failed_measures_are_not_figures():
    for value in (None, float("nan"), 1e30):
        with pytest.raises(model_bench.BenchError):
            model_bench.figure({"slew": value}, "slew", "deck")
    assert model_bench.figure({"slew": 1.5e8}, "slew", "deck") == 1.5e8


def sine_record(noise_rms, length=4096, cycles=409, seed=3):
    """a -0.5 dBFS sine through the ideal back end's quantiser, with white noise added before it"""
    generator = np.random.default_rng(seed)
    amplitude = model_bench.FULL_SCALE * 10 ** (-0.5 / 20)
    lsb = 2 * model_bench.FULL_SCALE / 4096
    time = np.arange(length)
    signal = amplitude * np.sin(2 * np.pi * cycles * time / length + 0.3)
    return lsb * np.floor((signal + noise_rms * generator.standard_normal(length)) / lsb + 0.5)


def test_effect_error_is_the_added_noise():
    quantization = sndr.measure(sine_record(0.0), 409, model_bench.FULL_SCALE)
    noisy = sndr.measure(sine_record(100e-6), 409, model_bench.FULL_SCALE)
    assert model_bench.effect_error_uv(noisy, quantization) == pytest.approx(100, rel=0.05)
    assert math.sqrt(model_bench.error_power(quantization)) * 1e6 == pytest.approx(
        2 * model_bench.FULL_SCALE / 4096 / math.sqrt(12) * 1e6, rel=0.05)


def test_error_power_from_sndr_and_signal():
    figures = {"sndr_db": 70.0, "signal_dbfs": -0.5}
    expected = 0.8 ** 2 / 2 * 10 ** (-0.05) * 1e-7
    assert model_bench.error_power(figures) == pytest.approx(expected, rel=1e-9)


def test_effect_below_the_scatter_reads_zero():
    quantization = {"sndr_db": 73.5, "signal_dbfs": -0.5}
    assert model_bench.effect_error_uv({"sndr_db": 73.6, "signal_dbfs": -0.5}, quantization) == 0.0


def test_missing_or_garbled_budget_figures_fail():
    good = {"sndr_db": 73.5, "signal_dbfs": -0.5}
    for broken in ({"sndr_db": 73.5}, {"signal_dbfs": -0.5}, {"sndr_db": float("nan"), "signal_dbfs": -0.5},
                   {"sndr_db": 73.5, "signal_dbfs": float("inf")}):
        with pytest.raises(model_bench.BenchError):
            model_bench.effect_error_uv(broken, good)
        with pytest.raises(model_bench.BenchError):
            model_bench.effect_error_uv(good, broken)
