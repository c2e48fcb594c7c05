import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import rfmeas  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "rfmeas.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
F = 5.2e9


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# FUNDAMENTAL

def test_fundamental_amplitude_with_offset_and_harmonic():
    time = uneven_time(10 / F, 4000)
    value = 1.0 + 0.3 * np.sin(2 * np.pi * F * time + 0.4) + 0.1 * np.sin(6 * np.pi * F * time)
    assert rfmeas.fundamental(time, value, F, 2 / F, 10 / F) == pytest.approx(0.3, rel=3e-3)


def test_fundamental_rejects_window_outside_waveform():
    time = np.linspace(0, 3 / F, 300)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.fundamental(time, np.sin(2 * np.pi * F * time), F, 1 / F, 5 / F)


# ENVELOPE AND WAKE

def ramp_tone(time, start, stop, overshoot=0.0, settle=None):
    amplitude = np.clip((time - start) / (stop - start), 0, 1)
    if settle is not None:
        amplitude = amplitude * (1 + overshoot * (time < settle) * (time > stop))
    return amplitude * np.sin(2 * np.pi * F * time)


def test_wake_time_of_a_ramp():
    time = uneven_time(60e-9, 60000)
    value = ramp_tone(time, 10e-9, 20e-9)
    ends, amplitudes = rfmeas.envelope(time, value, F, 5e-9, 60e-9)
    last = rfmeas.last_outside(ends, amplitudes, 1.0, 0.5)
    # The per-cycle amplitude reaches 0.944 near 19.4 ns plus half a cycle.
    assert last == pytest.approx(19.5e-9, abs=0.3e-9)


def test_wake_time_counts_overshoot_not_only_rise():
    time = uneven_time(60e-9, 60000)
    value = ramp_tone(time, 10e-9, 20e-9, overshoot=0.2, settle=35e-9)
    ends, amplitudes = rfmeas.envelope(time, value, F, 5e-9, 60e-9)
    assert rfmeas.last_outside(ends, amplitudes, 1.0, 0.5) == pytest.approx(35e-9, abs=0.4e-9)


def test_wake_command_takes_the_worst_in_either_order(tmp_path, capsys):
    time = uneven_time(60e-9, 30000)
    settled = tmp_path / "settled.txt"
    quick = tmp_path / "quick.txt"
    slow = tmp_path / "slow.txt"
    write_table(settled, ["time", "vd"], [time, np.sin(2 * np.pi * F * time)])
    write_table(quick, ["time", "vd"], [time, ramp_tone(time, 10e-9, 15e-9)])
    write_table(slow, ["time", "vd"], [time, ramp_tone(time, 10e-9, 40e-9)])
    for order in ([quick, slow], [slow, quick]):
        pairs = [str(path) for run in order for path in (settled, run)]
        rfmeas.command_wake([str(F), "10e-9", *pairs])
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        worst = float(figures["wake_ns"])
        # The slow ramp reaches 0.944 of its final amplitude 28.3 ns after the edge.
        assert worst == pytest.approx(28.4, abs=0.3)


def test_wake_command_takes_final_from_the_settled_run(tmp_path, capsys):
    time = uneven_time(60e-9, 30000)
    settled = tmp_path / "settled.txt"
    run = tmp_path / "run.txt"
    # A run that ends 1 dB low never reaches the settled amplitude, so it must fail.
    write_table(settled, ["time", "vd"], [time, np.sin(2 * np.pi * F * time)])
    write_table(run, ["time", "vd"], [time, 0.89 * ramp_tone(time, 10e-9, 15e-9)])
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.command_wake([str(F), "10e-9", str(settled), str(run)])


def test_wake_fails_when_the_run_ends_unsettled():
    ends = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.last_outside(ends, np.array([1.0, 1.0, 0.5]), 1.0, 0.5)


def ringing_tone(time, edge, peak, decay):
    """A tone that rises in 2 ns after edge to peak times its final amplitude of 1, then decays to 1."""
    rise = np.clip((time - edge) / 2e-9, 0, 1)
    excess = (peak - 1) * np.exp(-np.clip(time - edge - 2e-9, 0, None) / decay)
    return rise * (1 + excess) * np.sin(2 * np.pi * F * time)


