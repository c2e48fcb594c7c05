import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_steps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(step, jump_code=None, jump=0.0):
    return {code: 8.0 + step*code + (jump if jump_code is not None and code > jump_code else 0.0) for code in range(32)}


def test_known_case_file():
    result = trim_steps.figures(trim_steps.read_codes(os.path.join(CASES, "trim_codes.txt")), 10.0, 0.5)
    assert result["step_max_db"] == pytest.approx(0.3, abs=1e-6)
    assert result["step_max_code"] == 11
    assert result["land_code"] == 10


def test_step_outside_window_is_ignored():
    gains = ramp(0.2, jump_code=25, jump=0.4)
    result = trim_steps.figures(gains, 10.0, 0.5)
    assert result["step_max_db"] == pytest.approx(0.2)
    assert result["step_min_db"] == pytest.approx(0.2)


def test_worst_found_in_both_orders():
    low = ramp(0.2, jump_code=8, jump=0.15)
    high = ramp(0.2, jump_code=11, jump=0.15)
    assert trim_steps.figures(low, 10.0, 0.5)["step_max_code"] == 8
    assert trim_steps.figures(high, 10.0, 0.5)["step_max_code"] == 11


def test_falling_step_shows_as_negative_least():
    gains = ramp(0.2)
    gains[20] = gains[19] - 0.05
    result = trim_steps.figures(gains, 10.0, 0.5)
    assert result["step_min_db"] == pytest.approx(-0.05)
    assert result["step_min_code"] == 19


def test_unreachable_target_fails():
    with pytest.raises(trim_steps.StepError):
        trim_steps.figures(ramp(0.2), 20.0, 0.5)


def test_missing_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("code s21\n" + "".join(f"{code} 9.0\n" for code in range(31)))
    with pytest.raises(trim_steps.StepError):
        trim_steps.read_codes(str(path))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("code s21\n0 nan\n")
    with pytest.raises(trim_steps.StepError):
        trim_steps.read_codes(str(path))
    assert trim_steps.main(["trim_steps.py", str(path), "10", "0.5"]) == 1


def test_solved_window_alone_is_enough():
    full = ramp(0.2)
    gains = {code: full[code] for code in (0, 16, 31, 6, 7, 8, 9, 10, 11, 12, 13)}
    result = trim_steps.figures(gains, 10.0, 0.5)
    assert result["step_max_db"] == pytest.approx(0.2)
    assert result["land_code"] == 10
    assert result["window_codes"] == 6


def test_unsolved_code_in_window_fails():
    full = ramp(0.2)
    gains = {code: full[code] for code in (0, 16, 31, 7, 8, 9, 11, 12, 13)}
    with pytest.raises(trim_steps.StepError):
        trim_steps.figures(gains, 10.0, 0.5)


def test_window_edge_not_solved_fails():
    full = ramp(0.2)
    gains = {code: full[code] for code in (0, 16, 31, 8, 9, 10, 11, 12, 13)}
    with pytest.raises(trim_steps.StepError):
        trim_steps.figures(gains, 10.0, 0.5)
