import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIMITS = {
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "analog rows"},
    "spec": [
        {"name": "gcr", "figure": "gcr.gcr_db", "min": 20, "unit": "dB", "samples": 30, "corners": ["tt", "slow", "fast"]},
        {"name": "power", "figure": "supply.power_mw", "max": 80, "unit": "mW", "corners": ["tt"]},
        {"name": "vce", "figure": "stress.vce_max_v", "max": 1.5, "unit": "V", "at": {"temp": 85}},
        {"name": "op1db", "figure": "p1db.op1db_dbm", "min": -4},
        {"name": "s11", "figure": "ac.s11_db", "max": -10, "stretch": True},
    ],
}
PROJECT = {"library": {"schematic": "cells/{cell}.sp"}, "cell": [{"name": "balun", "bench": "ac"}],
           "bench": [{"name": "gcr", "deck": "benches/gcr.sp"}, {"name": "p1db", "deck": "benches/p1db.sp"}]}


def test_rows_keep_crossing_benches_and_drop_corner_keys():
    kept = crossings.rows(LIMITS, {"spec": []})
    assert [row["name"] for row in kept] == ["gcr", "power", "vce"]
    assert all("samples" not in row and "corners" not in row and "at" not in row for row in kept)


def test_configuration_is_toml_with_five_crossings():
    text = crossings.configuration(LIMITS, PROJECT)
    parsed = tomllib.loads(text)
    assert [corner["name"] for corner in parsed["corner"]] == [crossing["name"] for crossing in crossings.CROSSINGS]
    assert parsed["corner"][1] == {"name": "fast_cold", "process": "ff", "vdd": 2.625, "temp": -40, "res": "bcs",
                                   "cap": "bcs", "hbt": "bcs", "params": {"vlogic": 1.32}}
    assert [bench["name"] for bench in parsed["bench"]] == ["gcr"]


def test_verdict_in_both_directions():
    assert crossings.verdict({"min": 20}, "19.9") == "missed"
    assert crossings.verdict({"min": 20}, "20.1") == "met"
    assert crossings.verdict({"max": 1.5}, "1.6") == "missed"
    assert crossings.verdict({"max": 1.5}, "1.4") == "met"
    assert crossings.verdict({"max": 1.5}, "") == "not measured"


def test_values_and_report():
    values = crossings.read_values(os.path.join(CASES, "crossing_values.csv"))
    assert values[("gcr", "slow_hot")] == "22.5"
    typical = crossings.typical_only(LIMITS, {"spec": []})
    assert typical == {"power"}
    text = crossings.report(crossings.rows(LIMITS, {"spec": []}), values, "cmd", typical)
    line = next(line for line in text.split("\n") if line.startswith("| gcr |"))
    assert "22.5 dB (met)" in line and "not measured" in line
    held = {"vce": 85}
    assert crossings.held_temperature(LIMITS, {"spec": []}) == held
    text = crossings.report(crossings.rows(LIMITS, {"spec": []}), values, "cmd", typical, "abc", held, ["fast_cold: gone"])
    line = next(line for line in text.split("\n") if line.startswith("| vce |"))
    assert "1.45 V (met)" in line and "1.62 V (missed)" in line and "1.62 V (held at 85 C only)" in line
    assert "- fast_cold: gone" in text and "Cells of commit abc." in text
    line = next(line for line in text.split("\n") if line.startswith("| power |"))
    assert "82.1 mW (typical only)" in line and "not measured" in line and "missed" not in line


def test_missing_or_garbled_values_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(os.path.join(CASES, "no_such_file.csv"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(os.path.join(CASES, "crossing_values_garbled.csv"))
    with pytest.raises(crossings.CrossingError):
        crossings.rows({"spec": [{"name": "x", "figure": "p1db.op1db_dbm"}]}, {"spec": []})


def test_rerun_fills_only_missing_figures():
    values = {("gcr", "slow_hot"): "22.5", ("gcr", "fast_cold"): "", ("vce", "fast_cold"): "1.4"}
    later = {("gcr", "slow_hot"): "30", ("gcr", "fast_cold"): "25.1", ("vce", "fast_cold"): "1.9", ("gcr", "tt"): "9"}
    assert crossings.merge_rerun(values, later, "fast_cold") == ["gcr"]
    assert values[("gcr", "slow_hot")] == "22.5" and values[("gcr", "fast_cold")] == "25.1"
    assert values[("vce", "fast_cold")] == "1.4" and ("gcr", "tt") not in values
