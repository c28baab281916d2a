import argparse
from dataclasses import dataclass

import numpy as np

from . import waveform
from .common import MeasureError, emit, run, spice_number


@dataclass
class Settling:
    edge: float
    initial: float
    final: float
    seconds: float

    @property
    def step(self):
        return self.final - self.initial


def tail_mean(time, values, start, end):
    """Time-weighted mean from start to end, because the simulator's step is not uniform."""
    in_tail = (time >= start) & (time <= end)
    tail_time = time[in_tail]
    return float(np.trapezoid(values[in_tail], tail_time) / (tail_time[-1] - tail_time[0]))


def settling(time, values, edge, end, tolerance=1e-3, tail=0.05, minimum_step=0.1):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not edge < end:
        raise MeasureError(f"window from {edge * 1e6:.6g} us to {end * 1e6:.6g} us is empty")
    if edge < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {edge * 1e6:.6g} to {end * 1e6:.6g} us is outside the record ({time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us)")

    inside = (time >= edge) & (time <= end)
    window_time = time[inside]
    window_values = values[inside]
    tail_start = end - tail * (end - edge)
    in_tail = window_time >= tail_start
    if np.count_nonzero(in_tail) < 3:
        raise MeasureError(f"only {np.count_nonzero(in_tail)} points in the last {tail * 100:g}% of the window at {edge * 1e6:.6g} us")

    final = tail_mean(window_time, window_values, tail_start, end)
    initial = float(np.interp(edge, time, values))
    if abs(final - initial) < minimum_step:
        raise MeasureError(f"step after {edge * 1e6:.6g} us is {(final - initial) * 1e3:.4g} mV, under {minimum_step * 1e3:g} mV")

    deviation = window_values - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if len(outside) == 0:
        raise MeasureError(f"waveform never leaves +-{tolerance * 1e3:g} mV after {edge * 1e6:.6g} us")
    last = outside[-1]
    if window_time[last] >= tail_start:
        raise MeasureError(f"not settled to +-{tolerance * 1e3:g} mV in the last {tail * 100:g}% of the window at {edge * 1e6:.6g} us")

    # interpolate the instant the waveform enters the band for good
    sign = np.sign(deviation[last])
    before = sign * deviation[last]
    after = sign * deviation[last + 1]
    fraction = (before - tolerance) / (before - after)
    instant = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return Settling(edge, initial, final, float(instant - edge))


def add_band_options(parser):
    """Options of the settling band, shared with measure.wakeup."""
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--column", help="vector name, e.g. v(cap)")
    parser.add_argument("--stop", type=spice_number, required=True, help="stop time of the transient, which the record must reach")
    parser.add_argument("--tolerance", type=spice_number, default=1e-3, help="band around the final value, V")
    parser.add_argument("--tail", type=float, default=0.05, help="fraction of each window averaged for the final value")
    parser.add_argument("--minimum-step", type=spice_number, default=0.1, help="smallest output step accepted, V")


def parse_band_options(parser, arguments):
    options = parser.parse_args(arguments)
    if options.tolerance <= 0 or not 0 < options.tail < 0.5:
        raise MeasureError("tolerance or tail out of range")
    return options


def worst_by_direction(results):
    rising = [result.seconds for result in results if result.step > 0]
    falling = [result.seconds for result in results if result.step < 0]
    if not rising or not falling:
        raise MeasureError(f"need steps both ways, found {len(rising)} rising and {len(falling)} falling")
    return max(rising), max(falling)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.settle", description="settling time after each input step; rise and fall name the direction of the measured output")
    parser.add_argument("--edges", type=spice_number, nargs="+", required=True, help="step times, each window runs to the next edge")
    parser.add_argument("--end", type=spice_number, required=True, help="end of the last window")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)
    bounds = list(options.edges) + [options.end]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("edges must increase and lie before the end")

    record = waveform.read(options.file, scale="time", stop=options.stop)
    values = record.column(options.column)
    results = [settling(record.time, values, start, stop, options.tolerance, options.tail, options.minimum_step)
               for start, stop in zip(bounds, bounds[1:])]
    rise, fall = worst_by_direction(results)

    emit("settle_us", max(rise, fall) * 1e6)
    emit("settle_rise_us", rise * 1e6)
    emit("settle_fall_us", fall * 1e6)


if __name__ == "__main__":
    run(main, "measure.settle")
