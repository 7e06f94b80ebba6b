#!/usr/bin/env python3
# =============================================================================
# run_model.py : magnitude response of the Jorpass model in Icarus
# =============================================================================
"""Compiles model/jorpass.sv into build/model/, runs it with one corner's
parameter file and writes `freq_hz gain_db` lines to --out.

Each tone settles for at least 1 ms, rounded up to a power of two of whole
periods. One whole period is then measured, and another after as many
settling periods again. The gain is taken only when the two agree within
0.001 dB, so a transient that has not died out fails the run rather than
biasing the gain. The slowest Butterworth pole has a time constant of
4.2 us, and 1 ms still settles poles with a Q up to about 20."""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "jorpass.sv"
BUILD = ROOT / "build" / "model"

SETTLE_TIME = 1e-3
SETTLED_DB = 0.001
RUN_TIMEOUT = 600


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------
def compile_model(source=SOURCE, build=BUILD):
    """Path of the compiled model, rebuilt when the source is newer."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise ModelError(f"Icarus Verilog is missing: no {' or '.join(missing)} on PATH")
    source = pathlib.Path(source)
    if not source.is_file():
        raise ModelError(f"{source}: no model source")
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    target = build / (source.stem + ".vvp")
    if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
        return target

    # Written aside and renamed, so runs started together never read half a file
    handle, partial = tempfile.mkstemp(dir=build, suffix=".vvp")
    os.close(handle)
    result = subprocess.run(["iverilog", "-g2012", "-o", partial, str(source)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed on {source}:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


def run(params, mode, plusargs=(), source=SOURCE, build=BUILD):
    """Lines the model wrote, after its header, for one run."""
    compiled = compile_model(source, build)
    params = pathlib.Path(params)
    if not params.is_file():
        raise ModelError(f"{params}: no parameter file")
    with tempfile.TemporaryDirectory(dir=compiled.parent) as scratch:
        out = pathlib.Path(scratch) / "model_out.txt"
        command = ["vvp", "-n", str(compiled), f"+params={params.resolve()}",
                   f"+mode={mode}", f"+out={out}", *plusargs]
        try:
            result = subprocess.run(command, capture_output=True, text=True,
                                    cwd=scratch, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ModelError(f"model run took over {RUN_TIMEOUT} s") from None
        report = (result.stdout + result.stderr).strip()
        if result.returncode != 0 or "FATAL" in report:
            raise ModelError(f"model failed:\n{report}")
        if not out.is_file():
            raise ModelError(f"model wrote no output:\n{report}")
        lines = out.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("corner ") or lines[-1] != "done":
        raise ModelError("model output is cut short")
    return lines[1:-1]


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------
def settle_periods(frequency):
    periods = 1
    while periods < SETTLE_TIME * frequency:
        periods *= 2
    return periods


def parse_tones(lines):
    """{frequency: gain_db} from the model's tone blocks."""
    gains = {}
    blocks = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        try:
            if fields and fields[0] == "tone":
                blocks.append((float(fields[1]), int(fields[2]), {}))
            elif len(fields) == 3 and blocks:
                window = blocks[-1][2].setdefault(int(fields[0]), ([], []))
                window[0].append(float(fields[1]))
                window[1].append(float(fields[2]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"model output line {number} does not parse: {line}") from None
    for frequency, per_period, windows in blocks:
        try:
            gains[frequency] = measure.settled_gain_db(
                [windows[index] for index in sorted(windows)], per_period, SETTLED_DB)
        except measure.MeasureError as error:
            raise ModelError(f"{frequency:g} Hz: {error}") from None
    return gains


def tone_gains(params, frequencies, source=SOURCE, build=BUILD):
    """[(frequency, gain_db)] in the order given."""
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies:
        raise ModelError("no frequencies")
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise ModelError(f"frequency {frequency} is not above zero")
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=build, suffix=".tones", delete=False) as tones:
        for frequency in frequencies:
            tones.write(f"{frequency!r} {settle_periods(frequency)}\n")
    try:
        lines = run(params, "tones", [f"+tones={tones.name}"], source, build)
    finally:
        os.unlink(tones.name)
    gains = parse_tones(lines)
    table = []
    for frequency in frequencies:
        # The model prints %.12e, so match to that precision
        found = [gain for written, gain in gains.items()
                 if abs(written - frequency) <= 1e-9 * frequency]
        if len(found) != 1:
            raise ModelError(f"{frequency:g} Hz: no gain from the model")
        table.append((frequency, found[0]))
    return table


# -----------------------------------------------------------------------------
# Steps and bursts
# -----------------------------------------------------------------------------
TRACE_COLUMNS = ("time", "vin", "z1", "z2", "z3", "z4", "out")


def parse_trace(lines):
    """{column: values} of a step or burst run, z nodes and out from vcm."""
    trace = {column: [] for column in TRACE_COLUMNS}
    for number, line in enumerate(lines, start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(TRACE_COLUMNS) or not all(map(math.isfinite, values)):
            raise ModelError(f"model output line {number} does not parse: {line}")
        for column, value in zip(TRACE_COLUMNS, values):
            trace[column].append(value)
    if len(trace["time"]) < 2:
        raise ModelError("model wrote no trace")
    return trace


def step_trace(params, size, stop, source=SOURCE, build=BUILD):
    return parse_trace(run(params, "step", [f"+size={size!r}", f"+stop={stop!r}"], source, build))


def burst_trace(params, frequency, size, periods, stop, source=SOURCE, build=BUILD):
    plusargs = [f"+frequency={frequency!r}", f"+size={size!r}", f"+periods={periods}", f"+stop={stop!r}"]
    return parse_trace(run(params, "burst", plusargs, source, build))


def corner_files(folder):
    """{corner: path} of the params_CORNER.txt files in folder."""
    files = sorted(pathlib.Path(folder).glob("params_*.txt"))
    if not files:
        raise ModelError(f"no parameter files {pathlib.Path(folder) / 'params_*.txt'}")
    return {path.stem[len("params_"):]: path for path in files}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def sweep_frequencies(start, stop, per_decade):
    if not (0 < start < stop) or per_decade < 1:
        raise ModelError(f"sweep {start:g} to {stop:g} Hz at {per_decade} a decade")
    count = math.floor(per_decade * math.log10(stop / start) + 1e-9)
    frequencies = [start * 10 ** (index / per_decade) for index in range(count + 1)]
    if frequencies[-1] < stop * (1 - 1e-9):
        frequencies.append(stop)
    return frequencies


def write_table(table, path):
    with open(path, "w") as out:
        for frequency, gain in table:
            out.write(f"{frequency:.6e} {gain:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="corner parameter file")
    points = parser.add_mutually_exclusive_group(required=True)
    points.add_argument("--freqs", help="comma-separated frequencies, Hz")
    points.add_argument("--sweep", nargs=3, metavar=("START", "STOP", "PER_DECADE"),
                        help="log sweep, Hz")
    parser.add_argument("--out", required=True, help="file of `freq_hz gain_db` lines")
    args = parser.parse_args(argv)
    try:
        if args.freqs is not None:
            try:
                frequencies = [float(text) for text in args.freqs.split(",")]
            except ValueError:
                raise ModelError(f"--freqs {args.freqs} does not parse") from None
        else:
            try:
                start, stop, per_decade = float(args.sweep[0]), float(args.sweep[1]), int(args.sweep[2])
            except ValueError:
                raise ModelError(f"--sweep {' '.join(args.sweep)} does not parse") from None
            frequencies = sweep_frequencies(start, stop, per_decade)
        table = tone_gains(args.params, frequencies)
        write_table(table, args.out)
    except (ModelError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
