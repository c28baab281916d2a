import argparse

from . import waveform
from .common import emit, run, spice_number
from .settle import add_band_options, parse_band_options, settling


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.wakeup", description="time from power-down release until the output stays within tolerance of its value at the end of the record")
    parser.add_argument("--release", type=spice_number, required=True, help="time of the PD release edge")
    add_band_options(parser)
    options = parse_band_options(parser, arguments)

    record = waveform.read(options.file, scale="time", stop=options.stop)
    values = record.column(options.column)
    result = settling(record.time, values, options.release, record.time[-1], options.tolerance, options.tail, options.minimum_step)
    emit("wake_us", result.seconds * 1e6)


if __name__ == "__main__":
    run(main, "measure.wakeup")
