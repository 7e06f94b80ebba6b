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


def edited(name, replace=()):
    text = open(case(name)).read()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    return text


def folder(tmp_path, cells=(), sources=()):
    """A run's folder: the extracted cells and the noise sources of the cases."""
    (tmp_path / "cells.spice").write_text(edited("noise_cell_extracted.spice", cells))
    (tmp_path / "noise_sources.txt").write_text(edited("noise_extracted.txt", sources))
    return tmp_path


def command(path, schematic=case("noise_cell_schematic.spice")):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "noise_groups.py"),
                           str(path), schematic], capture_output=True, text=True)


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
    folder(tmp_path)
    if name:
        (tmp_path / "noise_sources.txt").write_text(open(case(name)).read())
    else:
        (tmp_path / "noise_sources.txt").unlink()
    run = command(tmp_path)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "noise_groups:" in run.stderr


def test_command_prints_figures(tmp_path):
    run = command(folder(tmp_path))
    assert run.returncode == 0
    assert "z2_uvrms = 3" in run.stdout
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


# -----------------------------------------------------------------------------
# Extracted cell
# -----------------------------------------------------------------------------

SCHEMATIC_CASE = case("noise_cell_schematic.spice")
EXTRACTED_NAMES = {"x0": "xrbn1", "x1": "xmbk1", "x2": "xmak1", "x3": "xran1", "x4": None,
                   "x5": "xmn1", "x6": "xmgms", "x7": "xmr1"}

# Cell 1 only: x0 1 (RBN1, core), x1 2 (MBK1, z1), x2 3 (MAK1, z2), x3 4
# (RAN1, core), x5 5 (MN1, z1, 3 of it flicker), x6 6 (MGMS, core), x7 7
# (MR1, core), bias 8, in uVrms; x4 is a dummy.
EXTRACTED_EXPECTED = {
    "z1_uvrms": math_hypot(2.0, 5.0), "z2_uvrms": 3.0, "core_uvrms": math_hypot(1.0, 4.0, 6.0, 7.0),
    "bias_uvrms": 8.0, "flicker_pct": 100 * 9.0 / 204.0,
    "cell1_slices_uvrms": math_hypot(1.0, 2.0, 3.0, 4.0), "cell1_conveyors_uvrms": 5.0,
    "cell1_followers_uvrms": 6.0, "cell1_diodes_uvrms": 7.0,
    "slices_uvrms": math_hypot(1.0, 2.0, 3.0, 4.0), "conveyors_uvrms": 5.0, "followers_uvrms": 6.0,
    "diodes_uvrms": 7.0,
}


def extracted_groups(tmp_path, cells=(), sources=(), schematic=SCHEMATIC_CASE):
    path = folder(tmp_path, cells, sources)
    names = noise_groups.device_names(str(path), schematic)
    return names, noise_groups.groups(noise_groups.read(str(path / "noise_sources.txt")), names)


def check_extracted(result):
    for name, value in result.items():
        assert value == pytest.approx(EXTRACTED_EXPECTED.get(name, 0.0), rel=1e-6), name


def test_extracted_devices_take_their_schematic_names(tmp_path):
    names, result = extracted_groups(tmp_path)
    assert names == EXTRACTED_NAMES
    check_extracted(result)


def reverse_devices(text):
    """The cdta's device lines in reverse order."""
    lines = text.replace("\n+", " ").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt cdta"))
    end = lines.index(".ends", start)
    devices = [index for index in range(start, end) if lines[index].startswith("X")]
    for index, line in zip(devices, reversed([lines[index] for index in devices])):
        lines[index] = line
    return "\n".join(lines) + "\n"


def test_extracted_devices_in_reverse_order(tmp_path):
    path = folder(tmp_path)
    (path / "cells.spice").write_text(reverse_devices((path / "cells.spice").read_text()))
    lines = (path / "noise_sources.txt").read_text().splitlines()
    (path / "noise_sources.txt").write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(reverse_devices(open(SCHEMATIC_CASE).read()))
    names = noise_groups.device_names(str(path), str(schematic))
    assert names == EXTRACTED_NAMES
    check_extracted(noise_groups.groups(noise_groups.read(str(path / "noise_sources.txt")), names))


