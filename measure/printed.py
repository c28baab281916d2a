import math
import re
from pathlib import Path

from .common import MeasureError

# name = value, as ngspice's print and meas and the measure commands write it
LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")

PICKS = ("min", "max", "signed")


class Printed:
    """Every number printed under each name of a log or a command's output, in order.

    A non-finite number fails at once, whatever its name. A value that is no number fails only
    when its name is asked for, because a log holds other lines of the same form.
    """

    def __init__(self, text, source):
        self.source = str(source)
        self.numbers = {}
        self.garbled = {}
        for number, line in enumerate(text.splitlines(), start=1):
            match = LINE.fullmatch(line)
            if not match:
                continue
            name, value = match.groups()
            try:
                figure = float(value)
            except ValueError:
                self.garbled.setdefault(name, f"{self.source}:{number}: {name} is not a number ({value!r})")
                continue
            if not math.isfinite(figure):
                raise MeasureError(f"{self.source}:{number}: {name} is not finite ({value})")
            self.numbers.setdefault(name, []).append(figure)

    def names(self):
        return list(self.numbers)

    def values(self, name, count=None):
        if name in self.garbled:
            raise MeasureError(self.garbled[name])
        found = self.numbers.get(name, [])
        if not found:
            raise MeasureError(f"{self.source}: {name} is not printed")
        if count is not None and len(found) != count:
            raise MeasureError(f"{self.source}: {name} is printed {len(found)} times, expected {count}")
        return list(found)

    def value(self, name, index=0, count=1):
        return self.values(name, count)[index]


def read(path):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    return Printed(text, path)


def worst(values, pick):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    if pick == "signed":
        # largest magnitude with its sign kept; a tie goes to the first in the list
        return max(values, key=abs)
    raise MeasureError(f"unknown pick {pick!r}, use one of {', '.join(PICKS)}")
