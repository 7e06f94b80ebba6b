# =============================================================================
# test_trim_search.py : code pick and run temperature of trim_search.inc
# =============================================================================
import pytest

from deck import DC_ONLY, figures, run

STOP = "trim search failed: the op gave no run temperature at node tmon"


def run_case(tmp_path, replace=(), init=True):
    result = run("trim_search_known.sp", tmp_path, replace, init=init)
    return result.returncode, figures(result.stdout), result.stdout + result.stderr


def test_known_pick_at_run_temperature(tmp_path):
    status, figures, _ = run_case(tmp_path)
    assert status == 0
    assert figures["pick"] == 7
    assert figures["fc_pick_27"] == pytest.approx(101.45e3, rel=1e-3)
    assert figures["run_temp"] == pytest.approx(85, abs=1e-6)


def test_failed_first_op_stops(tmp_path):
    # the leakage path opens at 85 C, so only the first op fails
    status, figures, output = run_case(tmp_path, [("temper < 100", "temper < 50")], init=DC_ONLY)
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
