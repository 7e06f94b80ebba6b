#!/usr/bin/env python3
# =============================================================================
# step_response.py : step and interferer burst on the model
# =============================================================================
"""For every params_CORNER.txt in the folder, applies a 0.5 V input step
and a burst of three periods of a 10 kHz interferer of 1 Vpp (the level of
the function bench), and prints the step's overshoot and settling time to
1% of the step, and the peak swing of out and of each z node from vcm. A
corner whose run fails is named, the others still run, and the command
fails at the end."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import run_model  # noqa: E402

STEP           = 0.5
STEP_STOP      = 300e-6
BURST_HZ       = 10e3
BURST_PEAK     = 0.5
BURST_PERIODS  = 3
BURST_STOP     = 500e-6
BAND           = 0.01
NODES          = ("out", "z1", "z2", "z3", "z4")


def step_figures(trace):
    # C0 blocks DC, so out returns to vcm after the step
    return {
        "overshoot_pct": measure.overshoot_pct(trace["time"], trace["out"], STEP, 0.0),
        "settle_us":     measure.settling_time(trace["time"], trace["out"], 0.0, BAND * STEP) * 1e6,
        **{f"{node}_mv": measure.peak(trace[node]) * 1e3 for node in NODES},
    }


def burst_figures(trace):
    end = BURST_PERIODS / BURST_HZ
    during = [index for index, time in enumerate(trace["time"]) if time < end]
    per_period = round(len(during) / BURST_PERIODS)
    last_period = during[-per_period:]
    source = measure.tone_amplitude([trace["vin"][index] for index in last_period], per_period)
    passed = measure.tone_amplitude([trace["out"][index] for index in last_period], per_period)
    return {
        "rejection_db": 20 * math.log10(source / passed),
        "settle_us":    measure.settling_time(trace["time"], trace["out"], 0.0,
                                              BAND * BURST_PEAK, step_time=end) * 1e6,
        **{f"{node}_mv": measure.peak(trace[node]) * 1e3 for node in NODES},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of params_CORNER.txt files")
    args = parser.parse_args(argv)
    try:
        corners = run_model.corner_files(args.folder)
    except run_model.ModelError as error:
        print(f"step_response: {error}", file=sys.stderr)
        return 1

    peaks = " ".join(f"{node + ' mV':>9}" for node in NODES)
    print("0.5 V step: overshoot past vcm in % of the step, settling to 1% of the step")
    print(f"{'corner':<20} {'over %':>7} {'settle us':>10} {peaks}")
    failed = []
    step = {}
    for corner, params in corners.items():
        try:
            step[corner] = step_figures(run_model.step_trace(params, STEP, STEP_STOP))
        except (run_model.ModelError, measure.MeasureError) as error:
            print(f"{corner:<20} failed: {error}")
            failed.append(corner)
            continue
        result = step[corner]
        print(f"{corner:<20} {result['overshoot_pct']:7.2f} {result['settle_us']:10.2f} "
              + " ".join(f"{result[node + '_mv']:9.1f}" for node in NODES))

    print()
    print("10 kHz burst of 1 Vpp, 3 periods: rejection in the last period, "
          "settling to 1% of the peak after the burst")
    print(f"{'corner':<20} {'rej dB':>7} {'settle us':>10} {peaks}")
    for corner, params in corners.items():
        try:
            result = burst_figures(run_model.burst_trace(params, BURST_HZ, BURST_PEAK,
                                                         BURST_PERIODS, BURST_STOP))
        except (run_model.ModelError, measure.MeasureError) as error:
            print(f"{corner:<20} failed: {error}")
            failed.append(corner)
            continue
        print(f"{corner:<20} {result['rejection_db']:7.2f} {result['settle_us']:10.2f} "
              + " ".join(f"{result[node + '_mv']:9.1f}" for node in NODES))

    if failed:
        print(f"step_response: {len(failed)} runs failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
