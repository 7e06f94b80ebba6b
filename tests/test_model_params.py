# =============================================================================
# test_model_params.py : model parameter fits and the model bench's failures
# =============================================================================
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402
from model_params import ModelDataError  # noqa: E402

FREQUENCIES = [10 ** (3 + k / 20) for k in range(61)]

# Butterworth fourth-order coefficients (s^3 and s, then s^2)
B1 = 2.6131259297527530
B2 = 3.4142135623730950


# -----------------------------------------------------------------------------
# Synthetic block runs
# -----------------------------------------------------------------------------

KNOWN = {
    "corner": "tt", "code": 8,
    "c0": 16.4e-12, "cp": 0.21e-12, "c2": 33.3e-12, "c3": 40.6e-12, "c4": 65.0e-12,
    "cp2": 0.52e-12, "cp3": 0.60e-12, "cp4": 0.71e-12,
    "g1a": 28.1e-6, "g1b": 27.9e-6, "g2a": 27.7e-6, "g2b": 28.3e-6,
    "g3a": 20.1e-6, "g3b": 19.9e-6, "g4a": 8.2e-6, "g4b": 7.9e-6,
    "t1a": 3.9e-9, "t1b": 4.1e-9, "t2a": 3.7e-9, "t2b": 4.3e-9,
    "t3a": 5.0e-9, "t3b": 2.0e-9, "t4a": 1.0e-9, "t4b": 6.0e-9,
    "go1": 31e-9, "go2": 17e-9, "go3": 23e-9, "go4": 29e-9,
    "rn1": 1650.0, "rp2": 1710.0, "rp3": 1590.0, "rp4": 1530.0,
    "gxn1": 0.21e-6, "gxp2": 41e-9, "gxp3": 37e-9, "gxp4": 29e-9,
    "an1": 0.9937, "ap2": 0.9962, "ap3": 0.9951, "ap4": 0.9925,
    "tn1": 11.8e-9, "tp2": 13.1e-9, "tp3": 12.4e-9, "tp4": 14.2e-9,
    "abuf": 0.9993, "fbuf": 12.5e6, "cbuf": 27e-15,
}
PINS = {"n1": ["x1:xb", "x2:xb", "x3:xb", "x4:xa", "x4:xb"], "p2": ["x1:xa"], "p3": ["x2:xa"], "p4": ["x3:xa"]}
MIM = {"mim_c0": KNOWN["c0"], "mim_c2": KNOWN["c2"], "mim_c3": KNOWN["c3"], "mim_c4": KNOWN["c4"]}


