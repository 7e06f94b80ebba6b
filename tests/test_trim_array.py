# =============================================================================
# test_trim_array.py : tests of the trim unit array writer
# =============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "bias_trim_array.py"


def load(schematic):
    spec = importlib.util.spec_from_file_location("bias_trim_array", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.SCHEMATIC = schematic
    return module


def unit_names(text):
    names = re.findall(r"\{name=(\w+)_1 L=20 W=1\.05 .*group=trim_array", text)
    return names


def test_committed_array_is_current(tmp_path):
    committed = (ROOT / "xschem" / "bias.sch").read_text()
    copy = tmp_path / "bias.sch"
    copy.write_text(committed)
    load(copy).main()
    assert copy.read_text() == committed


def test_rewrite_keeps_the_drawn_part(tmp_path):
    committed = (ROOT / "xschem" / "bias.sch").read_text()
    drawn = [line for line in committed.splitlines() if "group=trim_array" not in line]
    copy = tmp_path / "bias.sch"
    copy.write_text("\n".join(drawn) + "\n")
    load(copy).main()
    load(copy).main()
    assert copy.read_text() == committed


def test_unit_counts():
    names = unit_names((ROOT / "xschem" / "bias.sch").read_text())
    counts = {}
    for name in names:
        group = re.sub(r"\d+$", "", name)
        counts[group] = counts.get(group, 0) + 1
    assert counts == {"MUD": 4, "MUI": 45, "MUO": 45, "MG1_": 1, "MG2_": 2, "MG4_": 4, "MG8_": 8, "Mtu": 1}


def test_groups_centred():
    module = load(Path("unused"))
    order = module.order()
    centre = (len(order) - 1) / 2
    assert order[:2] == ["MUD1", "MUD2"] and order[-2:] == ["MUD3", "MUD4"]
    for prefix in ["MUI", "MUO", "MG2_", "MG4_", "MG8_"]:
        places = [index for index, name in enumerate(order) if re.fullmatch(prefix + r"\d+", name)]
        assert abs(sum(places) / len(places) - centre) < 1.5, prefix


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SystemExit):
        load(tmp_path / "absent.sch").main()
