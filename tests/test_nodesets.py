# =============================================================================
# test_nodesets.py : start values written from known operating points
# =============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import nodesets  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOW, MID, HIGH = (str(CASES / f"nodesets_{name}.txt") for name in ("low", "mid", "high"))


def nodeset_lines(capsys, paths):
    assert nodesets.main(["nodesets.py", *paths]) == 0
    return [line for line in capsys.readouterr().out.splitlines() if line.startswith(".nodeset")]


def test_known_values(capsys):
    # z1 at 0.8497, 0.9004 and 0.9503 V; da1 at 0.7012, 0.6841 and 0.6449 V
    lines = nodeset_lines(capsys, [LOW, MID, HIGH])
    assert ".nodeset v(z1)={vdd < 1.750 ? 0.85 : vdd < 1.850 ? 0.90 : 0.95}" in lines
    assert ".nodeset v(x1.da1)={vdd < 1.750 ? 0.70 : vdd < 1.850 ? 0.68 : 0.64}" in lines
    assert ".nodeset v(out)={vdd < 1.750 ? 0.85 : vdd < 1.850 ? 0.90 : 0.95}" in lines


def test_only_filter_nets(capsys):
    # the bench's vcm, an unnamed net, a kit resistor's own node, a device's
    # body node, a trim inverter's output, a slice net other than a diode's
    # (ka1) and a current get no start value; a slice group line (tg1) does
    lines = nodeset_lines(capsys, [LOW, MID, HIGH])
    names = sorted(line.split("(")[1].split(")")[0] for line in lines)
    assert names == ["in", "out", "x1.da1", "x1.tg1", "z1"]


@pytest.mark.parametrize("order", [[HIGH, LOW, MID], [MID, HIGH, LOW], [LOW, MID, HIGH]])
def test_any_order(capsys, order):
    # each value stays with its own supply, whatever the order of the files
    lines = nodeset_lines(capsys, order)
    assert ".nodeset v(x1.da1)={vdd < 1.750 ? 0.70 : vdd < 1.850 ? 0.68 : 0.64}" in lines


def test_spread_drops_moving_nodes(capsys):
    # at the middle supply z1 moves by 0.14 V with temperature and keeps its
    # value from the value file, da1 moves by 0.16 V and gets none
    hot = str(CASES / "nodesets_mid_hot.txt")
    lines = nodeset_lines(capsys, [LOW, MID, HIGH, "--spread", hot])
    assert ".nodeset v(z1)={vdd < 1.750 ? 0.85 : vdd < 1.850 ? 0.90 : 0.95}" in lines
    assert not [line for line in lines if "da1" in line]
    # the same file as a value file instead of the middle one
    lines = nodeset_lines(capsys, [LOW, hot, HIGH, "--spread", MID])
    assert ".nodeset v(z1)={vdd < 1.750 ? 0.85 : vdd < 1.850 ? 1.04 : 0.95}" in lines
    assert not [line for line in lines if "da1" in line]


def test_two_corners(capsys):
    lines = nodeset_lines(capsys, [HIGH, LOW])
    assert ".nodeset v(x1.da1)={vdd < 1.800 ? 0.70 : 0.64}" in lines


@pytest.mark.parametrize("paths", [
    [LOW, str(CASES / "nodesets_garbled.txt")],
    [LOW, str(CASES / "nodesets_missing.txt")],
    [LOW, str(CASES / "nodesets_extra_node.txt")],
    [MID, str(CASES / "nodesets_same_supply.txt")],
    [str(CASES / "trim_search_known.sp")],
    [LOW, MID, HIGH, "--spread", str(CASES / "nodesets_odd_supply.txt")],
    [LOW, MID, HIGH, "--spread", str(CASES / "nodesets_missing.txt")],
])
def test_bad_input_fails(capsys, paths):
    assert nodesets.main(["nodesets.py", *paths]) == 1
    assert "nodesets:" in capsys.readouterr().err


@pytest.mark.parametrize("args", [[], ["--spread", LOW], [LOW, "--spread"]])
def test_usage(args):
    assert nodesets.main(["nodesets.py", *args]) == 2
