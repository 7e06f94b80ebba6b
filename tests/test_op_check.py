# =============================================================================
# test_op_check.py : operating point checks of op_check.inc and point_check.inc
# =============================================================================
import re

import pytest

from deck import DC_ONLY, run

STOP = "operating point check failed: no figure is printed"
NO_PLOT = "operating point check failed: the analysis made no plot"
FIGURE = re.compile(r"^figure = ", re.MULTILINE)
ECHO = re.compile(r"^operating point: z1 (\S+) z2 (\S+) z3 (\S+) z4 (\S+) out (\S+) mV, "
                  r"reference (\S+) uA, settle (\S+) hold (\S+) mV$", re.MULTILINE)
CASES = ["op_check_known.sp", "point_check_known.sp"]


def assert_stopped(status, stdout):
    assert status != 0
    assert "operating point check failed" in stdout
    assert not FIGURE.search(stdout)


def run_case(tmp_path, case, replace=(), init=True):
    result = run(case, tmp_path, replace, init=init)
    return result.returncode, result.stdout, result.stdout + result.stderr


# after an ac the node vectors of z1 and out hold their ac 1 sources, so only
# the device values give these answers
@pytest.mark.parametrize("case", CASES)
def test_settled_filter_goes_on(tmp_path, case):
    status, stdout, _ = run_case(tmp_path, case)
    assert status == 0
    assert STOP not in stdout
    assert FIGURE.search(stdout)
    echoed = [float(value) for value in ECHO.search(stdout).groups()]
    assert echoed[:5] == pytest.approx([55, -30, 10, -20, 40], abs=0.01)
    assert echoed[5] == pytest.approx(1.03, abs=0.005)
    assert echoed[6:] == pytest.approx([0, 0], abs=0.01)


@pytest.mark.parametrize("case", CASES)
def test_reference_just_above_half_goes_on(tmp_path, case):
    # 0.53 uA against a limit of 0.515 uA
    status, stdout, _ = run_case(tmp_path, case, [("iref  ref  0    1.03u", "iref  ref  0    0.53u")])
    assert status == 0
    assert FIGURE.search(stdout)


@pytest.mark.parametrize("case", CASES)
def test_levels_just_below_low_go_on(tmp_path, case):
    # 170 mV against a limit of 180 mV
    status, stdout, _ = run_case(tmp_path, case, [(".param settle_level = 0", ".param settle_level = 0.17"),
                                                  (".param hold_level   = 0", ".param hold_level   = 0.17")])
    assert status == 0
    assert FIGURE.search(stdout)


# z1 is tested first and out last in the worst pick, so a large offset at
# either end must win over the smaller ones
@pytest.mark.parametrize("replace", [
    [("vz4   z4   0    0.880", "vz4   z4   0    1.000")],
    [("vout  out  0    0.940", "vout  out  0    0.800")],
    [("vz1   z1   0    0.955", "vz1   z1   0    1.000")],
    [("iref  ref  0    1.03u", "iref  ref  0    0.50u")],
    [(".param settle_level = 0", ".param settle_level = 1.8")],
    [(".param hold_level   = 0", ".param hold_level   = 1.8")],
    [(".param settle_level = 0", ".param settle_level = 0.19")],
], ids=["z4_high", "out_low", "z1_high", "reference_low", "settle_high", "hold_high",
        "settle_just_above_low"])
@pytest.mark.parametrize("case", CASES)
def test_off_operating_point_stops(tmp_path, case, replace):
    status, stdout, _ = run_case(tmp_path, case, replace)
    assert_stopped(status, stdout)


@pytest.mark.parametrize("case", CASES)
def test_failed_analysis_stops(tmp_path, case):
    status, stdout, output = run_case(tmp_path, case, [("rleak leak 0    100k", "cleak leak 0    1p")],
                                      init=DC_ONLY)
    assert "could not be simulated" in output or "analysis made no plot" in output
    assert_stopped(status, stdout)


@pytest.mark.parametrize("replace", [
    [("xh3     z3", "xq3     z3")],
    [("xbias vdd  bias", "xref  vdd  bias")],
    [("xbuffer vdd  z1   out  buffer", "xbuf    vdd  z1   out  buffer")],
    [("xhin    hold", "xqin    hold")],
    [("xhnn2   hb", "xqnn2   hb")],
], ids=["z3_missing", "reference_missing", "buffer_missing", "hold_missing", "settle_missing"])
@pytest.mark.parametrize("case", CASES)
def test_missing_input_stops(tmp_path, case, replace):
    status, stdout, _ = run_case(tmp_path, case, replace)
    assert_stopped(status, stdout)
