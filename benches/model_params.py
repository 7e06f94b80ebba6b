# =============================================================================
# model_params.py : model parameters from the block runs
# =============================================================================
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402

NAMES = """corner code c0 cp c2 c3 c4 cp2 cp3 cp4
g1a g1b g2a g2b g3a g3b g4a g4b
t1a t1b t2a t2b t3a t3b t4a t4b
go1 go2 go3 go4
rn1 rp2 rp3 rp4
gxn1 gxp2 gxp3 gxp4
an1 ap2 ap3 ap4
tn1 tp2 tp3 tp4
abuf fbuf cbuf""".split()

# Fit band of every gm and of the buffer, and the highest frequency taken as
# low for the conductances and the conveyor input resistances
BAND     = (100e3, 1e6)
LOW      = 1.01e3
FIT_MISS = 0.02

# Conveyor input and x outputs on each node, as ports of the cells
CONVEYORS = {"n1": "x1:n", "p2": "x2:p", "p3": "x3:p", "p4": "x4:p"}
FEEDS     = {"n1": ["x1:xb", "x2:xb", "x3:xb", "x4:xa", "x4:xb"],
             "p2": ["x1:xa"], "p3": ["x2:xa"], "p4": ["x3:xa"]}


class ModelDataError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading ngspice output
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """(frequencies, {vector: [complex]}) of a file that wrdata wrote with
    wr_singlescale and wr_vecnames. A complex vector has two columns under
    the same name, a real one has one."""
    try:
        lines = [line.split() for line in open(path).read().split("\n") if line.strip()]
    except OSError as error:
        raise ModelDataError(f"{path}: {error.strerror}") from None
    if len(lines) < 2 or lines[0][0] != "frequency":
        raise ModelDataError(f"{path}: no header line and data")
    names, columns, index = lines[0][1:], [], 0
    while index < len(names):
        pair = index + 1 < len(names) and names[index + 1] == names[index]
        columns.append((names[index], 2 if pair else 1))
        index += 2 if pair else 1
    width = 1 + len(names)
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ModelDataError(f"{path}, line {number}: not a number") from None
        if len(row) != width or not all(map(math.isfinite, row)):
            raise ModelDataError(f"{path}, line {number}: {len(row)} finite values where {width} are expected")
        rows.append(row)
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise ModelDataError(f"{path}: the frequencies do not rise from above 0")
    vectors, start = {}, 1
    for name, count in columns:
        if count == 2:
            vectors[name] = [complex(row[start], row[start + 1]) for row in rows]
        else:
            vectors[name] = [complex(row[start], 0) for row in rows]
        start += count
    return frequencies, vectors


def read_printed(text, names):
    """{name: value} of the lines 'name = value' in an ngspice log; every
    name must be there exactly once with a finite value."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(values) != 1:
            raise ModelDataError(f"the log prints {name} {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise ModelDataError(f"the log prints {name} = {values[0]}, not a number") from None
        if not math.isfinite(value):
            raise ModelDataError(f"the log prints {name} = {values[0]}")
        found[name] = value
    return found


def read_gain(path):
    """[(freq_hz, gain_db)] of a two-column file, read as the model's tables
    are (model/measure.py); # starts a comment."""
    try:
        return measure.read_table(path)
    except OSError as error:
        raise ModelDataError(f"{path}: {error.strerror}") from None
    except measure.MeasureError as error:
        raise ModelDataError(str(error)) from None


def vector(data, name):
    frequencies, vectors = data
    if name not in vectors:
        raise ModelDataError(f"no vector {name} in the block run's output")
    return vectors[name]


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def fit_pole(frequencies, response):
    """g and t of g/(1 + s t) fitted to the response over BAND, and the
    largest miss of the fit relative to g. 1/H = 1/g + s t/g is linear, so
    the real part of 1/H gives 1/g and its imaginary part t/g."""
    points = [(2 * math.pi * f, h) for f, h in zip(frequencies, response) if BAND[0] * 0.999 <= f <= BAND[1] * 1.001]
    if len(points) < 3:
        raise ModelDataError(f"{len(points)} points between 100 kHz and 1 MHz, too few for a fit")
    if any(h == 0 for _, h in points):
        raise ModelDataError("a response of zero in the fit band")
    inverse = [(w, 1 / h) for w, h in points]
    real = sum(value.real for _, value in inverse) / len(inverse)
    slope = sum(w * value.imag for w, value in inverse) / sum(w * w for w, _ in inverse)
    if real <= 0:
        raise ModelDataError(f"the response has the wrong sign (real part of 1/H is {real:.4g})")
    gain, delay = 1 / real, slope / real
    if delay < 0:
        raise ModelDataError(f"the fitted pole leads (t = {delay:.4g} s), which the model cannot take")
    miss = max(abs(h - gain / (1 + 1j * w * delay)) for w, h in points) / gain
    if miss > FIT_MISS:
        raise ModelDataError(f"a one-pole fit misses the response by {100 * miss:.2f}% of g")
    return gain, delay, miss


