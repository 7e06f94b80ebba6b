#!/usr/bin/env python3
# =============================================================================
# nodesets.py : start values of the nodes for the DC operating point
# =============================================================================
"""Writes start values of the filter's nodes for the DC operating point, as
.nodeset lines for inclusion inside the jorpass subcircuit, from solved
operating points of the filter in ASCII raw files (the offsets bench writes
them; make nodesets). With --bench, it writes them for a bench that places
the cells at its own top level instead (make bench-nodesets), from the
operating points that the bench writes at each setting it visits.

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
Only nets of the filter, of its cdta cells (--cells) and of the bias and the
buffer (--blocks) get start values: none goes to the kit devices' own nodes
(x1.x124.x0.rb of a resistor, or those with '#'), nor to unnamed nets (net12
and so on, the bias's trim unit stacks, which follow their named neighbours).
In a gm slice only the nets of its three cascoded diodes get one (da, db,
and pd with kc and qd), which Newton cannot find from 0 V; the slice's other
nets follow them. ngspice spends time proportional to the netlist in every
iteration for each start value (about 1 s an iteration for 770 of them on
the extracted filter, 0.44 s for 290), and with these 290 Newton converged
at every corner and temperature tried but one (design notes 7.25).

A bench that places the cells at its own top level (gm_tracking, cell_noise)
takes --prefix '' and its own instance names, and --bench names it in the
header. A kit resistor at its top level (xrcopy.rb) is left out, as it
belongs to no listed instance, and its nets held by a source get a start
value at the source's value, which is harmless. gm_tracking visits 27
points, and the nets of its selected slices move by up to 0.28 V between
them (trim code and temperature), while leaving them without a start value
made Newton fail even at the point whose solution the others came from. So
each point keeps its own values (--point CONDITION VALUE..., one a point),
and every line chooses among them by the bench's parameters. The choice is
an expression because any .if in a deck stops ngspice 45 from resolving the
kit's parameters (rrdl, cp1f and so on).

    python3 benches/nodesets.py VALUE... [--spread SPREAD...] > jorpass_nodesets.inc
    python3 benches/nodesets.py --point 'slices == 7 && code == 0' VALUE... --point ... \
        --bench gm_tracking --prefix '' --cells xcell,xload2,xload3,xload4 --blocks xbias
"""

import argparse
import re
import sys
import textwrap

PREFIX = "xdut."
PORTS = ("in", "out")
CELLS = ("x1", "x2", "x3", "x4")
BLOCKS = ("xbias", "xbuffer")
UNNAMED = re.compile(r"(^|\.)net\d+$")
TRIM_LOGIC = re.compile(r"^xbias\.trim[bt]\d$")
SLICE_NET = re.compile(r"^([a-z0-9_]+)\.([a-z]+)\d+$")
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


def filter_nodes(nodes, prefix=PREFIX, cells=CELLS, blocks=BLOCKS, ports=PORTS):
    """The start values under their names below prefix."""
    kept = {}
    for name, value in nodes.items():
        if "#" in name:
            continue
        if name.startswith(prefix):
            local = name[len(prefix):]
            if UNNAMED.search(local) or local.count(".") > 1:
                continue
            if "." in local and local.split(".")[0] not in cells + blocks:
                continue
            slice_net = SLICE_NET.match(local)
            if slice_net and slice_net.group(1) in cells \
                    and slice_net.group(2) not in GROUP_LINES + SLICE_KEPT:
                continue
        elif name in ports:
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


def supply_expressions(corners, spread=()):
    """corners: list of (vdd, {node: value}), one a supply; spread: more
    (vdd, {node: value}) at those supplies. The start value of each node kept,
    as an expression of the run's supply."""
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
    expressions = {}
    for name in sorted(names - moved):
        values = [round(nodes[name] / STEP) * STEP for _, nodes in corners]
        expression = f"{values[-1]:.2f}"
        for bound, value in reversed(list(zip(bounds, values))):
            expression = f"vdd < {bound:.3f} ? {value:.2f} : {expression}"
        expressions[name] = expression
    if not expressions:
        raise RawError("every node moved with temperature: no start value is left")
    return expressions, len(moved)


def nodeset_lines(corners, spread=()):
    """One .nodeset line a node kept, its value chosen by the run's supply."""
    expressions, moved = supply_expressions(corners, spread)
    return [f".nodeset v({name})={{{value}}}" for name, value in expressions.items()], moved