def write_wrdata(path, vectors):
    names = list(vectors)
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCIES):
        values = [vectors[name](2j * math.pi * frequency) for name in names]
        lines.append(f"{frequency:.10e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def z_vectors(p, sign=1):
    """The z-driven run: every z at 1, pin currents into the cells."""
    vectors = {f"v(z{k})": (lambda s: 1 + 0j) for k in range(1, 5)}
    vectors["v(out)"] = lambda s: p["abuf"] / (1 + s / (2 * math.pi * p["fbuf"]))
    vectors["i(vz1)"] = lambda s: -(s * (p["c0"] + p["cp"]) + p["go1"])
    for k in range(2, 5):
        vectors[f"i(vz{k})"] = lambda s, k=k: -(s * (p[f"c{k}"] + p[f"cp{k}"]) + p[f"go{k}"])
    vectors["i(vin)"] = lambda s: s * p["c0"]
    vectors["i(xbuffer:inp)"] = lambda s: s * p["cbuf"]
    for k in range(1, 5):
        for side in "ab":
            vectors[f"i(x{k}:x{side})"] = lambda s, k=k, side=side: -sign * p[f"g{k}{side}"] / (1 + s * p[f"t{k}{side}"])
    return vectors


def x_vectors(p):
    """The conveyor-input-driven run: every input at 1."""
    vectors = {f"v({node})": (lambda s: 1 + 0j) for node in PINS}
    for k, (node, port) in enumerate(model_params.CONVEYORS.items(), 1):
        vectors[f"i({port})"] = lambda s, node=node: 1 / p["r" + node]
        sign = 1 if port.endswith(":n") else -1
        vectors[f"i(x{k}:z)"] = lambda s, node=node, sign=sign: (
            sign * p["a" + node] / (1 + s * p["t" + node]) / p["r" + node])
    for node, pins in PINS.items():
        for pin in pins:
            vectors[f"i({pin})"] = lambda s, node=node, pins=pins: p["gx" + node] / len(pins) + s * 16e-15
    return vectors


def synthetic(tmp_path, p=KNOWN, sign=1):
    write_wrdata(tmp_path / "model_z.txt", z_vectors(p, sign))
    write_wrdata(tmp_path / "model_x.txt", x_vectors(p))
    return model_params.read_wrdata(tmp_path / "model_z.txt"), model_params.read_wrdata(tmp_path / "model_x.txt")


# -----------------------------------------------------------------------------
# One-pole fit
# -----------------------------------------------------------------------------

def test_fit_pole_known_answer():
    response = [26.3e-6 / (1 + 2j * math.pi * f * 3.9e-9) for f in FREQUENCIES]
    gain, delay, miss = model_params.fit_pole(FREQUENCIES, response)
    assert gain == pytest.approx(26.3e-6, rel=1e-9)
    assert delay == pytest.approx(3.9e-9, rel=1e-6)
    assert miss < 1e-9


def test_fit_pole_uses_the_band_only():
    # A second pole at 30 kHz, below the band, changes only the low points
    response = [5e-6 / (1 + 2j * math.pi * f * 2e-9) * (1 if f >= 99e3 else 1 / (1 + 1j * 30e3 / f)) for f in FREQUENCIES]
    gain, delay, _ = model_params.fit_pole(FREQUENCIES, response)
    assert gain == pytest.approx(5e-6, rel=1e-9)
    assert delay == pytest.approx(2e-9, rel=1e-6)


def test_fit_pole_rejects_a_wrong_sign():
    response = [-26.3e-6 / (1 + 2j * math.pi * f * 3.9e-9) for f in FREQUENCIES]
    with pytest.raises(ModelDataError, match="wrong sign"):
        model_params.fit_pole(FREQUENCIES, response)


def test_fit_pole_rejects_a_lead():
    response = [26.3e-6 * (1 + 2j * math.pi * f * 3.9e-9) for f in FREQUENCIES]
    with pytest.raises(ModelDataError, match="leads"):
        model_params.fit_pole(FREQUENCIES, response)


def test_fit_pole_rejects_a_response_that_is_not_one_pole():
    response = [26.3e-6 * (1 + 0.1 * f / 1e6) / (1 + 2j * math.pi * f * 3.9e-9) for f in FREQUENCIES]
    with pytest.raises(ModelDataError, match="misses"):
        model_params.fit_pole(FREQUENCIES, response)


def test_fit_pole_needs_points_in_the_band():
    with pytest.raises(ModelDataError, match="too few"):
        model_params.fit_pole([1e3, 2e3, 5e3], [1, 1, 1])


# -----------------------------------------------------------------------------
# Extraction from the block runs
# -----------------------------------------------------------------------------

def test_extract_known_answer(tmp_path):
    z_run, x_run = synthetic(tmp_path)
    params, extra = model_params.extract(z_run, x_run, MIM, "tt", 8)
    for name in model_params.NAMES:
        if name in ("corner", "code"):
            assert params[name] == KNOWN[name]
        elif name.startswith("gx"):
            assert params[name] == pytest.approx(KNOWN[name], rel=1e-6), name
        else:
            assert params[name] == pytest.approx(KNOWN[name], rel=1e-5), name
    assert extra["fit_miss"] < 1e-6


def test_extract_catches_a_factor_of_two(tmp_path):
    doubled = dict(KNOWN, g3b=2 * KNOWN["g3b"], rp3=2 * KNOWN["rp3"])
    params, _ = model_params.extract(*synthetic(tmp_path, doubled), MIM, "tt", 8)
    assert params["g3b"] == pytest.approx(2 * KNOWN["g3b"], rel=1e-6)
    assert params["rp3"] == pytest.approx(2 * KNOWN["rp3"], rel=1e-6)
    assert params["g3a"] == pytest.approx(KNOWN["g3a"], rel=1e-6)


def test_extract_rejects_x_currents_of_the_wrong_sign(tmp_path):
    with pytest.raises(ModelDataError, match="wrong sign"):
        model_params.extract(*synthetic(tmp_path, sign=-1), MIM, "tt", 8)


def test_extract_rejects_a_c0_that_disagrees_with_its_current(tmp_path):
    z_run, x_run = synthetic(tmp_path)
    with pytest.raises(ModelDataError, match="C0 reads"):
        model_params.extract(z_run, x_run, dict(MIM, mim_c0=1.01 * KNOWN["c0"]), "tt", 8)


def test_extract_rejects_a_missing_vector(tmp_path):
    vectors = z_vectors(KNOWN)
    del vectors["i(x4:xb)"]
    write_wrdata(tmp_path / "model_z.txt", vectors)
    write_wrdata(tmp_path / "model_x.txt", x_vectors(KNOWN))
    with pytest.raises(ModelDataError, match="i\\(x4:xb\\)"):
        model_params.extract(model_params.read_wrdata(tmp_path / "model_z.txt"),
                             model_params.read_wrdata(tmp_path / "model_x.txt"), MIM, "tt", 8)


def test_extract_rejects_a_sweep_without_a_low_point(tmp_path):
    z_run, x_run = synthetic(tmp_path)
    cut = [index for index, f in enumerate(x_run[0]) if f >= 10e3]
    x_run = ([x_run[0][i] for i in cut], {name: [values[i] for i in cut] for name, values in x_run[1].items()})
    with pytest.raises(ModelDataError, match="starts at"):
        model_params.extract(z_run, x_run, MIM, "tt", 8)


# -----------------------------------------------------------------------------
# Reading ngspice output
# -----------------------------------------------------------------------------

def test_read_wrdata_real_and_complex_columns(tmp_path):
    (tmp_path / "a.txt").write_text(" frequency   gain_db   v(a)   v(a)\n 1.0e+05 -3.5 0.5 -0.25\n 2.0e+05 -1.0 0.75 0.125\n")
    frequencies, vectors = model_params.read_wrdata(tmp_path / "a.txt")
    assert frequencies == [1e5, 2e5]
    assert vectors["gain_db"] == [-3.5, -1.0]
    assert vectors["v(a)"] == [0.5 - 0.25j, 0.75 + 0.125j]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("frequency gain_db\n", "no header"),
    ("frequency gain_db\n1e5 -3.5\n2e5 nan\n", "finite"),
    ("frequency gain_db\n1e5 -3.5\n2e5\n", "expected"),
    ("frequency gain_db\n1e5 -3.5\n2e5 -3.4 7\n", "expected"),
    ("frequency gain_db\n1e5 -3.5\n2e5 -3.x\n", "not a number"),
    ("frequency gain_db\n2e5 -3.5\n1e5 -3.4\n", "do not rise"),
])
def test_read_wrdata_rejects_garbled_output(tmp_path, text, message):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(ModelDataError, match=message):
        model_params.read_wrdata(tmp_path / "a.txt")


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(ModelDataError):
        model_params.read_wrdata(tmp_path / "none.txt")


