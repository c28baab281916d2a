import math

import numpy as np
from numpy.polynomial import Chebyshev
from scipy.optimize import least_squares

from .amplifier import ModelError


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: empty or non-finite data")


def feedback(vin, vout, inn, vcm):
    """INN = gain_in VIN + beta VOUT about VCM, by least squares over the network's operating points."""
    _finite("feedback", vin, vout, inn)
    vin, vout, inn = (np.asarray(value, dtype=float) - vcm for value in (vin, vout, inn))
    if len(vin) < 3:
        raise ModelError(f"feedback: {len(vin)} points, need at least 3")
    matrix = np.column_stack([vin, vout])
    if np.linalg.matrix_rank(matrix, tol=1e-6) < 2:
        raise ModelError("feedback: VIN and VOUT do not move independently")
    (gain_in, beta), *_ = np.linalg.lstsq(matrix, inn, rcond=None)
    residual = np.abs(matrix @ [gain_in, beta] - inn).max()
    if residual > 1e-6:
        raise ModelError(f"feedback: network is not linear, {residual * 1e6:.3g} uV off a plane")
    if not (0 < beta < 1 and 0 < gain_in < 1):
        raise ModelError(f"feedback: ratios {gain_in:.4g} and {beta:.4g} are not those of a divider")
    return float(gain_in), float(beta)


def nonlinearity(vout, error, degree=13, floor=2e-8, share=0.01):
    """Static input error against the output, both about VCM: DC gain, offset and the whole curve.

    The curve is a Chebyshev series over the swept range, and the DC gain is the inverse of its
    slope at VCM, since the sweep reads VOUT = -a0 (V(INN) - VCM) near VCM. Degree 13 holds the
    ends of the range, where the output stage nears triode at 1.62 V, to a few nV.
    """
    _finite("nonlinearity", vout, error)
    vout = np.asarray(vout, dtype=float)
    error = np.asarray(error, dtype=float)
    if vout.shape != error.shape or len(vout) < 4 * degree:
        raise ModelError(f"nonlinearity: {len(vout)} points for degree {degree}")
    steps = np.diff(vout)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError("nonlinearity: the output is not monotonic over the sweep")
    if not (vout.min() < 0 < vout.max()):
        raise ModelError("nonlinearity: the sweep does not pass through VCM")

    # the fit must hold the curve far better than the harmonics it will give
    curve = Chebyshev.fit(vout, error, degree)
    residual = float(np.sqrt(np.mean((error - curve(vout)) ** 2)))
    slope = float(curve.deriv()(0.0))
    bend = curve(vout) - curve(0.0) - slope * vout
    tolerance = max(floor, share * float(np.sqrt(np.mean(bend ** 2))))
    if residual > tolerance:
        raise ModelError(f"nonlinearity: fit leaves {residual * 1e6:.3g} uV rms, over {tolerance * 1e6:.3g} uV")
    if slope >= 0:
        raise ModelError(f"nonlinearity: input error rises with the output (slope {slope:.3g}), the loop is not inverting")
    return {"a0": -1 / slope, "offset": float(curve(0.0)), "curve": curve, "residual": residual}


def _pole_zero(frequency, parameters):
    gain, pole1, pole2, zero_inverse = parameters
    s = 2j * math.pi * frequency
    return math.exp(gain) * (1 + s * zero_inverse) / ((1 + s / (2 * math.pi * math.exp(pole1))) * (1 + s / (2 * math.pi * math.exp(pole2))))


def loop(frequency, loop_gain, top=None):
    """T0, dominant pole, second pole and zero of a measured return ratio, fitted in log magnitude and phase.

    The fit runs from the lowest point to top (by default three times the crossover), where the
    phase margin is decided; the poles above it are lumped into the second pole and the zero.
    """
    _finite("loop", frequency, np.abs(loop_gain))
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 20:
        raise ModelError("loop: too few points")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("loop: frequency does not rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 10 or abs(np.angle(loop_gain[0])) > math.radians(10):
        raise ModelError(f"loop: return ratio at {frequency[0]:g} Hz is {loop_gain[0]:.4g}, not a large positive gain")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ModelError("loop: return ratio never falls under 1")
    cross = frequency[below[0]]
    top = 3 * cross if top is None else top
    keep = frequency <= top
    frequency, loop_gain = frequency[keep], loop_gain[keep]

    # start from the dominant pole at -3 dB and a second pole that gives the phase at crossover
    t0 = magnitude[0]
    pole1 = frequency[np.argmax(np.abs(loop_gain) < t0 / math.sqrt(2))]
    phase = -np.angle(loop_gain[np.argmin(np.abs(frequency - cross))])
    pole2 = cross / math.tan(max(phase - math.pi / 2, 0.05))
    start = [math.log(t0), math.log(pole1), math.log(pole2), 0.0]

    def residual(parameters):
        ratio = _pole_zero(frequency, parameters) / loop_gain
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = least_squares(residual, start, x_scale=[1, 1, 1, 1 / (2 * math.pi * cross)], xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success:
        raise ModelError(f"loop: fit did not converge ({result.message})")
    worst = float(np.abs(result.fun).max())
    if worst > 0.2:
        raise ModelError(f"loop: fit is {worst:.3g} off in log magnitude or phase (rad)")
    gain, pole1, pole2, zero_inverse = result.x
    if pole2 < pole1:
        pole1, pole2 = pole2, pole1
    return {"t0": math.exp(gain), "p1_hz": math.exp(pole1), "p2_hz": math.exp(pole2), "zero_inverse_s": float(zero_inverse), "worst": worst, "top_hz": float(top)}


def slew(time, vout, low, high, edges):
    """Rising and falling slew in V/s, from the time between the two levels on each edge.

    edges holds the window (start, stop) of each step; the output must cross both levels once
    in each window, upward in the first and downward in the second.
    """
    _finite("slew", time, vout)
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    rates = []
    for (start, stop), rising in zip(edges, (True, False)):
        window = (time >= start) & (time <= stop)
        if window.sum() < 10:
            raise ModelError(f"slew: no record between {start:g} and {stop:g} s")
        t, v = time[window], vout[window]
        crossings = []
        for level in (low, high):
            side = v > level
            changes = np.nonzero(side[1:] != side[:-1])[0]
            if len(changes) != 1:
                raise ModelError(f"slew: output crosses {level:g} V {len(changes)} times between {start:g} and {stop:g} s")
            index = changes[0]
            crossings.append(t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))
        rate = (high - low) / (crossings[1] - crossings[0])
        if (rate > 0) != rising:
            raise ModelError(f"slew: the edge between {start:g} and {stop:g} s runs the wrong way")
        rates.append(abs(rate))
    return rates[0], rates[1]


def gate(level, current, drop):
    """On-resistance of the sampling gate against its level about VCM, from a small drop across it."""
    _finite("gate", level, current)
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    if level.shape != current.shape or len(level) < 10 or np.any(np.diff(level) <= 0):
        raise ModelError("gate: levels must rise over at least 10 points")
    if np.any(current <= 0):
        raise ModelError("gate: current must flow from the output to the capacitor")
    return level, drop / current


def capacitance(frequency, current):
    """Sampling capacitance from the current of a 1 V AC source into gate and capacitor, at low frequency."""
    frequency = float(frequency)
    current = complex(current)
    if not (frequency > 0 and math.isfinite(current.imag) and abs(current.imag) > 0):
        raise ModelError("capacitance: no AC current")
    return abs(current.imag) / (2 * math.pi * frequency)
