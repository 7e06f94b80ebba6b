# =============================================================================
# test_model.py : real-number model, its runner and its measurements
# =============================================================================
import cmath
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_params_ideal.txt"
TYPICAL = CASES / "model_params_typical.txt"

sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run_model  # noqa: E402
import step_response  # noqa: E402
import sweeps  # noqa: E402

# c0 / (c0 + cp) of the ideal case
PASSBAND_DB = 20 * math.log10(15.3 / 16)


def butterworth_db(frequency, corner=100e3):
    ratio = frequency / corner
    return 10 * math.log10(ratio ** 8 / (1 + ratio ** 8))


# -----------------------------------------------------------------------------
# Reference transfer function of the node equations
# -----------------------------------------------------------------------------
def read_values(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = fields[1]
    return values


def transfer_db(values, frequency):
    s = 2j * math.pi * frequency

    def number(name):
        return math.inf if values[name] == "inf" else float(values[name])

    def x(cell, side):
        return number(f"g{cell}{side}") / (1 + s * number(f"t{cell}{side}"))

    def conveyor(name):
        return number(f"a{name}") / (1 + s * number(f"t{name}"))

    def node(cell):
        division = 1 + number(f"rp{cell}") * number(f"gxp{cell}")
        capacitance = number(f"c{cell}") + number(f"cp{cell}")
        return conveyor(f"p{cell}") / (division * (s * capacitance + number(f"go{cell}")))

    # Y of z1, built from cell 4 back
    shunt = x(4, "a") + x(4, "b")
    for cell in (3, 2, 1):
        shunt = x(cell, "b") + x(cell, "a") * node(cell + 1) * shunt
    shunt = shunt * conveyor("n1") / (1 + number("rn1") * number("gxn1")) + number("go1")

    c0, cp = number("c0"), number("cp")
    buffer = number("abuf")
    if number("fbuf") != math.inf:
        buffer /= 1 + s / (2 * math.pi * number("fbuf"))
    return 20 * math.log10(abs(s * c0 / (s * (c0 + cp) + shunt) * buffer))


def write_values(path, changes=None, drop=(), extra=()):
    """Copy of the ideal case with values changed, names dropped or lines added."""
    changes = changes or {}
    lines = []
    for line in IDEAL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in drop:
            continue
        if fields and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Response
# -----------------------------------------------------------------------------
def test_ideal_is_butterworth():
    table = run_model.tone_gains(IDEAL, run_model.sweep_frequencies(40e3, 1e6, 20))
    errors = [gain - PASSBAND_DB - butterworth_db(frequency) for frequency, gain in table]
    assert max(map(abs, errors)) < 0.01


def test_typical_follows_its_equations():
    # lags, losses, current division and the buffer pole all in
    values = read_values(TYPICAL)
    table = run_model.tone_gains(TYPICAL, run_model.sweep_frequencies(40e3, 1e6, 10))
    errors = [gain - transfer_db(values, frequency) for frequency, gain in table]
    assert max(map(abs, errors)) < 0.01
    # and far enough from ideal that a dropped term would show
    assert abs(dict(table)[1e6] - PASSBAND_DB) > 0.2


def test_cell_delay(tmp_path):
    # 25 ns at every output lifts 112 kHz by 0.54 dB; 50 ns gives 1.11 dB and
    # a lead of 25 ns -0.52 dB
    lags = {f"t{cell}{side}": "25e-9" for cell in range(1, 5) for side in "ab"}
    delayed = write_values(tmp_path / "delayed.txt", lags)
    frequencies = [100e3, 112e3, 500e3]
    plain = dict(run_model.tone_gains(IDEAL, frequencies))
    lagged = dict(run_model.tone_gains(delayed, frequencies))
    assert lagged[112e3] - plain[112e3] == pytest.approx(0.544, abs=0.02)
    assert lagged[500e3] - plain[500e3] == pytest.approx(0.360, abs=0.02)


# -----------------------------------------------------------------------------
# Planted bugs
# -----------------------------------------------------------------------------
def planted_copy(tmp_path, patch_name):
    if shutil.which("patch") is None:
        pytest.fail("patch is missing")
    copy = tmp_path / "jorpass.sv"
    shutil.copy(run_model.SOURCE, copy)
    result = subprocess.run(["patch", "-s", "--no-backup-if-mismatch", str(copy), str(CASES / patch_name)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != run_model.SOURCE.read_text()
    return copy


def test_planted_n1_sign(tmp_path):
    # the shunt turns negative, the poles move to the right half plane and
    # the tones never settle
    copy = planted_copy(tmp_path, "model_bug_n1_sign.patch")
    with pytest.raises(run_model.ModelError):
        run_model.tone_gains(IDEAL, [50e3, 100e3, 500e3], source=copy, build=tmp_path)


def test_planted_g2_double(tmp_path):
    copy = planted_copy(tmp_path, "model_bug_g2_double.patch")
    table = run_model.tone_gains(IDEAL, run_model.sweep_frequencies(40e3, 1e6, 10),
                                 source=copy, build=tmp_path)
    errors = [gain - PASSBAND_DB - butterworth_db(frequency) for frequency, gain in table]
    assert max(map(abs, errors)) > 3


# -----------------------------------------------------------------------------
# Command line and parameter files
# -----------------------------------------------------------------------------
def run_cli(params, out, executable=sys.executable, env=None, freqs="50e3,100e3"):
    return subprocess.run([executable, "model/run_model.py", "--params", str(params),
                           "--freqs", freqs, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def test_command_bench_call(tmp_path):
    out = tmp_path / "gain.txt"
    result = run_cli(TYPICAL.relative_to(ROOT), out, executable="python3",
                     freqs="50e3,100e3,112e3,1e6")
    assert result.returncode == 0, result.stderr
    table = measure.read_table(out)
    values = read_values(TYPICAL)
    assert [frequency for frequency, _ in table] == [50e3, 100e3, 112e3, 1e6]
    for frequency, gain in table:
        assert gain == pytest.approx(transfer_db(values, frequency), abs=0.01)


def test_sweep_points():
    frequencies = run_model.sweep_frequencies(40e3, 1e6, 50)
    assert frequencies[0] == 40e3 and frequencies[-1] == pytest.approx(1e6)
    assert len(frequencies) == 71
    assert frequencies[1] / frequencies[0] == pytest.approx(10 ** (1 / 50))


def line_of(name):
    lines = IDEAL.read_text().splitlines()
    return next(number for number, line in enumerate(lines, start=1) if line.split()[:1] == [name])


# Lines added to the ideal case come after its last line
ADDED = len(IDEAL.read_text().splitlines()) + 1

BAD_FILES = {
    "missing name":      ({"drop": ("c3",)}, "c3 is missing"),
    "unknown name":      ({"extra": ("c5 1e-12",)}, f":{ADDED}: unknown name c5"),
    "garbled value":     ({"changes": {"c2": "32p"}}, f":{line_of('c2')}: c2 value 32p does not parse"),
    "half a number":     ({"changes": {"g1a": "2.6e"}}, f":{line_of('g1a')}: g1a value 2.6e does not parse"),
    "huge value":        ({"changes": {"g4b": "1e999"}}, f":{line_of('g4b')}: g4b value 1e999 is out of range"),
    "repeated name":     ({"extra": ("g2a 1e-6",)}, f":{ADDED}: g2a repeated, first on line {line_of('g2a')}"),
    "text after value":  ({"changes": {"g3b": "1e-6 2e-6"}}, f":{line_of('g3b')}: text after the value of g3b"),
    "no value":          ({"changes": {"abuf": ""}}, f":{line_of('abuf')}: abuf has no value"),
    "negative c":        ({"changes": {"c4": "-31.2e-12"}}, f":{line_of('c4')}: c4 is negative"),
    "negative lag":      ({"changes": {"t2a": "-1e-9"}}, f":{line_of('t2a')}: t2a is negative"),
    "negative r":        ({"changes": {"rp3": "-5"}}, f":{line_of('rp3')}: rp3 is negative"),
    "zero c":            ({"changes": {"c0": "0"}}, f":{line_of('c0')}: c0 must be above zero"),
    "zero conveyor":     ({"changes": {"ap3": "0"}}, f":{line_of('ap3')}: ap3 must be above zero"),
    "negative fixed c":  ({"changes": {"cp3": "-1e-15"}}, f":{line_of('cp3')}: cp3 is negative"),
    "code out of range": ({"changes": {"code": "16"}}, f":{line_of('code')}: code 16 is not an integer"),
    "code too long":     ({"changes": {"code": "40000000000"}}, f":{line_of('code')}: code 40000000000 is not"),
    "corner not a word": ({"changes": {"corner": "3tt"}}, f":{line_of('corner')}: corner 3tt is not a word"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_fails(tmp_path, case):
    edits, message = BAD_FILES[case]
    params = write_values(tmp_path / "params.txt", **edits)
    out = tmp_path / "gain.txt"
    result = run_cli(params, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_parameter_file_fails(tmp_path):
    out = tmp_path / "gain.txt"
    result = run_cli(tmp_path / "nofile.txt", out)
    assert result.returncode != 0
    assert "nofile.txt: no parameter file" in result.stderr
    assert not out.exists()


def test_missing_icarus_fails(tmp_path):
    out = tmp_path / "gain.txt"
    result = run_cli(IDEAL, out, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "Icarus Verilog is missing" in result.stderr


@pytest.mark.parametrize("arguments", [["--freqs", "50e3,abc"], ["--freqs", "50e3,-1"],
                                       ["--sweep", "1e6", "40e3", "10"]])
def test_bad_frequencies_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, "model/run_model.py", "--params", str(IDEAL),
                             *arguments, "--out", str(tmp_path / "gain.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run_model: " in result.stderr


# -----------------------------------------------------------------------------
# Model output checks
# -----------------------------------------------------------------------------
def tone_lines(vout_scale, per_period=4, decay=0.0):
    lines = ["tone 1.000000000000e+05 4"]
    for window in (0, 1):
        for index in range(per_period):
            vin = math.sin(2 * math.pi * index / per_period)
            vout = vout_scale * vin * (1 + decay * (1 - window))
            lines.append(f"{window} {vin!r} {vout!r}")
    return lines


def test_tone_output_parsed():
    assert run_model.parse_tones(tone_lines(0.5)) == {1e5: pytest.approx(-6.0206, abs=1e-4)}


@pytest.mark.parametrize("lines", [
    tone_lines(0.5, decay=0.01),
    tone_lines(0.5)[:-1],
    tone_lines(0.5)[:5],
    tone_lines(0.5)[:3] + ["0 0.5 nan"] + tone_lines(0.5)[4:],
    tone_lines(0.5)[:3] + ["0 0.5"] + tone_lines(0.5)[4:],
])
def test_bad_tone_output_fails(lines):
    with pytest.raises(run_model.ModelError):
        run_model.parse_tones(lines)


def test_bad_trace_fails():
    good = "0.0 0.5 0.47 0 0 0 0.47"
    assert run_model.parse_trace([good, good.replace("0.0", "2e-8", 1)])["out"] == [0.47, 0.47]
    for bad in ("0.0 0.5 0.47 0 0 0", "0.0 0.5 0.47 0 0 0 inf", "0.0 0.5 x 0 0 0 0"):
        with pytest.raises(run_model.ModelError):
            run_model.parse_trace([good, bad])


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def test_tone_amplitude():
    samples = [0.1 + 0.3 * math.sin(2 * math.pi * index / 16 + 0.7) for index in range(32)]
    assert measure.tone_amplitude(samples, 16) == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("samples", [[], [0.1] * 20, [0.1] * 15 + [math.nan]])
def test_tone_amplitude_refuses(samples):
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(samples, 16)


def test_settled_gain():
    source = [math.sin(2 * math.pi * index / 8) for index in range(8)]
    steady = [(source, [0.1 * value for value in source])] * 2
    assert measure.settled_gain_db(steady, 8, 0.001) == pytest.approx(-20.0)
    moving = [(source, [0.1 * value for value in source]), (source, [0.1001 * value for value in source])]
    assert measure.settled_gain_db(moving, 8, 0.01) == pytest.approx(20 * math.log10(0.1001))
    with pytest.raises(measure.MeasureError):
        measure.settled_gain_db(moving, 8, 0.001)
    with pytest.raises(measure.MeasureError):
        measure.settled_gain_db(steady[:1], 8, 0.001)


def first_order_table(corner=100e3, per_decade=500):
    frequencies = run_model.sweep_frequencies(20e3, 1e6, per_decade)
    return [(f, 20 * math.log10(f / math.hypot(f, corner))) for f in frequencies]


def test_corner_first_order():
    # 3.01 dB below the gain at 1 MHz, itself 0.043 dB down
    share = 1 / (1 + (100e3 / 1e6) ** 2)
    expected = 100e3 / math.sqrt(2 / share - 1)
    assert measure.corner_frequency(first_order_table()) == pytest.approx(expected, rel=1e-4)
    assert measure.corner_frequency(first_order_table(50e3)) == pytest.approx(
        50e3 / math.sqrt(2 * (1 + 0.05 ** 2) - 1), rel=1e-4)


def test_corner_butterworth():
    frequencies = run_model.sweep_frequencies(20e3, 1e6, 100)
    table = [(f, butterworth_db(f) - 0.4) for f in frequencies]
    assert measure.corner_frequency(table) == pytest.approx(100e3, rel=1e-4)


def test_corner_takes_first_crossing():
    # rises through the level near 100 kHz, dips under it near 400 kHz
    table = [(f, g - (6 if 300e3 < f < 600e3 else 0)) for f, g in first_order_table(per_decade=100)]
    assert measure.corner_frequency(table) == pytest.approx(99.0e3, rel=0.01)


@pytest.mark.parametrize("table", [
    [(f, -g) for f, g in first_order_table()],            # low-pass
    [(f, g) for f, g in first_order_table() if f <= 500e3],  # no 1 MHz point
    [(1e5, -3.0)],
    [(2e5, -1.0), (1e5, -3.0), (1e6, 0.0)],
    [(1e5, -3.0), (1e6, math.nan)],
])
def test_corner_refuses(table):
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(table)


def test_attenuation_and_gain():
    frequencies = run_model.sweep_frequencies(20e3, 1e6, 100)
    table = [(f, butterworth_db(f)) for f in frequencies]
    assert measure.attenuation_db(table) == pytest.approx(10 * math.log10(1 + 4 ** 8), abs=0.01)
    assert measure.gain_at(table, 250e3) == pytest.approx(butterworth_db(250e3), abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(table, 10e3)


def test_shape_known():
    frequencies = run_model.sweep_frequencies(40e3, 1e6, 100)
    # a Butterworth response at 93 kHz, with a flat loss, sits on its own curve
    table = [(f, butterworth_db(f, 93e3) - 0.4) for f in frequencies]
    assert measure.shape_db(table) < 0.005
    # a second-order Butterworth against the fourth-order one, both at 100 kHz
    second = [(f, 10 * math.log10((f / 100e3) ** 4 / (1 + (f / 100e3) ** 4))) for f in frequencies]
    assert measure.corner_frequency(second) == pytest.approx(100e3, rel=1e-3)
    expected = max(abs(g - butterworth_db(f)) for f, g in second if 100e3 <= f <= 1e6)
    assert measure.shape_db(second) == pytest.approx(expected, abs=0.01)
    assert expected > 0.5
    # a bump of 1.5 dB at 200 kHz, either sign
    for sign in (1, -1):
        bumped = [(f, butterworth_db(f) + sign * 1.5 * math.exp(-math.log(f / 200e3) ** 2 / 0.01)) for f in frequencies]
        assert measure.shape_db(bumped) == pytest.approx(1.5, abs=0.05)


def test_shape_refuses():
    frequencies = run_model.sweep_frequencies(40e3, 1e6, 100)
    with pytest.raises(measure.MeasureError):
        measure.shape_db([(f, butterworth_db(f)) for f in frequencies if f <= 500e3])
    with pytest.raises(measure.MeasureError):
        measure.shape_db([(f, butterworth_db(f)) for f in frequencies if f >= 150e3])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# freq_hz gain_db\n1.0e5 -3.1\n\n1.0e6 -0.1  # top\n")
    assert measure.read_table(good) == [(1e5, -3.1), (1e6, -0.1)]
    for text in ("1e5 -3.1\n1e6\n", "1e5 -3.1\n1e6 x\n", "1e6 -3.1\n1e5 -0.1\n", "1e5 nan\n1e6 0\n", "",
                 "# only a comment\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_table(bad)
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "nofile.txt")


def second_order_step(damping, count=4000, stop=20.0):
    # unit step of a second-order low-pass at 1 rad/s
    root = math.sqrt(1 - damping ** 2)
    times = [stop * index / count for index in range(count + 1)]
    values = [1 - math.exp(-damping * t) * (math.cos(root * t) + damping / root * math.sin(root * t))
              for t in times]
    return times, values


def test_overshoot_known():
    times, values = second_order_step(0.3)
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09))
    assert measure.overshoot_pct(times, values, 0.0, 1.0) == pytest.approx(expected, rel=1e-3)
    # falling, and a high-pass step that swings through zero
    assert measure.overshoot_pct(times, [-value for value in values], 0.0, -1.0) == pytest.approx(expected, rel=1e-3)
    assert measure.overshoot_pct(times, [1 - value for value in values], 1.0, 0.0) == pytest.approx(expected, rel=1e-3)
    decay = [math.exp(-t) for t in times]
    assert measure.overshoot_pct(times, decay, 1.0, 0.0) == 0.0


def test_settling_known():
    times = [index * 1e-8 for index in range(20001)]
    decay = [0.5 * math.exp(-t / 10e-6) for t in times]
    assert measure.settling_time(times, decay, 0.0, 0.005) == pytest.approx(10e-6 * math.log(100), rel=1e-3)
    assert measure.settling_time(times, [-value for value in decay], 0.0, 0.005) == pytest.approx(
        10e-6 * math.log(100), rel=1e-3)
    # the last exit from the band counts, not the first entry
    times = [0.0, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]
    values = [1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.settling_time(times, values, 0.0, 0.5) == pytest.approx(2.75)
    assert measure.settling_time(times, values, 0.0, 0.5, step_time=0.5) == pytest.approx(2.25)


@pytest.mark.parametrize("values, band", [
    ([1.0, 0.5, 0.2], 0.1),          # not settled at the end
    ([1.0, 0.0, 0.0], 0.0),
    ([1.0, math.nan, 0.0], 0.1),
    ([1.0, 0.0], 0.1),               # fewer values than times
])
def test_settling_refuses(values, band):
    with pytest.raises(measure.MeasureError):
        measure.settling_time([0.0, 1.0, 2.0], values, 0.0, band)


def test_peak_both_orders():
    assert measure.peak([0.1, -0.4, 0.3]) == 0.4
    assert measure.peak([0.3, -0.4, 0.1]) == 0.4
    with pytest.raises(measure.MeasureError):
        measure.peak([0.1, math.inf])


# -----------------------------------------------------------------------------
# Make targets
# -----------------------------------------------------------------------------
def test_targets_need_parameter_files(tmp_path, capsys):
    assert sweeps.main([str(tmp_path)]) == 1
    assert step_response.main([str(tmp_path)]) == 1
    assert "no parameter files" in capsys.readouterr().err


def test_sweep_target_on_ideal(tmp_path, capsys):
    shutil.copy(IDEAL, tmp_path / "params_ideal.txt")
    assert sweeps.main([str(tmp_path)]) == 0
    fields = capsys.readouterr().out.splitlines()[1].split()
    assert fields[0] == "ideal"
    assert float(fields[1]) == pytest.approx(100.0, abs=0.02)
    assert float(fields[2]) == pytest.approx(10 * math.log10(1 + 4 ** 8), abs=0.02)
    assert [float(field) for field in fields[3:]] == pytest.approx(
        [PASSBAND_DB + butterworth_db(250e3), PASSBAND_DB, PASSBAND_DB], abs=0.002)
    assert len(measure.read_table(tmp_path / "sweep_ideal.txt")) > 170


def butterworth_step(times, size, corner=100e3):
    """Step response of the fourth-order Butterworth high-pass, by residues."""
    poles = [2 * math.pi * corner * cmath.exp(1j * math.pi * (2 * k + 5) / 8) for k in range(4)]
    values = []
    for t in times:
        total = 0
        for pole in poles:
            others = 1
            for other in poles:
                if other is not pole:
                    others *= pole - other
            total += pole ** 3 / others * cmath.exp(pole * t)
        values.append(size * total.real)
    return values


def test_step_is_exact():
    trace = run_model.step_trace(IDEAL, 0.5, 300e-6)
    expected = butterworth_step(trace["time"], 0.5 * 15.3 / 16)
    assert max(abs(got - want) for got, want in zip(trace["out"], expected)) < 1e-9
    assert step_response.step_figures(trace)["overshoot_pct"] == pytest.approx(
        measure.overshoot_pct(trace["time"], expected, 0.5, 0.0), abs=1e-6)


def test_step_figures():
    # the ideal divider's step and burst, from the measurements alone
    trace = run_model.step_trace(IDEAL, 0.5, 300e-6)
    figures = step_response.step_figures(trace)
    assert figures["out_mv"] == pytest.approx(500 * 15.3 / 16, rel=1e-6)
    assert 10 < figures["overshoot_pct"] < 60
    assert 5 < figures["settle_us"] < 60


def test_burst_rejection():
    trace = run_model.burst_trace(IDEAL, 10e3, 0.5, 3, 500e-6)
    figures = step_response.burst_figures(trace)
    assert figures["rejection_db"] == pytest.approx(-PASSBAND_DB - butterworth_db(10e3), abs=0.05)
