#!/usr/bin/env python3
# =============================================================================
# bias_trim_array.py : writes the trim unit array into bias.sch
# =============================================================================
# Every object that this script writes carries the attribute group=trim_array
# and is replaced on each run, so the rest of bias.sch stays as drawn. Run it
# after any change to the unit or the array, and commit bias.sch with it.

import sys
from pathlib import Path

SCHEMATIC = Path(__file__).with_name("bias.sch")
TAG       = "group=trim_array"

# Unit of three nfet_01v8 in series, 63 um2 of gate
UNIT_W    = 1.05
UNIT_L    = 20
STACK     = 3

# Array origin and pitch on the schematic grid
X0, Y0    = 0, 4000
PITCH     = 100
ROW       = 80

# Drain nets above the array, nearest first
DRAIN_NETS = ["tdi", "tdo", "tg8", "tg4", "tg2", "tg1", "cmp"]
GROUPS = {"MUI": ("tdi", 45), "MUO": ("tdo", 45), "MG1_": ("tg1", 1), "MG2_": ("tg2", 2),
          "MG4_": ("tg4", 4), "MG8_": ("tg8", 8), "Mtu": ("cmp", 1)}


def order():
    """Unit names in array order: dummies at both ends, every group mirrored about the centre."""
    pairs = []
    counters = {prefix: 0 for prefix in GROUPS}

    def take(prefix):
        counters[prefix] += 1
        return prefix if prefix == "Mtu" else f"{prefix}{counters[prefix]}"

    half = {prefix: count // 2 for prefix, (_, count) in GROUPS.items()}
    # interleave the pairs so that each group is spread along the row
    while any(half.values()):
        for prefix in ["MUI", "MUO", "MG8_", "MUI", "MUO", "MG4_", "MUI", "MUO", "MG2_"]:
            if half[prefix]:
                half[prefix] -= 1
                pairs.append((take(prefix), take(prefix)))
    left = [a for a, _ in pairs]
    right = [b for _, b in pairs][::-1]
    centre = [take(p) for p, (_, count) in GROUPS.items() if count % 2 and p in ("MUI", "MG1_")]
    centre += [take(p) for p, (_, count) in GROUPS.items() if count % 2 and p in ("Mtu", "MUO")]
    return ["MUD1", "MUD2"] + left + centre + right + ["MUD3", "MUD4"]


def drain_net(unit):
    for prefix, (net, _) in GROUPS.items():
        if unit == prefix or (unit.startswith(prefix) and unit[len(prefix):].isdigit()):
            return net
    return "vss"


def wire(x1, y1, x2, y2, out):
    out.append(f"N {x1} {y1} {x2} {y2} {{{TAG}}}")


def label(x, y, net, out, right=False):
    flip = 1 if right else 0
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{net}_{x}_{y} sig_type=std_logic lab={net} {TAG}}}")


def build():
    out = []
    units = order()
    y_top = {net: Y0 - 60 - 20 * k for k, net in enumerate(DRAIN_NETS)}
    y_gate = Y0 + ROW * (STACK - 1) + 60
    y_vss = y_gate + 20
    stubs = {net: [] for net in DRAIN_NETS + ["nt", "vss"]}

    out.append(f"T {{trim unit array, units of three W {UNIT_W} um L {UNIT_L} um in series, "
               f"written by bias_trim_array.py}} {X0 - 60} {min(y_top.values()) - 80} 0 0 0.4 0.4 {{{TAG}}}")
    out.append(f"T {{Vov of at least 0.3 V and 63 um2 keep the unit mismatch near 0.35%.}} "
               f"{X0 - 60} {min(y_top.values()) - 40} 0 0 0.2 0.2 {{{TAG}}}")
    out.append(f"T {{The order is the layout order, mirrored about the centre with dummies at the ends.}} "
               f"{X0 - 60} {min(y_top.values()) - 20} 0 0 0.2 0.2 {{{TAG}}}")

    for index, unit in enumerate(units):
        x = X0 + index * PITCH
        dummy = unit.startswith("MUD")
        gate = "vss" if dummy else "nt"
        for k in range(STACK):
            y = Y0 + ROW * k
            out.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 "
                       f"{{name={unit}_{k + 1} L={UNIT_L} W={UNIT_W} nf=1 mult=1 model=nfet_01v8 "
                       f"spiceprefix=X {TAG}}}")
            # body to the column's vss rail
            wire(x + 20, y, x + 40, y, out)
            if k < STACK - 1:
                wire(x + 20, y + 30, x + 20, y + ROW - 30, out)
                wire(x - 20, y, x - 20, y + ROW, out)
                wire(x + 40, y, x + 40, y + ROW, out)
        y_last = Y0 + ROW * (STACK - 1)
        wire(x + 40, y_last, x + 40, y_vss, out)
        wire(x + 20, y_last + 30, x + 20, y_vss, out)
        stubs["vss"] += [x + 20, x + 40]
        if dummy:
            wire(x - 20, y_last, x - 20, y_vss, out)
            stubs["vss"].append(x - 20)
            label(x + 20, Y0 - 30, "vss", out, right=True)
        else:
            wire(x - 20, y_last, x - 20, y_gate, out)
            stubs["nt"].append(x - 20)
            net = drain_net(unit)
            wire(x + 20, Y0 - 30, x + 20, y_top[net], out)
            stubs[net].append(x + 20)

    # trunks, split at every stub so that each joint is a wire end
    for net, xs in stubs.items():
        xs = sorted(set(xs))
        y = y_gate if net == "nt" else y_vss if net == "vss" else y_top[net]
        for a, b in zip(xs, xs[1:]):
            wire(a, y, b, y, out)
        label(xs[0], y, net, out)
        if len(xs) > 1:
            label(xs[-1], y, net, out, right=True)
    return out


def main():
    if not SCHEMATIC.exists():
        sys.exit(f"{SCHEMATIC} not found")
    kept = [line for line in SCHEMATIC.read_text().splitlines() if TAG not in line]
    SCHEMATIC.write_text("\n".join(kept + build()) + "\n")


if __name__ == "__main__":
    main()
