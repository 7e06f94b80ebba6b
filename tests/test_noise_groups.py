# =============================================================================
# test_noise_groups.py : noise sums by z node and function
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import noise_groups  # noqa: E402

CASES = os.path.join(HERE, "cases")
Z_SPLIT = [f"{name}_uvrms" for name in ("z1", "z2", "z3", "z4", "core", "bias", "buffer", "bench")]
FUNCTIONS = ["filters", "diodes", "slices", "followers", "conveyors", "other"]
CELL_GROUPS = [f"cell{cell}_{function}_uvrms" for cell in range(1, 5) for function in FUNCTIONS]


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


@pytest.mark.parametrize("name", ["noise_garbled.txt", None])
def test_command_prints_nothing_on_bad_input(tmp_path, name):
    if name:
        (tmp_path / "noise_sources.txt").write_text(open(case(name)).read())
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "noise_groups.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "noise_groups:" in run.stderr


def test_command_prints_figures(tmp_path):
    (tmp_path / "noise_sources.txt").write_text(open(case("noise_known.txt")).read())
    run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "noise_groups.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "z2_uvrms = 4" in run.stdout
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names[:9] == Z_SPLIT + ["flicker_pct"]
    assert names[9:] == CELL_GROUPS + [f"{function}_uvrms" for function in FUNCTIONS]


# -----------------------------------------------------------------------------
# Function split
# -----------------------------------------------------------------------------


def test_followers_add_in_power_per_cell_and_over_the_filter():
    result = noise_groups.groups(noise_groups.read(case("noise_function_sum.txt")))
    assert result["cell2_followers_uvrms"] == pytest.approx(5.0, rel=1e-6)
    assert result["cell4_followers_uvrms"] == pytest.approx(12.0, rel=1e-6)
    assert result["followers_uvrms"] == pytest.approx(13.0, rel=1e-6)
    for name in CELL_GROUPS:
        if name not in ("cell2_followers_uvrms", "cell4_followers_uvrms"):
            assert result[name] == 0, name


# One device per group, every value different, so a device placed in the
# wrong group moves two figures.
NAMES_EXPECTED = {
    "cell1_slices_uvrms": 1.0,       # MG11, pair of slice 1
    "cell1_other_uvrms": 2.0,        # MG1PU, group switch
    "cell1_diodes_uvrms": 3.0,       # MR1
    "cell1_filters_uvrms": 4.0,      # MRF1
    "cell2_diodes_uvrms": 5.0,       # MN10
    "cell2_conveyors_uvrms": 6.0,    # MN1
    "cell2_filters_uvrms": 7.0,      # MNSN
    "cell2_other_uvrms": 8.0,        # MI0N
    "cell3_diodes_uvrms": 9.0,       # RCP
    "cell3_conveyors_uvrms": 10.0,   # RP12
    "cell3_slices_uvrms": 11.0,      # RGPD1
    "cell3_other_uvrms": 17.0,       # MZZ1, not in the device table
    "cell4_followers_uvrms": 12.0,   # MGMS
    "cell4_slices_uvrms": 13.0,      # MGNC1
    "cell4_other_uvrms": 14.0,       # MG2NN, group switch
}


def test_similar_names_go_to_their_own_groups():
    result = noise_groups.groups(noise_groups.read(case("noise_function_names.txt")))
    for name in CELL_GROUPS:
        assert result[name] == pytest.approx(NAMES_EXPECTED.get(name, 0.0), rel=1e-6), name
    assert result["bias_uvrms"] == pytest.approx(15.0, rel=1e-6)
    assert result["bench_uvrms"] == pytest.approx(16.0, rel=1e-6)
    assert result["filters_uvrms"] == pytest.approx(math_hypot(4.0, 7.0), rel=1e-6)
    assert result["diodes_uvrms"] == pytest.approx(math_hypot(3.0, 5.0, 9.0), rel=1e-6)
    assert result["slices_uvrms"] == pytest.approx(math_hypot(1.0, 11.0, 13.0), rel=1e-6)
    assert result["followers_uvrms"] == pytest.approx(12.0, rel=1e-6)
    assert result["conveyors_uvrms"] == pytest.approx(math_hypot(6.0, 10.0), rel=1e-6)
    assert result["other_uvrms"] == pytest.approx(math_hypot(2.0, 8.0, 14.0, 17.0), rel=1e-6)


@pytest.mark.parametrize("name", ["noise_known.txt", "noise_order_a.txt", "noise_function_sum.txt",
                                  "noise_function_names.txt"])
def test_function_split_adds_up_to_the_z_split(name):
    result = noise_groups.groups(noise_groups.read(case(name)))
    by_node = math_hypot(*(result[key] for key in Z_SPLIT))
    by_function = math_hypot(*(result[f"{function}_uvrms"] for function in FUNCTIONS),
                             result["bias_uvrms"], result["buffer_uvrms"], result["bench_uvrms"])
    assert by_function == pytest.approx(by_node, rel=1e-9)
    cells = math_hypot(*(result[key] for key in CELL_GROUPS))
    assert cells == pytest.approx(math_hypot(*(result[f"{function}_uvrms"] for function in FUNCTIONS)), rel=1e-9)
