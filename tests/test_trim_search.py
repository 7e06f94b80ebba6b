# =============================================================================
# test_trim_search.py : code pick and run temperature of trim_search.inc
# =============================================================================
import math
import re

import pytest

from deck import DC_ONLY, ROOT, figures, run

TARGET = 101e3
CASE = "trim_search_known.sp"
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)


def law(code):
    return (45 + code) / (60 - code)


def measured(corner):
    """-3 dB point of a first-order high-pass against its gain at 1 MHz."""
    gain = 1 / (1 + (corner / 1e6) ** 2)
    return corner * math.sqrt(gain / 2 / (1 - gain / 2))


def approximation(fc):
    """The pick of a successive approximation with a final nearest-code step."""
    pick = 0
    for bit in (8, 4, 2, 1):
        code = min(pick + bit, 15)
        if fc[code] <= TARGET:
            pick = code
    if pick < 15 and abs(math.log(fc[pick + 1] / TARGET)) < abs(math.log(fc[pick] / TARGET)):
        pick += 1
    return pick


def corner_lines(corners):
    """The case's table of corners replaced by corners."""
    deck = (ROOT / "tests" / "cases" / CASE).read_text()
    old = "".join(line + "\n" for line in deck.splitlines() if line.startswith(".param corner_"))
    new = "".join(f".param corner_{code} = {corner:.6e}\n" for code, corner in enumerate(corners))
    return [(old, new)]


def run_case(tmp_path, replace=(), init=True):
    result = run(CASE, tmp_path, replace, init=init)
    output = result.stdout + result.stderr
    return result.returncode, figures(result.stdout), output, len(ANALYSIS.findall(result.stdout))


def test_table_pick_at_run_temperature(tmp_path):
    status, found, _, analyses = run_case(tmp_path)
    assert status == 0
    assert found["pick"] == 8
    assert found["fc_pick_27"] == pytest.approx(100.567e3, rel=1e-5)
    assert found["run_temp"] == pytest.approx(85, abs=1e-6)
    assert found["code_left"] == pytest.approx(8, abs=1e-6)
    assert found["temp_left"] == pytest.approx(85, abs=1e-6)
    assert analyses == 3


# corner = scale (law(code)/law(8))^power: on the law, and steeper or flatter
# than the law, so that its prediction from code 8 is one code high or low
@pytest.mark.parametrize("scale, power, pick, analyses", [
    (96.0e3, 1.0, 10, 3),
    (90.0e3, 1.4, 10, 3),
    (90.0e3, 0.8, 12, 4),
], ids=["on_law", "prediction_high", "prediction_low"])
def test_pick_off_the_law(tmp_path, scale, power, pick, analyses):
    corners = [scale * (law(code) / law(8)) ** power for code in range(16)]
    fc = [measured(corner) for corner in corners]
    assert approximation(fc) == pick
    status, found, _, counted = run_case(tmp_path, corner_lines(corners))
    assert status == 0
    assert found["pick"] == pick
    assert found["fc_pick_27"] == pytest.approx(fc[pick], rel=1e-5)
    assert found["code_left"] == pytest.approx(pick, abs=1e-6)
    assert found["temp_left"] == pytest.approx(85, abs=1e-6)
    assert counted == analyses + 1


# the aim just above code 0 and just below code 15
@pytest.mark.parametrize("code, fc_at_code, pick", [
    (0, 100.6e3, 0),
    (15, 101.5e3, 15),
], ids=["lowest_code", "highest_code"])
def test_pick_at_the_ends(tmp_path, code, fc_at_code, pick):
    scale = fc_at_code / measured(fc_at_code) * fc_at_code / law(code)
    corners = [scale * law(index) for index in range(16)]
    fc = [measured(corner) for corner in corners]
    assert approximation(fc) == pick
    status, found, _, counted = run_case(tmp_path, corner_lines(corners))
    assert status == 0
    assert found["pick"] == pick
    assert found["fc_pick_27"] == pytest.approx(fc[pick], rel=1e-5)
    assert found["code_left"] == pytest.approx(pick, abs=1e-6)
    assert counted == 3 + 1


# the aim beyond either end of the range: the end code, as the successive
# approximation takes it
@pytest.mark.parametrize("corners, pick, message", [
    ([103.5e3 / law(0) * law(code) for code in range(16)], 0, "code 0 lies above the aim"),
    ([100.0e3 / law(15) * law(code) for code in range(16)], 15, "code 15 lies at or below the aim"),
], ids=["aim_below", "aim_above"])
def test_aim_beyond_the_range_takes_the_end_code(tmp_path, corners, pick, message):
    fc = [measured(corner) for corner in corners]
    assert approximation(fc) == pick
    status, found, output, _ = run_case(tmp_path, corner_lines(corners))
    assert status == 0
    assert message in output
    assert found["pick"] == pick
    assert found["fc_pick_27"] == pytest.approx(fc[pick], rel=1e-5)
    assert found["code_left"] == pytest.approx(pick, abs=1e-6)


def test_count_out_stops(tmp_path):
    corners = [96.0e3 * (1 + 0.004 * (code - 8)) for code in range(16)]
    status, found, output, _ = run_case(tmp_path, corner_lines(corners))
    assert status != 0
    assert "the aim is not bracketed after 5 codes" in output
    assert "pick" not in found


@pytest.mark.parametrize("replace, message", [
    ([("vin    in     0", "vin    inx    0"), ("chp    in     out", "chp    inx    out")],
     "no -3 dB point"),
    ([("chp    in     out 1n", "rhp    in     out 1k")], "no -3 dB point"),
    ([(".temp 85\n", "")], "the deck sets no run temperature"),
    ([(".param hold_level   = 0", ".param hold_level   = 1.8")], "operating point check failed"),
], ids=["input_missing", "no_corner", "no_run_temperature", "hold_high"])
def test_bad_input_stops(tmp_path, replace, message):
    status, found, output, _ = run_case(tmp_path, replace)
    assert status != 0
    assert message in output
    assert "pick" not in found


def test_failed_op_stops(tmp_path):
    status, found, output, _ = run_case(tmp_path, [("temper < 100", "temper < 0")], init=DC_ONLY)
    assert "the analysis made no plot" in output
    assert status != 0
    assert "pick" not in found