def low_point(frequencies, response):
    if frequencies[0] > LOW:
        raise ModelDataError(f"the sweep starts at {frequencies[0]:.4g} Hz, above {LOW:.4g} Hz")
    return response[0]


def band_capacitance(frequencies, admittance):
    """Mean of Im(Y)/w over BAND."""
    values = [y.imag / (2 * math.pi * f) for f, y in zip(frequencies, admittance) if BAND[0] * 0.999 <= f <= BAND[1] * 1.001]
    if not values:
        raise ModelDataError("no points between 100 kHz and 1 MHz")
    return sum(values) / len(values)


def positive(name, value):
    if not value > 0 or not math.isfinite(value):
        raise ModelDataError(f"{name} = {value:.4g} is not positive")
    return value


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def extract(z_run, x_run, mim, corner, code):
    """The model's parameters from the z-driven run, the conveyor-input-driven
    run and the MIM values (mim_c0, mim_c2 to mim_c4) of model_blocks.sp."""
    params = {"corner": corner, "code": int(code)}
    for name in ("c0", "c2", "c3", "c4"):
        params[name] = positive(name, mim[f"mim_{name}"])
    frequencies = z_run[0]

    # gm of every x output, the current flowing into the input it feeds
    misses = {}
    for cell in range(1, 5):
        drive = vector(z_run, f"v(z{cell})")
        for side in "ab":
            current = vector(z_run, f"i(x{cell}:x{side})")
            response = [-i / v for i, v in zip(current, drive)]
            try:
                gain, delay, miss = fit_pole(frequencies, response)
            except ModelDataError as error:
                raise ModelDataError(f"x{side} of cell {cell}: {error}") from None
            params[f"g{cell}{side}"], params[f"t{cell}{side}"], misses[f"g{cell}{side}"] = gain, delay, miss

    # z nodes: source current less the MIM capacitor, C0 on z1
    mim_node = {1: "c0", 2: "c2", 3: "c3", 4: "c4"}
    fixed = {}
    for cell in range(1, 5):
        admittance = [-i / v for i, v in zip(vector(z_run, f"i(vz{cell})"), vector(z_run, f"v(z{cell})"))]
        params[f"go{cell}"] = positive(f"go{cell}", low_point(frequencies, admittance).real)
        fixed[cell] = band_capacitance(frequencies, admittance) - params[mim_node[cell]]
    params["cp"] = positive("cp", fixed[1])
    for cell in range(2, 5):
        params[f"cp{cell}"] = positive(f"cp{cell}", fixed[cell])

    # C0 from its own current into in, a check on the z1 reading
    c0_seen = band_capacitance(frequencies, [i / v for i, v in zip(vector(z_run, "i(vin)"), vector(z_run, "v(z1)"))])
    if abs(c0_seen / params["c0"] - 1) > 1e-3:
        raise ModelDataError(f"C0 reads {c0_seen:.5g} F from its current and {params['c0']:.5g} F as placed")

    # Buffer, closed loop into its load
    response = [o / v for o, v in zip(vector(z_run, "v(out)"), vector(z_run, "v(z1)"))]
    try:
        gain, delay, misses["abuf"] = fit_pole(frequencies, response)
    except ModelDataError as error:
        raise ModelDataError(f"buffer: {error}") from None
    params["abuf"] = gain
    params["fbuf"] = 1 / (2 * math.pi * positive("the buffer's delay", delay))
    params["cbuf"] = positive("cbuf", band_capacitance(
        frequencies, [i / v for i, v in zip(vector(z_run, "i(xbuffer:inp)"), vector(z_run, "v(z1)"))]))

    # Conveyor inputs and the x outputs on them
    frequencies = x_run[0]
    for node, port in CONVEYORS.items():
        drive = vector(x_run, f"v({node})")
        current = vector(x_run, f"i({port})")
        impedance = low_point(frequencies, [v / i for v, i in zip(drive, current)])
        conductance = sum(low_point(frequencies, [i / v for i, v in zip(vector(x_run, f"i({pin})"), drive)]).real
                          for pin in FEEDS[node])
        params["r" + node] = positive("r" + node, impedance.real)
        params["gx" + node] = positive("gx" + node, conductance)

    # Current from each conveyor input to its z output, gain and one-pole lag.
    # The n conveyor inverts: current into n leaves by z.
    for cell, (node, port) in enumerate(CONVEYORS.items(), 1):
        sign = 1 if port.endswith(":n") else -1
        response = [sign * z / i for z, i in zip(vector(x_run, f"i(x{cell}:z)"), vector(x_run, f"i({port})"))]
        try:
            params["a" + node], params["t" + node], misses["a" + node] = fit_pole(frequencies, response)
        except ModelDataError as error:
            raise ModelDataError(f"conveyor of cell {cell}: {error}") from None

    extra = {"fit_miss": max(misses.values()), "fit_miss_at": max(misses, key=misses.get)}
    return params, extra


