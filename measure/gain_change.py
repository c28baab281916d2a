import argparse

import numpy as np

from . import waveform
from .common import MeasureError, emit, run, spice_number
from .settle import add_band_options, parse_band_options, settling
from .wakeup import excursion


def windows(active, parked, cuts, end):
    """(edge, window end, active) for every GAIN edge; a window runs to the next edge or cut."""
    edges = sorted([(time, True) for time in active] + [(time, False) for time in parked])
    if not edges:
        raise MeasureError("no GAIN edges given")
    bounds = sorted([time for time, _ in edges] + list(cuts)) + [end]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("GAIN edges and cuts must differ and lie before the end")
    return [(time, bounds[bounds.index(time) + 1], is_active) for time, is_active in edges]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.gain_change", description="settling after each GAIN edge while active, and the excursion beyond the span between the levels before and after every GAIN edge")
    parser.add_argument("--active", type=spice_number, nargs="+", required=True, help="GAIN edges while the output is active")
    parser.add_argument("--parked", type=spice_number, nargs="*", default=[], help="GAIN edges while the output is parked")
    parser.add_argument("--cut", type=spice_number, nargs="*", default=[], help="other edges (VIN, PD) that end a window")
    parser.add_argument("--end", type=spice_number, required=True, help="end of the last window")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)

    record = waveform.read(options.file, scale="time", stop=options.stop)
    values = record.column(options.column)
    for edge, end, is_active in windows(options.active, options.parked, options.cut, options.end):
        if is_active:
            result = settling(record.time, values, edge, end, options.tolerance, options.tail, options.minimum_step)
            emit("settle_us", result.seconds * 1e6)
            initial, final = result.initial, result.final
        else:
            # parked, the output holds VCM and has no step to settle
            initial = float(np.interp(edge, record.time, values))
            final = float(np.interp(end, record.time, values))
        emit("excursion_mv", excursion(record.time, values, edge, end, initial, final) * 1e3)


if __name__ == "__main__":
    run(main, "measure.gain_change")
