# =============================================================================
# cdta_draw.py : places and wires the devices of cdta_gen.py
# =============================================================================
"""Draws a device table as an xschem schematic.

Each pin gets a short stub away from its device. Pins of one net that lie
close together are joined by Manhattan wires, and a wire is kept only if it
touches nothing of another net, so every join is an end-to-end contact.
Rails, bias lines, ports and nets that run far get a label at the stub, and
every other net one label at its first stub, so that it keeps its name.
"""

# Pin offsets and stub directions of the kit symbols
PINS = {
    "nmos": {"D": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "S": (20, 30, 0, 1), "B": (20, 0, 1, 0)},
    "pmos": {"S": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "D": (20, 30, 0, 1), "B": (20, 0, 1, 0)},
    "res": {"P": (0, -30, 0, -1), "M": (0, 30, 0, 1), "B": (-20, 0, -1, 0)},
    "mim": {"c0": (0, -30, 0, -1), "c1": (0, 30, 0, 1)},
}
FAMILY = {"nfet": "nmos", "nlvt": "nmos", "pfet": "pmos", "plvt": "pmos", "res": "res", "mim": "mim"}
SYMBOL = {"nfet": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "pfet": "pfet_01v8", "plvt": "pfet_01v8_lvt",
          "res": "res_high_po", "mim": "cap_mim_m3_1"}
STUB = 20
REACH = 700

# Nets always joined by name
LABELLED = {"vdd", "vss", "vcm", "vcp", "vcn", "settle", "settleb", "s1", "s2", "s4", "s1b", "s2b", "s4b",
            "tg", "tg1", "tg2", "tg4", "fm", "ng", "ng1", "ng2", "ng4", "z", "xa", "xb", "p", "n",
            "iota", "icdp", "icdn", "cbn", "cbp", "vn", "vp"}


def _on_segment(point, seg):
    (x, y), ((x1, y1), (x2, y2)) = point, seg
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


def _overlap(a, b):
    """Collinear segments sharing more than a point."""
    (ax1, ay1), (ax2, ay2) = a
    (bx1, by1), (bx2, by2) = b
    if ax1 == ax2 == bx1 == bx2:
        lo, hi = max(min(ay1, ay2), min(by1, by2)), min(max(ay1, ay2), max(by1, by2))
        return hi > lo
    if ay1 == ay2 == by1 == by2:
        lo, hi = max(min(ax1, ax2), min(bx1, bx2)), min(max(ax1, ax2), max(bx1, bx2))
        return hi > lo
    return False


def _crosses_box(seg, box):
    (x1, y1), (x2, y2) = seg
    bx1, by1, bx2, by2 = box
    if x1 == x2:
        return bx1 < x1 < bx2 and max(min(y1, y2), by1) < min(max(y1, y2), by2)
    return by1 < y1 < by2 and max(min(x1, x2), bx1) < min(max(x1, x2), bx2)


class Board:
    def __init__(self):
        self.wires = []      # (seg, net)
        self.points = []     # (point, net): pins and stub ends
        self.boxes = []

    def free(self, seg, net):
        if seg[0] == seg[1]:
            return False
        for point, other in self.points:
            if other != net and _on_segment(point, seg):
                return False
        for wire, other in self.wires:
            if other == net:
                if _overlap(seg, wire):
                    return False
                continue
            if _overlap(seg, wire):
                return False
            if _on_segment(seg[0], wire) or _on_segment(seg[1], wire):
                return False
            if _on_segment(wire[0], seg) or _on_segment(wire[1], seg):
                return False
        return not any(_crosses_box(seg, box) for box in self.boxes)

    def add(self, seg, net):
        self.wires.append((seg, net))
        self.points.append((seg[0], net))
        self.points.append((seg[1], net))


def _routes(a, b):
    (ax, ay), (bx, by) = a, b
    yield [(a, (bx, ay)), ((bx, ay), b)]
    yield [(a, (ax, by)), ((ax, by), b)]
    for dx in (30, -30, 60, -60, 90, -90):
        mx = (ax + bx) // 2 + dx
        yield [(a, (mx, ay)), ((mx, ay), (mx, by)), ((mx, by), b)]
    for dy in (40, -40, 70, -70, 100, -100):
        my = (ay + by) // 2 + dy
        yield [(a, (ax, my)), ((ax, my), (bx, my)), ((bx, my), b)]


