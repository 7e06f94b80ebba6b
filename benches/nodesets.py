#!/usr/bin/env python3
# =============================================================================
# nodesets.py : start values of the filter's nodes for the DC operating point
# =============================================================================
"""Writes start values of the filter's nodes for the DC operating point, as
.nodeset lines for inclusion inside the jorpass subcircuit, from solved
operating points of the filter in ASCII raw files (the offsets bench writes
them; make nodesets).

Newton fails on the whole filter from a cold start, and true gmin stepping
takes about 3000 iterations. From start values near the solution it
converges in 20 to 40 (design notes 7.25). The value of a node is taken from
one operating point a supply (VALUE files, one for each corner of the
specification), and the run's supply picks it, as it tells those corners
apart. A node whose solution moves by more than 0.15 V between that point and
another at the same supply (SPREAD files: the other temperatures that the
benches visit) gets no start value: the gates of the unselected slices and
of the conveyors that are off rest on leakage, up to 0.3 V apart from
one corner to the next and 0.19 V with temperature at one supply, and
a start value on the wrong side turns their devices on, which the DC loop
through the z nodes amplifies until Newton diverges. Nor do the outputs of
the trim inverters, which follow the code.

Names are relative to the jorpass subcircuit, inside which the lines are
included, so v(xdut.x1.da1) becomes v(x1.da1); in and out are its ports.
Only nets of the filter and of its cells get start values: none goes to the
kit devices' own nodes (x1.x124.x0.rb of a resistor, or those with '#'), nor
to unnamed nets (net12 and so on, the bias's trim unit stacks, which follow
their named neighbours).
In a gm slice only the nets of its three cascoded diodes get one (da, db,
and pd with kc and qd), which Newton cannot find from 0 V; the slice's other
nets follow them. ngspice spends time proportional to the netlist in every
iteration for each start value (about 1 s an iteration for 770 of them on
the extracted filter, 0.44 s for 290), and with these 290 Newton converged
at every corner and temperature tried but one (design notes 7.25).

    python3 benches/nodesets.py VALUE... [--spread SPREAD...] > jorpass_nodesets.inc
"""

import re
import sys

PREFIX = "xdut."
PORTS = ("in", "out")
UNNAMED = re.compile(r"(^|\.)net\d+$")
TRIM_LOGIC = re.compile(r"^xbias\.trim[bt]\d$")
SLICE_NET = re.compile(r"^x[1-4]\.([a-z]+)\d+$")
GROUP_LINES = ("tg", "ng")
SLICE_KEPT = ("da", "db", "pd", "qd", "kc")
STEP = 0.01
MOVE = 0.15


class RawError(Exception):
    pass


def read_raw(path):
    """Node voltages of an ASCII raw file of one operating point."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RawError(f"{path}: not an ASCII raw file")
    if points != 1:
        raise RawError(f"{path}: {points} points, not one operating point")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise RawError(f"{path}: unreadable variable line '{line}'")
        names.append((fields[1], fields[2]))
    values = []
    for k, line in enumerate(lines[values_at:values_at + count]):
        fields = line.split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise RawError(f"{path}: unreadable value line '{line}'")
        if k == 0 and len(fields) != 2:
            raise RawError(f"{path}: first value line '{line}' has no point index")
    if len(values) != count:
        raise RawError(f"{path}: {len(values)} values for {count} variables")
    nodes = {}
    for (name, kind), value in zip(names, values):
        if kind != "voltage" or not (name.startswith("v(") and name.endswith(")")):
            continue
        nodes[name[2:-1]] = value
    if "vdd" not in nodes:
        raise RawError(f"{path}: no vdd node")
    return nodes


def filter_nodes(nodes):
    """The start values under their names inside the jorpass subcircuit."""
    kept = {}
    for name, value in nodes.items():
        if "#" in name:
            continue
        if name.startswith(PREFIX):
            local = name[len(PREFIX):]
            if UNNAMED.search(local) or local.count(".") > 1:
                continue
            slice_net = SLICE_NET.match(local)
            if slice_net and slice_net.group(1) not in GROUP_LINES + SLICE_KEPT:
                continue
        elif name in PORTS:
            local = name
        else:
            continue
        kept[local] = value
    return kept


def same_names(points):
    names = set(points[0][1])
    for _, nodes in points[1:]:
        if set(nodes) != names:
            odd = sorted(names.symmetric_difference(nodes))[:5]
            raise RawError(f"the operating points name different nodes, for example {', '.join(odd)}")
    if not names:
        raise RawError("no filter node in the operating points")
    return names


def nodeset_lines(corners, spread=()):
    """corners: list of (vdd, {node: value}), one a supply; spread: more
    (vdd, {node: value}) at those supplies. One .nodeset line a node kept."""
    corners = sorted(corners, key=lambda corner: corner[0])
    supplies = [vdd for vdd, _ in corners]
    for low, high in zip(supplies, supplies[1:]):
        if high - low < 0.02:
            raise RawError(f"two corners at {low:.3f} and {high:.3f} V cannot be told apart by the supply")
    names = same_names(corners + list(spread))
    moved = {name for name in names if TRIM_LOGIC.match(name)}
    for vdd, nodes in spread:
        near = min(corners, key=lambda corner: abs(corner[0] - vdd))
        if abs(near[0] - vdd) > 0.005:
            raise RawError(f"no value file at the spread file's supply of {vdd:.3f} V")
        moved.update(name for name in names if abs(nodes[name] - near[1][name]) > MOVE)
    bounds = [(low + high) / 2 for low, high in zip(supplies, supplies[1:])]
    lines = []
    for name in sorted(names - moved):
        values = [round(nodes[name] / STEP) * STEP for _, nodes in corners]
        expression = f"{values[-1]:.2f}"
        for bound, value in reversed(list(zip(bounds, values))):
            expression = f"vdd < {bound:.3f} ? {value:.2f} : {expression}"
        lines.append(f".nodeset v({name})={{{expression}}}")
    if not lines:
        raise RawError("every node moved with temperature: no start value is left")
    return lines, len(moved)


def main(argv):
    args = argv[1:]
    spread_at = args.index("--spread") if "--spread" in args else len(args)
    value_paths, spread_paths = args[:spread_at], args[spread_at + 1:]
    if not value_paths or (spread_at < len(args) and not spread_paths):
        print("usage: nodesets.py VALUE... [--spread SPREAD...]", file=sys.stderr)
        return 2
    try:
        corners, spread = [], []
        for paths, points in ((value_paths, corners), (spread_paths, spread)):
            for path in paths:
                nodes = read_raw(path)
                points.append((nodes["vdd"], filter_nodes(nodes)))
        lines, moved = nodeset_lines(corners, spread)
    except RawError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    supplies = ", ".join(f"{vdd:.2f}" for vdd, _ in sorted(corners, key=lambda c: c[0]))
    print("* " + "=" * 77)
    print("* jorpass_nodesets.inc : start values of the filter's nodes")
    print("* " + "=" * 77)
    print("* Generated by benches/nodesets.py (make nodesets) from the offsets bench's")
    print(f"* operating points at supplies of {supplies} V, mid-scale code; do not")
    print("* edit. Included inside the jorpass subcircuit. Each value is the solution")
    print("* at the corner whose supply lies nearest the run's, to 10 mV; the")
    print(f"* {moved} nodes that move by more than {MOVE} V with temperature or follow")
    print("* the trim code have none (design notes 7.25).")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