def test_overshoot_and_settling_of_a_ringing_envelope():
    time = uneven_time(80e-9, 80000)
    value = ringing_tone(time, 10e-9, 1.5, 8e-9)
    ends, amplitudes = rfmeas.envelope(time, value, F, 10e-9, 80e-9)
    # The largest whole cycle averages 1.487 against the peak of 1.5, so 3.45 dB.
    assert rfmeas.overshoot_db(amplitudes, 1.0) == pytest.approx(3.45, abs=0.03)
    # 0.5 * exp(-x / 8 ns) falls to 10^(0.5/20) - 1 at x = 17.06 ns, 29.06 ns into the run.
    assert rfmeas.last_outside(ends, amplitudes, 1.0, 0.5) == pytest.approx(29.1e-9, abs=0.3e-9)


def test_overshoot_is_zero_when_the_envelope_rises_from_below():
    time = uneven_time(60e-9, 60000)
    ends, amplitudes = rfmeas.envelope(time, ramp_tone(time, 10e-9, 20e-9), F, 5e-9, 60e-9)
    assert rfmeas.overshoot_db(amplitudes, 1.0) == pytest.approx(0.0, abs=1e-3)
    assert rfmeas.overshoot_db(amplitudes, 0.5) == pytest.approx(6.02, abs=0.02)


def test_wake_command_prints_the_worst_overshoot_in_either_order(tmp_path, capsys):
    time = uneven_time(80e-9, 60000)
    settled = tmp_path / "settled.txt"
    small = tmp_path / "small.txt"
    large = tmp_path / "large.txt"
    write_table(settled, ["time", "vd"], [time, np.sin(2 * np.pi * F * time)])
    write_table(small, ["time", "vd"], [time, ringing_tone(time, 10e-9, 10 ** (1 / 20), 4e-9)])
    write_table(large, ["time", "vd"], [time, ringing_tone(time, 10e-9, 10 ** (3 / 20), 8e-9)])
    for order in ([small, large], [large, small]):
        pairs = [str(path) for run in order for path in (settled, run)]
        rfmeas.command_wake([str(F), "10e-9", *pairs])
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(figures["overshoot_db"]) == pytest.approx(2.93, abs=0.03)
        assert float(figures["smallptxt_overshoot_db"]) == pytest.approx(0.95, abs=0.03)
        # 0.413 * exp(-x / 8 ns) falls to 0.0593 at x = 15.5 ns, 17.5 ns after the edge.
        assert float(figures["wake_ns"]) == pytest.approx(17.6, abs=0.3)


def test_wake_command_fails_on_a_missing_or_garbled_run(tmp_path):
    time = uneven_time(40e-9, 20000)
    settled = tmp_path / "settled.txt"
    write_table(settled, ["time", "vd"], [time, np.sin(2 * np.pi * F * time)])
    garbled = os.path.join(CASES, "garbled_table.txt")
    for run in (str(tmp_path / "absent.txt"), garbled):
        done = subprocess.run([sys.executable, SCRIPT, "wake", str(F), "10e-9", str(settled), run], capture_output=True, text=True)
        assert done.returncode != 0 and "wake_ns" not in done.stdout and "overshoot_db" not in done.stdout


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 50e-6 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 100e-9)) * (time > 0.5e-6)
    # Within 1 % after ln(100) time constants.
    assert rfmeas.settle_time(time, value, 50e-6, 0.01) == pytest.approx(0.5e-6 + 100e-9 * math.log(100), abs=2e-9)


def test_settle_time_sees_a_late_dip():
    time = np.linspace(0, 1e-6, 1001)
    value = np.ones_like(time)
    value[(time > 0.6e-6) & (time < 0.7e-6)] = 0.9
    assert rfmeas.settle_time(time, value, 1.0, 0.01) == pytest.approx(0.7e-6, abs=2e-9)


def test_settle_command_counts_from_the_supply_edge(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 4001)
    probe = 50e-6 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 100e-9))
    write_table(tmp_path / "start.txt", ["time", "probe"], [time, probe])
    rfmeas.command_settle([str(tmp_path / "start.txt"), "probe", "0.9e-6", "0.01", "start_ns"])
    # Within 1 % of the end value at 0.5 us + 100 ns * ln(100), so 60.5 ns after 0.9 us.
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(60.5, abs=1.0)


