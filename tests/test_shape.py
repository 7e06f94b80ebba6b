# =============================================================================
# test_shape.py : Butterworth shape of shape.inc
# =============================================================================
import math

import pytest

from deck import figures, run

BUTTERWORTH = "let gain   = 10 * log10(known^8 / (1 + known^8)) - 0.4"
FREQS = [100e3 * 10 ** (index / 50) for index in range(51)]


def butterworth_db(frequency, order=4, corner=100e3):
    ratio = frequency / corner
    return 10 * math.log10(ratio ** (2 * order) / (1 + ratio ** (2 * order)))


def expected(response, corner=100e3):
    top = response(FREQS[-1])
    return max(abs(response(f) - top - butterworth_db(f, corner=corner)) for f in FREQS)


def shape(tmp_path, replace=()):
    result = run("shape_known.sp", tmp_path, replace)
    return result.returncode, figures(result.stdout, "shape_db"), result.stdout + result.stderr


def test_butterworth_reads_zero(tmp_path):
    status, found, _ = shape(tmp_path)
    assert status == 0
    assert found["shape_db"] == pytest.approx(0, abs=1e-6)


def test_second_order_known(tmp_path):
    status, found, _ = shape(tmp_path, [(BUTTERWORTH, "let gain   = 10 * log10(known^4 / (1 + known^4))")])
    answer = expected(lambda f: butterworth_db(f, order=2))
    assert answer > 0.5
    assert found["shape_db"] == pytest.approx(answer, abs=1e-4)


@pytest.mark.parametrize("bump", [1.5, -1.5])
def test_bump_either_sign(tmp_path, bump):
    status, found, _ = shape(tmp_path, [(BUTTERWORTH, f"{BUTTERWORTH}\nlet gain[25] = gain[25] + {bump}")])
    assert found["shape_db"] == pytest.approx(1.5, abs=1e-4)


def test_corner_twice_too_high(tmp_path):
    status, found, _ = shape(tmp_path, [("let fc_run = 100e3", "let fc_run = 200e3")])
    answer = expected(lambda f: butterworth_db(f), corner=200e3)
    assert answer > 3
    assert found["shape_db"] == pytest.approx(answer, abs=1e-3)


def test_missing_response_fails(tmp_path):
    status, found, text = shape(tmp_path, [(BUTTERWORTH, "")])
    assert "shape_db" not in found
    assert "gain" in text and ("no such vector" in text or "undefined" in text.lower() or "error" in text.lower())
