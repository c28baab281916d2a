import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np
from numpy.polynomial import Chebyshev
from scipy.interpolate import CubicSpline
from scipy.linalg import expm

from measure.common import MeasureError
from measure.crossing import falling


# a sample folds the whole closed-loop density, which .noise takes to here
FOLD_TOP = 100e6


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """One corner's closed loop. Voltages are relative to VCM, frequencies in Hz, slew in V/s.

    The amplifier is A(s) = a0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)) with w1 = 2 pi gbw / a0, so
    -1/zero_hz is 0 for no zero and negative for a zero in the right half-plane. INN sits at
    gain_in VIN + beta VOUT, and the amplifier sees INN less the static input error
    offset + nonlinear(VOUT), the sweep's curve without its constant and linear terms.
    """

    vcm: float
    gain_in: float
    beta: float
    a0: float
    gbw_hz: float
    p2_hz: float
    zero_inverse_s: float
    slew_rise: float
    slew_fall: float
    offset: float
    nonlinear_coef: list
    nonlinear_domain: list
    gate_level: list
    gate_ohm: list
    cs: float
    noise_hz: list = field(default_factory=list)
    noise_density: list = field(default_factory=list)

    def __post_init__(self):
        for name, value in vars(self).items():
            try:
                finite = np.all(np.isfinite(np.asarray(value, dtype=float)))
            except (TypeError, ValueError):
                finite = False
            if not finite:
                raise ModelError(f"parameter {name} is not a finite number or list of them")

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
            return cls(**data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None
        except (OSError, ValueError, TypeError) as error:
            raise ModelError(f"{path}: not a model parameter file ({error})") from error


class Amplifier:
    def __init__(self, parameters):
        self.p = parameters
        p = parameters
        if not (0 < p.beta < 1 and 0 < p.gain_in < 1):
            raise ModelError("feedback ratios must lie between 0 and 1")
        if len(p.noise_hz) != len(p.noise_density) or len(p.gate_level) != len(p.gate_ohm):
            raise ModelError("noise and gate tables must pair their columns")
        if np.any(np.asarray(p.noise_density, dtype=float) <= 0):
            raise ModelError("noise density must be positive")
        if not (p.a0 > 1 and p.gbw_hz > 0 and p.p2_hz > 0 and p.slew_rise > 0 and p.slew_fall > 0 and p.cs > 0):
            raise ModelError("gain, poles, slew and sampling capacitor must be positive")
        self.w1 = 2 * math.pi * p.gbw_hz / p.a0
        self.w2 = 2 * math.pi * p.p2_hz
        self.g = 2 * math.pi * p.gbw_hz
        self.curve = Chebyshev(p.nonlinear_coef, domain=p.nonlinear_domain)
        self.gate = CubicSpline(p.gate_level, p.gate_ohm)
        self.r0 = float(self.gate(0.0))

        # output from the two states, v1 after the dominant pole and v2 after the second
        ratio = self.w2 * p.zero_inverse_s
        self.c = np.array([ratio, 1 - ratio])

    # linear part
    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        p = self.p
        return p.a0 * (1 + s * p.zero_inverse_s) / ((1 + s / self.w1) * (1 + s / self.w2))

    def loop_gain(self, frequency):
        return self.p.beta * self.gain(frequency)

    def signal_transfer(self, frequency):
        a = self.gain(frequency)
        return -self.p.gain_in * a / (1 + self.p.beta * a)

    def error_transfer(self, frequency):
        a = self.gain(frequency)
        return a / (1 + self.p.beta * a)

    def sampling_transfer(self, frequency):
        return 1 / (1 + 2j * math.pi * np.asarray(frequency, dtype=float) * self.r0 * self.p.cs)

    def dc_gain(self):
        return float(self.signal_transfer(0.0).real)

    def crossover(self):
        """Loop crossover in Hz and phase margin in degrees of the fitted loop."""
        frequency = np.logspace(0, 10, 20001)
        try:
            cross = falling(frequency, np.abs(self.loop_gain(frequency)), 1.0)[0]
        except MeasureError as error:
            raise ModelError(f"loop gain {error}") from None
        phase = math.degrees(np.angle(self.loop_gain(cross) / self.p.beta / self.p.a0))
        return cross, 180 + phase

    # static input error and sampling gate
    def error(self, vout):
        vout = np.asarray(vout, dtype=float)
        low, high = self.p.nonlinear_domain
        if np.any(vout < low) or np.any(vout > high):
            raise ModelError(f"output leaves the fitted range {low:+.3f} to {high:+.3f} V about VCM")
        return self.p.offset + self.curve(vout) - self.curve(0.0) - self.curve.deriv()(0.0) * vout

    def resistance(self, vcap):
        low, high = self.p.gate_level[0], self.p.gate_level[-1]
        vcap = np.asarray(vcap, dtype=float)
        if np.any(vcap < low) or np.any(vcap > high):
            raise ModelError(f"sampling capacitor leaves the gate's fitted range {low:+.3f} to {high:+.3f} V about VCM")
        return self.gate(vcap)

    # time domain, with slew
    def _discrete(self, matrix, column, step):
        """Exact update of dx/dt = M x + b w for w linear over the step: Phi, the held part, the ramp part."""
        size = len(matrix)
        big = np.zeros((size + 2, size + 2))
        big[:size, :size] = matrix
        big[:size, size] = column
        big[size, size + 1] = 1 / step
        exponential = expm(big * step)
        return exponential[:size, :size], exponential[:size, size], exponential[:size, size + 1]

    def simulate(self, time, vin):
        """Output and sampling capacitor over a uniform time grid, from the steady state at vin[0]."""
        time = np.asarray(time, dtype=float)
        vin = np.asarray(vin, dtype=float)
        if time.ndim != 1 or time.shape != vin.shape or len(time) < 2:
            raise ModelError("time and input must be one-dimensional and of one length")
        step = time[1] - time[0]
        if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
            raise ModelError("time grid must be uniform and rising")
        p = self.p
        beta, g, w1, w2 = p.beta, self.g, self.w1, self.w2
        c1, c2 = self.c

        # closed loop while the first stage is linear, open loop at a fixed drive while it slews
        linear = np.array([[-w1 - g * beta * c1, -g * beta * c2], [w2, -w2]])
        slewing = np.array([[-w1, 0.0], [w2, -w2]])
        phi, held, ramp = self._discrete(linear, np.array([-g * p.gain_in, 0.0]), step)
        _, held_error, _ = self._discrete(linear, np.array([g, 0.0]), step)
        phi_slew, held_slew, _ = self._discrete(slewing, np.array([1.0, 0.0]), step)

        x = vin - p.vcm
        y = self.steady(x[0])
        state = np.array([y, y]) / (c1 + c2)
        vout = np.empty_like(x)
        vcap = np.empty_like(x)
        vout[0] = vcap[0] = y
        for k in range(len(x) - 1):
            e = float(self.error(y))
            drive = -g * (p.gain_in * x[k] + beta * y - e)
            if drive > p.slew_rise:
                state = phi_slew @ state + held_slew * p.slew_rise
            elif drive < -p.slew_fall:
                state = phi_slew @ state - held_slew * p.slew_fall
            else:
                state = phi @ state + held * x[k] + ramp * (x[k + 1] - x[k]) + held_error * e
            previous = y
            y = float(self.c @ state)
            vout[k + 1] = y

            # gate and capacitor, exact for an output linear over the step
            tau = float(self.resistance(vcap[k])) * p.cs
            slope = (y - previous) / step
            decay = math.exp(-step / tau)
            vcap[k + 1] = y - slope * tau + (vcap[k] - previous + slope * tau) * decay
        return vout + p.vcm, vcap + p.vcm

    def steady(self, x):
        """DC output for an input x about VCM, by a few Newton steps on the static loop."""
        p = self.p
        y = -p.gain_in * x / (p.beta + 1 / p.a0)
        for _ in range(50):
            residual = p.gain_in * x + p.beta * y - float(self.error(y)) + y / p.a0
            slope = p.beta + 1 / p.a0 - float(self.curve.deriv()(y) - self.curve.deriv()(0.0))
            change = residual / slope
            y -= change
            if abs(change) < 1e-15:
                return y
        raise ModelError(f"no steady state for an input {x:+.4f} V about VCM")

    # periodic steady state, for records far longer than a time step allows
    def periodic(self, vin, sample_rate, tolerance=1e-13, iterations=60):
        """Output and capacitor for one period of a coherent record, by iterating on the errors.

        The slew limit enters only where it binds, so the record is refused if the first stage
        would leave its linear range anywhere.
        """
        vin = np.asarray(vin, dtype=float)
        count = len(vin)
        if vin.ndim != 1 or count < 16 or count % 2:
            raise ModelError("record must be one-dimensional with an even count of at least 16")
        p = self.p

        # the static curve turns a tone into harmonics up to its degree, which must stay under Nyquist
        tone = int(np.argmax(np.abs(np.fft.rfft(vin - vin.mean()))))
        if tone * self.curve.degree() >= count // 2:
            raise ModelError(f"harmonic {self.curve.degree()} of bin {tone} folds over Nyquist in {count} points")
        frequency = np.fft.rfftfreq(count, 1 / sample_rate)
        signal = self.signal_transfer(frequency)
        error_gain = self.error_transfer(frequency)
        spectrum = np.fft.rfft(vin - p.vcm)

        def output(y):
            return np.fft.irfft(signal * spectrum + error_gain * np.fft.rfft(self.error(y)), count)

        y = converge(output, np.fft.irfft(signal * spectrum, count), tolerance, iterations, "output")
        e = self.error(y)
        drive = -self.g * (p.gain_in * (vin - p.vcm) + p.beta * y - e)
        if drive.max() >= p.slew_rise or drive.min() <= -p.slew_fall:
            raise ModelError("the first stage slews in this record, so it needs the time-domain solution")

        # gate: linear RC with the change of resistance fed back as a voltage
        omega = 2j * math.pi * frequency
        filtered = self.sampling_transfer(frequency)
        driven = np.fft.rfft(y)

        def capacitor(vcap):
            current = np.fft.irfft(omega * p.cs * np.fft.rfft(vcap), count)
            drop = (self.resistance(vcap) - self.r0) * current
            return np.fft.irfft(filtered * (driven - np.fft.rfft(drop)), count)

        vcap = converge(capacitor, np.fft.irfft(filtered * driven, count), tolerance, iterations, "capacitor voltage")
        return y + p.vcm, vcap + p.vcm

    # noise
    def integrated_noise(self, low=100.0, high=1e6):
        """RMS output noise on the capacitor over [low, high], the density taken as a power law between points."""
        frequency, power = _density(self.p.noise_hz, np.square(self.p.noise_density))
        if not 0 < low < high:
            raise ModelError(f"noise band {low:g} to {high:g} Hz is empty")
        if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
            raise ModelError("noise spectrum does not cover the band")
        return math.sqrt(band_power(frequency, power, low, high))

    def folded_noise(self, sample_rate, low=100.0, high=None, top=FOLD_TOP):
        """RMS noise in [low, high] of a record sampled at sample_rate, with the density to top folded in."""
        return math.sqrt(folded_power(self.p.noise_hz, np.square(self.p.noise_density), sample_rate, low, high, top))

    def noise_record(self, count, sample_rate, seed, top=FOLD_TOP):
        """A seeded noise record on the capacitor that holds the .noise density to top, folded by the sampling."""
        frequency = np.fft.rfftfreq(count, 1 / sample_rate)

        # the Nyquist bin holds no sine part, so it carries no noise
        inside = (frequency > 0) & (frequency < sample_rate / 2)
        power = np.zeros_like(frequency)
        power[inside] = folded_density(self.p.noise_hz, np.square(self.p.noise_density), sample_rate, frequency[inside], top)
        generator = np.random.default_rng(seed)
        bin_width = sample_rate / count

        # one-sided density: a bin of power density S carries S times the bin width
        amplitude = count * np.sqrt(power * bin_width) / 2
        spectrum = amplitude * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
        return np.fft.irfft(spectrum, count)


def converge(update, start, tolerance, iterations, name):
    """Fixed point of update from start, to a change under tolerance."""
    value = start
    for _ in range(iterations):
        updated = update(value)
        change = np.abs(updated - value).max()
        value = updated
        if change < tolerance:
            return value
    raise ModelError(f"{name} did not converge in the periodic solution")


def _density(frequency, power, top=None):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise ModelError("noise density must pair its frequencies and values, two or more of them")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power)) and np.all(power > 0) and np.all(np.diff(frequency) > 0)):
        raise ModelError("noise density must be positive and finite over rising frequencies")
    if top is not None and frequency[-1] < top * (1 - 1e-9):
        raise ModelError(f"noise density stops at {frequency[-1]:g} Hz, short of the {top:g} Hz that a sample folds")
    return frequency, power


