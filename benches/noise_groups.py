#!/usr/bin/env python3
# =============================================================================
# noise_groups.py : output noise of the filter by z node and function
# =============================================================================
"""Sums the integrated .noise contributions that noise.sp writes, by the z node
that each device's current enters and by kind (flicker or not).

Device names in the cdta cell say where their noise goes: MP and MN are the p
and n conveyors (their own z node), MA the xa output (the z node of the next
cell, cell 4 into z1), MB the xb output (z1), MG and MS the transconductor core
and shared bias, whose noise reaches both outputs of the cell.

The cell devices are also counted by what they do: bias-line filters,
reference and replica diodes, gm slices, pair-gate followers and conveyors,
per cell and over the four cells. The bias, buffer and bench lines are shared
by both splits. The function lines are printed after flicker_pct, to keep the
z node lines where they were.
"""

import math
import os
import re
import sys

XA_TARGET = {1: "z2", 2: "z3", 3: "z4", 4: "z1"}
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PART = re.compile(r"(_thermal|_1overf|\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs))$")
CELL_DEVICE = re.compile(r"\.x([1-4])\.x?m([a-z])[a-z0-9_]*\.")
CELL_LEAF = re.compile(r"\.x([1-4])\.x?([^.]*)")

# -----------------------------------------------------------------------------
# Cell devices by function
# -----------------------------------------------------------------------------

# Names as in xschem/cdta_gen.py. Each pattern must match the whole name and
# they are tried in order, so MG1PU (group switch) is not taken for the pair
# device MG1j, MRF1 is not taken for the diode MR1, and MN10 is a diode before
# the conveyors take the other MN devices.
FUNCTION_NAMES = [
    ("filters",   re.compile(r"MRF\w*|MRC\w*|MRS\w*|M[NP][FC]|M[NP]S\w*")),
    ("diodes",    re.compile(r"MR\d+|MC[SPN]|RC[PN]|M[NP](5|10|11)")),
    ("slices",    re.compile(r"MG[12]\d+|MG[TD][AB]\d+|CG\d+|MG[NPKQ]\w*|M[AB][NPKQ]\d+"
                             r"|RG[NP]\w*|R[AB][NP]\d+")),
    ("followers", re.compile(r"MG[FS][AB]\d+|MGM[ABS]")),
    ("conveyors", re.compile(r"M[NP]\w*|RP\w*")),
]
FUNCTIONS = [function for function, _ in FUNCTION_NAMES] + ["other"]


class NoiseError(Exception):
    pass


def read(path):
    """{name: rms volts} of every onoise_total line; any other text fails."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path} is missing")
    values = {}
    for number, line in enumerate(open(path, errors="replace"), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unreadable line: {line.strip()[:80]}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {name} = {text} is no noise voltage")
        if name.startswith("onoise_total"):
            values[name[len("onoise_total"):]] = value
    if "" not in values:
        raise NoiseError(f"{path} holds no onoise_total")
    return values


def group_of(device):
    """The z node or block that a device's noise is counted in."""
    match = CELL_DEVICE.search(device + ".")
    if match:
        cell, kind = int(match[1]), match[2]
        if kind in "pn":
            return f"z{cell}"
        if kind == "a":
            return XA_TARGET[cell]
        if kind == "b":
            return "z1"
        return "core"
    if ".xbias." in device:
        return "bias"
    if ".xbuffer." in device:
        return "buffer"
    if re.search(r"\.x[1-4]\.", device):
        return "core"
    return "bench"


def function_of(device):
    """cellK_FUNCTION of a cell device, None for bias, buffer and bench."""
    if group_of(device) in ("bias", "buffer", "bench"):
        return None
    cell, name = CELL_LEAF.search(device).groups()
    for function, pattern in FUNCTION_NAMES:
        if pattern.fullmatch(name.upper()):
            return f"cell{cell}_{function}"
    # A name outside the device table is counted in cellK_other, not refused,
    # because the z split counts every device too. The select inverters and
    # group switches are placed there as well.
    return f"cell{cell}_other"


def check_sum(split, total, label):
    summed = sum(split.values())
    if total <= 0 or abs(summed - total ** 2) > 0.02 * total ** 2:
        raise NoiseError(f"the sources {label}add up to {math.sqrt(summed) * 1e6:.4g} uVrms, "
                         f"not the total {total * 1e6:.4g} uVrms")


def groups(values):
    """Rms voltage of each group and the flicker share of the total power, in %."""
    total = values[""]
    power = dict.fromkeys(("z1", "z2", "z3", "z4", "core", "bias", "buffer", "bench"), 0.0)
    function = {f"cell{cell}_{name}": 0.0 for cell in range(1, 5) for name in FUNCTIONS}
    flicker = 0.0
    for name, value in values.items():
        if not name:
            continue
        if PART.search(name):
            if name.endswith("1overf"):
                flicker += value ** 2
            continue
        power[group_of(name)] += value ** 2
        place = function_of(name)
        if place:
            function[place] += value ** 2

    # z split, then function split
    check_sum(power, total, "")
    rest = {name: power[name] for name in ("bias", "buffer", "bench")}
    check_sum({**function, **rest}, total, "by function ")

    result = {f"{name}_uvrms": 1e6 * math.sqrt(part) for name, part in power.items()}
    result["flicker_pct"] = 100 * flicker / total ** 2
    for name, part in function.items():
        result[f"{name}_uvrms"] = 1e6 * math.sqrt(part)
    for name in FUNCTIONS:
        part = sum(function[f"cell{cell}_{name}"] for cell in range(1, 5))
        result[f"{name}_uvrms"] = 1e6 * math.sqrt(part)
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = groups(read(os.path.join(folder, "noise_sources.txt")))
    except NoiseError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