def keyed_lines(points):
    """points: list of (condition, {node: expression}), one a point of the
    bench, the conditions exclusive. One .nodeset line a node, its value
    chosen by the condition that holds, else by the last point. Points of
    the same value share one test, and those of the last point's value need
    none."""
    names = set(points[0][1])
    for condition, expressions in points[1:]:
        if set(expressions) != names:
            odd = sorted(names.symmetric_difference(expressions))[:5]
            raise RawError(f"the point '{condition}' keeps other nodes, for example {', '.join(odd)}")
    lines = []
    for name in sorted(names):
        fallback = points[-1][1][name]
        groups = {}
        for condition, expressions in points[:-1]:
            if expressions[name] != fallback:
                groups.setdefault(expressions[name], []).append(condition)
        expression = f"({fallback})"
        for value, conditions in reversed(list(groups.items())):
            test = conditions[0] if len(conditions) == 1 else " || ".join(f"({c})" for c in conditions)
            expression = f"{test} ? ({value}) : {expression}"
        lines.append(f".nodeset v({name})={{{expression}}}")
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="nodesets.py", allow_abbrev=False)
    parser.add_argument("values", nargs="*", metavar="VALUE")
    parser.add_argument("--spread", nargs="+", default=[], metavar="SPREAD")
    parser.add_argument("--point", nargs="+", action="append", default=[],
                        metavar=("CONDITION", "VALUE"))
    parser.add_argument("--prefix", default=PREFIX)
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--bench")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        return None
    if bool(args.values) == bool(args.point) or any(len(point) < 2 for point in args.point):
        parser.print_usage(sys.stderr)
        return None
    return args


def header(supplies, moved, bench, points):
    rule = "* " + "=" * 77
    if bench is None:
        return [
            rule,
            "* jorpass_nodesets.inc : start values of the filter's nodes",
            rule,
            "* Generated by benches/nodesets.py (make nodesets) from the offsets bench's",
            f"* operating points at supplies of {supplies} V, mid-scale code; do not",
            "* edit. Included inside the jorpass subcircuit. Each value is the solution",
            "* at the corner whose supply lies nearest the run's, to 10 mV; the",
            f"* {moved} nodes that move by more than {MOVE} V with temperature or follow",
            "* the trim code have none (design notes 7.25).",
        ]
    text = (f"Generated by benches/nodesets.py (make bench-nodesets) from the operating "
            f"points that the {bench} bench writes, at supplies of {supplies} V; do not "
            f"edit. Included at the deck's top level. ")
    if points:
        text += (f"Every line holds the values of the {points} points that the bench "
                 f"visits, and its parameters pick the one whose condition holds. ")
    text += (f"Each value is the solution at the corner whose supply lies nearest the run's, "
             f"to 10 mV; the {moved} nodes that move by more than {MOVE} V between the "
             f"solved points at one supply, or follow the trim code, have none "
             f"(design notes 7.25).")
    title = f"* {bench}_nodesets.inc : start values of the {bench} bench's nodes"
    return [rule, title, rule] + ["* " + line for line in textwrap.wrap(text, 77)]


def solved_points(paths, prefix, cells, blocks):
    points = []
    for path in paths:
        nodes = read_raw(path)
        points.append((nodes["vdd"], filter_nodes(nodes, prefix, cells, blocks)))
    return points


def main(argv):
    args = arguments(argv)
    if args is None:
        return 2
    cells = tuple(name for name in args.cells.split(",") if name)
    blocks = tuple(name for name in args.blocks.split(",") if name)
    groups = [(None, args.values)] if args.values else [(p[0], p[1:]) for p in args.point]
    try:
        spread = solved_points(args.spread, args.prefix, cells, blocks)
        keyed, moved, supplies = [], 0, set()
        for condition, paths in groups:
            corners = solved_points(paths, args.prefix, cells, blocks)
            expressions, count = supply_expressions(corners, spread)
            keyed.append((condition, expressions))
            supplies.update(f"{vdd:.2f}" for vdd, _ in corners)
            moved = max(moved, count)
        if args.values:
            body = [f".nodeset v({name})={{{value}}}" for name, value in keyed[0][1].items()]
        else:
            body = keyed_lines(keyed)
    except RawError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    supply_list = ", ".join(sorted(supplies, key=float))
    for line in header(supply_list, moved, args.bench, len(args.point)) + body:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
