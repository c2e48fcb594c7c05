import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_step  # noqa: E402
import rfmeas  # noqa: E402

F = 5.2e9


def write_run(path, control_levels, amplitude, names=("time", "vd", "v(v_ctrl)")):
    """A step run: V_CTRL from control_levels at 0, 5.05 ns and 105.05 ns, and a tone of amplitude(t)."""
    time = np.arange(0, 185e-9, 5e-12)
    first, second, third = control_levels
    control = np.where(time < 5.05e-9, first, np.where(time < 105.05e-9, second, third))
    vd = amplitude(time) * np.sin(2 * np.pi * F * time)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, vd, control):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def steps_at(low_until, high_until):
    """Amplitude 1 until low_until, 0.1 until 105 ns, then 0.1 until high_until, then 1."""
    return lambda t: np.where(t < low_until, 1.0, np.where(t < high_until, 0.1, 1.0))


def test_settling_times_of_known_steps(tmp_path):
    path = str(tmp_path / "run.txt")
    write_run(path, (2.1, 0.3, 2.1), steps_at(25e-9, 115e-9))
    result = plot_step.step_response(path)
    assert result["settle_down_ns"] == pytest.approx(20.0, abs=0.5)
    assert result["settle_up_ns"] == pytest.approx(10.0, abs=0.5)


def test_settling_times_in_the_other_order(tmp_path):
    path = str(tmp_path / "run.txt")
    write_run(path, (2.1, 0.3, 2.1), steps_at(15e-9, 135e-9))
    result = plot_step.step_response(path)
    assert result["settle_down_ns"] == pytest.approx(10.0, abs=0.5)
    assert result["settle_up_ns"] == pytest.approx(30.0, abs=0.5)


def test_a_rising_first_step_fails(tmp_path):
    path = str(tmp_path / "run.txt")
    write_run(path, (0.3, 2.1, 0.3), steps_at(25e-9, 115e-9))
    with pytest.raises(rfmeas.MeasureError):
        plot_step.step_response(path)


def test_a_missing_column_fails(tmp_path):
    path = str(tmp_path / "run.txt")
    write_run(path, (2.1, 0.3, 2.1), steps_at(25e-9, 115e-9), names=("time", "vd", "v(other)"))
    with pytest.raises(rfmeas.MeasureError):
        plot_step.step_response(path)
