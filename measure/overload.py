import argparse

import numpy as np

from . import waveform
from .common import MeasureError, emit, run, spice_number
from .settle import add_band_options, parse_band_options, settling, tail_mean


def slots(overloads, returns, ends):
    """(overload, return, end) for each slot, checked to be in order and apart."""
    if not overloads:
        raise MeasureError("no overload given")
    if not len(overloads) == len(returns) == len(ends):
        raise MeasureError(f"{len(overloads)} overloads, {len(returns)} returns and {len(ends)} window ends")
    windows = list(zip(overloads, returns, ends))
    if any(not overload < edge < end for overload, edge, end in windows):
        raise MeasureError("each overload must come before its return, and that before its window's end")
    if any(following[0] < previous[2] for previous, following in zip(windows, windows[1:])):
        raise MeasureError("each slot must end before the next overload")
    return windows


def rail_excursion(time, values, supply, ground, start, end):
    """How far the output goes above the supply or below ground between start and end, zero if never."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no points between {start * 1e6:.6g} us and {end * 1e6:.6g} us")
    above = float(np.max(values[inside] - supply[inside]))
    below = float(np.max(ground[inside] - values[inside]))
    return max(above, below, 0.0)


def gain_of(values):
    gain = float(values[0])
    if not gain > 0 or np.ptp(values) > 1e-6 * gain:
        raise MeasureError(f"gain column must hold one positive value, holds {float(np.min(values)):.6g} to {float(np.max(values)):.6g}")
    return gain


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.overload", description="after each overload, the time from VIN's return until the output stays within tolerance of its settled value, that value's error against the ideal transfer, and how far the output went beyond the supply rails")
    parser.add_argument("--overload", type=spice_number, nargs="+", required=True, help="times at which VIN leaves its range")
    parser.add_argument("--return", dest="returns", type=spice_number, nargs="+", required=True, help="times at which VIN comes back inside its range")
    parser.add_argument("--end", type=spice_number, nargs="+", required=True, help="end of each return's window")
    parser.add_argument("--output", required=True, help="vector of the amplifier's output, e.g. v(vout)")
    parser.add_argument("--input", required=True, help="vector of VIN at the pin")
    parser.add_argument("--reference", required=True, help="vector of VCM")
    parser.add_argument("--gain", required=True, help="vector holding the gain magnitude")
    parser.add_argument("--supply", required=True, help="vector of VDD")
    parser.add_argument("--ground", required=True, help="vector of VSS")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)
    windows = slots(options.overload, options.returns, options.end)

    record = waveform.read(options.file, scale="time", stop=options.stop)
    time = record.time
    values = record.column(options.column)
    output = record.column(options.output)
    vin = record.column(options.input)
    vcm = record.column(options.reference)
    gain = gain_of(record.column(options.gain))
    supply = record.column(options.supply)
    ground = record.column(options.ground)
    ideal = vcm - gain * (vin - vcm)

    for overload, edge, end in windows:
        result = settling(time, values, edge, end, options.tolerance, options.tail, options.minimum_step)
        expected = tail_mean(time, ideal, end - options.tail * (end - edge), end)
        emit("recovery_us", result.seconds * 1e6)
        emit("settled_error_mv", (result.final - expected) * 1e3)
        emit("beyond_rail_mv", rail_excursion(time, output, supply, ground, overload, end) * 1e3)


if __name__ == "__main__":
    run(main, "measure.overload")
