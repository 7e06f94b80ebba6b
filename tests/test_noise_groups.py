# =============================================================================
# test_noise_groups.py : noise sums by z node on known inputs
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_groups  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def test_known_sums():
    result = noise_groups.groups(noise_groups.read(case("noise_known.txt")))
    assert result["z1_uvrms"] == pytest.approx(math_hypot(3.0, 12.0), rel=1e-6)
    assert result["z2_uvrms"] == pytest.approx(4.0, rel=1e-6)
    assert result["z3_uvrms"] == 0
    assert result["flicker_pct"] == pytest.approx(100 * 4.0 / 169.0, rel=1e-6)


def math_hypot(*parts):
    return sum(part ** 2 for part in parts) ** 0.5


def test_xa_of_cell_3_goes_to_z4_and_xb_to_z1_in_either_order():
    first = noise_groups.groups(noise_groups.read(case("noise_order_a.txt")))
    second = noise_groups.groups(noise_groups.read(case("noise_order_b.txt")))
    for result in (first, second):
        assert result["z4_uvrms"] == pytest.approx(4.0)
        assert result["z1_uvrms"] == pytest.approx(3.0)


def test_sources_that_miss_the_total_fail():
    with pytest.raises(noise_groups.NoiseError, match="add up"):
        noise_groups.groups(noise_groups.read(case("noise_unbalanced.txt")))


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_no_total.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.read(case(name))


def test_command_prints_nothing_on_bad_input(tmp_path):
    (tmp_path / "noise_sources.txt").write_text(open(case("noise_garbled.txt")).read())
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "noise_groups.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_command_prints_figures(tmp_path):
    (tmp_path / "noise_sources.txt").write_text(open(case("noise_known.txt")).read())
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "noise_groups.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "z2_uvrms = 4" in run.stdout
