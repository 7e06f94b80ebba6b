#!/usr/bin/env python3
# =============================================================================
# plots.py : datasheet curves from the build results
# =============================================================================
"""Draws the curves of the datasheet into doc/ from a build's results. Every
input is read and checked before anything is drawn, and a missing or
garbled input fails the run with its name."""

import argparse
import glob
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CORNERS       = ("tt", "ss_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ff_hot")
TRIM_CORNER   = "tt"
TRIM_CODES    = 16
THD_LIMIT_DBC = -40.0
NOMINAL_HZ    = 100e3

SHOWN_FROM       = 20e3
SHOWN_TO         = 1e6
FREQUENCY_TICKS  = (20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
FREQUENCY_LABELS = ("20k", "50k", "100k", "200k", "500k", "1M")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def existing(path, hint):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing ({hint})")
    return path


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def read_response(path, hint):
    """(frequency, gain_db) pairs of a file of `freq_hz gain_db` lines."""
    path = existing(path, hint)
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_columns(path, hint):
    """(x, y) pairs of the first two columns of an ngspice wrdata file.

    wrdata writes the scale and the value on each line, rising in x."""
    path = existing(path, hint)
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) < 2:
                raise ValueError
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: not an `x y` line: {line.strip()[:60]}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise PlotError(f"{path}:{number}: value not finite")
        points.append((x, y))
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} points, at least two needed")
    for (low, _), (high, _) in zip(points, points[1:]):
        if not low < high:
            raise PlotError(f"{path}: x not rising at {high:g}")
    return points


def read_noise(path):
    """(frequency, V/rtHz) of the noise bench's noise_spectrum.txt."""
    points = read_columns(path, "wrdata of the noise bench")
    if any(density <= 0 for _, density in points):
        raise PlotError(f"{path}: a noise density is not above zero")
    return points


def printed_vector(text, name):
    """Values of a vector that ngspice printed as an indexed table."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if re.fullmatch(rf"\s*Index\s+{re.escape(name)}\s*", line):
            break
    else:
        return None
    values = []
    for line in lines[start + 1:]:
        if re.fullmatch(r"\s*-+\s*", line) or not line.strip():
            if values:
                break
            continue
        match = re.fullmatch(rf"\s*(\d+)\s+({NUMBER})\s*", line)
        if not match:
            break
        if int(match[1]) != len(values):
            raise ValueError(f"index {match[1]} out of order")
        values.append(float(match[2]))
    return values


def printed_scalars(text, name):
    """Every value of `name = value` lines, in order."""
    return [float(value) for value in re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)]


def read_trim(path):
    """fc in kHz at each code, from the trim bench's fc_code_khz print."""
    path = existing(path, "run.log of the trim bench")
    text = path.read_text(errors="replace")
    try:
        values = printed_vector(text, "fc_code_khz")
    except ValueError as error:
        raise PlotError(f"{path}: fc_code_khz: {error}") from None
    if values is None:
        raise PlotError(f"{path}: no fc_code_khz print (the run stopped before it)")
    if len(values) != TRIM_CODES:
        raise PlotError(f"{path}: fc_code_khz holds {len(values)} codes, not {TRIM_CODES}")
    if any(not (math.isfinite(value) and value > 0) for value in values):
        raise PlotError(f"{path}: fc_code_khz holds a code that was not measured")
    return values


def read_thd(path):
    """[(swing_vpp, thd_dbc)] of the two tones of one thd bench run."""
    path = existing(path, "run.log of the thd bench")
    text = path.read_text(errors="replace")
    swings = printed_scalars(text, "swing")
    thd = printed_scalars(text, "thd_100mvpp_dbc") + printed_scalars(text, "thd_200mvpp_dbc")
    if len(swings) != 2 or len(thd) != 2:
        raise PlotError(f"{path}: {len(swings)} swings and {len(thd)} THD figures printed, two of each needed")
    if any(not math.isfinite(value) for value in swings + thd) or min(swings) <= 0:
        raise PlotError(f"{path}: a swing or THD figure is not a number")
    return list(zip(swings, thd))


def thd_levels(folders, corner):
    """THD against swing over every thd run at one corner under the folders, by swing."""
    folders = [folders] if isinstance(folders, (str, pathlib.Path)) else list(folders)
    logs = sorted(log for folder in folders
                  for log in glob.glob(str(pathlib.Path(folder) / "*" / "spec" / "thd" / f"{corner}*" / "run.log")))
    if not logs:
        raise PlotError(f"no thd runs at {corner} under {' '.join(map(str, folders))} (make thd-levels)")
    points = sorted(point for log in logs for point in read_thd(log))
    if len(points) < 3:
        raise PlotError(f"{len(points)} THD levels at {corner}, at least three needed")
    return points


def find_run_file(runs, bench, corner, name):
    """First RUN/spec/BENCH/CORNER/name over the run folders given."""
    for run in runs:
        path = pathlib.Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path
    return pathlib.Path(runs[0]) / "spec" / bench / corner / name


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def butterworth_db(frequency, corner_hz):
    ratio = frequency / corner_hz
    return 10 * math.log10(ratio ** 8 / (1 + ratio ** 8))


