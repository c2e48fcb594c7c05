import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rfmeas  # noqa: E402
import stab  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

CELLS = """.subckt gain_ctrl v_ctrl it20 gnd
xq1 a b gnd gnd npn13G2 Nx=2
xmf vcc loop_b tail_g gnd sg13_hv_nmos w=100u l=0.5u ng=10 ; level shift
xrloop loop_a loop_b gnd rppd w=1u l=2u
.ends gain_ctrl
.subckt other a gnd
xmf vcc loop_b tail_g gnd sg13_hv_nmos w=100u l=0.5u
.ends other
"""

TOP = """.subckt semper_drive a b vcc gnd
xbias en_h en_hb v_cas vcc gnd bias
xgain v_ctrl it20 gnd gain_ctrl ; converter
cw_vb_m vb_m gnd 30f
.ends semper_drive
"""


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# NETLIST EDITS

def test_probe_moves_only_the_named_instance():
    text = stab.insert_probe(CELLS, "reference", "gain_ctrl", "loop_b", "xmf")
    gain, other = text.split(".subckt other")
    assert "xmf vcc cut_reference tail_g gnd" in gain
    assert "xrloop loop_a loop_b" in gain
    assert "vprobe_reference cut_reference loop_b dc 0 ac 0" in gain
    assert "iprobe_reference 0 loop_b dc 0 ac 0" in gain
    assert "xmf vcc loop_b tail_g" in other


@pytest.mark.parametrize("cell, net, instance", [
    ("gain_ctrl", "loop_b", "xmissing"),
    ("gain_ctrl", "loop_x", "xmf"),
    ("gain_ctrl", "gnd", "xq1"),
    ("no_such_cell", "loop_b", "xmf"),
])
def test_probe_needs_one_instance_on_the_net(cell, net, instance):
    with pytest.raises(stab.StabError):
        stab.insert_probe(CELLS, "reference", cell, net, instance)


def test_instance_path_reads_the_top_level():
    assert stab.instance_path(TOP, "gain_ctrl") == "xdut.xgain"
    assert stab.instance_path(TOP, "bias") == "xdut.xbias"
    with pytest.raises(stab.StabError):
        stab.instance_path(TOP, "trim_dac")


# DOUBLE INJECTION

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probes(forward, source, load):
    """v(probe) and i(probe source) of a loop cut between a Norton driver (forward gain from the
    probe side, source impedance) and a load impedance, solved by nodal analysis at each point."""
    voltages, currents = [], []
    for gain, zs, zl in zip(forward, source, load):
        # Unknowns v_drive, v_probe, i_source; rows: drive node, probe node, source constraint.
        matrix = np.array([[1 / zs, gain / zs, -1], [0, 1 / zl, 1], [-1, 1, 0]], complex)
        by_voltage = np.linalg.solve(matrix, [0, 0, 1])
        by_current = np.linalg.solve(matrix, [1, 0, 0])
        voltages.append(by_voltage[1])
        currents.append(by_current[2])
    return np.array(voltages), np.array(currents)


def test_double_injection_recovers_the_loaded_loop_gain():
    frequency = np.logspace(2, 10, 161)
    forward = two_pole(frequency, 2000, 1e4, 3e6)
    source = 1e3 / (1 + 2j * np.pi * frequency * 1e3 * 2e-14)
    load = np.full(len(frequency), 1e3 + 0j)
    voltage, current = probes(forward, source, load)
    expected = forward * load / (load + source)
    assert np.allclose(stab.loop_gain(voltage, current), expected, rtol=1e-9)


def test_margin_of_a_two_pole_loop(tmp_path):
    # A0/2 with poles 1e3 apart puts the crossing on the second pole: 180 - 45 - atan(1000).
    frequency = np.logspace(2, 10, 801)
    gain = 2 * math.sqrt(2) * math.sqrt(1 + 1e6)
    forward = two_pole(frequency, gain, 1e4, 1e7)
    voltage, current = probes(forward, np.full(len(frequency), 2e3), np.full(len(frequency), 2e3))
    write(tmp_path / "v.txt", ["frequency", "vr", "vi"], [frequency, voltage.real, voltage.imag])
    write(tmp_path / "i.txt", ["frequency", "ir", "ii"], [frequency, current.real, current.imag])
    margin = stab.margin_from_files(tmp_path / "v.txt", tmp_path / "i.txt")
    assert margin == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.05)


