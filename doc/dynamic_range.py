#!/usr/bin/env python3
# =============================================================================
# dynamic_range.py : largest swing at -40 dBc against output noise
# =============================================================================
"""Dynamic range of the filter at one corner: the output swing at which
the THD of the 300 kHz tone reaches -40 dBc, found over the thd-levels
runs, against the integrated output noise from 100 kHz to 1 MHz that the
noise bench's .noise prints (out_uvrms). The swing is interpolated between
the two runs that bracket -40 dBc, in dB against the log of the swing. A
corner whose levels do not bracket -40 dBc fails with the levels run."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plots  # noqa: E402

THD_LIMIT_DBC = plots.THD_LIMIT_DBC


class RangeError(Exception):
    pass


def read_noise_total(path):
    """out_uvrms of the noise bench's run.log."""
    path = plots.existing(path, "run.log of the noise bench")
    values = plots.printed_scalars(path.read_text(errors="replace"), "out_uvrms")
    if len(values) != 1:
        raise RangeError(f"{path}: {len(values)} out_uvrms prints, one needed")
    if not (math.isfinite(values[0]) and values[0] > 0):
        raise RangeError(f"{path}: out_uvrms {values[0]} is not above zero")
    return values[0]


def swing_at_limit(points, limit=THD_LIMIT_DBC):
    """Swing (Vpp) where THD first rises through limit, from (swing, dBc) points."""
    points = sorted(points)
    if len(points) < 2:
        raise RangeError(f"{len(points)} THD levels, at least two needed")
    if points[0][1] > limit:
        raise RangeError(f"THD is {points[0][1]:.1f} dBc already at the smallest swing, "
                         f"{1e3 * points[0][0]:.0f} mVpp")
    for (low, thd_low), (high, thd_high) in zip(points, points[1:]):
        if thd_high > limit:
            share = (limit - thd_low) / (thd_high - thd_low)
            return low * (high / low) ** share
    levels = ", ".join(f"{1e3 * swing:.0f} mVpp {thd:.1f} dBc" for swing, thd in points)
    raise RangeError(f"THD stays below {limit:g} dBc up to the largest swing run ({levels})")


def dynamic_range_db(swing_vpp, noise_uvrms):
    return 20 * math.log10(swing_vpp / (2 * math.sqrt(2)) / (noise_uvrms * 1e-6))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--noise", help="run.log of the noise bench at the corner; without it only the swing is found")
    parser.add_argument("--thd", required=True, help="folder of the thd-levels runs")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        noise = read_noise_total(args.noise) if args.noise else None
        points = plots.thd_levels(args.thd, args.corner)
        for swing, thd in points:
            print(f"{args.corner:<8} {1e3 * swing:8.1f} mVpp {thd:7.2f} dBc")
        swing = swing_at_limit(points)
    except (RangeError, plots.PlotError) as error:
        print(f"dynamic_range: {error}", file=sys.stderr)
        return 1
    if noise is None:
        print(f"{args.corner}: {1e3 * swing:.1f} mVpp at {THD_LIMIT_DBC:g} dBc")
        return 0
    print(f"{args.corner}: {1e3 * swing:.1f} mVpp at {THD_LIMIT_DBC:g} dBc, "
          f"output noise {noise:.1f} uVrms (100 kHz to 1 MHz, .noise), "
          f"dynamic range {dynamic_range_db(swing, noise):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
