# =============================================================================
# test_loop_margin.py : phase margins of loop_margin.inc
# =============================================================================
import pytest

from deck import figures, run


def run_case(tmp_path, replace=()):
    result = run("loop_margin_known.sp", tmp_path, replace)
    return result.returncode, figures(result.stdout, r"\w+_deg")


def test_known_margins_p_worse(tmp_path):
    # 90 - atan(1/sqrt(3)) = 60 deg for n, 90 - atan(1) = 45 deg for p
    status, figures = run_case(tmp_path)
    assert status == 0
    assert figures["n_deg"] == pytest.approx(60.0, abs=0.05)
    assert figures["p_deg"] == pytest.approx(45.0, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(45.0, abs=0.05)


def test_known_margins_n_worse(tmp_path):
    # p2 of loop p moved to 2 + sqrt(3) times wc, 90 - 15 = 75 deg
    status, figures = run_case(tmp_path, [("let p_p2  = 1 * wc", "let p_p2  = 3.7320508 * wc")])
    assert status == 0
    assert figures["p_deg"] == pytest.approx(75.0, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(60.0, abs=0.05)


def test_phase_wrapped_below_minus_180(tmp_path):
    # p2 = p3 = wc/sqrt(3) puts the phase at -210 deg, so the margin is -30 deg
    status, figures = run_case(tmp_path, [("let p_p2  = 1 * wc", "let p_p2  = wc / sqrt(3)"),
                                          ("let p_p3  = 1e6 * wc", "let p_p3  = wc / sqrt(3)")])
    assert status == 0
    assert figures["p_deg"] == pytest.approx(-30.0, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(-30.0, abs=0.05)


@pytest.mark.parametrize("replace", [
    [("let wc    = 2 * pi * 7e6", "let wc    = 2 * pi * 0.5e6")],
    [("let wc    = 2 * pi * 7e6", "let wc    = 2 * pi * 2e9")],
    [("let p_k   = wc", "let p_k   = 0.01 * wc")],
], ids=["below_sweep", "above_sweep", "second_loop_below"])


def test_no_crossing_fails(tmp_path, replace):
    status, figures = run_case(tmp_path, replace)
    assert status != 0
    assert "phase_margin_deg" not in figures


def test_missing_return_ratio_fails(tmp_path):
    status, figures = run_case(tmp_path, [("let loop_count = 2", "let loop_count = 3")])
    assert status != 0
    assert "phase_margin_deg" not in figures
