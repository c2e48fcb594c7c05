import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import nodeset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(CASES, "nodeset_netlist.sp")


def paths():
    cells, top = nodeset.hierarchy(nodeset.logical_lines(NETLIST))
    return cells, nodeset.own_paths(cells, top)


def test_own_instances_only():
    _, found = paths()
    assert found == {"xdut": "top", "xdut.x1": "leaf", "xdut.xdet": "detector"}


def test_device_inner_nodes_and_sweeps_are_dropped():
    assert nodeset.kept_node("in")
    assert nodeset.kept_node("xdut.x1.inner")
    assert nodeset.kept_node("xdut.xq.t")
    assert not nodeset.kept_node("n.xdut.xq.nsg13_hv_nmos#bi")
    assert not nodeset.kept_node("v-sweep")
    assert not nodeset.kept_node("0")


def test_parked_hbts_by_emitter_count():
    cells, found = paths()
    parked = nodeset.parked_hbts(cells, found)
    # xq8 has eight emitters and converges by itself; xq in the top cell is not in a parked cell
    assert parked == ["q.xdut.xdet.xq1.qnpn13g2", "q.xdut.xdet.xq2.qnpn13g2"]


def test_ic_values():
    values = nodeset.read_ic(os.path.join(CASES, "nodeset_solution.ic"))
    assert values["out"] == 0.25
    assert values["xdut.mid"] == 0.75
    assert len(values) == 7


def test_garbled_ic_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_ic(os.path.join(CASES, "nodeset_garbled.ic"))


def test_missing_ic_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_ic(os.path.join(CASES, "no_such_file.ic"))


def test_raw_points_in_order():
    points = nodeset.read_raw(os.path.join(CASES, "nodeset_sweep_raw.txt"))
    assert len(points) == 2
    assert points[0]["xdut.mid"] == 0.75 and points[1]["xdut.mid"] == 1.5
    assert points[1]["in"] == 2.0
    assert not any(nodeset.kept_node(name) for name in ("v-sweep", "vin#branch")) and points[0]["v-sweep"] == 1.0


def test_truncated_raw_fails():
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_raw(os.path.join(CASES, "nodeset_truncated_raw.txt"))


def test_stage_deck():
    cells, found = paths()
    lines = nodeset.logical_lines(NETLIST)
    values = nodeset.read_ic(os.path.join(CASES, "nodeset_solution.ic"))
    text, count = nodeset.stage_text(lines, values, nodeset.parked_hbts(cells, found))
    body = text.splitlines()
    assert count == 7
    assert ".nodeset v(xdut.x1.inner)=0.5" in body and ".nodeset v(xdut.xq.t)=27.3" in body
    assert ".option sparse" in body
    assert "op" not in body
    assert body.count(".control") == 1 and "alter @q.xdut.xdet.xq1.qnpn13g2[off] = 1" in body
    assert body[-1] == ".end"


def test_state_deck_holds_every_node():
    lines = nodeset.logical_lines(NETLIST)
    values = nodeset.read_ic(os.path.join(CASES, "nodeset_solution.ic"))
    text, count = nodeset.stage_text(lines, values, [], card=".ic")
    body = text.splitlines()
    assert count == 7
    assert ".ic v(xdut.x1.inner)=0.5" in body and ".ic v(out)=0.25" in body
    assert not any(line.startswith(".nodeset") for line in body)


def test_state_command(tmp_path):
    target = tmp_path / "state.sp"
    status = nodeset.main(["nodeset.py", "state", NETLIST, os.path.join(CASES, "nodeset_solution.ic"), str(target)])
    assert status == 0
    assert ".ic v(xdut.mid)=0.75" in target.read_text().splitlines()


def test_command_writes_each_point(tmp_path):
    target = str(tmp_path / "point")
    assert nodeset.main(["nodeset.py", "raw", NETLIST, os.path.join(CASES, "nodeset_sweep_raw.txt"), target]) == 0
    second = open(target + "_1").read()
    assert ".nodeset v(xdut.mid)=1.5" in second and ".control" not in second


def test_command_fails_on_missing_input(tmp_path):
    target = str(tmp_path / "stage.sp")
    assert nodeset.main(["nodeset.py", "ic", NETLIST, os.path.join(CASES, "no_such_file.ic"), target]) == 1
    assert not os.path.exists(target)
