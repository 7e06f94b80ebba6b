# =============================================================================
# test_trim_search.py : code pick and run temperature of trim_search.inc
# =============================================================================
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_search_known.sp"
STOP = "trim search failed: the op gave no run temperature at node tmon"


def project_init():
    with open(ROOT / "signoff" / "jorpass.toml", "rb") as file:
        return tomllib.load(file)["spice"]["init"]


def run_case(tmp_path, replace=()):
    deck = CASE.read_text().replace("../../benches/", str(ROOT / "benches") + "/")
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / "case.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", *project_init()]) + "\n")
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return (result.returncode, {name: float(value) for name, value in figures.items()},
            result.stdout + result.stderr)


def test_known_pick_at_run_temperature(tmp_path):
    status, figures, _ = run_case(tmp_path)
    assert status == 0
    assert figures["pick"] == 7
    assert figures["fc_pick_27"] == pytest.approx(101.45e3, rel=1e-3)
    assert figures["run_temp"] == pytest.approx(85, abs=1e-6)


def test_failed_first_op_stops(tmp_path):
    # the leakage path opens at 85 C, so only the first op fails
    status, figures, output = run_case(tmp_path, [("temper < 100", "temper < 50")])
    assert "operating point could not be simulated" in output
    assert status != 0
    assert STOP in output
    assert "pick" not in figures


def test_missing_monitor_stops(tmp_path):
    status, figures, output = run_case(tmp_path, [("btemp tmon 0", "btemp temp 0"),
                                                   ("rtemp tmon 0", "rtemp temp 0")])
    assert status != 0
    assert STOP in output
    assert "pick" not in figures
