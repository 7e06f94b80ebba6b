#!/usr/bin/env python3
# =============================================================================
# noise_groups.py : output noise of the filter by z node and by kind
# =============================================================================
"""Sums the integrated .noise contributions that noise.sp writes, by the z node
that each device's current enters and by kind (flicker or not).

Device names in the cdta cell say where their noise goes: MP and MN are the p
and n conveyors (their own z node), MA the xa output (the z node of the next
cell, cell 4 into z1), MB the xb output (z1), MG and MS the transconductor core
and shared bias, whose noise reaches both outputs of the cell.
"""

import math
import os
import re
import sys

XA_TARGET = {1: "z2", 2: "z3", 3: "z4", 4: "z1"}
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PART = re.compile(r"(_thermal|_1overf|\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs))$")
CELL_DEVICE = re.compile(r"\.x([1-4])\.x?m([a-z])[a-z0-9_]*\.")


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


def groups(values):
    """Rms voltage of each group and the flicker share of the total power, in %."""
    total = values[""]
    power = dict.fromkeys(("z1", "z2", "z3", "z4", "core", "bias", "buffer", "bench"), 0.0)
    flicker = 0.0
    for name, value in values.items():
        if not name:
            continue
        if PART.search(name):
            if name.endswith("1overf"):
                flicker += value ** 2
            continue
        power[group_of(name)] += value ** 2
    summed = sum(power.values())
    if total <= 0 or abs(summed - total ** 2) > 0.02 * total ** 2:
        raise NoiseError(f"the sources add up to {math.sqrt(summed) * 1e6:.4g} uVrms, not the total {total * 1e6:.4g} uVrms")
    result = {f"{name}_uvrms": 1e6 * math.sqrt(part) for name, part in power.items()}
    result["flicker_pct"] = 100 * flicker / total ** 2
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