def schematic(cell, ports, model):
    board = Board()
    body = []
    stubs = {}           # net -> list of stub ends

    # Devices, bulk ties and stubs
    for dev in cell.devices:
        kind, x, y = dev["kind"], dev["x"], dev["y"]
        family = FAMILY[kind]
        board.boxes.append((x - 15, y - 25, x + 15, y + 25) if family in ("nmos", "pmos")
                           else (x - 10, y - 25, x + 10, y + 25))
        pins = dev["pins"]
        tied_bulk = family in ("nmos", "pmos") and pins["B"] == pins["S"]
        for pin, (px, py, dx, dy) in PINS[family].items():
            net = pins[pin]
            start = (x + px, y + py)
            board.points.append((start, net))
            if pin == "B" and tied_bulk:
                continue
            end = (start[0] + dx * STUB, start[1] + dy * STUB)
            board.add((start, end), net)
            stubs.setdefault(net, []).append(end)
        if tied_bulk:
            sx, sy = x + PINS[family]["S"][0], y + PINS[family]["S"][1]
            board.wires.append((((x + 20, y), (sx, sy)), pins["S"]))

    # Join nearby stub ends of each local net, nearest first
    labels = []
    for net, ends in stubs.items():
        if net in LABELLED:
            labels += [(end, net) for end in ends]
            continue
        joined, left = [ends[0]], list(ends[1:])
        while left:
            pairs = sorted(((abs(a[0] - b[0]) + abs(a[1] - b[1]), a, b) for a in joined for b in left))
            distance, a, b = pairs[0]
            left.remove(b)
            joined.append(b)
            placed = False
            if distance <= REACH:
                for route in _routes(a, b):
                    route = [seg for seg in route if seg[0] != seg[1]]
                    trial = Board()
                    trial.wires, trial.points, trial.boxes = list(board.wires), list(board.points), board.boxes
                    ok = True
                    for seg in route:
                        if not trial.free(seg, net):
                            ok = False
                            break
                        trial.add(seg, net)
                    if ok:
                        for seg in route:
                            board.add(seg, net)
                        placed = True
                        break
            if not placed:
                labels += [(a, net), (b, net)]

    # Every net carries its name, so that the schematic's nets are named as
    # the drawn cell's labels name them (operating point start values and
    # noise groups read the same names on both netlists)
    named = {net for _, net in labels}
    for net, ends in stubs.items():
        if net not in named:
            labels.append((ends[0], net))

    # Text of the schematic
    out = ["v {xschem version=3.4.5 file_version=1.2",
           "* =============================================================================",
           "* cdta.sch : CDTA cell, seven gm slices and two conveyors",
           "* =============================================================================",
           "* Written by cdta_gen.py",
           "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for (start, end), net in board.wires:
        out.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}")
    for index, (name, kind) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -1600 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    seen = set()
    count = 0
    for (px, py), net in labels:
        if ((px, py), net) in seen:
            continue
        seen.add(((px, py), net))
        count += 1
        out.append(f"C {{lab_pin.sym}} {px} {py} 2 0 {{name=l{count} sig_type=std_logic lab={net}}}")
    for dev in cell.devices:
        kind, x, y = dev["kind"], dev["x"], dev["y"]
        symbol = SYMBOL[kind]
        if kind == "res":
            attrs = f"name={dev['name']} W={dev['w']} L={dev['l']} model={symbol} spiceprefix=X mult=1"
        elif kind == "mim":
            attrs = f"name={dev['name']} model={symbol} W={dev['w']} L={dev['l']} MF=1 spiceprefix=X"
        else:
            attrs = (f"name={dev['name']} L={dev['l']} W={dev['w']} nf={dev['nf']} mult={dev['mult']} "
                     f"model={symbol} spiceprefix=X")
        out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{attrs}}}")
        out.append(f"T {{{dev['note']}}} {x + 45} {y + 8} 0 0 0.12 0.12 {{}}")
    for text, x, y, size in cell.texts:
        out.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")
    return "\n".join(out) + "\n"
