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

On the extracted cell the devices are Magic's X0, X1 and so on. Each is
matched to the schematic device that it stands for by its model, its length
and its nets, so that both splits read the schematic's names. The extraction
keeps the schematic's labelled nets, and its other nets are told apart by the
devices around them, as LVS does. The extraction's dummies (every pin on one
net) stand for no device and must make no noise. A device that matches no
schematic device or alike devices of several groups, a schematic device left
without one, and a group that gets no noise in a cell fail the run.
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
CELL_PATH = re.compile(r"(\.x[1-4]\.)([^.]+)")
AUTO_NET = re.compile(r"net\d+")
SCHEMATIC = os.path.join("build", "netlist", "cdta.spice")
DUMMY_SHARE = 1e-6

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


# -----------------------------------------------------------------------------
# Extracted devices by schematic name
# -----------------------------------------------------------------------------

class Device:
    def __init__(self, name, nets, model, length):
        self.name, self.nets, self.model, self.length = name, tuple(nets), model, length

    def __repr__(self):
        return f"{self.name} ({self.model}, {' '.join(self.nets)})"


def read_cell(path, cell="cdta"):
    """The devices of one subcircuit of a netlist, names and nets in lower case."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path} is missing")
    lines = []
    for line in open(path, errors="replace"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    devices, inside = [], False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            if inside:
                break
        elif inside and words[0].startswith("x"):
            place = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if place is None or place < 3:
                raise NoiseError(f"{path}: unreadable device line: {line[:80]}")
            length = None
            for word in words[place + 1:]:
                key, _, value = word.partition("=")
                if key == "l":
                    try:
                        length = float(value)
                    except ValueError:
                        pass
            devices.append(Device(words[0], words[1:place], words[place], length))
    if not devices:
        raise NoiseError(f"{path} holds no subcircuit {cell} with devices")
    return devices


def role(leaf):
    """(z kind, function) of a schematic device, the same in every cell."""
    path = f"m.x1.{leaf}."
    match = CELL_DEVICE.search(path)
    kind = match[2] if match and match[2] in "pnab" else "core"
    return kind, function_of(path)[len("cell1_"):]


def pins(device):
    """Pin kinds, with drain and source (and the two resistor ends) alike."""
    if "fet" in device.model:
        return ("channel", "gate", "channel", "body")
    if "res" in device.model:
        return ("end", "end", "body")
    return tuple(f"pin{index}" for index in range(len(device.nets)))


def kind_of(device):
    model = re.sub(r"_\dp\d+$", "", device.model)
    return model, len(device.nets), f"{device.length:.2g}" if device.length else ""


def signature(device, colour, kind):
    pairs = sorted(zip(pins(device), (colour[net] for net in device.nets)))
    return kind, tuple(pairs)


def match(extracted, schematic):
    """{extracted leaf: schematic leaf}, None for the extraction's dummies.

    Nets and devices of both netlists are coloured by their neighbours until
    the colours stop splitting, starting from the schematic's labelled nets;
    only its unlabelled nets (netN) can take an extracted net of another name.
    Devices of one colour are alike, so each extracted device stands for a
    schematic device of its colour, and every schematic device of that colour
    must be in the same group."""
    names = {device.name: None for device in extracted if len(set(device.nets)) == 1}
    sides = [[device for device in extracted if device.name not in names], list(schematic)]
    labelled = {net for device in schematic for net in device.nets if not AUTO_NET.fullmatch(net)}
    colours = [{net: net if net in labelled else "?" for device in side for net in device.nets} for side in sides]
    kinds = [{device.name: kind_of(device) for device in side} for side in sides]
    count = 0
    for _ in range(len(extracted) + len(schematic)):
        table = {}
        marks = []
        for side, colour, kind in zip(sides, colours, kinds):
            marks.append({device.name: table.setdefault(signature(device, colour, kind[device.name]), len(table))
                          for device in side})
        nets = {}
        for index, side in enumerate(sides):
            for device in side:
                for pin, net in zip(pins(device), device.nets):
                    nets.setdefault((index, net), []).append((pin, marks[index][device.name]))
        table = {}
        colours = [{net: table.setdefault((colour[net], tuple(sorted(nets[(index, net)]))), len(table))
                    for net in colour} for index, colour in enumerate(colours)]
        if len(table) == count:
            break
        count = len(table)

    classes = {}
    for index, side in enumerate(sides):
        for device in side:
            classes.setdefault(marks[index][device.name], ([], []))[index].append(device)
    for found, wanted in classes.values():
        if found and not wanted:
            raise NoiseError(f"{found[0]} matches no schematic device")
        if wanted and not found:
            raise NoiseError("schematic devices with no extracted device: "
                             + ", ".join(device.name for device in wanted[:8]))
        if len(found) != len(wanted):
            raise NoiseError(f"{len(found)} extracted devices like {found[0]} stand for "
                             f"{len(wanted)} schematic devices")
        if len({role(device.name) for device in wanted}) > 1:
            raise NoiseError(f"{found[0]} stands for schematic devices of more than one group: "
                             + ", ".join(device.name for device in wanted))
        for device, other in zip(found, wanted):
            names[device.name] = other.name
    return names


def device_names(folder, schematic=SCHEMATIC):
    """{leaf in the simulated cdta: schematic leaf} for a run's folder."""
    simulated = read_cell(os.path.join(folder, "cells.spice"))
    if not any(re.fullmatch(r"x\d+", device.name) for device in simulated):
        return {device.name: device.name for device in simulated}
    return match(simulated, read_cell(schematic))


def rename(values, names):
    """values under schematic names; the dummies must make no noise."""
    renamed, dummy = {}, 0.0
    for name, value in values.items():
        found = CELL_PATH.search(name)
        if not found:
            renamed[name] = value
            continue
        if found[2] not in names:
            raise NoiseError(f"{name} is no device of the simulated cdta")
        leaf = names[found[2]]
        if leaf is None:
            if not PART.search(name):
                dummy += value ** 2
            continue
        renamed[name[:found.start(2)] + leaf + name[found.end(2):]] = value
    if dummy > DUMMY_SHARE * values[""] ** 2:
        raise NoiseError(f"the extraction's dummies make {math.sqrt(dummy) * 1e6:.4g} uVrms of noise")
    return renamed


def check_groups(values, names):
    """Every group of the cell's devices gets noise in every cell that has any."""
    expected = {role(leaf) for leaf in names.values() if leaf}
    seen = {}
    for name in values:
        found = CELL_PATH.search(name)
        if found and not PART.search(name):
            seen.setdefault(found[1], set()).add(role(found[2]))
    for cell, kinds in sorted(seen.items()):
        missing = sorted(expected - kinds)
        if missing:
            raise NoiseError(f"cell{cell[2]}: no device in the groups "
                             + ", ".join(f"{kind}/{function}" for kind, function in missing))


def check_sum(split, total, label):
    summed = sum(split.values())
    if total <= 0 or abs(summed - total ** 2) > 0.02 * total ** 2:
        raise NoiseError(f"the sources {label}add up to {math.sqrt(summed) * 1e6:.4g} uVrms, "
                         f"not the total {total * 1e6:.4g} uVrms")


def groups(values, names=None):
    """Rms voltage of each group and the flicker share of the total power, in %.
    With names, the devices of the simulated cdta are renamed and checked first."""
    if names is not None:
        values = rename(values, names)
        check_groups(values, names)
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
    schematic = argv[2] if len(argv) > 2 else SCHEMATIC
    try:
        values = read(os.path.join(folder, "noise_sources.txt"))
        result = groups(values, device_names(folder, schematic))
    except NoiseError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
