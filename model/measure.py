# =============================================================================
# measure.py : figures from the model's tones, sweeps and steps
# =============================================================================
import math

CORNER_DROP_DB = 10 * math.log10(2)


class MeasureError(ValueError):
    pass


def _finite(values, what):
    values = [float(value) for value in values]
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{what}: non-finite value {value}")
    return values


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------
def tone_amplitude(samples, per_period):
    """Amplitude of the fundamental over whole periods of per_period samples."""
    samples = _finite(samples, "tone")
    if per_period < 3:
        raise MeasureError(f"tone: {per_period} samples a period, at least 3 needed")
    if not samples or len(samples) % per_period:
        raise MeasureError(f"tone: {len(samples)} samples are not whole periods of {per_period}")
    in_phase = 0.0
    quadrature = 0.0
    for index, value in enumerate(samples):
        angle = 2 * math.pi * index / per_period
        in_phase += value * math.sin(angle)
        quadrature += value * math.cos(angle)
    return 2 * math.hypot(in_phase, quadrature) / len(samples)


def settled_gain_db(windows, per_period, tolerance_db):
    """Gain of the last window, once the windows agree within tolerance_db.

    windows is a list of (vin samples, vout samples), each whole periods,
    taken at increasing times. A difference above the tolerance means the
    transient has not died out, and the gain is refused."""
    if len(windows) < 2:
        raise MeasureError(f"tone: {len(windows)} windows, at least two needed")
    gains = []
    for vin, vout in windows:
        source = tone_amplitude(vin, per_period)
        if source <= 0:
            raise MeasureError("tone: no input")
        gains.append(20 * math.log10(tone_amplitude(vout, per_period) / source))
    spread = max(gains) - min(gains)
    if not spread <= tolerance_db:
        raise MeasureError(f"tone: gain moves by {spread:.3g} dB between windows, "
                           f"above {tolerance_db:g} dB, so the transient has not died out")
    return gains[-1]


# -----------------------------------------------------------------------------
# Magnitude tables
# -----------------------------------------------------------------------------
def read_table(path):
    """(frequency, gain_db) pairs of a file of `freq_hz gain_db` lines; #
    starts a comment, as in the model bench's filter_CORNER.txt."""
    table = []
    with open(path) as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                frequency, gain = (float(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a `freq_hz gain_db` line") from None
            if not (math.isfinite(frequency) and math.isfinite(gain)) or frequency <= 0:
                raise MeasureError(f"{path}:{number}: bad point {line.strip()}")
            table.append((frequency, gain))
    check_table(table)
    return table


def check_table(table):
    if len(table) < 2:
        raise MeasureError(f"table of {len(table)} points, at least two needed")
    _finite([value for point in table for value in point], "table")
    for (low, _), (high, _) in zip(table, table[1:]):
        if not low < high:
            raise MeasureError(f"table frequencies not rising at {high:g} Hz")


def gain_at(table, frequency):
    """Gain at frequency, linear in log frequency between points."""
    check_table(table)
    for (f_low, g_low), (f_high, g_high) in zip(table, table[1:]):
        if f_low <= frequency <= f_high:
            share = math.log(frequency / f_low) / math.log(f_high / f_low)
            return g_low + share * (g_high - g_low)
    raise MeasureError(f"{frequency:g} Hz lies outside the table, "
                       f"{table[0][0]:g} to {table[-1][0]:g} Hz")


def corner_frequency(table, reference_hz=1e6):
    """-3 dB corner of a high-pass against its gain at reference_hz.

    The first point from low frequency up that reaches the threshold ends
    the search, and the crossing is interpolated in log frequency."""
    threshold = gain_at(table, reference_hz) - CORNER_DROP_DB
    if table[0][1] >= threshold:
        raise MeasureError(f"gain at {table[0][0]:g} Hz is already above the -3 dB level")
    for (f_low, g_low), (f_high, g_high) in zip(table, table[1:]):
        if g_high >= threshold:
            share = (threshold - g_low) / (g_high - g_low)
            return f_low * (f_high / f_low) ** share
    raise MeasureError("the gain never reaches the -3 dB level")


def shape_db(table, band=(100e3, 1e6)):
    """Largest departure over band from a fourth-order Butterworth high-pass
    at the table's own -3 dB corner, both normalised to the gain at the top
    of the band, as benches/ac.sp judges the transistors."""
    corner = corner_frequency(table, band[1])
    top = gain_at(table, band[1])
    points = [(f, g) for f, g in table if band[0] * 0.999 <= f <= band[1] * 1.001]
    if len(points) < 3:
        raise MeasureError(f"{len(points)} points between {band[0]:g} and {band[1]:g} Hz")
    departures = []
    for frequency, gain in points:
        ratio = frequency / corner
        departures.append(gain - top - 10 * math.log10(ratio ** 8 / (1 + ratio ** 8)))
    return max(map(abs, departures))


def attenuation_db(table, stop_hz=25e3, pass_hz=500e3):
    """Attenuation at stop_hz, counted from the gain at pass_hz."""
    return gain_at(table, pass_hz) - gain_at(table, stop_hz)


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------
def _trace(times, values):
    times = _finite(times, "trace times")
    values = _finite(values, "trace values")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"trace of {len(times)} times and {len(values)} values")
    for earlier, later in zip(times, times[1:]):
        if not earlier < later:
            raise MeasureError(f"trace times not rising at {later:g} s")
    return times, values


def overshoot_pct(times, values, start, final):
    """Largest swing past final, away from start, in percent of |final - start|.

    For a high-pass step response start is the step itself and final is
    zero, so this is the undershoot below zero."""
    _, values = _trace(times, values)
    if start == final:
        raise MeasureError("overshoot: start and final are equal")
    direction = 1.0 if final > start else -1.0
    swing = max(0.0, max((value - final) * direction for value in values))
    return 100 * swing / abs(final - start)


def settling_time(times, values, final, band, step_time=0.0):
    """Time from step_time until the trace stays within band of final.

    The exit from the band is interpolated between samples. A trace that
    still lies outside the band at its end has not settled and is refused."""
    times, values = _trace(times, values)
    if not band > 0:
        raise MeasureError(f"settling band {band} is not above zero")
    outside = [index for index, value in enumerate(values)
               if times[index] >= step_time and abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasureError(f"trace has not settled within {band:g} of {final:g} "
                           f"by its end at {times[-1]:g} s")
    error_out = abs(values[last] - final)
    error_in = abs(values[last + 1] - final)
    share = (error_out - band) / (error_out - error_in)
    crossing = times[last] + share * (times[last + 1] - times[last])
    return crossing - step_time


def peak(values):
    return max(abs(value) for value in _finite(values, "trace"))
