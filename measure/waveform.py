import math
import re
from dataclasses import dataclass

import numpy as np

from .common import MeasureError, resolve


class WaveformError(MeasureError):
    pass


@dataclass
class Waveform:
    path: str
    scale: str
    time: np.ndarray
    columns: dict

    def column(self, name=None):
        if name is None:
            if len(self.columns) != 1:
                raise WaveformError(f"{self.path}: several columns ({', '.join(self.columns)}), name one")
            return next(iter(self.columns.values()))
        key = name.strip().lower()
        if key not in self.columns:
            raise WaveformError(f"{self.path}: no column {name!r} (has {', '.join(self.columns)})")
        return self.columns[key]


# digits after the point and the exponent's presence, the same for every field that wrdata prints
SHAPE = re.compile(r"[-+]?\d*\.?(\d*)([eE][-+]?\d+)?")


def shape(token):
    match = SHAPE.fullmatch(token)
    return (len(match.group(1)), match.group(2) is not None) if match else None


def parse_number(token, path, number):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{path}:{number}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{number}: non-finite value {token!r}")
    return value


# expects ngspice wrdata with 'set wr_singlescale' and 'set wr_vecnames': header "time v(a) v(b)", then one row per point
def read(argument, minimum_points=2, scale=None, stop=None):
    path = resolve(argument)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    if not text.strip():
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated (last line has no newline)")

    lines = text.splitlines()
    names = [name.lower() for name in lines[0].split()]
    if not names:
        raise WaveformError(f"{path}:1: blank header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header line, write it with 'set wr_vecnames'")
    if len(names) < 2:
        raise WaveformError(f"{path}:1: header names no data column")
    if names.count(names[0]) > 1:
        raise WaveformError(f"{path}:1: scale repeats in the header, write it with 'set wr_singlescale'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:1: repeated column name in header")
    if scale is not None and names[0] != scale:
        raise WaveformError(f"{path}:1: scale is {names[0]!r}, expected {scale!r}")

    rows = []
    printed = None
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise WaveformError(f"{path}:{number}: {len(tokens)} fields, header has {len(names)}")
        values = [parse_number(token, path, number) for token in tokens]

        # a line cut inside a number can still end with a newline and parse
        shapes = {shape(token) for token in tokens}
        printed = printed or shapes
        if shapes != printed:
            raise WaveformError(f"{path}:{number}: a field is printed unlike the rest of the file, the record is cut or garbled")
        rows.append(values)
    if len(rows) < minimum_points:
        raise WaveformError(f"{path}: {len(rows)} points, need at least {minimum_points}")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 3
        raise WaveformError(f"{path}:{index}: {names[0]} goes backwards")

    # rows can print the same time when a step is below the printed precision, keep the last one
    keep = np.append(steps > 0, True)
    data = data[keep]
    if len(data) < minimum_points:
        raise WaveformError(f"{path}: {len(data)} distinct points, need at least {minimum_points}")

    if stop is not None and data[-1, 0] < stop * (1 - 1e-9):
        raise WaveformError(f"{path}: record ends at {data[-1, 0]:.6g} {names[0]}, before the stop at {stop:.6g}")

    columns = {name: data[:, index] for index, name in enumerate(names[1:], start=1)}
    return Waveform(str(path), names[0], data[:, 0], columns)
