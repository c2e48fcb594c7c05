import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import hbt_stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def netlist():
    with open(os.path.join(CASES, "stress_netlist.sp")) as handle:
        return hbt_stress.parse_subcircuits(handle.read())


def test_every_hbt_found_with_global_nodes():
    devices = hbt_stress.hbt_pins(netlist(), "top", "xdut", ["rf", "out", "vcc", "0"])
    assert devices == [
        ("xdut.xa.xq1", "vcc", "rf", "xdut.xa.tail"),
        ("xdut.xa.xq2", "xdut.mid", "xdut.xa.bias", "xdut.xa.tail"),
        ("xdut.xb.xq1", "vcc", "xdut.mid", "xdut.xb.tail"),
        ("xdut.xb.xq2", "out", "xdut.xb.bias", "xdut.xb.tail"),
        ("xdut.xq9", "vcc", "vcc", "out"),
    ]


def test_probe_lines_use_collector_minus_emitter():
    lines = hbt_stress.probe_lines([("x.q", "c", "b", "0")])
    assert lines[0] == "let probe = vecmax(v(c) - 0)"
    assert lines[2] == "let probe = vecmax(0 - v(b))"


def test_worst_in_both_orders():
    first = "vce x.q1 1.2\nvce x.q2 1.4\nvbe_reverse x.q1 -0.3\nvbe_reverse x.q2 -0.5\n"
    second = "vce x.q2 1.4\nvce x.q1 1.2\nvbe_reverse x.q2 -0.5\nvbe_reverse x.q1 -0.3\n"
    for text in (first, second):
        found = hbt_stress.worst(text, 2)
        assert found["vce"] == ("x.q2", 1.4)
        assert found["vbe_reverse"] == ("x.q1", -0.3)


def test_missing_or_garbled_probes_fail():
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.worst("vce x.q1 1.2\nvbe_reverse x.q1 0.1\n", 2)
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.worst("vce x.q1 nan-ish\nvbe_reverse x.q1 0.1\n", 1)


def test_unclosed_or_mismatched_netlist_fails():
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.parse_subcircuits(".subckt a x y\nxq1 x y 0 0 npn13G2\n")
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.hbt_pins(netlist(), "top", "xdut", ["rf", "out"])


def test_case_template_fills_parameters_and_run():
    text = hbt_stress.case_template("title\n* CASE\nbody\n* RUN\n", {"ramp": 1, "t_on": "20n"}, "tran 1n 2n")
    assert ".param ramp=1 t_on=20n" in text and "tran 1n 2n" in text
    assert "* CASE" not in text and "* RUN" not in text


def test_case_template_adds_options_only_when_given():
    text = hbt_stress.case_template("title\n* CASE\n* RUN\n", {"ramp": 1}, "tran 1n 2n", "reltol=5e-4")
    assert ".param ramp=1\n.options reltol=5e-4\n" in text
    text = hbt_stress.case_template("title\n* CASE\n* RUN\n", {"ramp": 1}, "tran 1n 2n")
    assert ".options" not in text


def test_case_template_without_markers_fails():
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.case_template("title\n* RUN\n", {"ramp": 1}, "tran 1n 2n")
    with pytest.raises(hbt_stress.NetlistError):
        hbt_stress.case_template("title\n* CASE\n", {"ramp": 1}, "tran 1n 2n")


def test_every_case_sets_every_sequence_parameter():
    names = {"ramp", "nologic", "tone", "t_on", "t_off", "t_low", "t_tone", "v_start", "code"}
    for parameters, options, run in hbt_stress.CASES.values():
        assert set(parameters) == names
        assert "klu" not in options.lower()
        assert run.startswith("tran ") and "ivcc_end" in run


def test_template_trim_sources_decode_the_code_msb_first():
    import math
    import re

    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "stress.sp")) as handle:
        text = handle.read()
    sources = dict(re.findall(r"(?m)^vtrim(\d) \S+ 0 dc \{vlogic\*(.+)\}$", text))
    assert sorted(sources) == ["0", "1", "2", "3", "4"]
    for code, bits in ((23, "10111"), (16, "10000"), (31, "11111"), (6, "00110")):
        levels = "".join(str(int(eval(sources[str(bit)], {"floor": math.floor, "code": code}))) for bit in (4, 3, 2, 1, 0))
        assert levels == bits
