import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import gate_wiring  # noqa: E402

EXTRACTED = """* extracted
.subckt bias_gen vdd vss iamp icm
C0 gpp voutp 9e-15
.ends bias_gen
.subckt rpge_amp vdd vss vxp vxn voutp voutn
+ vy_ref vbp_out
X3 voutp gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X4 voutn gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
Cw104 gpp vdd 3.7e-15
Cw105 gpp voutp {p}
Cw106 voutp__2 gpp 0.5f
Cw89 voutn gpn {n}
Cw93 gpn vyn 2.2e-14
Cw7 vyp voutp 1e-15
.ends rpge_amp
"""

SCHEMATIC = """.subckt rpge_amp vdd vss voutp voutn
Xmopp voutp gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=4
Xmopn voutn gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=4
Xclsp vyp gpp sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1 m=1
.ends
"""


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run(tmp_path, capsys, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    code = gate_wiring.main([str(path)])
    return code, capsys.readouterr()


def test_sums_both_orders_and_pieces(tmp_path, capsys):
    code, out = run(tmp_path, capsys, EXTRACTED.format(p="4.2e-15", n="1.5e-15"))
    assert code == 0
    values = figures(out.out)
    assert values["gate_wiring_p_ff"] == pytest.approx(4.7)
    assert values["gate_wiring_n_ff"] == pytest.approx(1.5)
    assert values["gate_wiring_ff"] == pytest.approx(4.7)


def test_worst_is_either_side(tmp_path, capsys):
    code, out = run(tmp_path, capsys, EXTRACTED.format(p="0.1e-15", n="3e-15"))
    assert code == 0
    values = figures(out.out)
    assert values["gate_wiring_p_ff"] == pytest.approx(0.6)
    assert values["gate_wiring_ff"] == pytest.approx(3.0)


def test_schematic_reads_zero(tmp_path, capsys):
    code, out = run(tmp_path, capsys, SCHEMATIC)
    assert code == 0
    assert "schematic" in out.out
    assert figures(out.out) == {"gate_wiring_p_ff": 0.0, "gate_wiring_n_ff": 0.0, "gate_wiring_ff": 0.0}


def test_missing_file_fails(tmp_path, capsys):
    assert gate_wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "gate_wiring_ff" not in capsys.readouterr().out


def test_missing_cell_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, EXTRACTED.replace("rpge_amp", "other_amp").format(p="1e-15", n="1e-15"))
    assert code == 1
    assert "gate_wiring_ff" not in out.out


def test_garbled_value_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, EXTRACTED.format(p="4.2x-15", n="1e-15"))
    assert code == 1
    assert "gate_wiring_ff" not in out.out


def test_cell_without_wiring_or_devices_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, ".subckt rpge_amp a b\nR1 a b 1k\n.ends\n")
    assert code == 1
    assert "gate_wiring_ff" not in out.out
