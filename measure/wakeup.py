import argparse

import numpy as np

from . import waveform
from .common import MeasureError, emit, run, spice_number
from .settle import add_band_options, parse_band_options, settling


def excursion(time, values, release, end, reference, final):
    """How far the output goes beyond the span between its parked level and its final value."""
    inside = (time >= release) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no points between {release * 1e6:.6g} us and {end * 1e6:.6g} us")
    low, high = sorted((reference, final))
    window = values[inside]
    return max(float(window.max()) - high, low - float(window.min()), 0.0)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.wakeup", description="time from each power-down release until the output stays within tolerance of its value at the end of that window, and the excursion beyond the span from VCM to that value")
    parser.add_argument("--release", type=spice_number, nargs="+", required=True, help="times of the PD release edges")
    parser.add_argument("--end", type=spice_number, nargs="+", required=True, help="end of each release's window")
    parser.add_argument("--reference", required=True, help="vector of the park level, e.g. v(vcm)")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)
    if len(options.release) != len(options.end):
        raise MeasureError(f"{len(options.release)} releases but {len(options.end)} window ends")
    bounds = [time for pair in zip(options.release, options.end) for time in pair]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("each release must come before its window's end, and the windows in order")

    record = waveform.read(options.file, scale="time", stop=options.stop)
    values = record.column(options.column)
    reference = record.column(options.reference)
    for release, end in zip(options.release, options.end):
        result = settling(record.time, values, release, end, options.tolerance, options.tail, options.minimum_step)
        parked = float(np.interp(release, record.time, reference))
        beyond = excursion(record.time, values, release, end, parked, result.final)
        emit("wake_us", result.seconds * 1e6)
        emit("excursion_mv", beyond * 1e3)


if __name__ == "__main__":
    run(main, "measure.wakeup")
