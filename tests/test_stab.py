import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stab  # noqa: E402

CELLS = """.subckt gain_ctrl v_ctrl it20 gnd
xq1 a b gnd gnd npn13G2 Nx=2
xrloop loop_a loop_b gnd rppd w=1u l=2u
.ends gain_ctrl
.subckt other a gnd
xrloop loop_a loop_b gnd rppd w=1u l=2u
.ends other
"""


def test_break_loop_touches_only_gain_ctrl():
    text = stab.break_loop(CELLS)
    gain, other = text.split(".subckt other")
    assert "lbreak loop_a loop_b 1e9" in gain and "xrloop" not in gain
    assert "vbreak loop_inject gnd dc 0 ac 1" in gain
    assert "xrloop loop_a loop_b" in other


def test_break_loop_needs_the_resistor():
    with pytest.raises(stab.StabError):
        stab.break_loop(CELLS.replace("xrloop loop_a loop_b gnd rppd w=1u l=2u\n.ends gain_ctrl", ".ends gain_ctrl"))


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_mu_from_files_picks_the_least(tmp_path):
    frequency = np.array([1e9, 5e9, 10e9])
    s11 = np.array([0.3, 0.9, 0.3])
    zero = np.zeros(3)
    write(tmp_path / "f.txt", ["frequency", "s11r", "s11i", "s21r", "s21i"], [frequency, s11, zero, 3 + zero, zero])
    write(tmp_path / "r.txt", ["frequency", "s12r", "s12i", "s22r", "s22i"], [frequency, 0.1 + zero, zero, 0.2 + zero, zero])
    mu, where = stab.mu_from_files(tmp_path / "f.txt", tmp_path / "r.txt")
    assert where == 5e9
    # delta = 0.18 - 0.3, so the denominator is 0.2 + 0.12 * 0.9 + 0.1 * 3.
    assert mu == pytest.approx((1 - 0.81) / (0.308 + 0.3))
