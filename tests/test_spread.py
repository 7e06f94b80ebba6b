# =============================================================================
# test_spread.py : gm R spreads of spread.inc
# =============================================================================
import pytest

from deck import figures, run


def run_case(tmp_path, replace=()):
    result = run("spread_known.sp", tmp_path, replace)
    return result.returncode, figures(result.stdout, r"spread_\w+")


def test_known_spreads_first_worst(tmp_path):
    # gm R of 1.0, 1.05, 1.1 in the first case, 10 %
    status, figures = run_case(tmp_path)
    assert status == 0
    assert figures["spread_first"] == pytest.approx(10.0, abs=1e-3)
    assert figures["spread_mid"] == pytest.approx(2.0, abs=1e-3)
    assert figures["spread_last"] == pytest.approx(1.0, abs=1e-3)
    assert figures["spread_pct"] == pytest.approx(10.0, abs=1e-3)


def test_last_case_worst(tmp_path):
    # gm R of 0.3, 0.36, 0.3 in the last case, 20 %
    status, figures = run_case(tmp_path, [("30e-6 30.3e-6 30e-6", "30e-6 36e-6   30e-6")])
    assert status == 0
    assert figures["spread_last"] == pytest.approx(20.0, abs=1e-3)
    assert figures["spread_pct"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("replace", [
    [("30e-6 30.3e-6 30e-6", "30e-6 30.3e-6 0    ")],
    [("100e3 101e3  102e3", "100e3 101e3  0    ")],
    [("102e3  10e3", "10e3")],
    [("compose r_values ", "compose r_other  ")],
    [("let temps_per_case = 3", "let temps_per_case = 4")],
], ids=["gm_zero", "r_zero", "r_short", "r_missing", "partial_case"])


def test_bad_input_fails(tmp_path, replace):
    status, figures = run_case(tmp_path, replace)
    assert status != 0
    assert "spread_pct" not in figures
