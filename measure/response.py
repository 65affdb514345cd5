"""Centre frequency, Q and centre gain of a bandpass response."""

import dataclasses
import math

import numpy as np

from . import MeasureError

HALF_POWER_DB = 10 * math.log10(2)


@dataclasses.dataclass
class Centre:
    f0: float
    q: float
    gain_db: float
    lower: float
    upper: float


def _crossing(x, y, level, first, step):
    """The x at which y first falls through level, walking from index first by step."""
    index = first
    while 0 <= index + step < len(y):
        if y[index + step] < level <= y[index]:
            share = (y[index] - level) / (y[index] - y[index + step])
            return x[index] + share * (x[index + step] - x[index])
        index += step
    return None


def centre(frequency, response):
    """The peak of |H| and its -3 dB points.

    The peak is refined by a parabola through its three nearest points in dB against
    log frequency, and each -3 dB point is interpolated in the same axes.
    Q is f0 over the -3 dB bandwidth, which is exact for a second-order bandpass.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if len(frequency) < 5 or len(magnitude) != len(frequency):
        raise MeasureError("a response needs at least five points, one for each frequency")
    if not (frequency > 0).all() or not (np.diff(frequency) > 0).all():
        raise MeasureError("the frequencies must be positive and rising")
    if not np.isfinite(magnitude).all() or not (magnitude > 0).all():
        raise MeasureError("the response has a zero or non-finite point")

    x = np.log10(frequency)
    decibels = 20 * np.log10(magnitude)
    peak = int(np.argmax(decibels))
    if peak in (0, len(decibels) - 1):
        raise MeasureError(f"no peak inside the sweep (the largest value is at {frequency[peak]:.4g} Hz)")

    # vertex of the parabola through the peak and its neighbours
    near = x[peak - 1:peak + 2] - x[peak]
    a, b, c = np.polyfit(near, decibels[peak - 1:peak + 2], 2)
    if a >= 0:
        raise MeasureError("the peak is not a smooth maximum")
    vertex = -b / (2 * a)
    peak_x = x[peak] + float(np.clip(vertex, near[0], near[2]))
    peak_db = float(np.polyval([a, b, c], peak_x - x[peak]))

    level = peak_db - HALF_POWER_DB
    lower = _crossing(x, decibels, level, peak, -1)
    upper = _crossing(x, decibels, level, peak, +1)
    if lower is None:
        raise MeasureError("the response never falls 3 dB below the peak on the low side")
    if upper is None:
        raise MeasureError("the response never falls 3 dB below the peak on the high side")

    f0, f_lower, f_upper = float(10 ** peak_x), float(10 ** lower), float(10 ** upper)
    return Centre(f0=f0, q=f0 / (f_upper - f_lower), gain_db=peak_db, lower=f_lower, upper=f_upper)


def ideal_level_db(centre_found, frequency):
    """The ideal biquad of the found f0 and Q at a frequency, against its own centre."""
    ratio = frequency / centre_found.f0
    level = (ratio / centre_found.q) / math.hypot(1 - ratio * ratio, ratio / centre_found.q)
    return 20 * math.log10(level)


def level_db(frequency, response, centre_found, at):
    """|H| at a frequency inside the sweep, against the found centre gain, interpolated in log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not reach {at:.4g} Hz")
    decibels = np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
    return float(decibels) - centre_found.gain_db
