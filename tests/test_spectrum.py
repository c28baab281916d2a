import math

import numpy as np
import pytest

from measure import spectrum
from measure.common import MeasureError

COUNT = 2**14
CYCLES = 41
RATE = 4e6
AMPLITUDE = 0.4
HD2_DBC = -60.0
HD3_DBC = -75.0


def record(noise=None, amplitude=AMPLITUDE, count=COUNT, cycles=CYCLES):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    values = 0.9 + amplitude * np.sin(phase)
    values += amplitude * 10 ** (HD2_DBC / 20) * np.cos(2 * phase + 0.3)
    values -= amplitude * 10 ** (HD3_DBC / 20) * np.sin(3 * phase)
    if noise is not None:
        values += noise
    return values


def test_tone_powers():
    result = spectrum.tone(record(), CYCLES)
    assert result.signal == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-9)
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-9)
    assert 10 * math.log10(result.harmonics[0] / result.signal) == pytest.approx(HD2_DBC, abs=1e-6)
    assert 10 * math.log10(result.harmonics[1] / result.signal) == pytest.approx(HD3_DBC, abs=1e-6)
    assert result.distortion == pytest.approx(result.signal * (10 ** (HD2_DBC / 10) + 10 ** (HD3_DBC / 10)), rel=1e-6)


def test_sfdr_is_over_the_largest_harmonic():
    assert spectrum.sfdr_db(record(), CYCLES) == pytest.approx(-HD2_DBC, abs=1e-6)


def test_sfdr_of_a_third_harmonic_alone():
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    values = np.sin(phase) + 10 ** (-85 / 20) * np.sin(3 * phase)
    assert spectrum.sfdr_db(values, CYCLES) == pytest.approx(85.0, abs=1e-6)


def test_analytic_ratios():
    assert spectrum.snr_db(0.08, 8e-9) == pytest.approx(70.0, abs=1e-9)
    assert spectrum.sndr_db(0.08, 8e-9, 0.0) == pytest.approx(70.0, abs=1e-9)
    assert spectrum.sndr_db(0.08, 8e-9, 8e-9) == pytest.approx(70.0 - 10 * math.log10(2), abs=1e-9)


def test_white_noise_of_known_density():
    sigma = 100e-6
    noise = np.random.default_rng(7).normal(0.0, sigma, COUNT * 4)
    low, high = 100.0, 1e6
    reading = spectrum.read(record(noise, count=COUNT * 4, cycles=163), 163, RATE, low, high)

    # white noise of variance sigma^2 spreads evenly up to Nyquist
    expected = sigma ** 2 * (high - low) / (RATE / 2)
    assert reading.noise == pytest.approx(expected, rel=0.03)
    signal = AMPLITUDE ** 2 / 2
    assert reading.snr_db == pytest.approx(10 * math.log10(signal / expected), abs=0.15)
    harmonics = signal * (10 ** (HD2_DBC / 10) + 10 ** (HD3_DBC / 10))
    assert reading.distortion == pytest.approx(harmonics, rel=0.02)
    assert reading.sndr_db == pytest.approx(10 * math.log10(signal / (expected + harmonics)), abs=0.15)
    assert reading.sndr_db < reading.snr_db - 1


def test_band_excludes_the_noise_outside_it():
    sigma = 100e-6
    noise = np.random.default_rng(3).normal(0.0, sigma, COUNT)
    whole = spectrum.read(record(noise), CYCLES, RATE, 1e3, 2e6)
    half = spectrum.read(record(noise), CYCLES, RATE, 1e3, 1e6)
    assert whole.noise / half.noise == pytest.approx(2.0, rel=0.06)


@pytest.mark.parametrize("values, message", [
    (np.array([]), "at least 16"),
    (np.zeros((2, 64)), "one-dimensional"),
    (np.where(np.arange(COUNT) == 5, np.nan, record()), "non-finite"),
    (np.random.default_rng(1).normal(0.0, 1.0, COUNT), "no dominant tone"),
    (np.full(COUNT, 0.9), "no dominant tone"),
    (np.array(["1"] * 32), "real numbers"),
])
def test_garbled_records_are_refused(values, message):
    with pytest.raises(MeasureError, match=message):
        spectrum.tone(values, CYCLES)
    with pytest.raises(MeasureError, match=message):
        spectrum.read(values, CYCLES, RATE, 100.0, 1e6)


@pytest.mark.parametrize("arguments, message", [
    ((CYCLES, RATE, 100.0, 2.5e6), "Nyquist"),
    ((CYCLES, RATE, 1e6, 100.0), "rising pair"),
    ((CYCLES, RATE, -1.0, 1e6), "rising pair"),
    ((CYCLES, RATE, 100.0, math.nan), "rising pair"),
    ((CYCLES, RATE, 50e3, 1e6), "outside the band"),
    ((CYCLES, 0.0, 100.0, 1e6), "sample rate"),
    ((41.5, RATE, 100.0, 1e6), "bad cycles"),
    ((1000, RATE, 100.0, 1e6), "Nyquist"),
])
def test_bad_bands_and_counts_are_refused(arguments, message):
    with pytest.raises(MeasureError, match=message):
        spectrum.read(record(), *arguments)


def test_ratios_refuse_empty_powers():
    with pytest.raises(MeasureError):
        spectrum.snr_db(0.08, 0.0)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(0.08, 1e-9, math.nan)
    with pytest.raises(MeasureError):
        spectrum.snr_db(math.nan, 1e-9)

