# =============================================================================
# test_op_check.py : operating point check of op_check.inc
# =============================================================================
import re

import pytest

from deck import DC_ONLY, run

STOP = "operating point check failed: no figure is printed"
FIGURE = re.compile(r"^figure = ", re.MULTILINE)
ECHO = re.compile(r"^operating point: z1 (\S+) z2 (\S+) z3 (\S+) z4 (\S+) out (\S+) mV, "
                  r"reference (\S+) uA$", re.MULTILINE)


def assert_stopped(status, stdout):
    assert status != 0
    assert STOP in stdout
    assert not FIGURE.search(stdout)


def run_case(tmp_path, replace=(), init=True):
    result = run("op_check_known.sp", tmp_path, replace, init=init)
    return result.returncode, result.stdout, result.stdout + result.stderr


def test_settled_filter_goes_on(tmp_path):
    status, stdout, _ = run_case(tmp_path)
    assert status == 0
    assert STOP not in stdout
    assert FIGURE.search(stdout)
    echoed = [float(value) for value in ECHO.search(stdout).groups()]
    assert echoed[:5] == pytest.approx([55, -30, 10, -20, 40], abs=0.01)
    assert echoed[5] == pytest.approx(1.03, abs=0.005)


def test_reference_just_above_half_goes_on(tmp_path):
    # 0.53 uA against a limit of 0.515 uA
    status, stdout, _ = run_case(tmp_path, [("iref  ref  0    1.03u", "iref  ref  0    0.53u")])
    assert status == 0
    assert FIGURE.search(stdout)


# z1 is tested first and out last in the worst pick, so a large offset at
# either end must win over the smaller ones
@pytest.mark.parametrize("replace", [
    [("vz4   z4   0    0.880", "vz4   z4   0    1.000")],
    [("vout  out  0    0.940", "vout  out  0    0.800")],
    [("vz1   z1   0    0.955", "vz1   z1   0    1.000")],
    [("iref  ref  0    1.03u", "iref  ref  0    0.50u")],
], ids=["z4_high", "out_low", "z1_high", "reference_low"])


def test_off_operating_point_stops(tmp_path, replace):
    status, stdout, _ = run_case(tmp_path, replace)
    assert_stopped(status, stdout)


def test_failed_op_stops(tmp_path):
    status, stdout, output = run_case(tmp_path, [("rleak leak 0    100k", "cleak leak 0    1p")], init=DC_ONLY)
    assert "operating point could not be simulated" in output
    assert_stopped(status, stdout)


@pytest.mark.parametrize("replace", [
    [("vz3   z3   0", "vz3   z3x  0")],
    [("xbias vdd  bias", "xref  vdd  bias")],
], ids=["z3_missing", "reference_missing"])


def test_missing_input_stops(tmp_path, replace):
    status, stdout, _ = run_case(tmp_path, replace)
    assert_stopped(status, stdout)
