import math
from dataclasses import dataclass

import numpy as np

from .common import MeasureError


@dataclass
class Tone:
    """Mean-square powers in V^2 of a coherent tone: the fundamental and harmonics 2 and up."""

    cycles: int
    signal: float
    harmonics: np.ndarray

    @property
    def amplitude(self):
        return math.sqrt(2 * self.signal)

    @property
    def distortion(self):
        return float(self.harmonics.sum())


@dataclass
class Reading:
    """A tone and the noise read off the FFT over a band, noise and distortion in V^2."""

    tone: Tone
    noise: float
    distortion: float
    bins: int

    @property
    def snr_db(self):
        return snr_db(self.tone.signal, self.noise)

    @property
    def sndr_db(self):
        return sndr_db(self.tone.signal, self.noise, self.distortion)


def ratio_db(numerator, denominator):
    return 10 * math.log10(numerator / denominator)


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, not {value}")
    return value


def _record(samples):
    samples = np.asarray(samples)
    if samples.ndim != 1 or len(samples) < 16:
        raise MeasureError(f"a spectrum needs a one-dimensional record of at least 16 samples, not shape {samples.shape}")
    if not np.issubdtype(samples.dtype, np.number) or np.iscomplexobj(samples):
        raise MeasureError("record must hold real numbers")
    samples = samples.astype(float)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds non-finite samples")
    return samples


def powers(samples):
    """One-sided mean-square power of each bin, in V^2; a bin of amplitude a holds a^2 / 2."""
    samples = _record(samples)
    count = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def tone(samples, cycles, harmonics=9):
    """The fundamental at bin cycles and its harmonics up to the given order, with the usual checks."""
    power = powers(samples)
    count = len(samples)
    if int(cycles) != cycles or cycles < 1 or harmonics < 2:
        raise MeasureError(f"bad cycles ({cycles}) or harmonics ({harmonics})")
    cycles = int(cycles)
    if 2 * harmonics * cycles >= count:
        raise MeasureError(f"{count} samples over {cycles} cycles cannot hold harmonic {harmonics} under Nyquist")

    signal = float(power[cycles])
    rest = float(power[1:].sum()) - signal
    if signal <= 0 or signal < 10 * rest:
        raise MeasureError(f"no dominant tone at bin {cycles}")
    return Tone(cycles, signal, power[cycles * np.arange(2, harmonics + 1)].copy())


def sfdr_db(samples, cycles, harmonics=9):
    """Fundamental over the largest of harmonics 2 to the given order, in dB."""
    result = tone(samples, cycles, harmonics)
    largest = float(result.harmonics.max())
    if largest <= 0:
        raise MeasureError("no harmonic power, so no spurious-free range")
    return ratio_db(result.signal, largest)


def snr_db(signal, noise):
    return ratio_db(_positive("signal power", signal), _positive("noise power", noise))


def sndr_db(signal, noise, distortion):
    distortion = float(distortion)
    if not (math.isfinite(distortion) and distortion >= 0):
        raise MeasureError(f"distortion power must be finite and not negative, not {distortion}")
    return ratio_db(_positive("signal power", signal), _positive("noise power", noise) + distortion)


def read(samples, cycles, sample_rate, low, high, harmonics=9):
    """Tone, noise and distortion over [low, high] from the FFT of a noisy coherent record.

    The noise is the mean of the band's bins that hold neither the tone nor a harmonic, times
    the band's bin count, so the bins under the tone carry their share of noise too.
    """
    sample_rate = _positive("sample rate", sample_rate)
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a rising pair of positive frequencies")
    if high > sample_rate / 2 * (1 + 1e-9):
        raise MeasureError(f"band reaches {high:g} Hz, over the Nyquist frequency {sample_rate / 2:g} Hz")

    result = tone(samples, cycles, harmonics)
    power = powers(samples)
    count = len(samples)
    frequency = np.arange(len(power)) * sample_rate / count
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    inside[0] = False
    if not inside[result.cycles]:
        raise MeasureError(f"tone at {frequency[result.cycles]:g} Hz lies outside the band {low:g} to {high:g} Hz")

    orders = result.cycles * np.arange(2, harmonics + 1)
    tones = np.zeros_like(inside)
    tones[result.cycles] = True
    tones[orders[orders < len(power)]] = True
    quiet = inside & ~tones
    if quiet.sum() < 2:
        raise MeasureError(f"band {low:g} to {high:g} Hz holds {quiet.sum()} noise bins")

    level = float(power[quiet].mean())
    harmonic = inside & tones
    harmonic[result.cycles] = False
    distortion = max(float(power[harmonic].sum()) - level * int(harmonic.sum()), 0.0)
    return Reading(result, level * int(inside.sum()), distortion, int(inside.sum()))