def draw_magnitude(pyplot, responses, out):
    figure, axes = pyplot.subplots(2, len(responses), figsize=(9, 4.5), sharex=True, sharey="row",
                                   gridspec_kw={"height_ratios": (2, 1)})
    for column, (corner, (transistor, model)) in enumerate(responses.items()):
        top, bottom = axes[0][column], axes[1][column]
        corner_hz = measure.corner_frequency(transistor)
        passband = measure.gain_at(transistor, 1e6)

        def ideal(frequency):
            return passband + butterworth_db(frequency, corner_hz)

        for table, style, label in ((transistor, "-", "transistor"), (model, "--", "model")):
            shown = [(f, g) for f, g in table if SHOWN_FROM <= f <= SHOWN_TO]
            top.semilogx([f for f, _ in shown], [g for _, g in shown], style, label=label)
            bottom.semilogx([f for f, _ in shown], [g - ideal(f) for f, g in shown], style)
        frequencies = [f for f, _ in transistor if SHOWN_FROM <= f <= SHOWN_TO]
        top.semilogx(frequencies, [ideal(f) for f in frequencies], ":", color="black", label="Butterworth")
        top.set_title(f"{corner}, transistor fc {corner_hz / 1e3:.1f} kHz", fontsize=9)
        top.set_ylim(-70, 5)
        bottom.set_ylim(-1.5, 1.5)
        bottom.set_xlabel("frequency (Hz)")
        bottom.set_xticks(FREQUENCY_TICKS, FREQUENCY_LABELS)
        bottom.minorticks_off()
        for axis in (top, bottom):
            axis.set_xlim(SHOWN_FROM, SHOWN_TO)
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("gain (dB)")
    axes[1][0].set_ylabel("from Butterworth (dB)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    save(pyplot, figure, out)


def draw_noise(pyplot, spectra, out):
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for corner, points in spectra.items():
        axis.semilogx([f for f, _ in points], [1e9 * d for _, d in points], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(pyplot, figure, out)


def draw_thd(pyplot, levels, out):
    figure, axis = pyplot.subplots(figsize=(5, 3))
    for corner, points in levels.items():
        axis.plot([1e3 * swing for swing, _ in points], [thd for _, thd in points], "o-", label=corner)
    axis.axhline(THD_LIMIT_DBC, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlabel("output swing, 300 kHz (mVpp)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(pyplot, figure, out)


def draw_trim(pyplot, values, out):
    figure, axis = pyplot.subplots(figsize=(5, 3))
    axis.plot(range(len(values)), values, "o-")
    axis.axhline(NOMINAL_HZ / 1e3, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("-3 dB corner, 27 C (kHz)")
    axis.set_xticks(range(0, len(values), 3))
    axis.grid(True, linewidth=0.3)
    save(pyplot, figure, out)


def save(pyplot, figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80, metadata={"Software": "doc/plots.py", "Description": "Jorpass datasheet curve"})
    pyplot.close(figure)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def gather(args):
    """Every input read and checked, or PlotError naming all that failed."""
    problems = []
    inputs = {}

    def attempt(key, reader, *values):
        try:
            inputs[key] = reader(*values)
        except (PlotError, OSError) as error:
            problems.append(str(error))

    for corner in CORNERS:
        attempt(("filter", corner), read_response, pathlib.Path(args.model) / f"filter_{corner}.txt",
                "transistor response of the model bench")
        attempt(("sweep", corner), read_response, pathlib.Path(args.model) / f"sweep_{corner}.txt",
                "make model-sweeps")
    for corner in NOISE_CORNERS:
        attempt(("noise", corner), read_noise, find_run_file(args.runs, "noise", corner, "noise_spectrum.txt"))
    attempt("trim", read_trim, find_run_file(args.runs, "trim", TRIM_CORNER, "run.log"))
    for corner in args.thd_corners:
        attempt(("thd", corner), thd_levels, args.thd, corner)
    if problems:
        raise PlotError("\n".join(problems))
    return inputs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", default="build/model", help="folder of filter_CORNER.txt and sweep_CORNER.txt")
    parser.add_argument("--runs", nargs="+", default=["build/signoff/jorpass"],
                        help="signoff run folders holding spec/noise and spec/trim, searched in order")
    parser.add_argument("--thd", nargs="+", default=["build/runs/thd_levels"], help="folders of the thd-levels runs")
    parser.add_argument("--thd-corners", nargs="+", default=["tt"])
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        inputs = gather(args)
    except PlotError as error:
        print(f"plots: inputs missing or unreadable:\n{error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = pathlib.Path(args.out)
    try:
        draw_magnitude(pyplot, {corner: (inputs[("filter", corner)], inputs[("sweep", corner)])
                                for corner in CORNERS}, out / "magnitude.png")
    except measure.MeasureError as error:
        print(f"plots: magnitude: {error}", file=sys.stderr)
        return 1
    draw_noise(pyplot, {corner: inputs[("noise", corner)] for corner in NOISE_CORNERS}, out / "noise.png")
    draw_thd(pyplot, {corner: inputs[("thd", corner)] for corner in args.thd_corners}, out / "thd_levels.png")
    draw_trim(pyplot, inputs["trim"], out / "trim.png")
    for name in ("magnitude", "noise", "thd_levels", "trim"):
        print(f"plots: wrote {out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
