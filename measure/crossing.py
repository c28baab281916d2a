import math

import numpy as np

from .common import MeasureError


def falling(frequency, magnitude, level):
    """First frequency where magnitude falls through level, interpolated in log-log, with the
    index of the point before the fall and the fraction of the way to the next point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise MeasureError(f"{len(frequency)} frequencies against {len(magnitude)} magnitudes")
    if not (np.all(frequency > 0) and np.all(magnitude > 0) and level > 0):
        raise MeasureError("a frequency, a magnitude or the level is not positive")
    above = magnitude >= level
    if not above[0]:
        raise MeasureError(f"starts under {level:.4g}, no crossing to find")
    below = np.flatnonzero(~above)
    if not len(below):
        raise MeasureError(f"never falls under {level:.4g}")
    index = int(below[0]) - 1
    high, low = math.log(magnitude[index]), math.log(magnitude[index + 1])
    fraction = (high - math.log(level)) / (high - low)
    lower, upper = frequency[index], frequency[index + 1]
    return float(lower * (upper / lower) ** fraction), index, fraction


def times(time, values, level, rising):
    """Times at which the values cross level, rising or falling, by linear interpolation."""
    above = np.asarray(values) > level
    found = np.flatnonzero(above[1:] != above[:-1])
    found = found[above[found + 1] == rising]
    return [float(time[n] + (level - values[n]) * (time[n + 1] - time[n]) / (values[n + 1] - values[n])) for n in found]
