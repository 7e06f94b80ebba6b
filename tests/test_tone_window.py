# =============================================================================
# test_tone_window.py : tone gain and offsets of tone_window.inc
# =============================================================================
import pytest

from deck import figures, run


def run_case(tmp_path, replace=()):
    return figures(run("tone_window_known.sp", tmp_path, replace).stdout, r"win_\w+")


def test_known_gain_and_offset(tmp_path):
    figures = run_case(tmp_path)
    assert figures["win_gain_db"] == pytest.approx(-6.0206, abs=0.01)
    assert figures["win_offset_mv"] == pytest.approx(45.0, abs=0.1)


def test_worst_offset_at_output(tmp_path):
    # the largest offset moves from z3 (-45 mV) to out (+70 mV)
    figures = run_case(tmp_path, [("sin(0.92  0.05  500k 0 0 40)", "sin(0.97  0.05  500k 0 0 40)")])
    assert figures["win_offset_mv"] == pytest.approx(70.0, abs=0.1)


def test_gain_above_one(tmp_path):
    # in and out swapped: +6.02 dB, so the sign of the ratio is caught
    figures = run_case(tmp_path, [("vin  in  0  sin(0.9   0.1   500k)", "vin  in  0  sin(0.9   0.025 500k)")])
    assert figures["win_gain_db"] == pytest.approx(6.0206, abs=0.01)


def test_window_outside_run(tmp_path):
    # a window past the end of the run leaves both figures at -1e9
    figures = run_case(tmp_path, [("let win_to   = 14u", "let win_to   = 40u")])
    assert figures["win_gain_db"] == -1e9
    assert figures["win_offset_mv"] == -1e9
