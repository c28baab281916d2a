import argparse

from . import waveform
from .common import MeasureError, emit, run, spice_number
from .settle import settling


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.wakeup", description="time from power-down release until the output stays within tolerance of its value at the end of the record")
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--column", help="vector name, e.g. v(cap)")
    parser.add_argument("--release", type=spice_number, required=True, help="time of the PD release edge")
    parser.add_argument("--tolerance", type=spice_number, default=1e-3, help="band around the settled value, V")
    parser.add_argument("--tail", type=float, default=0.05, help="fraction of the record after release averaged for the settled value")
    parser.add_argument("--minimum-step", type=spice_number, default=0.1, help="smallest move from the parked level accepted, V")
    options = parser.parse_args(arguments)
    if options.tolerance <= 0 or not 0 < options.tail < 0.5:
        raise MeasureError("tolerance or tail out of range")

    record = waveform.read(options.file, scale="time")
    values = record.column(options.column)
    result = settling(record.time, values, options.release, record.time[-1], options.tolerance, options.tail, options.minimum_step)
    emit("wake_us", result.seconds * 1e6)


if __name__ == "__main__":
    run(main, "measure.wakeup")