def test_schematic_names_give_the_same_figures_as_before(tmp_path):
    sources = edited("noise_extracted.txt")
    for extracted, schematic in EXTRACTED_NAMES.items():
        if schematic:
            sources = sources.replace(f".x1.{extracted}.", f".x1.{schematic}.")
    sources = "".join(line for line in sources.splitlines(True) if ".x1.x4." not in line)
    (tmp_path / "noise_sources.txt").write_text(sources)
    (tmp_path / "cells.spice").write_text(open(SCHEMATIC_CASE).read())
    names = noise_groups.device_names(str(tmp_path), "no_such_schematic.spice")
    assert names == {name: name for name in EXTRACTED_NAMES.values() if name}
    values = noise_groups.read(str(tmp_path / "noise_sources.txt"))
    assert noise_groups.groups(values, names) == noise_groups.groups(values)
    check_extracted(noise_groups.groups(values))


@pytest.mark.parametrize("cells, message", [
    ([("X6 fm ng vss vss", "X6 fm stray vss vss")], "matches no schematic device"),
    ([("X5 kn vcm z vss", "X5 kn vcm xb vss")], "matches no schematic device"),
    ([("X7 iota iota vdd vdd sky130_fd_pr__pfet_01v8", "X7 iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt")],
     "no schematic device"),
    ([("X3 ka vss vss", "X8 kn vcm stray vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1\nX3 ka vss vss")], "schematic"),
    ([("X7 iota iota vdd vdd", "X7 vdd vdd vdd vdd")], "no extracted device"),
], ids=["unknown_net", "wrong_labelled_net", "wrong_model", "extra_device", "missing_device"])
def test_unmatched_extracted_device_fails(tmp_path, cells, message):
    with pytest.raises(noise_groups.NoiseError, match=message):
        extracted_groups(tmp_path, cells)


def test_device_alike_in_two_groups_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(edited("noise_cell_schematic.spice", [(".ends", (
        "XMGQ1 net9 vcn net10 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1\n"
        "XMI0N net11 vcn net12 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1\n.ends"))]))
    cells = [("X0 kb vss vss", ("X8 qa vcn qb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2\n"
                                "X9 qc vcn qd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2\nX0 kb vss vss"))]
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(noise_groups.NoiseError, match="more than one group"):
        extracted_groups(run, cells, schematic=str(schematic))


@pytest.mark.parametrize("sources, message", [
    ([("x1.x4.x0.rbody = 0.0", "x1.x4.x0.rbody = 1.0e-06")], "dummies"),
    ([("onoise_total_rload = 0.0", "onoise_total.m.xdut.x1.x9.msky130_fd_pr__nfet_01v8 = 1.0e-06")],
     "no device of the simulated cdta"),
    ([("onoise_total.m.xdut.x1.x7.msky130_fd_pr__pfet_01v8 = 7.0e-06\n", ""),
      ("onoise_total.m.xdut.x1.x7.msky130_fd_pr__pfet_01v8.id = 7.0e-06\n", "")], "no device in the groups"),
], ids=["noisy_dummy", "unknown_device", "group_without_device"])
def test_noise_that_fits_no_group_fails(tmp_path, sources, message):
    with pytest.raises(noise_groups.NoiseError, match=message):
        extracted_groups(tmp_path, sources=sources)


def test_missing_netlists_fail(tmp_path):
    path = folder(tmp_path)
    with pytest.raises(noise_groups.NoiseError, match="missing"):
        noise_groups.device_names(str(path), str(tmp_path / "no_such_schematic.spice"))
    (path / "cells.spice").unlink()
    with pytest.raises(noise_groups.NoiseError, match="missing"):
        noise_groups.device_names(str(path), SCHEMATIC_CASE)
    (path / "cells.spice").write_text("* no cdta here\n.subckt bias vdd vss\n.ends\n")
    with pytest.raises(noise_groups.NoiseError, match="no subcircuit cdta"):
        noise_groups.device_names(str(path), SCHEMATIC_CASE)


@pytest.mark.parametrize("remove", ["cells.spice", None])
def test_command_fails_without_a_netlist(tmp_path, remove):
    path = folder(tmp_path)
    if remove:
        (path / remove).unlink()
        run = command(path)
    else:
        run = command(path, str(tmp_path / "no_such_schematic.spice"))
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "missing" in run.stderr