def format_params(params, comments=()):
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise ModelDataError(f"parameters missing: {missing}, not known: {extra}")
    lines = [f"# {line}" for line in comments]
    for name in NAMES:
        value = params[name]
        if name == "corner":
            text = str(value)
        elif name == "code":
            text = str(int(value))
        else:
            text = f"{value:.9g}"
        lines.append(f"{name:<7} {text}")
    return "\n".join(lines) + "\n"


def parse_params(text):
    """{name: value} of a parameter file, with every name present once."""
    params = {}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in params:
            raise ModelDataError(f"parameter file, line {number}: {line.strip()!r}")
        name, value = words
        if name != "corner":
            try:
                value = float(value)
            except ValueError:
                raise ModelDataError(f"parameter file, line {number}: {value} is not a number") from None
            if not math.isfinite(value):
                raise ModelDataError(f"parameter file, line {number}: {value}")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelDataError(f"parameter file: missing {missing}")
    return params


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def compare(transistor, model):
    """(largest gain difference from 100 kHz to 1 MHz, difference at 50 kHz)
    in dB, model less transistors at the same frequencies."""
    if len(transistor) != len(model):
        raise ModelDataError(f"{len(model)} model points against {len(transistor)} transistor points")
    differences = []
    for (f_t, g_t), (f_m, g_m) in zip(transistor, model):
        if abs(f_m / f_t - 1) > 1e-6:
            raise ModelDataError(f"model point at {f_m:.6g} Hz against transistors at {f_t:.6g} Hz")
        differences.append((f_t, g_m - g_t))
    band = [d for f, d in differences if BAND[0] * 0.999 <= f <= BAND[1] * 1.001]
    low = [d for f, d in differences if abs(f / 50e3 - 1) < 1e-6]
    if len(band) < 3 or len(low) != 1:
        raise ModelDataError(f"{len(band)} points from 100 kHz to 1 MHz and {len(low)} at 50 kHz")
    worst = max(band, key=abs)
    return worst, low[0]


def divider_gain(params, frequencies):
    """Gain in dB of the model's equations at each frequency, in closed form:
    every node is linear in v1, so v1 = s c0 vin/((c0 + cp) s + go1 + Y)."""
    p = params
    gains = []
    for f in frequencies:
        s = 2j * math.pi * f
        x = {f"{k}{side}": p[f"g{k}{side}"] / (1 + s * p[f"t{k}{side}"]) for k in range(1, 5) for side in "ab"}
        a = {node: p["a" + node] / (1 + s * p["t" + node]) / (1 + p["r" + node] * p["gx" + node]) for node in CONVEYORS}
        v2 = x["1a"] * a["p2"] / (s * (p["c2"] + p["cp2"]) + p["go2"])
        v3 = x["2a"] * v2 * a["p3"] / (s * (p["c3"] + p["cp3"]) + p["go3"])
        v4 = x["3a"] * v3 * a["p4"] / (s * (p["c4"] + p["cp4"]) + p["go4"])
        admittance = (x["1b"] + x["2b"] * v2 + x["3b"] * v3 + (x["4a"] + x["4b"]) * v4) * a["n1"]
        v1 = s * p["c0"] / (s * (p["c0"] + p["cp"]) + p["go1"] + admittance)
        out = p["abuf"] * v1 / (1 + s / (2 * math.pi * p["fbuf"]))
        gains.append(20 * math.log10(abs(out)))
    return gains