# CONTROL LAW

def law(control, slope_mv_db=60.0, floor=-17.5, top=10.0):
    return np.clip(floor + (control - 0.3) * 1000 / slope_mv_db, None, top)


def test_control_fit_slope_and_straight_line():
    control = np.linspace(0.3, 2.1, 73)
    slope, error = rfmeas.control_fit(control, law(control))
    assert slope == pytest.approx(60.0, rel=1e-6)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_control_fit_sign_follows_the_law():
    control = np.linspace(0.3, 2.1, 73)
    slope, _ = rfmeas.control_fit(control, -law(control))
    assert slope == pytest.approx(-60.0, rel=1e-6)


def test_control_fit_finds_a_bump():
    control = np.linspace(0.3, 2.1, 73)
    gain = law(control)
    gain[30] += 1.0
    _, error = rfmeas.control_fit(control, gain)
    assert 0.9 < error < 1.0


def test_control_fit_needs_points():
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.control_fit([0.3, 2.1], [0.0, 20.0])


# COMPRESSION

def compressed(input_dbm):
    return input_dbm + 10 - 0.2 * np.clip(input_dbm + 15, 0, None)


def test_p1db_known_point_in_both_orders():
    input_dbm = np.arange(-30.0, 1.0)
    assert rfmeas.p1db(input_dbm, compressed(input_dbm)) == pytest.approx(-1.0, abs=1e-9)
    assert rfmeas.p1db(input_dbm[::-1], compressed(input_dbm)[::-1]) == pytest.approx(-1.0, abs=1e-9)


def test_p1db_fails_without_compression():
    input_dbm = np.arange(-30.0, -20.0)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.p1db(input_dbm, input_dbm + 10)


# STABILITY

def test_mu_of_a_unilateral_two_port():
    # delta = 0.06, so the denominator is 0.2 - 0.06 * 0.3.
    assert rfmeas.mu_factor(0.3, 0.0, 3.0, 0.2) == pytest.approx((1 - 0.09) / 0.182)


def test_mu_with_feedback_against_hand_value():
    s11, s12, s21, s22 = 0.5 + 0.2j, 0.1j, 2.0, 0.3
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))
    assert rfmeas.mu_factor(s11, s12, s21, s22) == pytest.approx(expected)
    assert rfmeas.mu_factor(1.2, 0.0, 2.0, 0.1) < 1


def test_phase_margin_of_two_poles():
    frequency = np.logspace(-1, 7, 4001)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1.0) * (1 + s / 1e4))
    # |T| = 1 at x(1 + x^2)^0.5 = 1 with x = f/1e4, so x = 0.786 and the margin is 90 - atan(0.786).
    assert rfmeas.phase_margin(frequency, loop) == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=0.2)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 6, 200)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.phase_margin(frequency, -100 / (1 + 1j * frequency / 10))


# INPUTS

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(tmp_path / "absent.txt")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(os.path.join(CASES, "garbled_table.txt"))
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(os.path.join(CASES, "short_row_table.txt"))


def test_command_line_fails_on_bad_input(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "fit", str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and "fit" not in done.stdout


def test_tone_command_gives_s21(tmp_path, capsys):
    time = uneven_time(12e-9, 20000)
    path = tmp_path / "tone.txt"
    # A 0.1 V source and 0.2 V across the load is sqrt(2) * 2, so 9.03 dB.
    write_table(path, ["time", "vd"], [time, 0.2 * np.sin(2 * np.pi * F * time)])
    rfmeas.command_tone([str(path), str(F), "0.1", "2e-9", "12e-9", "gain_db"])
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(20 * math.log10(2 * math.sqrt(2)), abs=0.02)


# NGSPICE RUNS

def test_run_deck_returns_output_of_a_good_deck(tmp_path):
    text = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = rfmeas.run_deck(str(tmp_path), "good", text, 1)
    assert float(output.split("v(b) =")[1].split()[0]) == pytest.approx(0.75)
    assert (tmp_path / "good.log").exists()


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    text = "broken\nv1 a 0 dc 1\nr1 a b\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.run_deck(str(tmp_path), "broken", text, 1)