def folded_power(frequency, power, sample_rate, low, high=None, top=FOLD_TOP):
    """Power in [low, high] of the first Nyquist zone after sampling a one-sided density known from low to top.

    Every image k fs + f and k fs - f of a frequency f in the band adds its power, up to top.
    high defaults to the Nyquist frequency.
    """
    frequency, power = _density(frequency, power, top)
    nyquist = sample_rate / 2
    high = nyquist if high is None else high
    if not (math.isfinite(sample_rate) and 0 < low < high <= nyquist * (1 + 1e-12)):
        raise ModelError(f"band {low:g} to {high:g} Hz does not lie in the first Nyquist zone of {sample_rate:g} Hz")
    if frequency[0] > low * (1 + 1e-9):
        raise ModelError(f"noise density starts at {frequency[0]:g} Hz, above the band's {low:g} Hz")
    total = 0.0
    for k in range(int(top // sample_rate) + 2):
        centre = k * sample_rate
        total += band_power(frequency, power, centre + low, min(centre + high, top))
        if k:
            total += band_power(frequency, power, centre - high, min(centre - low, top))
    return total


def folded_density(frequency, power, sample_rate, at, top=FOLD_TOP):
    """Folded one-sided power density at frequencies inside the first Nyquist zone, power law between points."""
    frequency, power = _density(frequency, power, top)
    at = np.asarray(at, dtype=float)
    if np.any(at < 0) or np.any(at > sample_rate / 2 * (1 + 1e-12)):
        raise ModelError("folded density is asked outside the first Nyquist zone")
    total = np.zeros_like(at)
    for k in range(int(top // sample_rate) + 2):
        for image in ((k * sample_rate + at, -k * sample_rate + at) if k else (at,)):
            image = np.abs(image)
            inside = (image >= frequency[0]) & (image <= top)
            total[inside] += np.exp(np.interp(np.log(image[inside]), np.log(frequency), np.log(power)))
    return total


def band_power(frequency, power, low, high):
    """Integral of a power density over [low, high], a power law between the given points."""
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if p1 <= 0 or p2 <= 0:
            raise ModelError("noise density must be positive")
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        level = p1 * (start / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += level * start * math.log(stop / start)
        else:
            total += level * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return total
