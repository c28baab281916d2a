import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import waveform
from .common import MeasureError, emit, run, spice_number

FLOOR_DBC = -300.0


@dataclass
class Distortion:
    amplitude: float
    harmonics_dbc: np.ndarray
    thd_dbc: float

    @property
    def vpp(self):
        return 2 * self.amplitude

    def hd_dbc(self, order):
        return float(self.harmonics_dbc[order - 2])


def dbc(ratio):
    return 10 * math.log10(max(ratio, 10 ** (FLOOR_DBC / 10)))


def distortion(samples, cycles, harmonics=9):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count == 0:
        raise MeasureError("distortion needs a one-dimensional record")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds non-finite samples")
    if cycles < 1 or harmonics < 2:
        raise MeasureError(f"bad cycles ({cycles}) or harmonics ({harmonics})")
    if 2 * harmonics * cycles >= count:
        raise MeasureError(f"{count} samples over {cycles} cycles cannot hold harmonic {harmonics}")

    # coherent record, so every harmonic falls on one bin and no window is needed
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    fundamental = power[cycles]
    harmonic_power = power[cycles * np.arange(2, harmonics + 1)]
    rest = power.sum() - fundamental
    if fundamental <= 0 or fundamental < 10 * rest:
        raise MeasureError(f"no dominant tone at bin {cycles}: fundamental is {dbc(fundamental / rest) if rest > 0 else 0:.1f} dB over the rest")

    amplitude = 2 * math.sqrt(fundamental) / count
    harmonics_dbc = np.array([dbc(value / fundamental) for value in harmonic_power])
    return Distortion(amplitude, harmonics_dbc, dbc(harmonic_power.sum() / fundamental))


def resample(time, values, frequency, periods, points, lead=1.0):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 1.0 / frequency
    span = periods * period
    stop = time[-1]
    start = stop - span
    needed = (periods + lead) * period
    if stop - time[0] < needed * (1 - 1e-9):
        raise MeasureError(f"record is {(stop - time[0]) * 1e6:.4g} us, need {needed * 1e6:.4g} us ({lead:g} period lead and {periods} periods)")

    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    window_time = time[first:]
    window_values = values[first:]
    if len(window_time) < 4:
        raise MeasureError(f"only {len(window_time)} points in the last {periods} periods")

    # cubic spline error is about (5/384)(w h)^4 of the tone, under -110 dBc for steps up to period/50
    step = np.diff(window_time).max()
    if step > period / 50:
        raise MeasureError(f"time step {step * 1e9:.4g} ns is over period/50, force a smaller maximum step in the tran")

    grid = start + span * np.arange(points) / points
    return CubicSpline(window_time, window_values)(grid)


def measure(time, values, frequency=10e3, periods=2, points=2**14, lead=1.0, harmonics=9):
    samples = resample(time, values, frequency, periods, points, lead)
    return distortion(samples, periods, harmonics)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.thd", description="THD of a sine at the end of a transient record")
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, default=10e3, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2, help="whole periods analysed at the end of the record")
    parser.add_argument("--lead", type=float, default=1.0, help="periods of start-up the record must hold before them")
    parser.add_argument("--column", help="vector name, e.g. v(cap)")
    parser.add_argument("--stop", type=spice_number, required=True, help="stop time of the transient, which the record must reach")
    parser.add_argument("--points", type=int, default=2**14, help="uniform samples in the analysed periods")
    parser.add_argument("--minimum-vpp", type=float, default=1e-3, help="smallest fundamental accepted, V peak to peak")
    options = parser.parse_args(arguments)
    if options.frequency <= 0 or options.periods < 1 or options.lead < 0 or options.points < 64:
        raise MeasureError("frequency, periods, lead or points out of range")

    record = waveform.read(options.file, stop=options.stop)
    values = record.column(options.column)
    result = measure(record.time, values, options.frequency, options.periods, options.points, options.lead)
    if result.vpp < options.minimum_vpp:
        raise MeasureError(f"fundamental is {result.vpp * 1e3:.4g} mVpp, under {options.minimum_vpp * 1e3:g} mVpp")

    emit("thd_dbc", result.thd_dbc)
    emit("hd2_dbc", result.hd_dbc(2))
    emit("hd3_dbc", result.hd_dbc(3))
    emit("vout_vpp", result.vpp)


if __name__ == "__main__":
    run(main, "measure.thd")
