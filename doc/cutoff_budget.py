#!/usr/bin/env python3
# =============================================================================
# cutoff_budget.py : -3 dB corner shift of the model by parameter group
# =============================================================================
"""Moves one group of model parameters at a time by a given fraction and
prints the -3 dB corner's change from the model's own corner, each group
on its own and all together. A move is GROUP=FRACTION, for example
cell1=0.012 or mim=-0.11. The groups are each cell's two transconductances,
the bias (every transconductance, as the reference current sets them all),
the four MIM capacitors and the buffer's pole."""

import argparse
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run_model  # noqa: E402

GROUPS = {
    "cell1":  ("g1a", "g1b"),
    "cell2":  ("g2a", "g2b"),
    "cell3":  ("g3a", "g3b"),
    "cell4":  ("g4a", "g4b"),
    "bias":   ("g1a", "g1b", "g2a", "g2b", "g3a", "g3b", "g4a", "g4b"),
    "mim":    ("c0", "c2", "c3", "c4"),
    "buffer": ("fbuf",),
}

# A coarse sweep finds the corner, and a fine one around it measures it
COARSE_START = 40e3
COARSE_STOP  = 250e3
COARSE_STEPS = 40
FINE_SPAN    = 0.02
FINE_POINTS  = 17
REFERENCE_HZ = 1e6


class BudgetError(Exception):
    pass


def read_params(path):
    """Lines of a model parameter file and {name: line index} of its values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no parameter file")
    lines = path.read_text().splitlines()
    where = {}
    for index, line in enumerate(lines):
        fields = line.split("#")[0].split()
        if fields:
            if len(fields) != 2:
                raise BudgetError(f"{path}:{index + 1}: not a `name value` line")
            where[fields[0]] = index
    return lines, where


def moved(lines, where, names, fraction):
    """The parameter lines with each named value scaled by 1 + fraction."""
    lines = list(lines)
    for name in names:
        if name not in where:
            raise BudgetError(f"the parameter file has no {name}")
        text = lines[where[name]].split("#")[0].split()[1]
        value = math.inf if text == "inf" else float(text)
        lines[where[name]] = f"{name} {value * (1 + fraction)!r}"
    return lines


def parse_moves(texts):
    moves = {}
    for text in texts:
        group, _, number = text.partition("=")
        if group not in GROUPS:
            raise BudgetError(f"{text}: the groups are {', '.join(GROUPS)}")
        try:
            fraction = float(number)
        except ValueError:
            raise BudgetError(f"{text}: the move is GROUP=FRACTION") from None
        if not (math.isfinite(fraction) and fraction > -1):
            raise BudgetError(f"{text}: the move must lie above -1")
        if group in moves:
            raise BudgetError(f"{group} is moved twice")
        moves[group] = fraction
    if not moves:
        raise BudgetError("no moves given")
    return moves


def corner_hz(lines, build):
    with tempfile.NamedTemporaryFile("w", dir=build, suffix=".txt", delete=False) as params:
        params.write("\n".join(lines) + "\n")
    try:
        coarse = run_model.sweep_frequencies(COARSE_START, COARSE_STOP, COARSE_STEPS) + [REFERENCE_HZ]
        estimate = measure.corner_frequency(run_model.tone_gains(params.name, coarse, build=build), REFERENCE_HZ)
        fine = [estimate * (1 - FINE_SPAN) * ((1 + FINE_SPAN) / (1 - FINE_SPAN)) ** (index / (FINE_POINTS - 1))
                for index in range(FINE_POINTS)] + [REFERENCE_HZ]
        return measure.corner_frequency(run_model.tone_gains(params.name, fine, build=build), REFERENCE_HZ)
    finally:
        pathlib.Path(params.name).unlink()


def budget(params, moves, build=run_model.BUILD):
    """Base corner (Hz) and {group: percent change}, with "all" for every move at once."""
    lines, where = read_params(params)
    pathlib.Path(build).mkdir(parents=True, exist_ok=True)
    base = corner_hz(lines, build)
    changes = {}
    every = lines
    for group, fraction in moves.items():
        changes[group] = 100 * (corner_hz(moved(lines, where, GROUPS[group], fraction), build) / base - 1)
        every = moved(every, where, GROUPS[group], fraction)
    if len(moves) > 1:
        changes["all"] = 100 * (corner_hz(every, build) / base - 1)
    return base, changes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("moves", nargs="+", metavar="GROUP=FRACTION")
    args = parser.parse_args(argv)
    try:
        moves = parse_moves(args.moves)
        base, changes = budget(args.params, moves)
    except (BudgetError, run_model.ModelError, measure.MeasureError, OSError) as error:
        print(f"cutoff_budget: {error}", file=sys.stderr)
        return 1
    print(f"model corner {base / 1e3:.3f} kHz")
    for group, change in changes.items():
        move = f"{100 * moves[group]:+7.2f} %" if group in moves else "       "
        print(f"{group:<8} {move}  fc {change:+7.3f} %")
    print(f"{'sum':<8} {'':9}  fc {sum(changes[group] for group in moves):+7.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