def test_read_printed():
    text = "mim_c0 = 1.6434845000e-11\nmim_c2 = 3.3e-11\n"
    assert model_params.read_printed(text, ["mim_c0", "mim_c2"]) == {"mim_c0": 1.6434845e-11, "mim_c2": 3.3e-11}
    for garbled in ("mim_c0 = nan\n", "mim_c0 = 1e-11\nmim_c0 = 2e-11\n", "mim_c2 = 1e-11\n", "mim_c0 = 1.6e-1l\n"):
        with pytest.raises(ModelDataError):
            model_params.read_printed(garbled, ["mim_c0"])


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def test_parameter_file_round_trip():
    text = model_params.format_params(KNOWN, ["a comment"])
    assert text.startswith("# a comment\n")
    params = model_params.parse_params(text)
    assert params["corner"] == "tt"
    for name in model_params.NAMES[1:]:
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-8)


def test_parameter_file_rejects_missing_extra_and_repeated_names():
    with pytest.raises(ModelDataError, match="missing"):
        model_params.format_params({name: value for name, value in KNOWN.items() if name != "gxp4"})
    with pytest.raises(ModelDataError, match="not known"):
        model_params.format_params(dict(KNOWN, alpha=1))
    text = model_params.format_params(KNOWN)
    for broken in (text.replace("fbuf", "fbuff"), text + "cbuf 1e-15\n", text.replace("cbuf ", "# cbuf "),
                   text.replace("go3     ", "go3     x")):
        with pytest.raises(ModelDataError):
            model_params.parse_params(broken)


# -----------------------------------------------------------------------------
# Closed form and comparison
# -----------------------------------------------------------------------------

def butterworth_params():
    """Ideal elements that make the divider a Butterworth high-pass at 100 kHz."""
    wc = 2 * math.pi * 100e3
    c0, cp, c2, c3, c4 = 15.8e-12, 0.2e-12, 32e-12, 39e-12, 31.2e-12
    g1, g2, g3, g4 = B1 * wc * (c0 + cp), B2 / B1 * wc * c2, B1 / B2 * wc * c3, 1 / B1 * wc * c4
    params = dict(KNOWN, c0=c0, cp=cp, c2=c2, c3=c3, c4=c4, g1a=g1, g1b=g1, g2a=g2, g2b=g2, g3a=g3, g3b=g3,
                  g4a=g4 / 2, g4b=g4 / 2, go1=0, go2=0, go3=0, go4=0, abuf=1, fbuf=1e30)
    params.update({f"t{k}{side}": 0 for k in range(1, 5) for side in "ab"})
    params.update({name: 0 for name in ("gxn1", "gxp2", "gxp3", "gxp4", "cp2", "cp3", "cp4")})
    params.update({"a" + node: 1 for node in model_params.CONVEYORS})
    params.update({"t" + node: 0 for node in model_params.CONVEYORS})
    return params


