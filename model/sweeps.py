#!/usr/bin/env python3
# =============================================================================
# sweeps.py : dense magnitude sweeps of the model at each corner
# =============================================================================
"""Sweeps the model from 20 kHz to 1 MHz at 100 points a decade for every
params_CORNER.txt in the folder, writes sweep_CORNER.txt beside it and
prints the -3 dB corner, the attenuation at 25 kHz and the gains at
250 kHz, 500 kHz and 1 MHz. A corner whose run fails is named, the others
still run, and the command fails at the end."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import run_model  # noqa: E402

START      = 20e3
STOP       = 1e6
PER_DECADE = 100
REPORTED   = (25e3, 250e3, 500e3, 1e6)


def sweep(params):
    frequencies = sorted(set(run_model.sweep_frequencies(START, STOP, PER_DECADE)) | set(REPORTED))
    return run_model.tone_gains(params, frequencies)


def figures(table):
    return {
        "fc_khz":          measure.corner_frequency(table) / 1e3,
        "attenuation_25k": measure.attenuation_db(table),
        "gain_250k":       measure.gain_at(table, 250e3),
        "gain_500k":       measure.gain_at(table, 500e3),
        "gain_1meg":       measure.gain_at(table, 1e6),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of params_CORNER.txt files")
    args = parser.parse_args(argv)
    try:
        corners = run_model.corner_files(args.folder)
    except run_model.ModelError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<20} {'fc kHz':>9} {'25k att dB':>11} {'250k dB':>9} {'500k dB':>9} {'1M dB':>9}")
    failed = []
    for corner, params in corners.items():
        try:
            table = sweep(params)
            run_model.write_table(table, params.with_name(f"sweep_{corner}.txt"))
            result = figures(table)
        except (run_model.ModelError, measure.MeasureError, OSError) as error:
            print(f"{corner:<20} failed: {error}")
            failed.append(corner)
            continue
        print(f"{corner:<20} {result['fc_khz']:9.2f} {result['attenuation_25k']:11.2f} "
              f"{result['gain_250k']:9.3f} {result['gain_500k']:9.3f} {result['gain_1meg']:9.3f}")
    if failed:
        print(f"sweeps: {len(failed)} corners failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
