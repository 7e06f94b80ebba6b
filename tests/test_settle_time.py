# =============================================================================
# test_settle_time.py : settling times of settle_time.inc
# =============================================================================
import re

import pytest

from deck import figures, run

PROBES = "set settle_probes = ( v(a) v(b) v(c)-v(ref) v(d) )"
TYPICAL = ["let settle_typical[0] = 1", "let settle_typical[1] = 1",
           "let settle_typical[2] = 0", "let settle_typical[3] = 2"]


def run_case(tmp_path, replace=()):
    result = run("settle_known.sp", tmp_path, replace)
    times = {probe: float(value) for probe, value in
             re.findall(r"^probe \d+: (\S+) settles in (\S+) us", result.stdout, re.MULTILINE)}
    return result.returncode, figures(result.stdout, "settle_us").get("settle_us"), times, result.stdout


def test_known_times(tmp_path):
    status, settle, times, log = run_case(tmp_path)
    assert status == 0
    assert "failed" not in log and "rror" not in log
    assert times == pytest.approx({"v(a)": 4.9, "v(b)": 21.75, "v(c)-v(ref)": 8.0, "v(d)": 0.0}, abs=0.02)
    assert settle == pytest.approx(21.75, abs=0.02)


def test_reversed_order_picks_the_same_longest(tmp_path):
    reverse = [(PROBES, "set settle_probes = ( v(d) v(c)-v(ref) v(b) v(a) )")]
    reverse += [(TYPICAL[index], TYPICAL[index].replace(f"[{index}]", f"[{3 - index}]")) for index in range(4)]
    status, settle, times, _ = run_case(tmp_path, reverse)
    assert status == 0
    assert list(times) == ["v(d)", "v(c)-v(ref)", "v(b)", "v(a)"]
    assert times["v(a)"] == pytest.approx(4.9, abs=0.02)
    assert settle == pytest.approx(21.75, abs=0.02)


def test_longest_first_of_two(tmp_path):
    status, settle, _, _ = run_case(tmp_path, [(PROBES, "set settle_probes = ( v(b) v(a) )")]
                                 + [(line, "") for line in TYPICAL[2:]]
                                 + [("vector(4)", "vector(2)")])
    assert status == 0
    assert settle == pytest.approx(21.75, abs=0.02)


def test_later_window_start(tmp_path):
    status, settle, times, _ = run_case(tmp_path, [("let settle_from = 10u", "let settle_from = 12u")])
    assert status == 0
    assert times["v(a)"] == pytest.approx(2.9, abs=0.02)
    assert times["v(c)-v(ref)"] == pytest.approx(6.0, abs=0.02)
    assert settle == pytest.approx(19.75, abs=0.02)


def test_dead_current_charges_the_window(tmp_path):
    status, settle, times, _ = run_case(tmp_path, [("32u 1 70u 1)", "32u 0.4 70u 0.4)")])
    assert status == 0
    assert times["v(b)"] == pytest.approx(60.0, abs=0.02)
    assert settle == pytest.approx(60.0, abs=0.02)


def test_difference_ending_outside_its_band_charges_the_window(tmp_path):
    status, settle, times, _ = run_case(tmp_path, [("20u 0.9 70u 0.9)", "20u 0.9 60u 0.9 61u 0.97 70u 0.97)")])
    assert status == 0
    assert times["v(c)-v(ref)"] == pytest.approx(60.0, abs=0.02)
    assert settle == pytest.approx(60.0, abs=0.02)


def test_negative_difference_is_judged_by_its_size(tmp_path):
    status, settle, times, _ = run_case(tmp_path, [("10u 1.2 20u 0.9", "10u 0.6 20u 0.9")])
    assert status == 0
    assert times["v(c)-v(ref)"] == pytest.approx(8.0, abs=0.02)


@pytest.mark.parametrize("replace", [
    [("v(c)-v(ref)", "v(nothere)-v(ref)")],
    [("v(a) v(b)", "v(nothere) v(b)")],
    [("vector(4)", "vector(3)"), (TYPICAL[3], "")],
    [("let settle_typical = vector(4)", "let settle_typical = vector(5)")],
], ids=["missing_difference", "missing_current", "fewer_typical_values", "more_typical_values"])
def test_bad_input_prints_no_figure(tmp_path, replace):
    _, settle, _, _ = run_case(tmp_path, replace)
    assert settle is None
