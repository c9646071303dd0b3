import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model_bench  # noqa: E402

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