def test_margin_of_a_gm_c_loop_in_ngspice(tmp_path):
    # gm1 into 10 kohm || 1.59 pF (10 MHz), gm2 into 2 kohm || 1 kohm of load and 0.2 pF (1.2 GHz).
    # The load sits on the probe side, so the voltage injection alone would read the loop 3 times too high.
    deck = """gm-C loop
.subckt stage in out
rl in 0 1k
g1 out 0 in 0 2m
.ends stage
.subckt loopcell
xstage fb mid stage
rm mid 0 10k
cm mid 0 1.5915p
g2 0 fb mid 0 5m
rd fb 0 2k
cd fb 0 0.2p
.ends loopcell
xdut loopcell
"""
    netlist = stab.insert_probe(deck, "test", "loopcell", "fb", "xstage")
    steps = stab.loop_control([("test", "xdut")])
    body = "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps])
    rfmeas.run_deck(str(tmp_path), "loop", f"{netlist}.control\n{body}\n.endc\n.end\n", 1)
    margin = stab.margin_from_files(tmp_path / "test_voltage.txt", tmp_path / "test_current.txt")

    def loop(frequency):
        s = 2j * np.pi * frequency
        return 2e-3 * 1e4 / (1 + s * 1e4 * 1.5915e-12) * 5e-3 * (2e3 / 3) / (1 + s * (2e3 / 3) * 0.2e-12)

    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(np.angle(loop(low)))
    assert 50 < expected < 70
    assert margin == pytest.approx(expected, abs=0.3)


def test_double_injection_rejects_unequal_lengths_and_a_dead_probe():
    with pytest.raises(stab.StabError):
        stab.loop_gain(np.ones(3), np.ones(4))
    with pytest.raises(stab.StabError):
        stab.loop_gain(np.array([0.5, 0.0]), np.array([-0.5, -0.5]))


def test_margin_rejects_garbled_missing_and_mismatched_files(tmp_path):
    frequency = np.logspace(3, 9, 7)
    ones = np.ones(7)
    write(tmp_path / "v.txt", ["frequency", "vr", "vi"], [frequency, 0.01 * ones, 0 * ones])
    write(tmp_path / "i.txt", ["frequency", "ir", "ii"], [frequency * 1.01, -0.01 * ones, 0 * ones])
    with pytest.raises(stab.StabError):
        stab.margin_from_files(tmp_path / "v.txt", tmp_path / "i.txt")
    with pytest.raises(rfmeas.MeasureError):
        stab.margin_from_files(tmp_path / "v.txt", tmp_path / "absent.txt")
    with pytest.raises(rfmeas.MeasureError):
        stab.margin_from_files(os.path.join(CASES, "garbled_table.txt"), tmp_path / "i.txt")
    with pytest.raises(rfmeas.MeasureError):
        stab.margin_from_files(os.path.join(CASES, "loop_wrong_columns.txt"), tmp_path / "i.txt")


# CLAMP SEARCH

def test_knee_is_the_first_upward_crossing(tmp_path):
    control = np.array([1.90, 1.92, 1.94, 1.96, 1.98])
    write(tmp_path / "k.txt", ["v-sweep", "vctrl", "knee"], [control, control, [-3e-3, -2e-3, -1e-3, 1e-3, 2e-3]])
    assert stab.knee_from_file(tmp_path / "k.txt") == pytest.approx(1.95)
    write(tmp_path / "k.txt", ["v-sweep", "vctrl", "knee"], [control, control, [-3e-3, -2e-3, -1e-3, -0.5e-3, -0.1e-3]])
    with pytest.raises(stab.StabError):
        stab.knee_from_file(tmp_path / "k.txt")


# MU

def test_mu_from_files_picks_the_least(tmp_path):
    frequency = np.array([1e9, 5e9, 10e9])
    zero = np.zeros(3)
    reverse = [frequency, 0.1 + zero, zero, 0.2 + zero, zero]
    write(tmp_path / "r.txt", ["frequency", "s12r", "s12i", "s22r", "s22i"], reverse)
    for s11 in (np.array([0.3, 0.9, 0.5]), np.array([0.5, 0.9, 0.3])):
        write(tmp_path / "f.txt", ["frequency", "s11r", "s11i", "s21r", "s21i"], [frequency, s11, zero, 3 + zero, zero])
        mu, where = stab.mu_from_files(tmp_path / "f.txt", tmp_path / "r.txt")
        assert where == 5e9
        # delta = 0.18 - 0.3, so the denominator is 0.2 + 0.12 * 0.9 + 0.1 * 3.
        assert mu == pytest.approx((1 - 0.81) / (0.308 + 0.3))


# ITERATION COUNTS

def test_newton_iterations_reads_the_one_count():
    assert stab.newton_iterations("loops", "Doing analysis at TEMP = 27\nTotal iterations = 13\n") == 13
    assert stab.newton_iterations("op", "Total iterations = 2103\n") == 2103


def test_newton_iterations_fails_without_one_count():
    for output in ("Doing analysis at TEMP = 27\n", "Total iterations = 13\nTotal iterations = 14\n",
                   "Total iterations = many\n"):
        with pytest.raises(stab.StabError):
            stab.newton_iterations("loops", output)


def test_newton_iterations_fails_on_a_transient_operating_point():
    with pytest.raises(stab.StabError):
        stab.newton_iterations("op", "Note: Transient op started\nTotal iterations = 4000\n")
