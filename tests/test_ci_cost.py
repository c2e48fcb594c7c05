import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ci_cost  # noqa: E402

BUILD = os.path.join(ROOT, "tests", "cases", "cost")


def test_counts_per_circuit():
    table = ci_cost.collect(BUILD)
    ac = table[("cfg", "ac")]
    # the last count of each circuit: 150 for the first, 13 for the second; post.log is not a simulator log
    assert (ac["runs"], ac["analyses"], ac["cold"], ac["iterations"], ac["points"]) == (1, 3, 1, 163, 40)
    assert ac["seconds"] == 12.0 and ac["missing"] == 0


def test_sub_logs_and_missing_cpu():
    stab = ci_cost.collect(BUILD)[("cfg", "stab")]
    assert (stab["analyses"], stab["cold"], stab["iterations"]) == (1, 1, 2000)
    assert stab["missing"] == 1 and stab["seconds"] == 0


def test_command_bench_log():
    stress = ci_cost.collect(BUILD)[("cfg", "stress")]
    # command.log holds the CPU time; each case's simulator log adds its counts
    assert (stress["runs"], stress["analyses"], stress["cold"], stress["iterations"], stress["points"]) == (1, 2, 2, 3300, 900)
    assert stress["seconds"] == 30.0 and stress["missing"] == 0


def test_table_sums_to_the_total():
    text = ci_cost.render(ci_cost.collect(BUILD), 10.0)
    assert "| | every bench | | | | | | | 0.7 |" in text
    assert "| | layout, drawn-block checks, unit tests and signoff | | | | | | | 9.3 |" in text
    assert "| cfg | ac | 1 | 3 | 1 | 2 | 163 | 40 | 0.2 |" in text
    assert "1 runs printed no CPU time" in text


def test_missing_folder_fails():
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(os.path.join(BUILD, "no_such_folder"))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(str(tmp_path))


def test_garbled_total_fails():
    assert ci_cost.main(["ci_cost.py", BUILD, "ten"]) == 1
