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


def kicks(time, values, edges, end):
    """How far a reference pin leaves the span between its levels at each edge and at the next one."""
    bounds = sorted(edges) + [end]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("the edges must be distinct and come before the end of the last window")
    results = []
    for start, stop in zip(bounds, bounds[1:]):
        before, after = np.interp([start, stop], time, values)
        results.append(excursion(time, values, start, stop, before, after))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.wakeup", description="time from each power-down release until the output stays within tolerance of its value at the end of that window, and the excursion beyond the span from VCM to that value")
    parser.add_argument("--release", type=spice_number, nargs="+", required=True, help="times of the PD release edges")
    parser.add_argument("--end", type=spice_number, nargs="+", required=True, help="end of each release's window")
    parser.add_argument("--park", type=spice_number, nargs="*", default=[], help="times of PD rising edges, each window running to the next release")
    parser.add_argument("--reference", required=True, help="vector of the park level, e.g. v(vcm)")
    parser.add_argument("--vcm", help="vector of the VCM pin, whose kick beyond its levels at each PD edge and the next is printed")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)
    if len(options.release) != len(options.end):
        raise MeasureError(f"{len(options.release)} releases but {len(options.end)} window ends")
    bounds = [time for pair in zip(options.release, options.end) for time in pair]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("each release must come before its window's end, and the windows in order")
    parks = []
    for park in options.park:
        following = [release for release in options.release if release > park]
        if not following or any(earlier < park < later for earlier, later in zip(options.release, options.end)):
            raise MeasureError(f"park edge at {park * 1e6:.6g} us must lie between a window's end and the next release")
        parks.append((park, following[0]))

    record = waveform.read(options.file, scale="time", stop=options.stop)
    values = record.column(options.column)
    reference = record.column(options.reference)
    for release, end in zip(options.release, options.end):
        result = settling(record.time, values, release, end, options.tolerance, options.tail, options.minimum_step)
        parked = float(np.interp(release, record.time, reference))
        beyond = excursion(record.time, values, release, end, parked, result.final)
        emit("wake_us", result.seconds * 1e6)
        emit("excursion_mv", beyond * 1e3)

    # entering power-down, the output must go to the park level without overshooting either end
    for park, release in parks:
        result = settling(record.time, values, park, release, options.tolerance, options.tail, options.minimum_step)
        parked = float(np.mean(reference[(record.time >= park) & (record.time <= release)]))
        beyond = excursion(record.time, values, park, release, result.initial, parked)
        emit("park_us", result.seconds * 1e6)
        emit("excursion_mv", beyond * 1e3)

    # vcm between each PD edge and the next, against its own levels at both
    if options.vcm:
        pin = record.column(options.vcm)
        for kick in kicks(record.time, pin, options.release + options.park, options.end[-1]):
            emit("vcm_kick_mv", kick * 1e3)


if __name__ == "__main__":
    run(main, "measure.wakeup")