def test_divider_gain_is_butterworth_with_ideal_elements():
    params = butterworth_params()
    gains = model_params.divider_gain(params, [25e3, 100e3, 400e3])
    flat = 20 * math.log10(params["c0"] / (params["c0"] + params["cp"]))
    for f, gain in zip([25e3, 100e3, 400e3], gains):
        ratio = f / 100e3
        assert gain == pytest.approx(flat + 10 * math.log10(ratio ** 8 / (1 + ratio ** 8)), abs=1e-9)


def test_divider_gain_feels_the_excess_phase():
    # 25 ns a cell lifts the response near 112 kHz by about half a decibel
    params = butterworth_params()
    delayed = dict(params, **{f"t{k}{side}": 25e-9 for k in range(1, 5) for side in "ab"})
    lift = model_params.divider_gain(delayed, [112e3])[0] - model_params.divider_gain(params, [112e3])[0]
    assert 0.3 < lift < 0.8


def test_compare_picks_the_largest_difference_in_both_orders():
    frequencies = [50e3, 100e3, 200e3, 1e6]
    transistor = [(f, -10.0) for f in frequencies]
    for band in ([0.3, -0.4, 0.1], [-0.4, 0.3, 0.1]):
        model = [(50e3, -10.7)] + [(f, -10.0 + d) for f, d in zip(frequencies[1:], band)]
        passband, low = model_params.compare(transistor, model)
        assert passband == pytest.approx(-0.4)
        assert low == pytest.approx(-0.7)


def test_compare_rejects_other_frequencies():
    transistor = [(50e3, -20.0), (100e3, -3.0), (200e3, -0.1), (1e6, 0.0)]
    with pytest.raises(ModelDataError, match="against transistors"):
        model_params.compare(transistor, [(50e3, -20.0), (101e3, -3.0), (200e3, -0.1), (1e6, 0.0)])
    with pytest.raises(ModelDataError, match="points"):
        model_params.compare(transistor, transistor[1:])
    with pytest.raises(ModelDataError, match="at 50 kHz"):
        model_params.compare(transistor[1:], transistor[1:])


def test_read_gain(tmp_path):
    (tmp_path / "g.txt").write_text("# freq_hz gain_db\n50000 -25.5\n100000 -3.45\n")
    assert model_params.read_gain(tmp_path / "g.txt") == [(50e3, -25.5), (100e3, -3.45)]
    for garbled in ("", "50000\n", "50000 -25.5 1\n", "50000 x\n", "50000 inf\n"):
        (tmp_path / "g.txt").write_text(garbled)
        with pytest.raises(ModelDataError):
            model_params.read_gain(tmp_path / "g.txt")


# -----------------------------------------------------------------------------
# Bench failures
# -----------------------------------------------------------------------------

def run_bench(tmp_path, ngspice):
    """model_bench.py with a stand-in ngspice on the path."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt",
               SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_SEED="")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("ngspice, message", [
    ("exit 1\n", "exited with 1"),
    ("echo 'operating point check failed: no figure is printed'; exit 1\n", "exited with 1"),
    ("echo 'Error: no such vector gain_db'; exit 0\n", "no such vector"),
    ("echo 'model_code = 8'; exit 0\n", "wrote no"),
])
def test_bench_fails_without_a_figure(tmp_path, ngspice, message):
    done = run_bench(tmp_path, ngspice)
    assert done.returncode != 0
    assert message in done.stderr
    assert "passband_error_db" not in done.stdout and "error_50k_db" not in done.stdout


def test_closed_form_is_the_systemverilog_model(tmp_path):
    # the bench's closed form and model/jorpass.sv solve the same equations
    sys.path.insert(0, str(ROOT / "model"))
    import run_model
    params_file = tmp_path / "params.txt"
    params_file.write_text(model_params.format_params(KNOWN))
    frequencies = [50e3, 100e3, 150e3, 400e3, 1e6]
    model = run_model.tone_gains(params_file, frequencies, build=tmp_path)
    closed = model_params.divider_gain(KNOWN, frequencies)
    for (frequency, gain), expected in zip(model, closed):
        assert gain == pytest.approx(expected, abs=0.005), frequency
